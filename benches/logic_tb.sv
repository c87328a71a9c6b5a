// ------------------------------------------------------------------------------
// logic_tb.sv        Self-checking tm_ctrl testbench around the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus binds a string parameter of the model only to a literal, so the
// parameter file comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model.params"
`endif

module logic_tb;

    // ---------------------------------------------------------------- constants
    localparam real PERIOD      = 15.625;
    localparam real FCLK        = 64.0e6;
    localparam real VA          = -0.15;
    localparam real VB          = 0.15;
    localparam int  SETTLE      = 16;
    localparam int  COUNTED     = 256;
    localparam int  COUNT_BITS  = 11;
    localparam int  MAX_CLOCKS  = 20000;

    // Rising edges from the first one that sees a tester pin move to the
    // controller's reaction: two synchroniser flops and the state change.
    localparam int  LATENCY     = 3;

    // ---------------------------------------------------------------- device
    logic       clk          = 1'b0;
    logic       rst_n        = 1'b0;
    logic       test_en      = 1'b0;
    logic       tester_ready = 1'b0;
    logic [3:0] code;
    logic       tm_sel;
    logic       level;
    logic       sdo;
    logic       done;
    real        vin          = 0.0;
    real        vtest        = 0.0;

    adc_model #(.PARAMS(`MODEL_PARAMS)) model (
        .clk    (clk),
        .vin    (vin),
        .tm_sel (tm_sel),
        .vtest  (vtest),
        .code   (code)
    );

    tm_ctrl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .test_en      (test_en),
        .tester_ready (tester_ready),
        .code         (code),
        .tm_sel       (tm_sel),
        .level        (level),
        .sdo          (sdo),
        .done         (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ---------------------------------------------------------------- failures
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // ---------------------------------------------------------------- edge index
    // rise is the index of the last rising edge of clk.
    int rise = -1;

    always @(posedge clk)
        rise = rise + 1;

    // ---------------------------------------------------------------- tester
    // The tester acts at mid-period on what it sees of tm_sel and level. On a
    // new level it drops ready, moves vtest and raises ready settle_clocks
    // later. The code is read at mid-period too, where the driver latches
    // have settled, and is booked to the next rising edge, at which the
    // controller takes it.
    int  settle_clocks = 40;
    int  applied       = -1;
    int  settled       = 0;
    int  ones[0:MAX_CLOCKS];
    int  ready_edge[2];
    int  level_rise;
    int  done_rise;
    int  level_changes;
    int  sel_changes;
    int  done_changes;
    bit  watch_code    = 1'b0;
    logic last_level   = 1'b0;
    logic last_sel     = 1'b0;
    logic last_done    = 1'b0;

    task automatic clear_records();
        ready_edge    = '{-1, -1};
        level_rise    = -1;
        done_rise     = -1;
        level_changes = 0;
        sel_changes   = 0;
        done_changes  = 0;
    endtask

    always @(negedge clk) begin
        if (watch_code && $isunknown(code))
            fail($sformatf("code is %b", code));
        if (rise + 1 <= MAX_CLOCKS)
            ones[rise + 1] = $countones(code);

        if ($isunknown({tm_sel, level, done}) && rst_n === 1'b1)
            fail($sformatf("tm_sel, level, done read %b%b%b", tm_sel, level, done));

        if (tm_sel !== last_sel)
            sel_changes++;
        if (level !== last_level) begin
            level_changes++;
            if (level === 1'b1) level_rise = rise;
        end
        if (done !== last_done) begin
            done_changes++;
            if (done === 1'b1) done_rise = rise;
        end
        last_sel   = tm_sel;
        last_level = level;
        last_done  = done;

        if (tm_sel !== 1'b1) begin
            tester_ready = 1'b0;
            applied      = -1;
            vtest        = 0.0;
        end else if (applied != ((level === 1'b1) ? 1 : 0)) begin
            tester_ready = 1'b0;
            applied      = (level === 1'b1) ? 1 : 0;
            vtest        = applied ? VB : VA;
            settled      = 0;
        end else if (!tester_ready) begin
            settled++;
            if (settled >= settle_clocks) begin
                tester_ready        = 1'b1;
                ready_edge[applied] = rise + 1;
            end
        end
    end

    // ---------------------------------------------------------------- helpers
    // Main steps run just after mid-period, once the tester has acted.
    task automatic step(input int clocks = 1);
        repeat (clocks) @(negedge clk);
        #1;
    endtask

    function automatic int window_sum(input int ready);
        int sum = 0;
        int first = ready + LATENCY + SETTLE;
        if (first < 0 || first + COUNTED > MAX_CLOCKS)
            return -1;
        for (int r = first; r < first + COUNTED; r++)
            sum += ones[r];
        return sum;
    endfunction

    // Waits at most a number of clocks for tm_sel or done to reach a value.
    task automatic wait_for(input string name, input bit on_done, input logic value,
                            input int clocks, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < clocks && !reached; i++) begin
            step();
            reached = ((on_done ? done : tm_sel) === value);
        end
        if (!reached)
            fail($sformatf("%s did not reach %b within %0d clocks", name, value, clocks));
    endtask

    task automatic raise_test_en();
        @(negedge clk);
        #3.1 test_en = 1'b1;
    endtask

    task automatic drop_test_en();
        @(negedge clk);
        #5.3 test_en = 1'b0;
    endtask

    // ---------------------------------------------------------------- one sequence
    // Checks a sequence from tm_sel's rise to the last serial bit and returns
    // both counts as read from sdo.
    task automatic check_sequence(input string name, output int count_a, output int count_b);
        bit         reached;
        logic [2*COUNT_BITS-1:0] serial;
        int         expected_a;
        int         expected_b;
        int         ready_a;
        int         ready_b;

        count_a = -1;
        count_b = -1;
        wait_for({name, ": tm_sel"}, 1'b0, 1'b1, LATENCY, reached);
        if (!reached) return;
        if (level !== 1'b0)
            fail({name, ": level is not 0 when tm_sel rises"});

        wait_for({name, ": done"}, 1'b1, 1'b1, 1200 + 4 * settle_clocks, reached);
        if (!reached) return;

        // serial readout, one bit at each rising edge after done
        for (int k = 2 * COUNT_BITS - 1; k >= 0; k--) begin
            @(posedge clk);
            serial[k] = sdo;
        end
        count_a = serial[2*COUNT_BITS-1:COUNT_BITS];
        count_b = serial[COUNT_BITS-1:0];
        step();

        ready_a = ready_edge[0];
        ready_b = ready_edge[1];
        if (ready_a < 0 || ready_b < 0) begin
            fail($sformatf("%s: the tester never gave ready at both levels (%0d, %0d)",
                           name, ready_a, ready_b));
            return;
        end

        // sequence
        if (sel_changes != 1)
            fail($sformatf("%s: tm_sel moved %0d times during the sequence", name, sel_changes));
        if (level_changes != 1)
            fail($sformatf("%s: level moved %0d times before the readout", name, level_changes));
        if (done_changes != 1)
            fail($sformatf("%s: done moved %0d times before the readout", name, done_changes));
        if (level_rise != ready_a + LATENCY + SETTLE + COUNTED - 1)
            fail($sformatf("%s: level rose at edge %0d, expected %0d (ready at %0d)", name,
                           level_rise, ready_a + LATENCY + SETTLE + COUNTED - 1, ready_a));
        if (done_rise != ready_b + LATENCY + SETTLE + COUNTED - 1)
            fail($sformatf("%s: done rose at edge %0d, expected %0d (ready at %0d)", name,
                           done_rise, ready_b + LATENCY + SETTLE + COUNTED - 1, ready_b));
        if (ready_b <= level_rise)
            fail($sformatf("%s: level B was counted from a ready given before level rose", name));

        // counts against the bench's own sums
        expected_a = window_sum(ready_a);
        expected_b = window_sum(ready_b);
        if (count_a != expected_a)
            fail($sformatf("%s: count A read %0d, the code summed to %0d", name, count_a, expected_a));
        if (count_b != expected_b)
            fail($sformatf("%s: count B read %0d, the code summed to %0d", name, count_b, expected_b));
        if (count_a == 0 || count_b == 0 || count_a == count_b)
            fail($sformatf("%s: counts %0d and %0d cannot give a gain", name, count_a, count_b));
    endtask

    // Drops test_en and checks that the controller leaves test mode.
    task automatic check_exit(input string name);
        bit reached;
        drop_test_en();
        wait_for({name, ": tm_sel"}, 1'b0, 1'b0, LATENCY, reached);
        step();
        if (level !== 1'b0 || done !== 1'b0 || sdo !== 1'b0)
            fail($sformatf("%s: level, done, sdo read %b%b%b after test_en fell", name, level, done, sdo));
        step(20);
    endtask

    // ---------------------------------------------------------------- tests
    int  count_a;
    int  count_b;
    int  first_a;
    int  first_b;
    real   kv;
    string name;

    initial begin
        clear_records();

        // reset
        step(3);
        #2.2 rst_n = 1'b1;
        step(5);
        watch_code = 1'b1;
        if (tm_sel !== 1'b0 || level !== 1'b0 || done !== 1'b0)
            fail("outputs not idle after reset");

        // first test
        settle_clocks = 40;
        clear_records();
        raise_test_en();
        check_sequence("first test", first_a, first_b);
        check_exit("first test");

        // second test, with a slower tester
        settle_clocks = 57;
        clear_records();
        raise_test_en();
        check_sequence("second test", count_a, count_b);
        check_exit("second test");

        // test_en dropped in count A, then in count B
        for (int phase = 0; phase < 2; phase++) begin
            name = $sformatf("test_en dropped in count %s", phase ? "B" : "A");
            settle_clocks = 23;
            clear_records();
            raise_test_en();
            for (int i = 0; i < 1500 && ready_edge[phase] < 0; i++)
                step();
            if (ready_edge[phase] < 0) begin
                fail({name, ": the count never started"});
                continue;
            end
            step(LATENCY + SETTLE + 100);
            check_exit(name);
            if (done_changes != 0)
                fail({name, ": done rose"});
            clear_records();
            raise_test_en();
            check_sequence({name, ", next test"}, count_a, count_b);
            check_exit({name, ", next test"});
        end

        // reset in count B, with test_en held
        settle_clocks = 31;
        clear_records();
        raise_test_en();
        for (int i = 0; i < 1500 && ready_edge[1] < 0; i++)
            step();
        if (ready_edge[1] < 0)
            fail("reset in count B: the count never started");
        step(LATENCY + SETTLE + 150);
        #2.9 rst_n = 1'b0;
        #0.5;
        if (tm_sel !== 1'b0 || level !== 1'b0 || done !== 1'b0 || sdo !== 1'b0)
            fail($sformatf("reset in count B: outputs %b%b%b%b while reset is asserted",
                           tm_sel, level, done, sdo));
        step(3);
        clear_records();
        #4.4 rst_n = 1'b1;
        check_sequence("reset in count B, restart", count_a, count_b);
        check_exit("reset in count B, restart");

        // figures of the first test
        kv = (first_b - first_a) * FCLK / (8.0 * COUNTED * (VB - VA));
        $display("count_a = %0d", first_a);
        $display("count_b = %0d", first_b);
        $display("kv_mhz_per_v = %.4f", kv / 1.0e6);
        $display("failures = %0d", failures);
        $display("logic_tb finished");
        $finish;
    end

    // ---------------------------------------------------------------- time-out
    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        fail($sformatf("time-out after %0d clocks", MAX_CLOCKS));
        $display("failures = %0d", failures);
        $fatal(1, "logic_tb stopped by its time-out");
    end

endmodule
