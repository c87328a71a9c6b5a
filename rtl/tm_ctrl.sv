// ------------------------------------------------------------------------------
// tm_ctrl.sv        Test-mode sequencer and serial count readout
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tm_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       tester_ready,
    input  logic [3:0] code,
    output logic       tm_sel,
    output logic       level,
    output logic       sdo,
    output logic       done
);

    // ---------------------------------------------------------------- states
    typedef enum logic [2:0] {
        IDLE,
        WAIT_READY,
        COUNT,
        RELEASE,
        SHIFT
    } state_t;

    localparam int         COUNT_BITS    = 11;
    localparam logic [8:0] SETTLE_CLOCKS = 9'd16;
    localparam logic [8:0] LAST_CYCLE    = SETTLE_CLOCKS + 9'd255;

    state_t                   state;
    logic [8:0]               cycle;
    logic [COUNT_BITS-1:0]    count_a;
    logic [COUNT_BITS-1:0]    count_b;
    logic [2*COUNT_BITS-1:0]  shift;
    logic [1:0]               test_en_sync;
    logic [1:0]               ready_sync;
    logic                     enabled;
    logic                     ready;
    logic [2:0]               ones;
    logic                     summing;
    logic                     last_cycle;

    // ---------------------------------------------------------------- synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en_sync <= '0;
            ready_sync   <= '0;
        end else begin
            test_en_sync <= {test_en_sync[0], test_en};
            ready_sync   <= {ready_sync[0], tester_ready};
        end
    end

    assign enabled = test_en_sync[1];
    assign ready   = ready_sync[1];

    // ---------------------------------------------------------------- code weight
    assign ones       = {2'b00, code[0]} + {2'b00, code[1]} + {2'b00, code[2]} + {2'b00, code[3]};
    assign summing    = (cycle >= SETTLE_CLOCKS);
    assign last_cycle = (cycle == LAST_CYCLE);

    // ---------------------------------------------------------------- sequence
    // Each level waits for its own rise of tester_ready, and level B first
    // waits for the ready from level A to drop, because the tester needs an
    // unbounded time to move and settle its source through the fixture.
    //
    // sdo presents A[10] at the edge that raises done and moves one bit at
    // every later rising edge, so the tester samples it on the rising edges
    // after done: the first of them carries A[10], the 22nd carries B[0].
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            cycle   <= '0;
            count_a <= '0;
            count_b <= '0;
            shift   <= '0;
            tm_sel  <= 1'b0;
            level   <= 1'b0;
            done    <= 1'b0;
        end else if (!enabled) begin
            state  <= IDLE;
            shift  <= '0;
            tm_sel <= 1'b0;
            level  <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    cycle   <= '0;
                    count_a <= '0;
                    count_b <= '0;
                    tm_sel  <= 1'b1;
                    level   <= 1'b0;
                    state   <= WAIT_READY;
                end

                WAIT_READY: begin
                    cycle <= '0;
                    if (ready)
                        state <= COUNT;
                end

                // level selects the count: A while it is low, B once it is high.
                COUNT: begin
                    cycle <= cycle + 9'd1;
                    if (summing && !level)
                        count_a <= count_a + COUNT_BITS'(ones);
                    if (summing && level)
                        count_b <= count_b + COUNT_BITS'(ones);
                    if (last_cycle && !level) begin
                        level <= 1'b1;
                        state <= RELEASE;
                    end
                    if (last_cycle && level) begin
                        shift <= {count_a, count_b + COUNT_BITS'(ones)};
                        done  <= 1'b1;
                        state <= SHIFT;
                    end
                end

                RELEASE: begin
                    cycle <= '0;
                    if (!ready)
                        state <= WAIT_READY;
                end

                SHIFT: begin
                    shift <= {shift[2*COUNT_BITS-2:0], 1'b0};
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    assign sdo = shift[2*COUNT_BITS-1];

endmodule

// ---------------------------------------------------------------- co-simulation wrapper

// d_cosim with ivlng reorders scalar ports, so the bench sees one vector each
// way. In the bench's node lists the leftmost node is the most significant bit.
module tm_ctrl_cosim (
    input  logic [7:0] in,
    output logic [3:0] out
);

    tm_ctrl core (
        .clk          (in[0]),
        .rst_n        (in[1]),
        .test_en      (in[2]),
        .tester_ready (in[3]),
        .code         (in[7:4]),
        .tm_sel       (out[0]),
        .level        (out[1]),
        .sdo          (out[2]),
        .done         (out[3])
    );

endmodule
