=====================================
roastrip trigger threshold and trim
=====================================

1. Design
=========

TOUT fires when the current leaving FB, which is the detector current,
exceeds the current that the trim DAC draws from FBR, the source node of the
copy of the F1 branch. The DAC takes the temperature-flat reference IBDAC
(1.2 uA) into a diode of twenty units, so one unit is 0.06 uA. An offset of
3.5 units always flows, and the three bits add 1, 2 and 4 units. Each bit
current runs all the time and is steered either to FBR or to VDD, so a code
change moves no charge out of FBR. The code is set by the static pins
TRIM2 to TRIM0, which take the full supply.

The DAC currents at each code are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Code (TRIM2..0)
     - DAC units
     - DAC current
   * - 0 (000)
     - 3.5
     - 0.21 uA
   * - 1 (001)
     - 4.5
     - 0.27 uA
   * - 2 (010)
     - 5.5
     - 0.33 uA
   * - 3 (011)
     - 6.5
     - 0.39 uA
   * - 4 (100)
     - 7.5
     - 0.45 uA
   * - 5 (101)
     - 8.5
     - 0.51 uA
   * - 6 (110)
     - 9.5
     - 0.57 uA
   * - 7 (111)
     - 10.5
     - 0.63 uA

With 100 ns pulses the trigger fires at about 0.04 uA plus 1.1 times the DAC
current, because SENSE needs part of the pulse to settle and the comparator
needs overdrive to decide within it. The threshold therefore rises by
0.060 to 0.070 uA a code, and the specification's target of 0.5 uA lies near
code 3.5 at every process corner (section 5).

2. Trim procedure
=================

2.1 Conditions
--------------

The code is chosen once, at 27 C and 3.3 V, and then held by the pins over
the whole temperature and supply range. The part must have been powered for
at least 200 us, twice the start-up time that the specification allows,
before the first pulse.

2.2 Test pulses
---------------

Every trial is one current pulse drawn from the sensor node of the
detector, so it reaches IN through the detector's own capacitance and series
resistance. The pulse and the decision are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Pulse shape
     - rectangular, 100 ns wide, 1 ns edges
   * - Pulse spacing
     - 8 us, so the R_f discharge of the last pulse has faded below the
       0.01 uA resolution (8 nA after a 1.6 uA pulse, model at tt)
   * - Decision
     - fired if TOUT crosses half the supply within 400 ns of the onset
   * - Idle check
     - TOUT must be low during the 1 us before every onset
   * - Code change
     - pins driven through 1 kOhm with 1 ns edges, 3 us after a pulse's
       onset, and the next pulse slot left empty, so a new code settles for
       13 us before its first pulse

2.3 Steps
---------

The search takes the following steps.

1. Set code 0 and apply a pulse of zero height. TOUT must stay low, or the
   part is rejected, because it fires without signal at the lowest
   threshold.
2. Set code 1 and find its threshold to within 0.02 uA by bisection
   between 0.10 and 0.74 uA.
3. Set code 6 and find its threshold in the same way within 0.08 uA either
   side of code 1's threshold plus 0.33 uA.
4. Draw the line through the two thresholds. The part is rejected if the
   threshold does not rise with the code. Choose the code whose threshold on
   that line lies nearest 0.5 uA, and hold it on the pins.
5. Measure the held code: bisect its threshold to 0.01 uA within 0.04 uA
   either side of the value that the line predicts.

Each bracket is bisected without trying its ends. Where every pulse in it
fired, or none did, the threshold may lie outside it, and that step is
done again over the whole range: bisection between 0 and 1.6 uA, the upper
end tried first and doubled up to 3.2 uA, and the part rejected if that
does not fire either. The brackets cover with margin the spread of an
earlier sign-off run over 90 mismatch samples: code 1 from 0.21 to
0.56 uA, code 6 from 0.29 to 0.38 uA above code 1, and the held code from
0.012 uA below to 0.004 uA above the line. A bracket of width W at
resolution r takes log2(W / r) pulses, so the choice takes 1 + 5 + 3
pulses and the measurement of the held code 3 more, 12 in all, where the
whole ranges took 17 and about 8.

2.4 Verification of the held code
---------------------------------

The testbench then powers the part up again at the corner's own
temperature and supply, with the held code on the pins, and measures its
threshold in the same way, within 0.08 uA either side of the value of step
5, in 4 pulses (the drift spread from -0.020 to +0.043 uA in the same
earlier run). The drift is that threshold less the one of step 5, so it is
measured rather than interpolated. At tt, whose conditions are the trim conditions,
step 5 is the verification. The untrimmed threshold is the measured one
moved along the line to code 4.

3. Printed figures
==================

The search prints one figure a line, as ``name = value``, and the sign-off
judges error_ua and prints untrimmed_error_ua. A sample that cannot be
measured prints a line starting with ``trim:`` that gives the reason, and
exits with status 1. The figures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - error_ua
     - threshold of the held code at the corner's temperature and supply,
       less 0.5 uA
   * - untrimmed_error_ua
     - the same at code 4, less 0.5 uA
   * - threshold_ua
     - threshold of the held code at the corner's temperature and supply
   * - drift_ua
     - threshold_ua less the held code's threshold at 27 C and 3.3 V
   * - trim_code
     - the held code
   * - code_at_rail
     - 1 if the held code is 0 or 7
   * - probe_code1_ua, probe_code6_ua
     - thresholds of the two probe codes at 27 C and 3.3 V
   * - trials
     - pulses applied, the idle check included

4. Runtime
==========

On a tester the procedure takes about 0.32 ms a part. The part is powered
for 200 us, and the 12 pulses of the choice and of the held code's
measurement take an 8 us slot each, with one empty slot after each of the
three code changes (120 us in all). The verification of the held code adds
a power-up and 4 pulses at each further condition.

The simulation of one sample is slower, because the whole transient of each
condition is computed. Its runtimes are listed in the following table
(trim bench in the whole sign-off run of CI on commit 81f265d, eight runs
at once, extracted front end with its parallel fingers merged). A sample
runs one transient and 12 trials at tt, where the corner is the trim
condition, and two transients and 16 trials elsewhere. Run alone on one
core, fast_hot sample 1 takes 41.5 s, of which 15.7 and 14.7 s are its two
power-ups, most of each in the 20 ns pacing from 3 to 16 us (section 6),
and each trial takes about 0.75 s (tt sample 1 alone). The earlier search
took 25 and 33 trials, and 39, 80 and 76 s a sample (medians, whole CI run
on commit ef4c38a).

.. list-table::
   :header-rows: 1

   * - Corner
     - Runtime a sample
     - 30 samples
   * - tt
     - 25 to 30 s, median 28 s
     - 14 CPU-minutes
   * - slow_cold
     - 44 to 56 s, median 49 s
     - 25 CPU-minutes
   * - fast_hot
     - 47 to 60 s, median 51 s
     - 26 CPU-minutes

5. Results
==========

The figures of 30 mismatch samples at each corner are listed in the
following table. They come from the trim bench in the whole sign-off run
of CI on commit d4ea283 (extracted front end). No sample was powered up
again, and every probe and held code fell inside its bracket: each sample
took 12 trials at tt and 16 elsewhere.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Samples with a value
     - 30 of 30
     - 30 of 30
     - 30 of 30
   * - Error after trim (uA), row within 0.1 uA
     - -0.035 to +0.039
     - -0.020 to +0.052
     - -0.050 to +0.034
   * - Error at code 4, before trim (uA)
     - -0.083 to +0.199
     - -0.080 to +0.192
     - -0.064 to +0.236
   * - Drift of the held code from 27 C and 3.3 V (uA)
     - 0
     - -0.015 to +0.045
     - -0.025 to +0.005
   * - Samples whose code sits at 0 or 7
     - 0
     - 0
     - 0

The drift at slow_cold exceeds the plan's 0.04 uA on 3 of the 30 samples,
and the error after trim still keeps 0.048 uA of margin to the row there.
Every sample holds a code from 1 to 5. Each merged device of the
extraction draws one mismatch for all its fingers, so these samples are not
the draws of the runs made before the merge, and the kit's 3 nm width and
length terms move all fingers of a device together.

6. Simulation of the procedure
==============================

The command bench ``python3 -m roastrip.trim`` runs every trial at one
temperature and supply in one ngspice transient, paused before each pulse
while the pulse height is set. A code is set while the transient is paused
too: each pin driver is the supply times a held level, which a latch pulse
3 us after the next onset copies, within its 1 ns edge, from a level set
during the pause. So the search at 27 C and 3.3 V takes one transient, and
each further corner one more.

Each transient starts from discharged nodes and ramps the supply in 10 us,
so the channel powers up through its own start-up sequence, and the first
pulse comes 105 us later, once the channel has been powered for twice the
longest start-up that the startup bench measures (50 us at fast_hot). The
tester keeps 200 us, twice the start-up that the specification allows a
part. The sign-off's pseudo-transient operating point is
not used here, because it stopped with a time step too small on 5 of 30
mismatch samples at slow_cold, and started from it with the supply flat, 2
to 30 of the 90 samples still stopped there, with the settings tried
(doc/design_notes.rst, section 1.5). The power-up itself stopped in the same way
at the moment the CSA's sinks come up, when the fold nodes fall by about
2 V in 0.1 us and the 500 ns step limit lets the solver step over it. A
source on a node of its own therefore sets a breakpoint every 100 ns
through the first 45 us, and every 20 ns from 3 to 16 us, where the sinks
come up, which holds the step small through the power-up only. Should a
run still stop, in the power-up or later, the condition is powered up again
with a 30 us ramp and then a 3 us ramp, at the code that it holds, and the
search goes on at the same pulse slot, and each restart is printed. The
sign-off counts a restarted sample as giving no value, because its log
holds ngspice's error, and a sample that stops at all three ramps gives no
value in any case.
