===================================
roastrip channel design review
===================================

1. Findings
===========

The plan was reviewed before design work began, with concrete cases worked
through at the worst corner, and changed where a case failed. Cases 22 and
23 were raised later against the same plan, and cases 10 to 21 come from the
reviews of the shaper change and of the first cut (section 2). Each finding
is listed with its fix and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The gain row spans exactly the cap_cmim corner ratio (0.9 to 1.1), so
       with C_f drawn for 2.02 pF the slow_cold gain, after the R_f droop of a
       100 ns pulse and the loop loss, lands at 0.446 to 0.449 mV/fC.
     - high
     - C_f is set from the gain bench at slow_cold and fast_hot on the
       extracted front end, inside a window of about 5 fF near 2.00 pF, with
       the loop loss held under 0.1%. A one-bit C_f trim is the fallback after
       three recorded attempts.
     - gain.sp prints the gain with the effective C_f, tau_f and the pulse
       droop: 0.4951 mV/fC at tt, 0.4515 at slow_cold and 0.5481 at
       fast_hot (whole sign-off run of CI on commit 81f265d, extracted front
       end, C_f re-centred at 36.195 um). At the ss_hot and ss_bcs
       crossings it reads 0.4498 and 0.5502, and 0.4500 and 0.5481 at
       ff_wcs and ff_hot_low (make crossings on the same netlists, with a
       130 us pseudo-transient), which stays open in signoff/pending with
       three recorded attempts.
   * - 2
     - A trim DAC mirrored from the constant-gm current moves 0.6 to 1.6 times
       over corners, so the codes cannot reach 0.5 uA at slow_cold for one
       sample in eight, and the step alone leaves 0.09 uA at fast_hot.
     - high
     - The DAC, F1 and its copy run from the temperature-flat current. Step
       0.12 uA, codes centred near 0.575 uA.
     - trim.py prints the chosen code and flags a code at either rail. In
       the whole sign-off run of CI on commit d4ea283 the 90 samples hold
       codes 1 to 5, none at a rail, with errors after trim of -0.050 to
       +0.052 uA (extracted front end).
   * - 3
     - A bias replica of F1 that drains into THR near 1.2 V, while F1 drains
       into FB near 2 V, shifts the threshold by 0.24 to 0.48 uA through the
       load's output resistance.
     - high
     - THR comes from a full copy of the F1 branch (load, follower gated by X,
       MR), with the DAC draining its source node FBR.
     - trim.py's untrimmed error: -0.083 to +0.236 uA over the 90 samples
       of the three corners (whole sign-off run, commit 81f265d). SENSE less
       THR with the DAC off over 3.0 to 3.6 V has no bench of its own.
   * - 4
     - F1 biased from the constant-gm core carries up to 47 uA at fast_hot, so
       the triode MS pulls SENSE up into FB and F1 leaves saturation.
     - high
     - F1 runs from the temperature-flat current, and VTRI comes from a servo
       that holds a replica MS at 0.80 V, clamped at 3.3 V.
     - rise.sp prints FB less SENSE: 1.32 V at tt, 1.36 V at slow_cold and
       1.30 V at fast_hot (whole sign-off run, commit 81f265d), and 1.25 to
       1.40 V at the four crossings (make crossings, same netlists). The case
       that came back at slow_cold, MS near saturation, is finding 15.
   * - 5
     - The noise budget did not close (1030 to 1070 e at 85 C) with a fold
       without degeneration, a 2 kHz VREF filter and a stage-1 ratio of 5.
     - high
     - C_d/C_f and F2/F1 raised to 10, degenerated fold sinks, 500 uA tail,
       VREF filtered near 20 Hz on at least 20 pF.
     - enc.sp prints the ENC with each group's share, at 85 C: 840 e at
       tt, 873 e at slow_cold and 811 e at fast_hot (whole sign-off run,
       commit 81f265d, extracted front end), after findings 10, 11, 25 and
       46.
   * - 6
     - FB's own capacitance besides C_f draws signal current through F1, so
       the comparator fires at the DAC current over 1.15.
     - medium
     - FB's extra capacitance kept under 5% of C_f, and the DAC codes centred
       on the remaining factor.
     - sense_margins.sp prints the ratio of F1's current change to the
       detector current: 1.040 at tt (schematic, commit 25aa0ff), and 0.979
       and 1.035 at ss, 85 C, 3.0 V with bcs and wcs passives (schematic,
       signoff sim signoff/crossings.toml sense_margins, commit 81f265d
       with that bench added). The held threshold is measured, not
       computed from this ratio, so the trim row covers it.
   * - 7
     - A 2 kHz VREF filter needs about 370 us to settle after a 1 us supply
       ramp, and a start-up bench that watched only the reference currents
       would pass while IN and EOUT still drift.
     - medium
     - The start-up circuit holds a bypass switch across the filter until the
       core has settled. VREF, VRF and VTRI are among the settled nodes.
     - startup.sp with 1 us and 1 ms ramps, judging VREF, VREFS and IN
       against vref_raw (finding 42): 43.7 us at tt, 47.1 us at slow_cold
       and 39.0 us at fast_hot (whole sign-off run, commit 81f265d), and 30
       to 62 us at the crossings (make crossings), after finding 18.
   * - 8
     - Bisecting all eight codes takes about 58 transients a sample, 3.6 CPU
       hours for 90 samples, which fills CI.
     - medium
     - Bisect at two codes, interpolate, bisect once more at the chosen code.
     - trim.py prints the trials it ran, 12 a sample at tt and 16
       elsewhere, each threshold bisected inside a predicted bracket. A
       sample takes 25 to 30 s at tt and 44 to 60 s at the other corners,
       and all 90 give a value with no restart (whole sign-off run of CI on
       commit 81f265d, eight at once).
   * - 9
     - At 3.6 V the comparator's output stage and the trim switches see the
       full supply on their gate oxide, above the 3.3 V rating, and no row
       measures it.
     - low
     - Analog devices stay at or below 3.3 V. The full-supply devices are the
       kit's 3.3 V class at +9%, stated in the datasheet.
     - channel.sp prints the largest gate-source voltage of each class. At
       fast_hot the logic class reaches 3.607 V as intended and the analog
       class 2.727 V, after finding 21 (whole sign-off run, commit
       81f265d).
   * - 22
     - The trim code is set once by pins, but a search that chooses a new code
       at each corner's own temperature and supply reports only the
       quantisation residue and never the drift after trim (a 2-sigma sample
       moves by 0.03 to 0.04 uA from 27 C to -40 C).
     - high
     - Each sample's code is chosen at its own process corner, 27 C and
       3.3 V, and held while the threshold is measured at the corner's own
       temperature and supply.
     - trim.py, in its search. The held code drifts -0.025 to +0.045 uA
       and the error after trim stays within -0.050 to +0.052 uA over the
       90 samples (whole sign-off run of CI on commit d4ea283).
   * - 23
     - The C_f current rings with the CSA loop, so after a 1.5 pC event it can
       come back above a low threshold and fire TOUT a second time, while a
       1 pC event alone passes.
     - medium
     - channel.sp adds a 1.5 pC event at the lowest code, and counts an error
       unless TOUT gives exactly one pulse for every event above threshold.
     - channel.sp gives one pulse for the 1.5 pC event at code 0 at tt,
       slow_cold and fast_hot.

2. Shaper change and first cut
==============================

The findings of the review of the shaper change (10 to 14) and of the first
cut (15 to 21) are listed in the following table. Figures name the bench,
the corner and the netlist, where the front end is the extracted csa and
follower_bank and the other blocks are schematic. They come from single
bench runs while the corners were closed, not from the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 10
     - Stage 2 and the output pole are limited by the kT/C of their
       capacitors, 541 e against about 300 e.
     - high
     - R_2 8 kOhm with C_2 24 pF, R_O 5.6 kOhm into 75 pF.
     - enc.sp at 85 C prints each group's share. ENC 869 e at fast_hot
       (extracted front end); 916 to 972 e over the three corners on the
       schematic before the shaper's last noise change.
   * - 11
     - A1 and A2 give about 301 e and 372 e through their 1/f noise.
     - high
     - Doubled tails, pair devices four times the area, the baseline
       resistor out of A2's noise gain. XRBS (70 kOhm) now adds about 8%
       to A2's noise gain (finding 34).
     - enc.sp shares; stability bench at the three corners (shaper margin
       77 to 78 degrees, schematic).
   * - 12
     - A2 cannot source the full-scale edge and runs open loop on the INL
       pulses.
     - medium
     - Class-AB output for A2 (opamp_ab).
     - tail.sp prints A2's source current at 1.5 pC; inl.sp at every corner.
   * - 13
     - The baseline resistor to VDD puts supply ripple on EOUT through the
       gain of stage 2.
     - medium
     - The baseline shift was a cascoded copy of the temperature-flat IBBL.
       It is a resistor from VDD again (XRBS), but into A2's virtual ground
       at VREFS, which follows VDD through its capacitors (finding 34).
     - supply.sp, the project's row eout_baseline_supply (within 50 mV/V):
       -22 mV/V at slow_cold, -8 mV/V at fast_hot (extracted front end).
   * - 14
     - EOUT is 22.5 kOhm behind 15 pF, so each pF of load costs 1.6% of the
       peak.
     - medium
     - Output pole 5.6 kOhm into 75 pF.
     - shaper_block prints the EOUT peak with 5 pF and 10 pF loads.
   * - 15
     - MS is not a triode, SENSE drifts into FB after 1.5 pC at slow_cold
       and the tail row reads -39.5%.
     - high
     - MS and MR at about 0.35 V, deep in triode, with VTRI from a
       half-width replica.
     - tail.sp within 0.13% at the three corners; channel.sp 0 errors at the
       three corners (extracted front end). sense_margins.sp prints the
       triode ratios and F1's margin on the schematic, since the drawn
       cells' devices are renumbered in their extraction.
   * - 16
     - The untrimmed threshold sits 0.05 to 0.45 uA high and the held code
       drifts to -0.165 uA at fast_hot.
     - high
     - Comparator preamp for a fast decision, DAC re-centred on the
       measured mean, drift printed per sample.
     - trim at the three corners, 30 samples each: -0.050 to +0.052 uA
       after trim, and the held code drifts -0.025 to +0.045 uA (whole
       sign-off run of CI on commit d4ea283).
   * - 17
     - VRF rises 0.27 V at 1.5 pC and rings for microseconds, and no row
       shows the servos' stability.
     - medium
     - One-stage VRF servo into 20 pF, vref_raw held by 10 pF, and the
       stability bench opens the VRF and VTRI loops.
     - channel.sp prints vrf_rise_mv (44 mV at tt); servo_pm_deg 86 to 90
       degrees at the three corners (schematic).
   * - 18
     - Start-up takes 160 to 183 us, longer than the 200 us
       pseudo-transient can be trusted to cover.
     - medium
     - START_N holds IN at VREF and shunts R_f and the CSA's gate filters
       while the references come up.
     - startup.sp: 31 us at tt, 49 us at slow_cold, 50 us at fast_hot
       (schematic), against the channel's 100 us pseudo-transient.
   * - 19
     - channel.sp does not judge EOUT's amplitude.
     - medium
     - Each event of 500 fC or more must give 0.667 mV/fC within 20% at
       EOUT.
     - channel.sp and tests/test_channel_check.py.
   * - 20
     - `make` fails on a fresh machine for want of matplotlib.
     - medium
     - `make tools` installs the Python packages, and .ci/run runs `make`
       before `make check`.
     - .ci/run in a clean clone with an empty HOME.
   * - 21
     - The start-up pull-up sees 3.6 V on its gate at fast_hot.
     - low
     - A diode in its source.
     - channel.sp's largest gate-source voltage per class.

3. Review of the changed blocks
===============================

The changes to the plan's blocks were reviewed by a reviewer who had only
the specification, the plan and the netlists. The parts were the CSA's
START_N power-up switches, the shaper's own VREFS and its IBBL baseline
current, the one-stage VRF servo, A2's class-AB output, the fold sinks at
0.3 V with the 550 uA tail, and the bias block's start-up pull-up. The
reviewer's figures come from its own ngspice decks on the schematics, at the
three corners and at the crossings, with the names below. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 24
     - The VRF servo leaves its range at 85 C with ss transistors or with ff
       transistors at 3.0 V. The replica units would need VRF below 0 V, so
       XMEL2 enters triode, the loop gain falls below 1 and R_f is 24 to 64%
       high (7.4 MOhm at ss, 3.0 V, 85 C, bcs). At the three corners the
       loop holds with 17 to 23 dB, which leaves R_f 2 to 4% high.
     - medium
     - R_f, R_pz and the replicas shortened near 50 um with the references
       above VSS (finding 43), csa redrawn, so VRF stays above 0.35 V.
       Closed.
     - bias_block at the crossings: VRF 0.485 V at ss_hot, 0.435 V at
       ff_hot_low, 0.448 V at ff_wcs and 0.537 V at ss_bcs, R_f within
       0.70 to 1.41% of its target and XMEL2 0.19 to 0.32 V from triode
       (signoff sim signoff/crossings.toml bias_block, commit 81f265d with
       the bench added); stability gives servo_pm_deg 86.5 to 89.6 degrees
       at the three corners (whole sign-off run on that commit).
   * - 25
     - The 1/f noise of the bias's flat current reaches SUM2 through the
       4 x IBBL mirror, whose gate filter corner is 8 kHz, and stage 2 has
       gain at DC. Integrated from 10 Hz the ENC reads 975 e at tt and 991 e
       at ss, 3.0 V, 85 C, wcs, 0.9% under the row. A noiseless baseline
       current takes 93 e off at tt.
     - medium
     - The baseline current is set by XRBS, 70 kOhm from VDD into SUM2,
       and the mirror, its filter and the IBBL output are gone. The
       current is the VREFS drop over XRBS, a flat current times a ratio
       of rppd resistors as before. It was reviewed first (section 4).
     - enc at 85 C, extracted front end: 840, 862 and 813 e at tt,
       slow_cold and fast_hot from 100 Hz (912, 936 and 876 e before), the
       references' share 45 e at tt (351 e before). The review's own decks
       give 894 to 912 e from 10 Hz.
   * - 26
     - The fold sinks give 203 to 209 e, above the plan's 200 e for the rest
       of the CSA, and with the mirror and cascodes the group reaches about
       245 e.
     - medium
     - None. The sink current cannot fall below the pair's 275 uA, and a
       0.4 V drop needs the headroom of finding 27. The ENC row is met.
     - enc prints csa_other (229 e at tt, 85 C, extracted).
   * - 27
     - At ss, 3.0 V, 85 C, bcs the constant-gm bias raises the tail to
       744 uA, and the fold cascode XM5 has 0.173 V across it against
       0.199 V of VDS,sat. The CSA loop gain drops to 50 dB at 1 kHz, with
       75 degrees of margin.
     - medium
     - No change was needed: with IN held near 1.6 V above VSS the fold's
       room at 3.0 V moved, and XM5 is now in saturation there. Closed.
     - sense_margins.sp prints XM5's VDS and VDS,sat: at ss, 85 C, 3.0 V,
       bcs 0.254 V against 0.197 V at idle and 57 mV of margin at least
       through a 1.5 pC event, and 185 mV with wcs passives (schematic csa,
       signoff sim signoff/crossings.toml sense_margins --schematic, commit
       81f265d with the bench and that corner added). make crossings
       (ss_hot) prints the gain and rise there.
   * - 28
     - The IBBL filter XMFB and XCB is not bypassed at power-up, so V2 is
       still 10 mV off 100 us after a 1 us ramp at ss corners, and the
       baseline current reaches 1% near 150 us.
     - medium
     - The filter is gone with the fix of finding 25.
     - The review's power-up decks (section 4): EOUT within 0.70% of its
       operating point 100 us after a 1 us ramp at every corner and
       crossing (1.28% before at ss, -40 C, bcs).
   * - 29
     - A 1 us supply ramp at ff, 3.6 V, 85 C with wcs passives stops with a
       time step too small at xbias.ngate.
     - medium
     - Cause not found. The start-up bench at the crossings is recorded in
       channel crossings.
     - make crossings (ff_wcs).
   * - 30
     - START_N releases part-way up a 1 ms ramp, and VREF then follows VDD
       only through its 20 pF against 0.7 pF to ground, ending 16 to 18 mV
       low at 3.6 V.
     - low
     - None. 0.8% of VREF, within the start-up row's 1%.
     - startup.sp, 1 ms ramp.
   * - 31
     - The start node of the bias start-up goes to -0.37 V during a 1 us
       ramp, and XMW carries 0.10 to 0.29 uA, not the 0.5 uA of its comment.
     - low
     - The comment gives 0.1 to 0.3 uA. The core starts at 1.2 to 1.3 us
       and the node rests at 7 to 22 mV after start-up.
     - startup.sp.
   * - 32
     - VREFS is kicked by 2.3 to 3.4 mV at 1.5 pC, not about 0.6 mV as its
       comment says.
     - low
     - The comment gives 2 to 3 mV. INL stays at 0.10 to 0.12%.
     - inl.sp (0.071 to 0.148% at the three corners, extracted front end).
   * - 33
     - The shaper's branch current is about 428 uA against the plan's
       440 uA.
     - low
     - None. Power is within the row.
     - power.sp.

No fault was shown in the START_N switches (leakage into IN at most 6 fA at
85 C, 5 to 8 fC of charge at release, negligible noise) or in A2's class-AB
output (73 to 76 degrees of margin and 36 to 40 dB of gain margin with its
real load at six corners). The reviewer's pseudo-transient operating point
at tt left OUT less IN at 39 mV against a settled 101 mV. On the project's
benches it is settled (gain.sp at tt, extracted front end: 101 mV at the
start of the run).

4. Review of the shaper's baseline resistor
===========================================

The fix of finding 25 changes the shaper's structure, so it was reviewed
before it was taken, by a reviewer who had only the specification, the plan
and the netlists with the change. The reviewer's figures come from its own
ngspice decks on the schematics, started from nodesets taken at the end of
a 250 us power-up, and compare the netlists before and after the change at
the three corners and the crossings. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 34
     - The plan sets EOUT's baseline by a current and never by a resistor
       to VDD, so that supply ripple does not reach EOUT through the gain
       of stage 2. XRBS is such a resistor.
     - low
     - None. SUM2 is held at VREFS, which follows VDD through its
       capacitors, so the ripple across XRBS is small. The reviewer's AC
       runs from 1 kHz to 10 MHz give the same EOUT per volt of VDD before
       and after within 0.3% at tt and slow_cold, and a DC step moves EOUT
       by -2.56 mV/V from VREFS against -2.65 before (tt). XRBS adds about
       8% to A2's noise gain, and its own share is 46 to 51 e.
     - supply at the three corners (eout_baseline_supply), enc shares.
   * - 35
     - VREFS now reaches EOUT with a gain of about 1.27 (1 + R_2F/R_BS) in
       place of 1. The charge kick of the VREFS bypass XMBY2 at release
       leaves VREFS 1.6 to 6.4 mV high after a 1 us ramp, which shows at
       EOUT as 2.1 to 8.1 mV (6.5 mV before at the worst case) and decays
       with the pseudo-resistor's time constant, about 32 ms at tt.
     - low
     - None. EOUT is within 0.70% of its operating point 100 us after the
       ramp at every corner and crossing.
     - The reviewer's power-up decks, 1 us and 1 ms ramps.
   * - 36
     - The comment of XRBS gave about 0.37 V between VREFS and V2. The
       review measured 0.342 V at tt and 0.314 to 0.372 V over the corners
       and crossings (0.346 V before).
     - low
     - The comment gives 0.31 to 0.37 V.
     - The reviewer's operating points.
   * - 37
     - EOUT per volt of VDD peaks at 18.6 to 22.7 V/V near 160 to 250 kHz at
       every corner, before and after the change alike. The reviewer reads
       it, without a run that isolates it, as the detector's 20 pF to
       ground seeing VREF follow VDD. A 0.1 V step of VDD in 10 us throws
       EOUT by 337 mV for a while at tt.
     - medium
     - None yet. It is not caused by the change. The supply row judges the
       DC move only, and the specification gives no ripple figure. The
       board must filter VDD near 200 kHz (datasheet, limits of use).
     - The reviewer's AC runs of EOUT against VDD.

No fault was shown in the baseline and A2's headroom (V2 stays 0.19 V or
more below VDD at 1.5 pC at every corner and crossing, the same as before,
with a mismatch sample at ff, 85 C, 3.0 V reaching 0.157 V), in the
mismatch of the baseline (sigma 5.45 mV of VREFS less V2 over 30 samples at
tt, 5.57 mV before) or in the power at tt (5.14 mW against 5.16 mW). A1's
output reaches 0.21 V at ss, -40 C, bcs for 1.5 pC, which does not come
from the change. The review did not run A2's loop stability with XRBS, the
INL over the whole charge sweep, the threshold and trim, or any extracted
netlist. Those are covered by the project's stability, inl and trim
benches on the extracted front end.

5. Review of the drawn channel and of the supply and readout plan
=================================================================

The channel with every binding row met on the extracted front end (commit
4fe96e8) was read as netlists and waveforms, with the whole CI in a clean
clone and an .ac run with its source on VDD (findings 38 to 41). The plan's
changes that followed, references above VSS and the peak-and-hold and
multiplexer, went to a reviewer who had only the specification, the plan
and the netlists, and who worked by hand calculation and two runs of the
bias block alone with a VSS-referred vref_raw (findings 42 to 46). The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 38
     - VREF follows VDD while the detector returns to VSS, so IN moves
       0.99 V a volt of supply and each millivolt is 20 fC of signal. EOUT
       moves 20.8 V/V near 100 to 200 kHz, and a 10 mV step in 100 ns
       throws EOUT up by 149 mV and fires TOUT at tt.
     - high
     - VREF, VREFS and EOUT's baseline referred to VSS: vref_raw is the
       temperature-flat current in an rppd string to VSS, and every
       reference filter and bypass returns to VSS.
     - psrr.sp, row eout_supply_rejection (at most 0.1 V/V): EOUT 0.033,
       0.029 and 0.039 V/V at its peak near 237, 200 and 282 kHz, IN 1.52,
       1.39 and 1.70 mV/V at tt, slow_cold and fast_hot; supply.sp, row
       supply_step_tout: no TOUT pulse on the 10 mV step at any corner
       (whole sign-off run of CI on commit 81f265d, extracted front end).
       The planted fault vref_filter_to_vdd, a VREF filter capacitor
       returned to VDD, fails eout_supply_rejection with 5.0 to 5.95 V/V
       (fault check of the same run).
   * - 39
     - The row eout_baseline_supply judges EOUT against VREF, an internal
       node, and reads 11.9 mV/V at tt, while EOUT against VSS moves
       999 mV/V.
     - high
     - Rows judge outputs at their pins against VSS.
     - supply.sp, row eout_baseline_supply, EOUT against VSS per volt of VDD
       from two settled operating points 0.1 V apart: 2.8, 2.3 and 6.6 mV/V
       against a limit of 50 mV/V (whole sign-off run on commit 81f265d).
   * - 40
     - The whole CI used 757 CPU-minutes and took 107 minutes on 8 cores,
       against an aim of 30, and a 2-core machine stopped at 120 minutes
       cannot pass it.
     - high
     - Each bench within 10 minutes on one core at its slowest corner, and
       the whole run near 10,000 CPU-seconds. The drawn cells are
       simulated with their parallel fingers merged (design notes,
       section 1.5).
     - .ci/run in a clean clone with an empty HOME on commit 81f265d: 13.5
       minutes and 5467 CPU-seconds on 8 cores, and 43.1 minutes and 5074
       CPU-seconds held to 2 cores (taskset -c 0,1, second clean clone). The slowest bench is stability, 113 s
       at slow_cold, and a trim sample takes at most 60 s, with 12 trials
       at tt and 16 elsewhere (design notes, section 1.5).
   * - 41
     - Rows 1 to 9 and 16 of this record said "pending" or "still to run"
       while the README showed them met.
     - low
     - Each row's last column names the run that covers it now.
     - Rows 1 to 9, 16 and 22 of sections 1 and 2 name the whole sign-off
       run of CI on commit 81f265d, or the crossing and block runs on that
       commit, for their figures.
   * - 42
     - Referred to VSS, vref_raw passes the power-up timer's trip level at
       a supply of 1.22 to 1.42 V, and the filters then hold VREF hundreds
       of millivolts low for hundreds of milliseconds, which a start-up
       bench that judges each node against its own final value passes.
     - high
     - START_N released only above a VSS-referred supply with vref_raw
       settled, and VREF, VREFS and IN judged against vref_raw. The level,
       near 2.75 V at tt, follows vref_raw's 10% spread and was not reached
       at 3.0 V at ss_hot_bcs (startup, commit b8129b4). It now lies near
       2.5 V at tt.
     - startup.sp judges the references against vref_raw and its row
       holds VDD at the release under 3.0 V: settled in 43.7, 47.1 and
       39.0 us after a 1 us ramp (whole sign-off run on commit 81f265d),
       released at 2.64, 2.69 and 2.61 V of VDD on the 1 ms ramp at tt,
       slow_cold and fast_hot, and at 2.51 to 2.88 V at the five
       crossings, with VREF within 2.5 mV of vref_raw (startup and make
       crossings, commit a5ef1e6). The level trips at 2.35 to 2.79 V,
       and at 2.77 to 2.84 V over eight mismatch samples at ss_hot_bcs
       (bias_block, same commit).
   * - 43
     - The R_f replicas need about 1.61 V of gate drive at tt, so with
       vref_raw near 1.6 V above VSS VRF falls to 0.14 to 0.16 V, the VRF
       servo's mirror reaches triode and R_f sits 13 to 27% high.
     - high
     - R_f, R_pz and the replicas shortened near 50 um before VREF moves,
       and the VTRI clamp's gate on a VDD-referred node; csa redrawn and
       C_f re-centred on the extraction.
     - bias_block: VRF 0.483, 0.526 and 0.438 V at tt, slow_cold and
       fast_hot (commit 4ecacb1), and 0.485, 0.435, 0.448 and 0.537 V at
       ss_hot, ff_hot_low, ff_wcs and ss_bcs, with R_f within 1.41% of its
       target and XMEL2 0.19 to 0.32 V from triode (signoff sim
       signoff/crossings.toml bias_block, commit 81f265d with the bench
       added to that configuration).
   * - 44
     - One channel's channel.sp takes 133 s at tt, so a 16-channel chip run
       the same way costs at least 35 minutes a corner.
     - high
     - The chip bench starts from one channel's operating point copied to
       all 16 and runs about 20 us; scans and rates on the model.
     - Not built yet (signoff/pending, readout), for the chip's part of
       the peak-and-hold issue and the issues after it. channel.sp takes
       27 to 29 s a corner (whole sign-off run on commit 81f265d).
   * - 45
     - A reset landing on an event's falling tail charges C_H to the tail
       and reads a false event, about a third of resets at 100 kHz.
     - high
     - After a reset the peak-and-hold arms only near EOUT's baseline, and
       PEAK counts only after EOUT has risen through that level.
     - Not built yet (signoff/pending, peak_hold); the peak-and-hold issue
       builds the block with this arming and its reset test.
   * - 46
     - A MOS baseline current adds about 150 e, and a 10 pF C_H about
       208 e, so the total at AOUT nears 900 e.
     - medium
     - A2's own reference 0.11 V below VREFS from the same rppd, and C_H of
       20 to 25 pF.
     - The baseline part is built: VREFB from the rppd string, filtered
       near 5 Hz, with XRBS gone; enc.sp prints its share, 59 e of 840 e
       at tt (59 and 60 e of 873 and 811 e at slow_cold and fast_hot, whole
       sign-off run on commit 81f265d). C_H is not built yet
       (signoff/pending, peak_hold), for the peak-and-hold issue.
