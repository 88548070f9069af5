// ----------------------------------------------------------------------
// alcent_sequencer_reset_tb.sv: sequencer reset from an unknown state
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module alcent_sequencer_reset_tb;

    logic       strobe;
    logic       rst_n;
    logic [6:0] sel;
    logic       idle;

    alcent_sequencer sequencer (
        .strobe (strobe),
        .rst_n  (rst_n),
        .sel    (sel),
        .idle   (idle)
    );

    int unknown_outputs = 0;

    function automatic int unknown_bits();
        logic [7:0] seen;
        int count = 0;
        seen = {sel, idle};
        for (int k = 0; k < 8; k++)
            if ($isunknown(seen[k]))
                count++;
        return count;
    endfunction

    task automatic sample(string where);
        int count;
        count = unknown_bits();
        if (count > 0)
            $display("FAIL %s: sel %b, idle %b", where, sel, idle);
        unknown_outputs += count;
    endtask

    task automatic strobe_pulse();
        #50 strobe = 1'b1;
        #50 strobe = 1'b0;
    endtask

    initial begin
        strobe = 1'b0;
        rst_n  = 1'b1;

        // Strobes without a reset must leave every output unknown, or the
        // test below would prove nothing
        repeat (3) strobe_pulse();
        if (unknown_bits() != 8)
            $fatal(1, "sequencer outputs are known before any reset (sel %b, idle %b)", sel, idle);

        rst_n = 1'b0;
        #1 sample("reset asserted");
        repeat (2) begin
            strobe_pulse();
            sample("strobe during reset");
        end

        rst_n = 1'b1;
        #50 sample("reset released");
        for (int k = 1; k <= 16; k++) begin
            strobe_pulse();
            sample($sformatf("strobe %0d after reset", k));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
