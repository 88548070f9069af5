// ----------------------------------------------------------------------
// alcent.sv: real-number model of the ALCENT analog top
// ----------------------------------------------------------------------

// Time unit 1 us, and every state advances in fixed steps of 1 us
`timescale 1us / 1ns

module alcent #(
    // Defaults: an earlier fit of the model bench at tt_27C_1v80 (python3
    // benches/model.py), block runs on the leaf schematics; each run of the
    // bench passes its own fit instead
    parameter real temp_c        = 27.0,

    // Divider taps as a fraction of vref_hi - vref_lo
    parameter real tap_1         = 4.4841e-7,
    parameter real tap_2         = 0.16666697,
    parameter real tap_3         = 0.33333348,
    parameter real tap_4         = 0.5,
    parameter real tap_5         = 0.66666652,
    parameter real tap_6         = 0.83333303,
    parameter real tap_7         = 0.99999955,

    // Pair offsets (V), slope factors at the dark and bright levels, and
    // leakage into the tail and into each line (A)
    parameter real vos_1         = -0.94e-6,
    parameter real vos_2         = 0.35e-6,
    parameter real vos_3         = 1.60e-6,
    parameter real vos_4         = 2.82e-6,
    parameter real vos_5         = 4.01e-6,
    parameter real vos_6         = 5.18e-6,
    parameter real vos_7         = 6.32e-6,
    parameter real n_pair_dark   = 1.26212,
    parameter real n_pair_bright = 1.97706,
    parameter real i_tail_leak   = 25.5e-15,
    parameter real i_drain_leak  = 48.1e-15,

    // Follower and 1:5 mirror, with the bench's 0.5 pF photodiode as c_in
    parameter real k_dark        = 5.01018,
    parameter real k_bright      = 4.95896,
    parameter real vgs_dark      = 0.370494,
    parameter real n_follower    = 1.49441,
    parameter real c_in          = 0.5e-12,
    parameter real i_leak        = 1.146e-15,
    parameter real injection     = 1.00102,

    // Op-amp driving the follower gate, at ibias = 1 nA
    parameter real i_amp         = 31.390e-12,
    parameter real n_amp         = 1.38511,
    parameter real c_gate        = 0.99508e-12,

    // Aggregator ratio at outb = 0.4 V and its slope (1/V), its diode
    // node outa and the integrating node outb
    parameter real ratio         = 1.000282,
    parameter real ratio_slope   = 0.0083794,
    parameter real n_aggregator  = 1.56041,
    parameter real c_outa        = 1.8380e-12,
    parameter real c_int         = 2.2762e-12,

    // Buffer at ibias = 1 nA, loaded by 5 pF on the bench and the fb gates
    parameter real offset_buffer = 0.68010e-3,
    parameter real gm_buffer     = 0.85975e-6,
    parameter real i_buffer      = 64.478e-9,
    parameter real c_vout        = 7.2002e-12
) (
    input  real  vdd,
    input  real  in1, in2, in3, in4, in5, in6, in7,
    input  real  vref_lo, vref_hi, vpd,
    input  real  ibias, itest,
    input  logic sel1, sel2, sel3, sel4, sel5, sel6, sel7, idle,
    output real  vout
);

    localparam real STEP     = 1.0e-6;
    localparam real I_DARK   = 10.0e-12;
    localparam real I_BRIGHT = 1.0e-9;
    localparam real I_BIAS   = 1.0e-9;
    localparam real I_FLOOR  = 1.0e-18;
    localparam real OUTB_MID = 0.4;

    real ut;
    real tap [1:7];
    real vos [1:7];
    real photo [1:7];
    logic select [1:7];

    // States: input nodes, follower gates, aggregator diode current and
    // integrating node
    real vin [1:7];
    real gate [1:7];
    real diode;
    real outb;
    bit  started = 0;

    initial begin
        ut  = 8.617333262e-5 * (temp_c + 273.15);
        tap = '{tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7};
        vos = '{vos_1, vos_2, vos_3, vos_4, vos_5, vos_6, vos_7};
        vout = 0.0;
    end

    // Place of a current between the dark and bright levels, 0 to 1
    function automatic real level(input real current);
        real x;
        x = $ln(current / I_DARK) / $ln(I_BRIGHT / I_DARK);
        return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    endfunction

    always #1 begin : step
        real line_a, line_b, current, weight, tail, split, position, scale;
        real share, decay, ratio_now;

        photo  = '{in1, in2, in3, in4, in5, in6, in7};
        select = '{sel1, sel2, sel3, sel4, sel5, sel6, sel7};
        scale  = ibias / I_BIAS;

        // The dump switch takes the injected current while idle is high
        for (int k = 1; k <= 7; k++) begin
            if (select[k] === 1'b1 && idle !== 1'b1)
                photo[k] += injection * itest;
            photo[k] += i_leak;
            if (photo[k] < I_FLOOR)
                photo[k] = I_FLOOR;
        end

        // Power-up is not modelled, so the states start at the operating
        // point of the first inputs
        if (!started) begin
            for (int k = 1; k <= 7; k++) begin
                vin[k]  = vpd;
                gate[k] = vpd + vgs_dark + n_follower * ut * $ln(photo[k] / I_DARK);
            end
            outb    = 0.5 * (vref_lo + vref_hi);
            vout    = outb + offset_buffer;
        end

        line_a = 0.0;
        line_b = 0.0;
        for (int k = 1; k <= 7; k++) begin
            current = I_DARK * $exp((gate[k] - vin[k] - vgs_dark) / (n_follower * ut));
            weight  = level(current);

            // Tail split by the pair, pos on the tap and fb on vout
            tail     = (k_dark + (k_bright - k_dark) * weight) * current + i_tail_leak;
            position = vref_lo + tap[k] * (vref_hi - vref_lo);
            split    = 0.5 * (1.0 + $tanh((position - vout - vos[k])
                       / (2.0 * (n_pair_dark + (n_pair_bright - n_pair_dark) * weight) * ut)));
            line_b  += tail * split + i_drain_leak;
            line_a  += tail * (1.0 - split) + i_drain_leak;

            // Input node, solved exactly for the follower's exponential at a fixed gate
            share   = current / photo[k];
            decay   = $exp(-photo[k] * STEP / (c_in * n_follower * ut));
            vin[k] += n_follower * ut * $ln(share + (1.0 - share) * decay);

            // Op-amp output current, slew-limited at i_amp
            gate[k] -= scale * i_amp * $tanh((vin[k] - vpd) / (2.0 * n_amp * ut)) * STEP / c_gate;
        end

        // Aggregator diode current, solved exactly for a fixed line A current
        if (!started)
            diode = line_a;
        diode = line_a / (1.0 + (line_a / diode - 1.0)
                * $exp(-line_a * STEP / (c_outa * n_aggregator * ut)));

        // Integrator on outb and the buffer as one pole
        ratio_now = ratio + ratio_slope * (outb - OUTB_MID);
        outb += (line_b - ratio_now * diode) * STEP / c_int;
        vout += scale * i_buffer * $tanh(gm_buffer * (outb + offset_buffer - vout) / i_buffer)
                * STEP / c_vout;
        started = 1;
    end

endmodule
