// ----------------------------------------------------------------------
// alcent_sequencer_cosim.sv: sequencer wrapper for ngspice d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed for d_cosim
module alcent_sequencer_cosim (
    input  logic [1:0] din,
    output logic [7:0] dout
);

    alcent_sequencer sequencer (
        .strobe (din[0]),
        .rst_n  (din[1]),
        .sel    (dout[6:0]),
        .idle   (dout[7])
    );

endmodule
