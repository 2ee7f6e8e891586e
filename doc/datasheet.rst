==========================================
roastrip readout channel, datasheet
==========================================

1. Design
=========

roastrip is one readout channel for a DC-coupled silicon pad detector of
20 pF and 20 nA leakage, on IHP SG13G2. Every transistor is an sg13_hv MOS,
every resistor an rppd and every capacitor a cap_cmim. A folded-cascode
charge amplifier (CSA) with a 1.97 pF feedback capacitor C_f gives
0.5 mV/fC at its output OUT, a CR-RC2 shaper peaking near 1 us gives the
energy output EOUT, and a continuous comparator gives the timing output
TOUT.

The timing output needs no fast shaper. The CSA drives C_f through its own
source follower F1, so the current in F1 is its bias less the current that
closes through C_f, which is the detector current. A triode device MS in
the drain of F1 turns that current into the voltage SENSE. A copy of the F1
branch, whose source node is drained by a 3-bit trim DAC, gives the
threshold THR, and the comparator fires when the detector current exceeds
the DAC current. A second follower F2, ten copies of F1 at ten times its
current, drives the shaper and the DC feedback resistor R_f, a long pMOS in
triode near 5 MOhm, so neither the shaper load nor the leakage reaches the
sense path. The channel's block diagram is shown below.

.. code-block:: text

              C_f (cap_cmim)                     R_pz: 10 copies of R_f
        +---------||---------FB          +------[R_pz]------+
        |      R_f (pMOS triode)  \      |   C_d = 10 C_f    |   R_1 || C_1
        +-------[R_f]-------OUT    \ OUT-+--------||---------+--[A1]--R2--[A2]--R_o--o EOUT
        |                    |      \                        stage 1  stage 2  C_o
   IN o-+--[CSA core]--X--+--[F2 x10]-+
                          +--[F1]-----FB         +--[F1 copy]-- FBR --> trim DAC (TRIM2..0)
                          |    |                 |     |
                          |  SENSE --[MS]-- VSS  |   THR --[MR]-- VSS
                          +----------------------+
                    SENSE, THR --> [comparator] --o TOUT

    [bias generator with start-up] -> constant-gm and temperature-flat currents,
                                      VREF, VREFS, VREFB, VRF, VTRI, START_N

VREF, the shaper's VREFS and A2's VREFB stand above VSS, to which the
detector returns: vref_raw is the temperature-flat current in an rppd
string to VSS, and each reference is filtered near 5 Hz on VSS. The bias
generator holds START_N low until VDD has passed a level near 2.5 V at
tt, compared with vref_raw, and then for about 40 us more. The level
follows vref_raw from 2.35 V at ff_wcs to 2.79 V at ss_hot_bcs (bias_block,
1 ms ramp, commit a5ef1e6), so START_N is released at a supply of 3.0 V
at every corner and crossing. While it is low the
CSA ties IN to VREF, shunts R_f and bypasses its gate filters, and the
references are bypassed to their raw levels, so the channel settles within
the start-up row. The trim code comes straight from
the pins, so the channel holds no synthesised logic and has no digital
flow.

2. Pins
=======

The channel's pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - detector, DC-coupled, held at VREF, 1.54 to 1.59 V above VSS over
       the corners (1.557 V at tt), whatever the supply
   * - EOUT
     - output
     - energy output against VSS, baseline 1.20 to 1.24 V over the corners
       (1.21 V at tt), 0.67 mV/fC, rising for collected electrons, 5.6 kOhm
       source impedance
   * - TOUT
     - output
     - timing output, CMOS levels, high while the detector current exceeds
       the threshold
   * - TRIM0, TRIM1, TRIM2
     - input
     - trim code, binary, TRIM0 the least significant bit, CMOS levels
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

3. Operating conditions
=======================

The channel is specified under the conditions in the following table. Every
figure of this datasheet was simulated under them, with the detector
fixture of the benches (20 pF, 20 nA leakage with its shot noise,
20 Ohm in series, 0.5 pF pad) and a 100 ns current pulse unless a row says
otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - Detector capacitance and leakage
     - 20 pF, 20 nA
   * - EOUT load
     - 5 pF (see section 11 for 5 to 20 pF)
   * - TOUT load
     - 0.5 pF
   * - Trim pin drive
     - through 1 kOhm with 1 ns edges

The three sign-off corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-40 C, resistors, capacitors and bipolars wcs) and fast_hot (ff, 3.6 V,
85 C, bcs). The ENC row runs at 85 C at each corner.

4. Results
==========

The results at the three corners are listed in the following table. Each
figure comes from the whole sign-off run of CI on commit d4ea283 (`signoff
run signoff/roastrip.toml` within `make check`, clean clone, eight cores),
with the csa and follower_bank cells simulated from their extracted layout
and the other blocks from their schematics. Every row listed is met there,
and signoff/pending lists what is not met. The stability bench's operating
point at tt stopped there once with a time step too small and was taken
again with 250 ns steps (roastrip/stability.py).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Charge gain at OUT, 200 fC (gain)
     - 0.45 to 0.55 mV/fC
     - 0.4951
     - 0.4515
     - 0.5481
   * - Shaper peak INL, 10 fC to 1.5 pC, of full scale (inl)
     - 0.5%, stretch 0.2%
     - 0.075%
     - 0.133%
     - 0.034%
   * - ENC at 85 C, .noise estimate (enc)
     - 1000 e, stretch 600 e
     - 840 e
     - 873 e
     - 811 e
   * - Threshold error after trim, 30 samples (trim, section 6)
     - within 0.1 uA
     - -0.035 to +0.039 uA
     - -0.020 to +0.052 uA
     - -0.050 to +0.034 uA
   * - CSA 10-90% rise, 200 fC in 1 ns (rise)
     - 60 ns
     - 35.8 ns
     - 38.4 ns
     - 32.6 ns
   * - TOUT delay from pulse onset, 200 fC in 1 ns (rise)
     - 40 ns
     - 20.8 ns
     - 28.0 ns
     - 19.2 ns
   * - EOUT 10 us after 1.5 pC, of its peak (tail)
     - within 1%
     - 0.051%
     - 0.054%
     - 0.047%
   * - Supply power at idle (power)
     - 6 mW at tt
     - 5.20 mW
     -
     -
   * - Whole channel, errors (channel)
     - 0
     - 0
     - 0
     - 0
   * - CSA phase margin (stability)
     - 45 deg
     - 71.6 deg
     - 72.1 deg
     - 71.2 deg
   * - Shaper amplifiers, worst phase margin (stability)
     - 45 deg
     - 59.8 deg
     - 55.3 deg
     - 61.6 deg
   * - VRF and VTRI servos, worst phase margin (stability)
     - 45 deg
     - 88.4 deg
     - 86.5 deg
     - 89.6 deg
   * - Start-up after 1 us and 1 ms supply ramps (startup)
     - 100 us
     - 43.7 us
     - 47.1 us
     - 39.0 us
   * - VDD at the release of START_N on a 1 ms ramp (startup)
     - 3.0 V
     - 2.64 V
     - 2.69 V
     - 2.61 V
   * - EOUT per volt of VDD at its peak from 100 Hz to 10 MHz, against VSS
       (psrr, section 8)
     - 0.1 V/V
     - 0.033 V/V at 237 kHz
     - 0.029 V/V at 200 kHz
     - 0.039 V/V at 282 kHz
   * - EOUT against VSS per volt of VDD, settled (supply)
     - within 50 mV/V
     - 2.8 mV/V
     - 2.3 mV/V
     - 6.6 mV/V
   * - TOUT pulses on a 10 mV supply step in 100 ns (supply)
     - 0
     - 0
     - 0
     - 0
   * - Model EOUT peak against the transistors, 500 fC (model)
     - within 3%
     - 0.19%
     - 0.32%
     - -0.03%

The power row holds at tt only, as the specification states. The ENC and INL stretch rows are
printed and gate nothing; INL meets its stretch row and ENC does not.
At the five crossings the release of START_N lies at 2.51 to 2.88 V
(channel crossings).

5. Noise
========

ENC is a .noise estimate at EOUT, integrated from 100 Hz to 100 MHz, over
the EOUT peak per electron (enc bench, 85 C at each corner, extracted front
end, whole sign-off run of CI on commit 81f265d).

Below 100 Hz, EOUT's baseline also carries the flicker noise of the
references, which the shaper passes at DC. A pulse height must therefore be
read against a baseline taken within a few milliseconds of the event.
Against a pedestal taken once a second, the ENC at 85 C exceeds 1000 e.
Integrated from 1 Hz it is 1259 e at tt, 1341 e at slow_cold and 1182 e at
fast_hot (a copy of the enc bench with its sweep started at 1 Hz, commit
c8bd456, extracted front end).

The shares of each group of sources in the ENC from 100 Hz, added in
quadrature to the total, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (e)
     - slow_cold (e)
     - fast_hot (e)
   * - Detector leakage and series resistance
     - 393
     - 429
     - 358
   * - Input pair
     - 412
     - 402
     - 425
   * - Feedback resistor R_f
     - 304
     - 319
     - 288
   * - Rest of the CSA (fold sinks, mirror, cascodes, bias)
     - 228
     - 226
     - 231
   * - Followers and sense devices
     - 116
     - 123
     - 110
   * - Shaper stage 1 (C_d, R_pz, A1, R_1)
     - 374
     - 393
     - 354
   * - Shaper stage 2 and output pole
     - 276
     - 293
     - 260
   * - References (bias generator)
     - 88
     - 89
     - 88
   * - of which VREFB, A2's reference
     - 59
     - 59
     - 60
   * - Total
     - 840
     - 873
     - 811

The 600 e stretch row is not met. The input pair, the detector and the
shaper's first stage give the largest shares. EOUT's baseline comes from
VREFB at A2's non-inverting input, 0.11 V below VREFS from the same rppd
string and filtered near 5 Hz, in place of a resistor from VDD into A2's
virtual ground, and its own share is about 59 e of the references' 88 e.

.. image:: plots/enc.png

6. Threshold and trim
=====================

The comparator fires when the detector current exceeds the trim DAC's
current, which is set by the pins TRIM2 to TRIM0. Each code adds about
0.06 uA to a 0.24 uA offset, so the codes span 0.24 to 0.68 uA around the
0.5 uA target. The thresholds against code on the model at the three
corners are listed in the channel records (section 4) and plotted below.

The code is chosen once per chip, at 27 C and 3.3 V, and then held. The
procedure drives IN through the detector with 100 ns current pulses, one
every 8 us, and reads whether TOUT passes half the supply within 400 ns. It
checks that TOUT stays low with no signal at code 0, finds the firing
current at codes 1 and 6 by bisection, and holds the code whose threshold on
the line through them lies nearest 0.5 uA, then measures the held code.
Each threshold after the first is bisected inside a bracket predicted from
the probes, so the search takes 12 pulses, and about 0.32 ms a part.
The pulses, the steps, the printed figures and the runtimes are given in
the trim procedure (roastrip trigger threshold and trim, sections 2 to 4).

The procedure also runs on the model (`make trim-model`), on samples whose
comparator offset and DAC step reproduce each transistor sample's probe
thresholds at codes 1 and 6. The model holds the transistor sample's code in
every sample that it could map, and its error after trim at 27 C and 3.3 V
is -0.027 to +0.025 uA at tt, -0.024 to +0.032 uA at slow_cold and -0.034 to
+0.034 uA at fast_hot. Two tt and eleven slow_cold samples could not be
mapped, because a probe stayed one bisection step off after six mappings
(roastrip trim on model samples, sections 3 and 7). The model leaves out the drift to the corner's
temperature and supply.

The threshold row asks for the error after trim within 0.1 uA over 30
mismatch samples at each corner. The trim bench gives the figures in the
following table (whole sign-off run of CI on commit d4ea283, extracted
front end).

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
   * - Error after trim (uA)
     - -0.035 to +0.039
     - -0.020 to +0.052
     - -0.050 to +0.034
   * - Error at code 4, before trim (uA)
     - -0.083 to +0.199
     - -0.080 to +0.192
     - -0.064 to +0.236
   * - Drift of the held code from 27 C, 3.3 V (uA)
     - 0
     - -0.015 to +0.045
     - -0.025 to +0.005
   * - Samples whose code sits at 0 or 7
     - 0
     - 0
     - 0

The drift at slow_cold exceeds 0.04 uA on 3 of 30 samples. Every sample
holds a code from 1 to 5.

.. image:: plots/threshold.png

7. Timing
=========

The CSA rises in 33 to 38 ns for 200 fC in 1 ns, and TOUT fires 19 to
28 ns after the onset of that pulse (rise bench, extracted front end, whole
sign-off run on commit 81f265d), at code 4. The delay grows at small overdrive, because the comparator then
switches on a smaller current difference. The trigger delay against
charge is plotted from the model at tt below. The model's TOUT is about
12 ns early (section 10), so the plot shows the trend and not the figure.

.. image:: plots/tout_delay_tt.png

8. Power
========

The channel draws its supply current as listed in the following table
(power bench, average over an idle transient, extracted front end: tt from
the whole sign-off run on commit 81f265d, slow_cold and fast_hot from
`signoff sim signoff/roastrip.toml power --corner slow_cold,fast_hot` on the
same netlists). The specification bounds it at tt only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Supply current (mA)
     - 1.575
     - 1.244
     - 2.007
   * - Power (mW)
     - 5.20
     - 3.73
     - 7.23

The input pair's tail (550 uA) and the fold sinks take most of it, because
the input pair's noise sets the ENC with a 20 pF detector.

Supply rejection
----------------

VREF, VREFS and VREFB stand above VSS, to which the detector returns, so a
move of VDD reaches IN only through the devices' own output conductance.
The psrr bench drives VDD with a 1 V AC source and reads EOUT, OUT and IN
against VSS from 100 Hz to 10 MHz; the supply bench settles the channel at
two supplies 0.1 V apart and steps VDD by 10 mV in 100 ns. Their figures
are listed in the following table (whole sign-off run on commit 81f265d,
extracted front end).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - EOUT per volt of VDD at its peak (V/V), row at most 0.1
     - 0.033
     - 0.029
     - 0.039
   * - Frequency of that peak (kHz)
     - 237
     - 200
     - 282
   * - IN per volt of VDD (mV/V)
     - 1.52
     - 1.39
     - 1.70
   * - OUT per volt of VDD (mV/V)
     - 10.6
     - 8.2
     - 13.6
   * - EOUT's settled baseline per volt of VDD (mV/V), row within 50
     - 2.8
     - 2.3
     - 6.6
   * - EOUT's settled baseline (V)
     - 1.210
     - 1.235
     - 1.199
   * - TOUT pulses on the 10 mV step, row 0
     - 0
     - 0
     - 0

EOUT per volt of VDD against frequency at the three corners is plotted
below (psrr bench, `make plots`).

.. image:: plots/psrr.png

9. Drawn front end
==================

The CSA core (csa, with its R_f unit and C_f) and the follower bank
(follower_bank) are drawn by one klayout.db script, layout/frontend.py, run
by `make layout`. The input pair and the load mirrors are common-centroid
with dummies, the F1 load is interleaved with its copy's load, and MS with
MR. Both cells pass the kit's DRC deck with no error and match their
schematics in LVS (`signoff run signoff/frontend.toml`), and every bench
simulates them from Magic's extraction, which holds 2.7 pF of wiring
capacitance in csa and 1.8 pF in follower_bank. The kit's deck flags an N+
active under LU.b only when all of it lies beyond 20 um of a substrate tie;
roastrip/latchup.py checks every part of every active against LU.a and LU.b,
and finds none beyond reach in either cell (tests/test_latchup.py). The gate
filter capacitors of csa, whose actives are 33 um tall, have a row of their
own for that, with a tap strip above and below. `make layout` merges the
parallel fingers of each device in it into one instance of m copies, which
the kit's model simulates exactly as separate fingers, except that they
draw one mismatch together. Their sizes are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - csa
     - 163.2 x 576.0 um
     - 93,998 um2
   * - follower_bank
     - 226.8 x 219.4 um
     - 49,771 um2

The front end alone, fed with the bias block's references at each corner,
gives the charge gains in the following table (frontend_gain bench of
`signoff run signoff/frontend.toml`, on the extraction of the cells as drawn
now).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Charge gain at OUT (mV/fC)
     - 0.4960
     - 0.4530
     - 0.5480

.. image:: ../layout/csa.png
   :width: 45%

.. image:: ../layout/follower_bank.png
   :width: 45%

10. Model
=========

models/roastrip.va is a Verilog-A model of the whole channel with the
channel's pins, continuous in time, compiled by OpenVAF (`make model`). The
charge amplifier is its charge gain and loop pole with the R_f decay, the
sense current is the C_f current, the shaper is its pole-zero-cancelled CR
stage and two amplifier stages with their closed-loop poles and the passive
output pole, and the comparator is a tanh of the sense current against the
DAC threshold followed by its delay pole. The model bench takes every
parameter from block runs of the transistors at the corner and compares the
model's EOUT peak at 500 fC with the channel's own (channel model, section 4). Its
results are listed in the following table (model bench, extracted front
end).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - EOUT peak at 500 fC, transistors (mV)
     - 337.41
     - 307.55
     - 373.48
   * - EOUT peak at 500 fC, model (mV)
     - 336.99
     - 307.39
     - 372.82
   * - peak_error_pct, row within 3% (%)
     - -0.12
     - -0.05
     - -0.18
   * - Charge gain taken by the model (mV/fC)
     - 0.5036
     - 0.4590
     - 0.5580
   * - tau_f taken by the model (us)
     - 9.83
     - 11.67
     - 8.11

The model's charge gain is the OUT step extrapolated to the pulse centre
with no R_f droop, so it reads about 2% above the gain bench's peak. The
long records on the model (linearity past full scale, EOUT against load,
threshold against code and random events at 10 to 100 kHz) are in the
channel records, made by `make records`.

.. image:: plots/eout_pulses_tt.png

.. image:: plots/linearity.png

The model's TOUT fires about 12 ns earlier than the transistors', because a
single loop pole and a single comparator pole do not follow the slower
build-up of the C_f current. No row judges the model's timing.

11. Limits of use
=================

- Every device is an sg13_hv MOS, so the channel holds no logic-class device
  that the 3.6 V supply could overstress. The largest gate-source voltage of
  each device class is printed by the channel bench.
- EOUT has a 5.6 kOhm source impedance, and its last pole counts the 5 pF
  load. On the model at 1 pC, 20 pF in place of 5 pF lowers the
  peak by 5.7% and delays it by 5% (channel records, section 3), so a later
  peak-and-hold must be calibrated with its own input capacitance.
- The charge gain sits within 0.5% of both ends of its row at the corners,
  because the kit's cap_cmim corners move C_f by 10% either way, exactly the
  width of the row. At the crossings of the ranges the gain leaves the row.
  It falls below the row at ss, 85 C and 3.0 V (ss_hot) and rises above it
  at ss, -40 C and 3.0 V with bcs passives (ss_bcs), both in the channel
  crossings. It also rises above the row with ff transistors at 3.6 V and
  -40 C with bcs passives, to 0.5507 mV/fC (gain bench at fast_hot moved to
  -40 C, commit c8bd456, extracted front end).
- EOUT returns within 1% of its peak 4.2 to 7.0 us after an event (model).
  At a mean rate of 10 kHz with random arrivals, 13 of 250 events at tt
  miss their isolated peak by more than 1% (channel records, section 5).
- The shaper saturates near 2 pC (model, 1% below the line at 1.8 pC at
  fast_hot and 2.3 pC at slow_cold).
- Supply ripple reaches EOUT at 0.029 to 0.039 V/V at its peak near 200 to
  280 kHz, and IN at 1.4 to 1.7 mV/V (section 8, plotted there). 1 mV of
  ripple on VDD therefore moves EOUT by at most 39 uV, about 0.06 fC of
  signal at 0.67 mV/fC, and IN by under 2 uV, 0.03 fC on the detector's
  20 pF.
