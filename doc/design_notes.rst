=============================
roastrip channel design notes
=============================

1. Failures met and their fixes
===============================

Each note below is a failure met while the first cut of the channel was built,
with its cause and its fix. Figures name the bench and corner that showed
them. Runs are on the schematic unless a note names the extracted front
end.

1.1 Charge amplifier and followers
----------------------------------

- The fold nodes sat at 0.62 V, which left X little room at the low end. The
  nMOS cascode gate diode was too strong, so it was widened to 3/4 um, which
  drops the fold nodes to 0.51 V.
- The pMOS cascode XM10 lost saturation at fast_hot (-0.05 V). VCP was too
  low, so its diode was resized to share the margin between the mirror and
  the cascode.
- The fold sinks ran 3% low because the contact heads of their short rppd
  degeneration add more, in proportion, than in the 1/32 replica. The sink
  resistor was shortened to 9.2 um against 76.8 um in the replica.
- The 10 uA bias diodes are mirrored 50 times into the tail, and their noise
  reached IN through the tail and fold nodes (about 290 e in a .noise
  estimate of the front end alone at tt and 85 C, run outside the project's
  benches). Each bias gate is now filtered by a long triode device into a MOS
  capacitor, which brings it to about 110 e in the same estimate. The filters settle in about 9 us at power-up.
- F1's current change was 1.04 to 1.05 times the detector current, because a
  short load lost current as FB rose (front-end block bench, tt). An 80/8 um
  load brings it to 1.02 in the same bench.

1.2 Shaper
----------

- The structure of three amplifiers with A3 driving EOUT gave about 1540 e at
  85 C for the shaper alone in a behavioural model of that structure (not a
  bench of the project), because EOUT carries only 0.107 uV an electron
  and the last amplifier's noise and kT/C of small capacitors land on it
  unfiltered. The last pole is now passive (22.5 kOhm into 15 pF and the
  EOUT load), and A2 carries the whole gain of 2.92. This changes the plan's
  block contents and is listed for review in the design review record.
- A divider reference for A2 added about 340 e through its noise gain of
  four (shaper block bench noise estimate at tt and 85 C). A2 takes VREF, and a resistor from VDD into its summing node sets the
  baseline instead.
- A2 could not source the rising edge at 1.5 pC, which needs about 90 uA
  above its idle current. A 50 uA pull-up on its output keeps the sink side
  in class A.
- One compensation zero could not serve both amplifiers. A2 crossed near
  280 MHz with 14 degrees. Rz is now 3.7 kOhm with 3.2 pF, the output device
  is wider, and 7.7 pF on A2's summing node halves its loop gain at high
  frequency.

1.3 References, comparator and trim DAC
---------------------------------------

- The VREF pseudo-resistor at zero bias measured 43 TOhm, so the operating
  point of VREF was set by simulator leakage and did not converge. Its gate
  follows a 10 nA replica, which holds it at 330 to 470 MOhm over corners.
- The kit's 55 mOhm plate resistor of cap_cmim on a high-impedance node drove
  the operating point to NaN. Every cap_cmim top plate in the bias generator
  is on VDD or VSS.
- A cascoded constant-gm core failed to converge at some corners. A simple
  core of long devices with cascoded outputs replaced it.
- On a 1 ms supply ramp VREF froze 43 mV low when the bypass opened, because
  the first core moved 5%/V with the supply. The bypass timer is now held in
  reset until the raw reference passes about 1.1 V.
- The VTRI servo oscillated at slow_cold, where the replica MS is near
  saturation and its gain rises. Its output mirrors run at a quarter of the
  pair current with 2 pF as the dominant pole.
- A one-stage VRF error amplifier had an offset that moved with VRF, giving
  3% error on R_f. A two-stage amplifier fixed it.
- With the DAC switches in the sink sources, a 7 to 0 code change pulled
  98 fC out of FBR. The bit currents are now steered to VDD (5 fC).
- Strong positive feedback in the comparator's loads gave a 25 ns delay. A
  ratio of 0.36, a wide short pair and a first inverter that trips near 1 V
  give 14.8 ns at 100 mV overdrive (comparator block bench, tt).

1.4 Whole channel
-----------------

- The operating point of the whole channel did not converge, while the
  blocks alone did. Newton steps swing the VRF servo, which turns R_f off and
  leaves the CSA without its DC path. Every analysis now starts from the end
  of a 200 us pseudo-transient (ngspice's optran), set once in the sign-off
  configuration.
- With a supply ramp in that pseudo-transient, ngspice holds every DC current
  source at zero for the operating point and the whole run, so the channel
  benches first ran without detector leakage. The ramp is off.
- The trim search spent 85% of its time on operating points, one for each of
  27 transients, about 7 CPU minutes a sample. All trials at one temperature
  and supply now share one transient, paused after each pulse. A PWL altered
  during a pause loses its breakpoints, so a pulse could be stepped over, and
  an altered pin source stops the run. The pulses therefore come from a fixed
  gate source whose height is a DC level set between trials, and the trim
  pins follow a schedule written into the deck. A sample now takes about
  70 s.
- The trigger fires near 1.22 times the DAC current with 100 ns pulses, not
  at the DAC current over 1.15 as planned, because SENSE settles with a time
  constant of several tens of ns and the comparator needs overdrive to fire
  within the pulse. With the planned codes the untrimmed error at tt was
  +0.23 to +0.34 uA and samples reached code 0. The DAC unit is now 0.08 uA
  and its offset 0.16 uA, which gives a threshold step near 0.1 uA centred
  on 0.5 uA.
- The pseudo-transient operating point failed on 2 of 30 mismatch samples at
  tt with a time step too small, while nodes sat beyond the rails. The trim
  search retries such a sample with a 20 ns step, which converged on the
  sample that was tried.
- rise.sp first read F1's current in MS, whose drain was still moving at the
  end of the pulse, and gave a ratio of 0.89. F1's own drain current gives
  1.04 (rise.sp, tt).

1.5 Sign-off run time
---------------------

- The project's CI did not finish within its 7200 s. The whole sign-off run
  on commit f534849 (clean clone, empty HOME, eight cores) spent 7276 s in
  its spec check, and the trim bench's 90 samples took 52432 s of it, summed
  over the samples. One slow_cold sample took 730 s: each of its three
  transients spent about 185 s in the power-up, 177 s of it in the first
  45 us, where a breakpoint every 20 ns cut each step to about 5 ns (10668
  time points), and the fixed schedule of 13 pulse slots a code ran about
  twenty slots that no trial used.
- A breakpoint every 100 ns takes about 2800 points to 50 us. tt sample 8
  and slow_cold sample 5, which stop without breakpoints at 7.9 and 12.8 us,
  powered up with it, and so did 56 of 56 power-ups to 50 us of mismatch
  samples 1 to 11 of each corner, at the corner's conditions and at 27 C and
  3.3 V, and tt sample 12 (extracted front end, six at once). The
  code is now set while the transient is paused, so the choice and the
  measurement of the held code at 27 C and 3.3 V share one transient, and
  a sample takes two transients, one at tt. A run that stops after its
  power-up is powered up again too.
- The pins first took a new level from the gate of the next pulse slot.
  With a 10 ns copy the change from code 1 to 6 stopped slow_cold sample 1
  at 27 C with a time step too small at that gate's edge, and with a 2 ns
  copy samples 4 and 8 of the first 16 stopped in the same way and were
  powered up again (trim bench at slow_cold, 30 samples, stopped after 16).
  A latch pulse 3 us after the onset now copies the level within its own
  1 ns edge, between two breakpoints, as the pin sources' edges were before.
  The trim bench at slow_cold then gave the same figures for samples 1 to 8
  and 30 of 30 samples with no restart, and so did fast_hot (signoff sim,
  30 samples each, commit 4142016).
- At tt on the same commit sample 3 stopped at 7.9 us into its first
  power-up, at code 0, and the sign-off counted it as giving no value,
  since its log holds ngspice's error, although the restart with the 30 us
  ramp gave a figure. With 100 ns breakpoints alone this power-up stops
  every time, and with breakpoints every 20 ns from 3 to 16 us, where the
  sinks come up, it does not. That window takes about 4800 time points to
  50 us, against 2800 with 100 ns alone and 10668 with 20 ns throughout,
  and 15 of 15 power-ups passed with it (tt samples 3 to 8 and 20,
  slow_cold samples 3, 5, 11 and 20, fast_hot samples 1, 3 and 20, at
  their own corner or at 27 C and 3.3 V, eight at once). The trim bench at
  tt then gave 30 of 30 samples with no restart, sample 3 with the same
  figures as in its restarted run (signoff sim, commit cf98d2d).
- With the code set while paused, the model's calibration first ran all
  eight codes in one transient. At slow_cold and fast_hot code 3 then fired
  at 0.493 uA, below its bracket, so every sample of those corners gave no
  value (make trim-model, tried before commit 1afafc0). The cause is not
  found. Runs of three codes, as before, calibrate at every corner; 2 tt and
  11 slow_cold model samples still cannot be mapped, against 4 before.
- Every bench on the drawn front end ran four to seven times slower than on
  the schematic (gain at tt, one core: 92 s extracted, 15 s schematic),
  because Magic writes one device for each gate finger, 677 MOS instances
  in csa and follower_bank against 60 in their schematics. `make layout` now
  merges each device's parallel fingers into one instance with m copies
  (roastrip.fingers), and every configuration simulates that netlist (gain
  at tt: 19 s, 0.49458 mV/fC as before). The single bench runs at tt give
  the figures of the separate fingers within 0.3% (startup, 31.43 against
  31.53 us) or the last printed digit, and equal in gain, ENC, tail, power
  and the phase margins (signoff sim, commit 25aa0ff against 4fe96e8). The
  whole CI then took 17.8 minutes and 126 CPU-minutes on eight cores, in
  place of 107 minutes and 757 CPU-minutes (clean clone, commit ef4c38a).
- The first merge wrote each device with ng fingers in place of m copies.
  The ENC at tt and 85 C then read 869.5 e against 839.9 e, with the input
  pair's share at 467 e against 411 e (enc, merged with ng), because the
  kit's model gives one device of 120 fingers more channel, gate- and
  bulk-resistance noise than 120 separate ones. A single 2400/0.5 um pMOS
  at 1.27 mA gave 1.82 nV/rtHz at 10 MHz with ng=120 and 1.53 nV/rtHz as
  120 instances or with m=120, so m was taken.
- A trim sample at slow_cold still took 75 s alone (slow_cold sample 1, one
  core), of which 26 s and 24 s were its two power-ups and about 20 s its
  33 trials. With the first pulse at 105 us in place of 205 us, which is
  twice the longest start-up that the startup bench measures, the
  power-ups took 21 and 22 s and the sample 69 s, with the same figures in
  every digit on slow_cold samples 1 and 15 and fast_hot samples 1 and 2.
  Nearly all of a power-up is the pacing of its first 45 us, which the
  stops recorded above need. The operating points' pseudo-transient went
  from 200 to 100 us for the same reason, and gain at fast_hot read
  0.54741 mV/fC with either, tau_f 8.117 against 8.112 us (signoff sim,
  commit 32a6000 with the change).
- The front end alone (signoff/frontend.toml: csa and follower_bank with
  their references from sources and no start-up sequence) does not settle
  in a 100 us pseudo-transient: OUT stays at 3.298 V, at VDD, and
  frontend_gain at tt stopped with ngspice's "argument out of range for
  divide" (whole CI on eight cores, commit 1373968, and signoff sim alone).
  Its pseudo-transient is back at 200 us, where frontend_gain at tt reads
  0.49576 mV/fC; the channel's configurations keep 100 us.
- In the same run slow_cold trim sample 28 stopped at 193 us, in a trial at
  27 C and 3.3 V, with a time step too small at IN, and its restart with the
  30 us ramp stopped at 121 us in the same way. The sample gave its figures
  but counted as giving none. Run alone with signoff's start-up file it
  stopped the same way, and without that file it did not. ngspice ran the
  sign-off's pseudo-transient before every uic transient and discarded its
  result, yet the transient then took a different path. The trim session
  now switches the pseudo-transient off (optran 1 1 1 0 0 0), and sample 28
  gives the same figures with no restart in 70 s. tt samples 1 and 15 give
  the same figures in every digit as in the whole run (roastrip.trim alone,
  commit fa85a49 with the change).
- The shaper_gate_pin fault's patch no longer applied once the shaper took
  its VREFB pin (commit b65945b), and the fault check failed. The patch now
  carries the new instance line.
- The whole CI on commit beefe51 (clean clone, empty HOME, eight cores)
  took 42.3 minutes and about 17,850 CPU-seconds, against the 10,000 that
  fit 30 minutes on eight cores and 100 on two, and the trim bench took
  about 12,300 of them: a sample took 109 s at tt, 175 s at slow_cold and
  128 s at fast_hot with eight runs at once, and tt sample 1 alone 66 s,
  33 s of it in the power-up, whose 5199 time points to 105 us lie 3266 in
  the 20 ns pacing from 3 to 16 us and about 1320 from 16 to 45 us. The
  attempts on it follow, each on the extracted front end and at commit
  beefe51 with the change.
- A reltol of 1e-3 in the trim session moved the threshold of some samples
  by more than the resolution, and KLU in place of the sparse solver made
  the sample slower. Neither was kept.
- Each condition started warm from the nominal sample's node levels at that
  condition, written as .ic lines, with the power-up timer discharged so
  that START_N bypassed the references to the sample's own levels again.
  With uic the transient stopped at 5e-18 s with a time step too small at
  IN, because the devices' internal nodes start at zero. Without uic the
  operating point with every node held converged, and tt sample 1 ran to
  160 us in 8.4 s and gave its CI figures, but later resumes stopped with
  a time step too small at IN (tt sample 2 at 145 us, slow_cold sample 1
  at 193 us, fast_hot sample 1 at 225 us). With the same .ic lines set to
  zero, so that the start was the discharged one with uic, tt sample 2
  stopped in the same way at every ramp, while without them tt samples 1
  and 2 ran clean: the held nodes' own matrix entries change the solver's
  path. Nodesets of the same levels in place of .ic lines gave no
  operating point on tt samples 1 and 2. None was kept.
- Each condition started from the sign-off's pseudo-transient operating
  point (200 ns steps for 100 us) with the supply flat and the pacing moved
  beyond the run. tt sample 1 alone then took 28 s against 39 s, 8.4 s of
  it to the first pulse against 19.1 s, and 6 of 6 samples gave their CI
  figures in every digit. Over 90 samples (3030 CPU-seconds, eight at once)
  the operating point stopped with a time step too small at IN on tt
  sample 10 and fast_hot sample 22 at 27 C and 3.3 V, with a 10 us source
  ramp in it on 4 other samples, and with 100 ns steps on all 30 fast_hot
  samples at 85 C and 3.6 V, while tt and slow_cold ran clean. Each such
  sample is powered up again and gives no value. EOUT at the first pulse
  also moved by 21 mV between the ramped and the unramped operating point
  (fast_hot sample 22 at 27 C: 1.186 against 1.207 V), since its baseline
  has not settled in 100 us in either. The power-up from discharged nodes
  stays.
- The search now bisects each threshold inside a bracket predicted from
  what the sample has shown, without trying the bracket's ends, and over
  the whole range only where the bracket misses (doc/trim.rst, section
  2.3). A sample takes 12 trials at tt and 16 elsewhere, against 25 and
  33. The trim bench at tt, slow_cold and fast_hot over 30 samples each
  gave 90 values with no restart and no bracket missed, errors from -0.050
  to +0.060 uA after trim, and 3961 CPU-seconds in 536 s (signoff sim,
  eight at once), a sample taking a median of 30, 51 and 52 s.
- With the brackets, .ci/run on commit 81f265d in a clean clone with an
  empty HOME took 13.5 minutes and 5467 CPU-seconds on eight cores, and
  43.1 minutes and 5074 CPU-seconds held to two cores (taskset -c 0,1, a
  second clean clone), both green. The trim bench gave the same 90 values
  in both runs, with no restart.

1.6 References above VSS
------------------------

- With VREF a fixed drop below VDD, IN followed VDD while the detector
  returns to VSS, so each millivolt of supply was 20 fC of input: EOUT
  moved 20.9 V/V at 237 kHz (psrr, tt, commit e74bb37), about 970 mV/V of
  VDD once settled, and a 10 mV step fired TOUT once (supply, tt). vref_raw
  is now the temperature-flat current in an rppd string to VSS, every
  reference filter and bypass sits on VSS, and START_N waits for a
  VSS-referred VDD level and a settled vref_raw. The same benches read
  0.033, 0.029 and 0.039 V/V at 237, 200 and 282 kHz, 2.8, 2.3 and
  6.6 mV/V, and no TOUT pulse at tt, slow_cold and fast_hot (psrr and
  supply, commit 4ecacb1, extracted front end).
- The model bench then stopped at tt: "A2's output reaches
  3.096 V and its linear response 3.096 V, so it does not saturate" (model,
  tt, commit 4ecacb1). Its swing run stepped the shaper's input 1 V above
  its rest, and with A2's output resting 0.36 V lower than before, A1's
  output reached its own lowest level (0.249 V against a linear 0.258 V)
  while A2 stayed linear. The step is now 1.3 V, A2's output stops at
  3.297 V at tt (2.7 mV below VDD), and the fit accepts a stop of either
  amplifier, taking the highest level that A2's output reaches. A stage-1
  gain read too high would hide a shaper that never stops, a case kept in
  the tests as a listed miss.
- The block benches frontend_block and opamp_block, which CI does not run,
  had not run since the CSA took START_N (commit 1f25aef) and since A2
  took VREFB in place of the baseline resistor (commit b65945b):
  "Too few parameters for subcircuit type csa", and a swing sweep that
  stopped in the operating point's pseudo-transient from -0.5 V. Both now
  carry the current pins and sizes with references above VSS, and
  frontend_block holds VRF and VTRI at the bias block's tt levels, since
  its ideal servos did not converge (signoff sim, tt). It and sense_margins
  read device currents by name and run with --schematic.
- C_f moved the charge gain to 0.45266 mV/fC at slow_cold and 0.54947 at
  fast_hot once the references moved (gain, commit 4ecacb1, extracted front
  end), 0.1% under the row's top. C_f and the C_d units went from 36.15 to
  36.195 um, and gain reads 0.45155, 0.49515 and 0.54814 mV/fC at
  slow_cold, tt and fast_hot, 0.34% inside either end (gain, commit
  beefe51).
- At ss, 85 C and 3.0 V with bcs passives START_N was never released
  (startup, ss_hot_bcs, commit b8129b4), and at ss_bcs it rose only once
  the 1 ms ramp had ended. The supply monitor's drop and vref_raw are both
  the flat current times an rppd, which spreads by 10% over the corners, and
  a level near 2.75 V at tt left less than that below 3.0 V. XRT1 now drops
  0.93 V in place of 1.16 V and XRT2 takes the rest of clamp_gate's 1.36 V,
  so the release on the 1 ms ramp lies at 2.51 to 2.88 V over the corners
  and crossings (startup and make crossings, commit a5ef1e6). The level is
  not taken lower, because vref_raw still rises by about 0.2%/V of VDD after
  the release and VREF's filter keeps that rise as an offset, 2.5 mV at
  ff_wcs on the ramp to 3.6 V against the bench's 5 mV band.
- With XRT1 at 710 um the fault copy with one of VREF's filter capacitors
  on VDD stopped in the pseudo-transient operating point at tt ("Transient
  op failed, timestep too small", psrr, commit 701bb7a), so the fault check
  could not judge its row. The stop comes between 15 and 30 us of the
  200 ns pseudo-transient, before START_N rises, and moves with the
  resistor's length alone: on psrr's deck at tt the fault copy stopped at
  690 and 710 um and the product at 700 um, while 705, 715, 720, 730 and
  898 um converged in both. XRT1 is 720 um, where both converge at the
  three corners. The operating point's sensitivity to such a change is not
  mended and can return with any other one.
- With the gate filter capacitors XMC2 and XMC3 in a row of their own
  (section 3), the stability bench's operating point stopped at tt with a
  time step too small between 10 and 20 us of the 200 ns pseudo-transient,
  while 100, 150, 250, 300 and 400 ns steps and a plain transient of the same
  power-up ran through (the bench's deck at tt, run by hand). Every other
  bench converged at the three corners. The stability bench now takes such
  a stop once more on the circuit loaded afresh, with 250 ns steps for the
  same 100 us, and prints op_retried; at tt it then gives 71.58, 59.83 and
  88.44 degrees for the CSA, the shaper and the servos, the figures of the
  sign-off run on commit 81f265d to the README's digits (signoff sim
  stability at tt, extracted front end). The whole sign-off run of CI on
  commit d4ea283 took the same retry at tt and gave the same figures.
- On the same netlists `make crossings` with 200 ns steps in its 130 us
  pseudo-transient stopped gain, rise and tail at ss_bcs with a time step
  too small. The gain deck at ss_bcs, run by hand, converged with 100, 150
  and 250 ns steps, each giving 0.5502 mV/fC, and stopped with 200 and
  300 ns. signoff/crossings.toml now takes 250 ns steps, with which every
  crossing run converges and gives the figures of doc/crossings.rst.

2. Corners on the schematic
===========================

Each note below is a failure met while the corners were closed, with its
cause and its fix. Figures name the bench and corner that showed them.

- After a supply ramp IN charged through R_f alone, at about 0.3 uA, and
  took 120 us to reach VREF (startup.sp, tt, 183 us). While START_N is low
  the CSA now ties IN to VREF (XSU) and shunts R_f (XSH), so the loop stays
  closed as the references come up (startup.sp: 31 us at tt, 49 us at
  slow_cold, 50 us at fast_hot).
- The gate filters of the CSA held the tail and the sinks off for tens of
  us, and the tail came up first and drove the fold nodes to VDD. Each
  filter is shunted while START_N is low (XSB1 to XSB3).
- With XSH alone the loop rang near 1 MHz for 10 us once IN reached VREF,
  because SENSE sat at FB until VTRI came up and the C_f path was lost. With
  XSU alone X stayed at its rail and OUT recovered with tau_f after the
  release (90 us). Both switches together fixed it, and the VTRI servo's
  output mirrors run 1:1 to slew faster.
- The two-stage VRF servo rang for several us after 1.5 pC and VRF rose by
  0.27 V (channel.sp, tt). It is one stage into 20 pF now, and VRF rises by
  44 mV (channel.sp, tt, vrf_rise_mv).
- With the 20 pF straight on VRF the pseudo-transient operating point
  stopped with a time step too small at slow_cold and fast_hot. The
  capacitor hangs behind 2 kOhm.
- At 5 uA the VRF amplifier settled in 60 us at fast_hot, because the
  replica moves rf_source by only a few percent of VRF. It runs at 20 uA.
- The VRF loop opened at the amplifier's input turned past 180 degrees,
  since VRF moved vref_raw, and with it rf_target, through the replica's
  gate capacitance. vref_raw carries 10 pF, and the stability bench opens
  the loop at the amplifier's output lead (XRVO), which every path passes.
- The pseudo-transient operating point with a 100 ns step failed at
  fast_hot on the stability deck. The step is 200 ns.
- The start-up pull-up XMW saw the full supply on its gate. A diode in its
  source keeps it under 3.3 V.
- The fold sinks and their 0.2 V degeneration gave 299 e at 85 C (enc.sp,
  tt). The drop is 0.3 V and the tail 550 uA, which gives 246 e in the same
  run.
- The enlarged pairs of the shaper's amplifiers kicked their VREF input
  by about 0.6 mV at 1.5 pC, which moved IN and raised the charge gain by
  4% (gain.sp, tt, 0.522 against 0.501 mV/fC). The shaper takes its own
  filtered copy VREFS.
- The charge gain window is narrow: on the extracted front end gain.sp
  gives 0.4524 mV/fC at slow_cold and 0.5499 at fast_hot, so C_f at
  1.970 pF leaves under 0.6% either side.

- The shaper's baseline current came from the bias's flat current through
  a 4 x mirror whose gate filter corner was 8 kHz, so the flat current's
  1/f noise reached SUM2 with the DC gain of stage 2 (enc, 85 C,
  extracted front end: references 351 e of 912 e at tt, and about 1020 e
  at slow_cold from 10 Hz in the review's decks). The filter also held V2
  off by 1.28% 100 us after a 1 us ramp (ss, -40 C, bcs). A 70 kOhm rppd
  from VDD into SUM2 now sets the current from the VREFS drop, and the
  mirror, its filter and the IBBL output are gone (enc: 840 e at tt,
  references 45 e; review finding 25).

3. Drawn front end
==================

Each note below is a failure met on the extracted front end, with its cause
and its fix.

- The CSA loop read a phase past 180 degrees from 10 Hz to 20 kHz with
  a loop gain near 2,500, so the stability bench gave no margin (stability, tt,
  extracted), while the schematic gave 73 degrees. The extraction showed
  11 fF between the X and VREF trunks, which ran side by side over the
  cell's height. VREF is held by 20 pF and 1.6 GOhm, so X drove it at 5e-4
  of its swing, and with the CSA's gain near 10,000 that inner loop had a
  gain above 1. It also kicked VREF by 0.4 mV at 1.5 pC and added about
  0.5% to the charge gain. The VREF trunk now lies between IN and VDD, the
  coupling is below 0.1 fF, and the loop reads 71.7 degrees (stability,
  tt, extracted).
- With that coupling gone gain.sp gave 0.4494 mV/fC at slow_cold. C_f is
  re-centred at 1.966 pF (36.15 um), which gives 0.4514 at slow_cold,
  0.4946 at tt and 0.5474 at fast_hot (gain.sp, extracted front end). The
  C_d units follow C_f, so that R_pz C_d stays equal to R_f C_f.
- The enc bench's shares of the input pair and R_f read 0 e on the
  extracted front end, and their noise landed in the rest of the CSA,
  because the extraction renumbers the devices. roastrip/enc.py now finds
  them in the extracted csa by their nets (enc, tt, 85 C, extracted: 412 e
  and 303 e).
- The front end's own row first ran on the whole channel, whose bias,
  shaper and comparator are not drawn, so kind analog counted it as unmet.
  frontend_gain.sp now runs the two drawn cells alone, fed with the bias
  block's references at each corner. With an ideal virtual ground behind
  C_d it read 1.1% above gain.sp, because A1 lets SUM1 rise by 23 mV over
  the pulse and then pulls it back through OUT. About 1.2 kOhm in series
  with C_d stands for it, and the two benches then agree within 0.4%.
- The upper half of each gate filter capacitor, XMC2 and XMC3, lay beyond
  20 um of any substrate tie (LU.b), because their 33 um actives shared a
  row with the 120 um bias resistors, whose upper tap strip is above the
  resistors. The kit's deck in the sign-off flags an active only when all of
  it is beyond reach, so it passed. The two capacitors now have a row of
  their own, with every part of each active within 19.5 um of a tie, and
  roastrip/latchup.py checks every part of every active (tests/test_latchup.py).

4. Open findings
================

These are not mended yet. Each is listed in signoff/pending where it
touches a row, and the review findings are in the design review record
(section 3).

- Every binding row and the three supply rows are met at the three corners
  on the extracted front end in the whole sign-off run of CI on commit
  d4ea283, the threshold row with all 90 samples and no power-up run
  again.
- A trim sample took 44 to 60 s at slow_cold and fast_hot in the whole
  sign-off run of CI on commit 81f265d, eight at once, and 25 to 30 s at
  tt. That run took 5467 CPU-seconds on eight cores. Each power-up still
  spends most of its time in the 20 ns pacing from 3 to 16 us, and a
  coarser pacing needs all 90 samples run again before it can be trusted
  (section 1.5).
- ENC meets 1000 e at 85 C at the three corners (enc, CI on commit
  d4ea283, 840 e at tt, 873 e at slow_cold, 811 e at fast_hot, integrated
  from 100 Hz), within the plan's aim of 900 e. The 600 e stretch row is not met. The
  input pair, the detector and the shaper's first stage are the largest
  shares, and VREFB adds about 59 e.
- The VRF servo now stays in its range at the corners and crossings (VRF
  0.435 to 0.537 V at the four crossings, bias_block), so review finding
  24 is closed, and the fold cascode XM5 keeps 57 mV from triode at ss,
  85 C, 3.0 V, bcs (sense_margins, schematic), which closes finding 27.
- At the crossings (channel crossings: make crossings on the netlists of
  commit d4ea283, with the crossings' pseudo-transient of 250 ns steps for
  130 us) the charge gain reads 0.4498 mV/fC at ss_hot and 0.5502 at
  ss_bcs, each within 0.05% outside the row. The cap_cmim corners alone span the whole
  row, so the crossings leave C_f no window. Three attempts are recorded
  in section 5. The plan's fallback is a one-bit C_f trim set by a pin,
  which needs its own review first.

5. Attempts on open rows
========================

Each attempt below names its change, its figure and why it fell short.

Threshold after trim (trim bench, 30 samples at each corner, extracted
front end):

1. The search retried a failed pseudo-transient operating point once with a
   20 ns step in place of 200 ns. In the whole sign-off run 7 of the 90
   samples still gave no value, all at slow_cold, where the operating point
   stopped with a time step too small at IN.
2. Each trim transient now starts from discharged nodes with a 10 us supply
   ramp and the first pulse 200 us later, as a tester powers the chip up,
   so no operating point is computed at all. A 1 us ramp failed too, where
   the CSA's fold node falls 2 V in 0.1 us as its sinks come up after the
   tail. In the whole sign-off run on commit 7535985, 88 of the 90 samples
   give -0.069 to +0.057 uA after trim, and slow_cold samples 9 and 22 stop
   with a time step too small at IN during the ramp.
3. A condition whose power-up stops is powered up again with a 30 us ramp
   and then a 3 us ramp, and each restart is printed. The stopping event
   moves with the smallest change of the run, because slow_cold samples 9
   and 22, run again alone on the same netlists, passed at the first ramp
   with the ramp given as a parameter (errors +0.006 and -0.036 uA, code 4,
   342 and 367 s). With them all 90 samples give -0.069 to +0.057 uA, so
   the row is met.
4. With the shaper's baseline resistor in place, the whole sign-off run on
   commit 4399038 (stopped after 60 of 90 samples to take this change)
   restarted ten power-ups, at tt too, and two conditions stopped at both
   the 10 us and the 30 us ramps. In a saved transient of tt sample 8 the
   fold node FOLD2 fell from 2.17 to 0.47 V over the last five steps before
   the stop, 7.9 us into the 10 us ramp, as the CSA's sinks came up. A
   source that sets a breakpoint every 20 ns through the first 45 us holds
   the step small there. tt samples 1 and 8 and slow_cold samples 5 and 11,
   which had restarted one to three times, then powered up at the first
   ramp every time, with the same figures as before (trim bench, alone,
   extracted front end, 450 to 616 s a sample, four at once). The whole
   sign-off run at the end of the work judges the row.

Charge gain at the crossings (make crossings, extracted front end):

1. C_f at 1.970 pF gave 0.5517 mV/fC at ff_hot_low and 0.5529 at ss_bcs.
2. With the VREF trunk moved off X and C_f at 1.966 pF, the gain is
   0.4497 at ff_wcs and 0.5503 at ss_bcs, each within 0.07% of the row.
   The cap_cmim corners are 0.9 and 1.1 of nominal, exactly the row's
   ratio, so the row holds at the crossings only if the amplifier's loss
   were the same at every transistor corner.
3. The spread was traced in a copy of gain.sp that prints FB, X, OUT, IN,
   FOLD1 and the shaper's SUM1 (ff_wcs and ss_bcs, extracted front end).
   Once settled, OUT follows FB within 0.05 mV of a 90 to 110 mV step, so
   the followers are not the cause. Three terms move with corner. OUT peaks
   202 ns after the middle of the pulse at ff_wcs and 136 ns at ss_bcs,
   because SUM1 swings by 24 mV and holds OUT up to 2.8 mV behind FB through
   C_d, and R_f discharges C_f meanwhile. IN stays 12.5 uV off VREF at
   ff_wcs against 3.8 uV at ss_bcs, which leaves 0.13% and 0.04% of the
   charge on the detector. FOLD1 follows X by 1.5% at ff_wcs and 2.5% at
   ss_bcs, where XM5 has only 0.24 V across it, and draws charge from IN
   through the input pair's gate-drain capacitance. Followers with a 160 um
   input device lowered the effective C_f by 0.14% at ss_bcs and 0.10% at
   ff_wcs, which widens the spread. The nMOS cascode diode XMB5 at 2 um in
   place of 3 um lifts the fold nodes by 84 mV, raises the effective C_f at
   ss_bcs by 0.25% and moves slow_cold and ff_wcs by under 0.01%. With C_f
   at 36.125 um (1.963 pF) gain.sp then gives the figures below, every
   corner inside the row and ff_wcs and ss_bcs by 0.07% (extracted front
   end). At 2.4 um the operating point stopped with a time step too small
   at IN (ss_bcs).

   ============  ==========  ===============  ==============
   Corner        mV/fC       cf_effective_pf  pulse_loss_pct
   ============  ==========  ===============  ==============
   tt            0.49527     2.0191           0.51
   slow_cold     0.45194     2.2127           0.43
   fast_hot      0.54816     1.8243           0.62
   ss_hot        0.45086     2.2180           0.34
   ff_wcs        0.45032     2.2206           0.43
   ff_hot_low    0.54948     1.8199           0.51
   ss_bcs        0.54963     1.8194           0.55
   ============  ==========  ===============  ==============

   The change was not taken into the design. It meets the row only by
   taking XM5 nearer triode at ss with bcs passives and 3.0 V, where review
   finding 27 already finds it short of saturation at 85 C, and the INL,
   noise and stability with it were not run. About 25 fF of the extracted
   coupling into IN (21.7 fF from OUT, 3.0 fF from FB) does not follow the
   cap corners either, and the 0.07% left is smaller than that term's
   share. The row therefore stays open with the figures of attempt 2, and
   the plan's one-bit C_f trim set by a pin is the fix, to be reviewed
   first.

6. Waveforms looked at
======================

These transients were saved from copies of the sign-off's own decks of the
run on commit f534849 (extracted front end, the circuits unchanged since),
with a write added, and looked at node by node. Nothing drifts, rings or
sits at a rail after the operating point, and each node settles well inside
its run.

- gain.sp at slow_cold (200 fC): OUT steps 90 mV and decays with R_f, IN
  dips 1.9 mV for about 100 ns, SENSE dips from 0.337 to 0.298 V, VRF
  kicks 5 mV and is back within 5 us, VTRI and VREF move under 2 mV.
- inl.sp at slow_cold (10 fC to 1.5 pC): EOUT peaks at the same time,
  about 1.25 us after the charge, for every charge, SENSE falls to 0.089 V
  at 1.5 pC for under 100 ns and IN by 15 mV, and both recover before the
  EOUT peak.
- supply.sp at slow_cold (10 mV VDD step): VREF and IN follow VDD within
  0.1 mV, the step reaches the CSA as about 200 fC through the detector
  capacitance (OUT 100 mV, an EOUT pulse of 137 mV, review finding 37), and
  EOUT settles 10 mV higher with VREF.
- power.sp at tt: every node flat over the 20 us run.

With the references above VSS (commit 4ecacb1, extracted front end) these
were looked at in the same way:

- startup.sp at slow_cold, both ramps, every saved node: after the 1 us
  ramp VREF, VREFS, VREFB, VRF and VTRI settle within the bench's 47 us,
  VRF overshooting to 0.54 V in the first microseconds, START_N rises at
  48 us and nothing moves after it. On the 1 ms ramp the bias starts near 1.5 V of VDD at
  about 490 us and START_N rises at 979 us with VDD at 2.937 V. Before the
  bias starts, the detector's 20 nA discharge its 20 pF and IN falls to
  -0.53 V, since nothing holds IN while the channel is off; it is back at
  VREF by about 750 us. A pad's own diodes would hold IN nearer VSS.
- supply.sp at fast_hot, the 10 mV step in 100 ns, run again from the
  sign-off's deck with a write added and its start-up file: EOUT rises
  0.27 mV within 0.7 us and is back within 4 us, IN steps 0.17 mV, OUT
  0.14 mV and both fall back slowly over the 12 us after the step, and
  TOUT stays at VSS.
  Without the sign-off's start-up file, the same deck's operating point is
  another one, in which TOUT is high, so the pseudo-transient is needed
  there too.

The channel at tt and slow_cold, the start-up at fast_hot, the tail and the
rise at slow_cold were looked at in the same way before. With the parallel
fingers merged, channel.sp at slow_cold and fast_hot (commit 25aa0ff) was
looked at for IN, OUT, EOUT, TOUT, SENSE, THR, VREF, VRF, VTRI and FB: every
node sits at its level before the first event and after each one, THR
returns to its level within about 3 us of each event, VRF within about
10 us, and at fast_hot OUT peaks 0.45 V below VDD at 1.5 pC. A pin change of
the trim bench (slow_cold sample 1 at 27 C, code 1 to 6, trim deck of
commit 1afafc0 with every node saved) reaches the new levels within 2 ns of
the latch, IN moves 1.6 mV in the 13 us before the next pulse, and TOUT
stays low.

The trim bench with its bracketed search was run again at its largest
error, slow_cold sample 13 (0.060 uA), with TOUT, IN, EOUT, SENSE, THR,
VDD, VREF and VRF written out from both transients (roastrip.trim on the
netlists of the CI run on commit 81f265d, one core). TOUT pulses only
during the power-up, while START_N holds the CSA, and then once for each
trial that fires; one trial near threshold at 27 C reaches 2.6 V and is
counted as fired. From 105 us on, IN stays within 0.7 mV at 27 C and
0.5 mV at -40 C, VREF within 0.04 mV, THR moves only at the code changes,
and EOUT rests at its baseline between the trials' small bumps. The sample
gave the same figures as in the CI run.

The startup bench's transients at ss_hot_bcs and ff_wcs (make crossings,
commit a5ef1e6, extracted front end) and at fast_hot (signoff sim, same
commit) were looked at for VDD, START_N, vref_raw, VREF, VREFS, VREFB, IN,
VRF and VTRI. On the 1 ms ramp START_N rises at 2.88, 2.51 and 2.61 V of
VDD. After the release VREF less vref_raw steps by about 1 mV and then
drifts to -2.5 mV at ff_wcs and -1.2 mV at fast_hot while VDD climbs on to
3.6 V, and stays there. VTRI follows VDD up to the end of the ramp. Nothing
rings, and every node is flat after the ramp.
