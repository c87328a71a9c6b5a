// ------------------------------------------------------------------------------
// model_bench.sv        Tone or DC bench that records the model's codes
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

// The parameter file comes as a macro, because Icarus cannot hand a string
// parameter of this module on to the model's.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model.params"
`endif

module model_bench #(
    parameter int    SEED    = 1,
    parameter int    CLOCKS  = 9216,
    parameter real   VIN_DC  = 0.0,
    parameter real   TONE_HZ = 0.0,
    parameter real   TONE_V  = 0.0,
    parameter string CODES   = "codes.txt"
);

    localparam real PERIOD = 15.625;
    localparam int  STEPS  = 32;
    localparam real PI     = 3.14159265358979;

    logic       clk;
    real        vin;
    logic [3:0] code;
    int         file;

    adc_model #(.PARAMS(`MODEL_PARAMS), .SEED(SEED)) model (
        .clk    (clk),
        .vin    (vin),
        .tm_sel (1'b0),
        .vtest  (0.0),
        .code   (code)
    );

    // ---------------------------------------------------------------- clock
    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    // ---------------------------------------------------------------- input
    // The input is set at the middle of each of the model's steps, which are
    // laid from the rising edges, so the model reads each step's mean value.
    initial begin
        for (longint n = 0; ; n++) begin
            #((n + 0.5) * PERIOD / STEPS - $realtime);
            vin = VIN_DC + TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
        end
    end

    // ---------------------------------------------------------------- codes
    // One code a clock, read at mid-period as the transistor benches do.
    initial begin
        file = $fopen(CODES, "w");
        if (file == 0) $fatal(1, "%s: cannot write the codes", CODES);
        repeat (CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 2.0);
            $fdisplay(file, "%0d", $countones(code));
        end
        $fclose(file);
        $finish;
    end

endmodule
