// ============================================================================
// roastrip.va   behavioural model of the roastrip channel
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Every pole is an internal node with a unit conductance and a capacitance
// equal to its time constant, so the node voltage obeys tau dV/dt + V = input.
// The model is continuous in time, with no events, because OpenVAF compiles
// cross, timer and transition without error and gives wrong results.

module roastrip(IN, EOUT, TOUT, TRIM0, TRIM1, TRIM2, VDD, VSS);

    inout IN, EOUT, TOUT, TRIM0, TRIM1, TRIM2, VDD, VSS;
    electrical IN, EOUT, TOUT, TRIM0, TRIM1, TRIM2, VDD, VSS;
    electrical charge, out, stage1, amplifier1, stage2, amplifier2, stage3, decision;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // references and ports
    parameter real vref              = 1.6     from (0:inf);   // V, VREF above VSS
    parameter real eout_drop         = 0.36;                   // V, VREF less EOUT with OUT at VREF
    parameter real input_ohms        = 10.0    from (0:inf);   // virtual ground at IN
    parameter real output_ohms       = 10.0    from (0:inf);   // EOUT and TOUT drive

    // charge amplifier
    parameter real charge_gain       = 0.5e12  from (0:inf);   // V/C at OUT
    parameter real tau_loop          = 16e-9   from (0:inf);   // s, closed-loop pole
    parameter real tau_f             = 10e-6   from (0:inf);   // s, R_f C_f

    // shaper
    parameter real gain1             = 2.0     from (0:inf);   // C_d/C_1
    parameter real tau1              = 0.5e-6  from (0:inf);   // s, R_1 C_1
    parameter real tau_pz            = 10e-6   from (0:inf);   // s, R_pz C_d
    parameter real tau_amplifier1    = 40e-9   from (0:inf);   // s, closed-loop pole of A1
    parameter real gain2             = 2.34    from (0:inf);   // R_2F/R_2
    parameter real tau2              = 0.45e-6 from (0:inf);   // s, R_2F C_2
    parameter real tau_amplifier2    = 20e-9   from (0:inf);   // s, closed-loop pole of A2
    parameter real gain3             = 1.0     from (0:inf);   // output pole
    parameter real tau3              = 0.45e-6 from (0:inf);   // s, R_O C_O with the EOUT load
    parameter real swing_headroom    = 0.05    from [0:inf);   // V, VDD less A2's highest output

    // comparator and trim DAC, in detector current
    parameter real dac_offset        = 0.21e-6 from [0:inf);   // A at code 0
    parameter real dac_step          = 0.06e-6 from (0:inf);   // A a code
    parameter real comparator_offset = 0.0;                    // A
    parameter real comparator_width  = 5e-9    from (0:inf);   // A, tanh scale
    parameter real tau_comparator    = 10e-9   from (0:inf);   // s, delay pole

    real vdd, input_current, sense_current, rest, swing, code, threshold;

    analog begin

        // --------------------------------------------------------------------
        // References
        // --------------------------------------------------------------------

        vdd = V(VDD, VSS);

        // --------------------------------------------------------------------
        // Charge amplifier
        // --------------------------------------------------------------------

        // current drawn out of IN by the detector
        input_current = (vref - V(IN, VSS)) / input_ohms;
        I(IN, VSS) <+ -input_current;

        // C_f charge with the R_f decay, then the loop pole
        I(charge) <+ V(charge) - charge_gain * tau_f * input_current;
        I(charge) <+ ddt(tau_f * V(charge));
        I(out)    <+ V(out) - V(charge);
        I(out)    <+ ddt(tau_loop * V(out));

        // C_f current, C_f dOUT/dt
        sense_current = (V(charge) - V(out)) / (tau_loop * charge_gain);

        // --------------------------------------------------------------------
        // Shaper
        // --------------------------------------------------------------------

        // stage 1, C_d and R_pz into R_1 || C_1
        I(stage1) <+ V(stage1) + gain1 * tau1 * ((V(charge) - V(out)) / tau_loop + V(out) / tau_pz);
        I(stage1) <+ ddt(tau1 * V(stage1));
        I(amplifier1) <+ V(amplifier1) - V(stage1);
        I(amplifier1) <+ ddt(tau_amplifier1 * V(amplifier1));

        // stage 2, inverting with one pole
        I(stage2) <+ V(stage2) + gain2 * V(amplifier1);
        I(stage2) <+ ddt(tau2 * V(stage2));
        I(amplifier2) <+ V(amplifier2) - V(stage2);
        I(amplifier2) <+ ddt(tau_amplifier2 * V(amplifier2));

        // A2's output held below its top
        // The clip acts after A2's pole and leaves the stages before it
        // linear, so the model recovers from saturation at once. EOUT only
        // moves upwards with the detector's charge, so there is no bottom.
        rest  = vref - eout_drop;
        swing = min(rest + V(amplifier2), vdd - swing_headroom) - rest;

        // passive output pole
        I(stage3) <+ V(stage3) - gain3 * swing;
        I(stage3) <+ ddt(tau3 * V(stage3));

        I(EOUT, VSS) <+ (V(EOUT, VSS) - (rest + V(stage3))) / output_ohms;

        // --------------------------------------------------------------------
        // Trim DAC and comparator
        // --------------------------------------------------------------------

        code = min(max(V(TRIM0, VSS) / vdd, 0.0), 1.0)
             + 2.0 * min(max(V(TRIM1, VSS) / vdd, 0.0), 1.0)
             + 4.0 * min(max(V(TRIM2, VSS) / vdd, 0.0), 1.0);
        threshold = dac_offset + dac_step * code + comparator_offset;

        I(decision) <+ V(decision) - tanh((sense_current - threshold) / comparator_width);
        I(decision) <+ ddt(tau_comparator * V(decision));

        I(TOUT, VSS) <+ (V(TOUT, VSS) - 0.5 * vdd * (1.0 + V(decision))) / output_ohms;
    end

endmodule
