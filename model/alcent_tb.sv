// ----------------------------------------------------------------------
// alcent_tb.sv: model centroid with the spot on each input
// ----------------------------------------------------------------------

`timescale 1us / 1ns

// The block-run parameters of one corner, written by benches/model.py
`include "model_parameters.svh"

module alcent_tb;

    localparam real BRIGHT = 1.0e-9;
    localparam real DARK   = 10.0e-12;

    // References through the bench's 1 kohm, with the divider's own current
    real vref_lo, vref_hi;
    initial begin
        vref_lo = 0.355 + 1.0e3 * 0.090 / (`R_DIV + 2.0e3);
        vref_hi = 0.445 - 1.0e3 * 0.090 / (`R_DIV + 2.0e3);
    end

    // One model a position, each left to settle with its spot fixed
    for (genvar k = 1; k <= 7; k++) begin : position
        localparam int SPOT = k;
        real vout;

        alcent #(`ALCENT_PARAMETERS) dut (
            .vdd     (`VDD),
            .in1     (SPOT == 1 ? BRIGHT : DARK),
            .in2     (SPOT == 2 ? BRIGHT : DARK),
            .in3     (SPOT == 3 ? BRIGHT : DARK),
            .in4     (SPOT == 4 ? BRIGHT : DARK),
            .in5     (SPOT == 5 ? BRIGHT : DARK),
            .in6     (SPOT == 6 ? BRIGHT : DARK),
            .in7     (SPOT == 7 ? BRIGHT : DARK),
            .vref_lo (vref_lo),
            .vref_hi (vref_hi),
            .vpd     (0.5),
            .ibias   (1.0e-9),
            .itest   (1.0e-9),
            .sel1    (1'b0),
            .sel2    (1'b0),
            .sel3    (1'b0),
            .sel4    (1'b0),
            .sel5    (1'b0),
            .sel6    (1'b0),
            .sel7    (1'b0),
            .idle    (1'b1),
            .vout    (vout)
        );

        initial begin
            #2000 $display("model_early_mv_%0d = %.6f", SPOT, vout * 1.0e3);
            #1000 $display("model_vout_mv_%0d = %.6f", SPOT, vout * 1.0e3);
        end
    end

    initial #3001 $finish;

endmodule
