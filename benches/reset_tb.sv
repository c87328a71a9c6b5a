// ------------------------------------------------------------------------------
// reset_tb.sv        tm_ctrl outputs after reset with unknown inputs
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    // ---------------------------------------------------------------- constants
    localparam real PERIOD       = 15.625;
    localparam int  RESET_CLOCKS = 8;
    localparam int  RUN_CLOCKS   = 3000;
    localparam int  ROUNDS       = 4;

    // ---------------------------------------------------------------- device
    logic       clk          = 1'b0;
    logic       rst_n        = 1'bx;
    logic       test_en      = 1'bx;
    logic       tester_ready = 1'bx;
    logic [3:0] code         = 4'bxxxx;
    logic       tm_sel;
    logic       level;
    logic       sdo;
    logic       done;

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

    // ---------------------------------------------------------------- unknown outputs
    // Every output is looked at on both clock edges from the first
    // assertion of reset on. Each output that is X or Z there counts once.
    bit checking = 1'b0;
    int unknown  = 0;
    int samples  = 0;

    task automatic report(input string where, input string name, input logic value);
        unknown++;
        if (unknown <= 20)
            $display("UNKNOWN at %0.3f ns (%s): %s = %b", $realtime, where, name, value);
    endtask

    task automatic look(input string where);
        samples++;
        if ($isunknown(tm_sel)) report(where, "tm_sel", tm_sel);
        if ($isunknown(level))  report(where, "level",  level);
        if ($isunknown(sdo))    report(where, "sdo",    sdo);
        if ($isunknown(done))   report(where, "done",   done);
    endtask

    int sequences = 0;

    always @(posedge done) sequences++;

    always @(posedge clk) if (checking) look("rising edge");
    always @(negedge clk) if (checking) look("falling edge");

    // ---------------------------------------------------------------- inputs
    int seed = 7;

    task automatic random_inputs();
        code         = $random(seed);
        tester_ready = $random(seed);
        // test_en moves seldom, so that whole sequences run
        if ($unsigned($random(seed)) % 400 == 0)
            test_en = ~test_en;
    endtask

    task automatic unknown_inputs();
        test_en      = 1'bx;
        tester_ready = 1'bx;
        code         = 4'bxxxx;
    endtask

    // ---------------------------------------------------------------- rounds
    // Even rounds hold the inputs at X through reset, odd rounds drive them at
    // random. After release the inputs are random, and the tester answers
    // ready at random, so the sequence runs, stalls and restarts.
    initial begin
        @(negedge clk);
        for (int round = 0; round < ROUNDS; round++) begin
            #3.7 rst_n = 1'b0;
            checking = 1'b1;
            for (int i = 0; i < RESET_CLOCKS; i++) begin
                if (round % 2 == 0) unknown_inputs();
                else                random_inputs();
                @(negedge clk);
            end

            random_inputs();
            test_en = 1'b1;
            #2.1 rst_n = 1'b1;
            for (int i = 0; i < RUN_CLOCKS; i++) begin
                @(negedge clk);
                #1 random_inputs();
            end
            @(negedge clk);
        end

        $display("samples = %0d", samples);
        $display("sequences = %0d", sequences);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_tb finished");
        $finish;
    end

endmodule
