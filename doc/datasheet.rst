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
generator holds START_N low until VDD has passed a level near 2.75 V,
compared with vref_raw, and then for about 40 us more. While it is low the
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
figure comes from one run of `signoff sim signoff/roastrip.toml BENCH
--corner CORNER` on commit 25aa0ff, with the csa and follower_bank cells
simulated from their extracted layout and the other blocks from their
schematics, unless a row names another source. The whole sign-off run (`signoff run
signoff/roastrip.toml`) judges the same rows, and signoff/pending lists what
is not met.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Charge gain at OUT, 200 fC (gain)
     - 0.45 to 0.55 mV/fC
     - 0.4946
     - 0.4514
     - 0.5474
   * - Shaper peak INL, 10 fC to 1.5 pC, of full scale (inl)
     - 0.5%, stretch 0.2%
     - 0.096%
     - 0.145%
     - 0.072%
   * - EOUT gain, slope of the INL fit (inl)
     - none
     - 0.672 mV/fC
     - 0.612 mV/fC
     - 0.745 mV/fC
   * - ENC at 85 C, .noise estimate (enc)
     - 1000 e, stretch 600 e
     - 840 e
     - 862 e
     - 813 e
   * - Threshold error after trim, 30 samples (trim, whole sign-off run, section 6)
     - within 0.1 uA
     - -0.035 to +0.033 uA
     - -0.027 to +0.058 uA
     - -0.039 to +0.047 uA
   * - CSA 10-90% rise, 200 fC in 1 ns (rise)
     - 60 ns
     - 36.2 ns
     - 38.3 ns
     - 33.1 ns
   * - TOUT delay from pulse onset, 200 fC in 1 ns (rise)
     - 40 ns
     - 20.8 ns
     - 28.1 ns
     - 19.2 ns
   * - EOUT 10 us after 1.5 pC, of its peak (tail)
     - within 1%
     - 0.092%
     - 0.101%
     - 0.082%
   * - Supply power at idle (power)
     - 6 mW at tt
     - 5.14 mW
     - 3.70 mW
     - 7.14 mW
   * - Whole channel, errors (channel)
     - 0
     - 0
     - 0
     - 0
   * - CSA phase margin (stability)
     - 45 deg
     - 71.8 deg
     - 72.2 deg
     - 71.4 deg
   * - Shaper amplifiers, worst phase margin (stability)
     - 45 deg
     - 71.1 deg
     - 71.3 deg
     - 70.0 deg
   * - VRF and VTRI servos, worst phase margin (stability)
     - 45 deg
     - 88.4 deg
     - 86.4 deg
     - 89.7 deg
   * - Start-up after 1 us and 1 ms supply ramps (startup)
     - 100 us
     - 31.5 us
     - 48.6 us
     - 50.0 us
   * - EOUT baseline against VREF per volt of VDD (supply)
     - within 50 mV/V
     - 12.0 mV/V
     - 12.1 mV/V
     - 11.8 mV/V
   * - Model EOUT peak against the transistors, 500 fC (model)
     - within 3%
     - -0.12%
     - -0.05%
     - -0.18%

The power row holds at tt only, as the specification states, and the
fast_hot figure is given for reference. The ENC and INL stretch rows are
printed and gate nothing; INL meets its stretch row and ENC does not.

5. Noise
========

ENC is a .noise estimate at EOUT, integrated from 100 Hz to 100 MHz, over
the EOUT peak per electron (enc bench, 85 C at each corner, extracted front
end). The shares of each group of sources, added in quadrature to the
total, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (e)
     - slow_cold (e)
     - fast_hot (e)
   * - Detector leakage and series resistance
     - 393
     - 430
     - 358
   * - Input pair
     - 411
     - 401
     - 425
   * - Feedback resistor R_f
     - 303
     - 289
     - 294
   * - Rest of the CSA (fold sinks, mirror, cascodes, bias)
     - 229
     - 226
     - 232
   * - Followers and sense devices
     - 115
     - 122
     - 109
   * - Shaper stage 1 (C_d, R_pz, A1, R_1)
     - 374
     - 390
     - 355
   * - Shaper stage 2, baseline resistor and output pole
     - 287
     - 306
     - 269
   * - References (bias generator)
     - 45
     - 47
     - 46
   * - Total
     - 840
     - 862
     - 813

The 600 e stretch row is not met. The input pair, the detector and the
shaper's first stage give the largest shares. The baseline current of stage
2 is set by a resistor from VDD into A2's virtual ground, so the bias's 1/f
noise does not reach EOUT, and the design review's decks give 894 to 912 e
integrated from 10 Hz (design review, section 4).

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
the line through them lies nearest 0.5 uA, then measures the held code. It
takes about 0.42 ms a part.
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
following table (whole sign-off run of CI on commit ef4c38a, extracted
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
     - -0.035 to +0.033
     - -0.027 to +0.058
     - -0.039 to +0.047
   * - Error at code 4, before trim (uA)
     - -0.075 to +0.200
     - -0.089 to +0.172
     - -0.051 to +0.257
   * - Drift of the held code from 27 C, 3.3 V (uA)
     - 0
     - -0.012 to +0.043
     - -0.027 to +0.012
   * - Samples whose code sits at 0 or 7
     - 0
     - 0
     - 0

The drift at slow_cold exceeds 0.04 uA on 1 of 30 samples. Every sample
holds a code from 1 to 5.

.. image:: plots/threshold.png

7. Timing
=========

The CSA rises in 33 to 38 ns for 200 fC in 1 ns, and TOUT fires 19 to
28 ns after the onset of that pulse (rise bench, extracted front end), at
code 4. The delay grows at small overdrive, because the comparator then
switches on a smaller current difference. The trigger delay against
charge is plotted from the model at tt below. The model's TOUT is about
12 ns early (section 10), so the plot shows the trend and not the figure.

.. image:: plots/tout_delay_tt.png

8. Power
========

The channel draws its supply current as listed in the following table
(power bench, average over an idle transient, extracted front end). The
specification bounds it at tt only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Supply current (mA)
     - 1.557
     - 1.235
     - 1.983
   * - Power (mW)
     - 5.14
     - 3.70
     - 7.14

The input pair's tail (550 uA) and the fold sinks take most of it, because
the input pair's noise sets the ENC with a 20 pF detector.

9. Drawn front end
==================

The CSA core (csa, with its R_f unit and C_f) and the follower bank
(follower_bank) are drawn by one klayout.db script, layout/frontend.py, run
by `make layout`. The input pair and the load mirrors are common-centroid
with dummies, the F1 load is interleaved with its copy's load, and MS with
MR. Both cells pass the kit's DRC deck with no error and match their
schematics in LVS (`signoff run signoff/frontend.toml`), and every bench
simulates them from Magic's extraction, which holds 2.8 pF of wiring
capacitance in csa and 1.8 pF in follower_bank. `make layout` merges the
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
     - 163.2 x 535.3 um
     - 87,357 um2
   * - follower_bank
     - 226.8 x 219.4 um
     - 49,771 um2

The front end alone, fed with the bias block's references at each corner,
gives the charge gains in the following table (frontend_gain bench of
signoff/frontend.toml, extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Charge gain at OUT (mV/fC)
     - 0.4958
     - 0.4530
     - 0.5478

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
  width of the row. At the crossings of the ranges the gain leaves the row
  (channel crossings).
- EOUT returns within 1% of its peak 4.2 to 7.0 us after an event (model).
  At a mean rate of 10 kHz with random arrivals, 13 of 250 events at tt
  miss their isolated peak by more than 1% (channel records, section 5).
- The shaper saturates near 2 pC (model, 1% below the line at 1.8 pC at
  fast_hot and 2.3 pC at slow_cold).
- VREF and VREFS follow VDD through their capacitors, and IN follows VREF,
  so supply ripple reaches EOUT through the detector's own capacitance. The
  design review's AC runs give 18.6 to 22.7 V/V of EOUT per volt of VDD
  near 160 to 250 kHz (design review, finding 37). VDD must be filtered on
  the board in that band. The supply row judges the DC move only.
