// ----------------------------------------------------------------------
// alcent_sequencer_tb.sv: sequencer driving the model, self-checking
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module alcent_sequencer_tb;

    // ==================================================================
    // Bench conditions
    // ==================================================================

    localparam real VDD     = 1.8;
    localparam real VREF_LO = 0.355;
    localparam real VREF_HI = 0.445;
    localparam real VPD     = 0.5;
    localparam real IBIAS   = 1e-9;
    localparam real ITEST   = 1e-9;
    localparam real IDARK   = 10e-12;

    localparam real DWELL    = 10e6;   // ns, one tester strobe
    localparam real SETTLE   = 1.0;    // ns after an edge
    localparam real READ     = 1e3;    // ns before the dwell ends
    localparam real PULSE    = 100.0;  // ns, strobe for the reset checks
    localparam real LIMIT_MV = 4.5;

    // ==================================================================
    // Device under test
    // ==================================================================

    logic       strobe;
    logic       rst_n;
    logic [6:0] sel;
    logic       idle;
    real        vout;

    real photocurrent [1:7];

    alcent_sequencer sequencer (
        .strobe (strobe),
        .rst_n  (rst_n),
        .sel    (sel),
        .idle   (idle)
    );

    alcent centroid (
        .vdd     (VDD),
        .in1     (photocurrent[1]),
        .in2     (photocurrent[2]),
        .in3     (photocurrent[3]),
        .in4     (photocurrent[4]),
        .in5     (photocurrent[5]),
        .in6     (photocurrent[6]),
        .in7     (photocurrent[7]),
        .vref_lo (VREF_LO),
        .vref_hi (VREF_HI),
        .vpd     (VPD),
        .ibias   (IBIAS),
        .itest   (ITEST),
        .sel1    (sel[0]),
        .sel2    (sel[1]),
        .sel3    (sel[2]),
        .sel4    (sel[3]),
        .sel5    (sel[4]),
        .sel6    (sel[5]),
        .sel7    (sel[6]),
        .idle    (idle),
        .vout    (vout)
    );

    int failures = 0;

    // ==================================================================
    // Expected values
    // ==================================================================

    // State 0 is idle, states 1 to 7 select that input
    function automatic logic [7:0] outputs_of(int state);
        return state == 0 ? 8'b0000_0001 : 8'(1) << state;
    endfunction

    function automatic real position(int k);
        return VREF_LO + (k - 1) * (VREF_HI - VREF_LO) / 6.0;
    endfunction

    // Weighted mean of the positions, injection on one input
    function automatic real ideal_centroid(int state);
        real weight = 0.0;
        real total  = 0.0;
        real current;
        for (int k = 1; k <= 7; k++) begin
            current = photocurrent[k] + (k == state ? ITEST : 0.0);
            weight += current * position(k);
            total  += current;
        end
        return weight / total;
    endfunction

    // ==================================================================
    // Checks
    // ==================================================================

    // Exactly one of idle and sel1..sel7 high, and the one expected
    task automatic check_state(int expected, string where);
        logic [7:0] seen;
        seen = {sel, idle};
        if ($isunknown(seen) || !$onehot(seen)) begin
            failures++;
            $display("FAIL %s: sel %b, idle %b, not one-hot", where, sel, idle);
        end else if (seen !== outputs_of(expected)) begin
            failures++;
            $display("FAIL %s: sel %b, idle %b, expected state %0d", where, sel, idle, expected);
        end
    endtask

    task automatic check_vout(int state, string where);
        real ideal;
        real error_mv;
        ideal    = ideal_centroid(state);
        error_mv = (vout - ideal) * 1e3;
        $display("%-24s vout %8.3f mV  ideal %8.3f mV  error %7.3f mV",
                 where, vout * 1e3, ideal * 1e3, error_mv);
        if (!(error_mv <= LIMIT_MV && error_mv >= -LIMIT_MV)) begin
            failures++;
            $display("FAIL %s: vout is %.3f mV from ideal", where, error_mv);
        end
    endtask

    // ==================================================================
    // Stimulus
    // ==================================================================

    // One strobe pulse of the given width
    task automatic strobe_pulse(real width);
        strobe = 1'b1;
        #(width);
        strobe = 1'b0;
    endtask

    // Full dwell that starts with a strobe; Vout is read at the positions
    // only, because the all-dark loop takes longer than a dwell to settle
    task automatic step(int expected);
        string where;
        if (expected == 0)
            where = "idle";
        else
            where = $sformatf("position %0d", expected);
        fork
            strobe_pulse(DWELL / 2);
        join_none
        #(SETTLE);
        check_state(expected, {where, " after strobe"});
        #(DWELL - SETTLE - READ);
        check_state(expected, {where, " end of dwell"});
        if (expected != 0)
            check_vout(expected, where);
        #(READ);
    endtask

    // Reach a state with short strobes, then reset between strobes
    task automatic reset_from(int state);
        string where;
        where = $sformatf("reset from state %0d", state);
        repeat (state) begin
            strobe_pulse(PULSE);
            #(PULSE);
        end
        check_state(state, {where, ", before"});

        rst_n = 1'b0;
        #(SETTLE);
        check_state(0, {where, ", at once"});

        // Strobe is ignored while reset is held
        #(PULSE);
        strobe_pulse(PULSE);
        #(PULSE);
        check_state(0, {where, ", held"});

        rst_n = 1'b1;
        #(PULSE);
        check_state(0, {where, ", released"});
    endtask

    initial begin
        for (int k = 1; k <= 7; k++)
            photocurrent[k] = IDARK;
        strobe = 1'b0;
        rst_n  = 1'b0;

        // Test sweep: idle, positions 1 to 7, back to idle
        #(DWELL / 10);
        rst_n = 1'b1;
        #(DWELL - DWELL / 10 - READ);
        check_state(0, "idle before sweep");
        #(READ);
        for (int k = 1; k <= 7; k++)
            step(k);
        step(0);

        // Reset from each of the eight states
        for (int state = 0; state <= 7; state++)
            reset_from(state);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
