// ----------------------------------------------------------------------
// alcent_sequencer.sv: one-hot test-mode injection sequencer
// ----------------------------------------------------------------------

module alcent_sequencer (
    input  logic       strobe,
    input  logic       rst_n,
    output logic [6:0] sel,
    output logic       idle
);

    // Idle, then positions 1 to 7 in a ring
    //
    // idle is set again only once every other bit is clear, so a state
    // that is not one-hot drains back to idle within eight strobes.
    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            idle <= 1'b1;
            sel  <= '0;
        end else begin
            idle <= ~|{idle, sel[5:0]};
            sel  <= {sel[5:0], idle};
        end
    end

endmodule
