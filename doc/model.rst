======================
roastrip channel model
======================

1. Design
=========

models/roastrip.va is a Verilog-A model of the whole channel for records
too long to run on transistors. It is continuous in time and holds no event,
so OpenVAF compiles it into a correct OSDI library (`make model` writes
build/models/roastrip.osdi). Each pole is an internal node with a unit
conductance and a capacitance equal to its time constant. The model's ports
are those of circuits/channel.spice, so a bench can place it in a subcircuit
named channel and keep its own fixture and loads. The ports are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Model
   * - IN
     - input
     - virtual ground at vref above VSS, through 10 Ohm
   * - EOUT
     - output
     - shaper output, driven through 10 Ohm
   * - TOUT
     - output
     - comparator output from VSS to VDD, driven through 10 Ohm
   * - TRIM0, TRIM1, TRIM2
     - input
     - trim code, each pin read as its share of VDD between 0 and 1
   * - VDD, VSS
     - supply
     - reference levels only, the model draws no supply current

2. Equations
============

The current i drawn out of IN charges C_f, which R_f drains, and the loop
pole follows. With G the charge gain, q the charge on C_f over C_f and U the
output OUT less VREF, the charge amplifier is

.. math::

   \tau_f \dot q + q = G \tau_f i, \qquad
   \tau_{loop} \dot U + U = q, \qquad
   i_{sense} = \frac{\dot U}{G}.

The sense current is the current in C_f, whose capacitance the model takes
as 1/G. The shaper has a CR stage with pole-zero cancellation, a stage with
gain and one pole, and the passive output pole. The two amplifier stages
carry the closed-loop pole of their amplifier. With one pole in each stage
the model read 4.3% below the transistors' EOUT peak at tt, because stage 2
then peaks 2.5% low on its own input. The shaper is

.. math::

   (1 + s\tau_1)(1 + s\tau_{a1}) V_1 = -g_1 \tau_1 \left(s + \frac{1}{\tau_{pz}}\right) U, \qquad
   (1 + s\tau_2)(1 + s\tau_{a2}) V_2 = -g_2 V_1, \qquad
   (1 + s\tau_3) E = g_3 V_2,

with EOUT = vref - eout_drop + E. Before the output pole, A2's
output vref - eout_drop + V_2 is clipped at VDD less
swing_headroom, and the stages before the clip stay linear. EOUT only rises
with the detector's charge, so the model has no lower limit. The trim code c is the sum of
2^k times the level of TRIMk over VDD, each clipped to 0 and 1. The
comparator is a tanh of the sense current against the DAC threshold,
followed by its delay pole,

.. math::

   \tau_c \dot d + d = \tanh\frac{i_{sense} - I_0 - c\,I_{step} - I_{os}}{w}, \qquad
   TOUT = \frac{VDD}{2}(1 + d).

3. Parameters and their block runs
==================================

The model bench (`signoff sim signoff/roastrip.toml model --corner CORNER`,
roastrip/model.py) runs three decks through the sign-off header and netlist
of the corner, with the drawn cells from their extraction. The first is the
whole channel with 100 fC in 1 ns on the detector fixture, read at OUT only.
The second holds the shaper, the follower bank, the trim DAC and the
comparator on one bias generator, as in the channel. Its shaper is driven at
its input by a 0.25 V step in 100 ns from a source on VREFS with a 130 Ohm
output resistance, which is the follower F2's. The follower bank's gate X is
held by a bench servo so that its OUT sits 0.1 V above VREF, and a bench
current is drawn from FB in place of the current of C_f. The third deck is
the whole channel with 500 fC in 100 ns, read at EOUT only for the
comparison in section 4.

Each shaper stage is fitted from its own input and output node by linear
least squares, with its differential equation integrated once per pole, so
no waveform is differentiated. A fit whose residual exceeds 1% of its
signal, whose poles are complex or whose gain has the wrong sign fails the
bench. The parameters and the run that gives each are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run and measurement
   * - charge_gain
     - G, V/C at OUT
     - channel at 100 fC, exponential fit of OUT 1.5 to 8.5 us after the
       charge, extrapolated to the pulse centre and corrected by
       (tau_f - tau_loop)/tau_f
   * - tau_f
     - R_f C_f
     - the same fit
   * - tau_loop
     - closed-loop pole of the CSA
     - channel at 100 fC, one-pole fit of OUT over the first 0.55 us against
       the charge on C_f, whose gain must agree with charge_gain within 3%
   * - vref
     - VREF above VSS
     - channel at 100 fC, VREF before the charge
   * - gain1, tau1, tau_amplifier1, tau_pz
     - C_d/C_1, R_1 C_1, A1's pole, R_pz C_d
     - shaper step, two-pole fit with a zero of V1 against the shaper input
   * - gain2, tau2, tau_amplifier2
     - R_2F/R_2, R_2F C_2, A2's pole
     - shaper step, two-pole fit of V2 against V1
   * - gain3, tau3
     - output pole with the 5 pF load
     - shaper step, one-pole fit of EOUT against V2
   * - eout_drop
     - VREF less EOUT with OUT at VREF
     - shaper step, levels before the step, less what R_pz carries from the
       0.1 V lift
   * - swing_headroom
     - VDD less A2's highest output
     - shaper input ramped by a further 1.3 V in 0.5 us, highest V2, where
       either V2 falls at least 50 mV short of stage 2's linear response to
       V1 (A2 stops) or V1 stops at least 50 mV short of stage 1's linear
       response to the input (A1 stops first)
   * - dac_offset, dac_step
     - I_0, the DAC current at code 0, and I_step, a code
     - trim DAC through an ammeter into FBR, codes 0 to 7 for 1 us each,
       least-squares line that each code must lie within a quarter step of
   * - comparator_offset
     - I_os, trip current less the DAC current at code 4
     - sense current ramped at 0.1 uA/us up to 1.2 uA and down, the mean of
       the two trips at half the supply
   * - comparator_width
     - w, tanh scale
     - the same ramps, 10% to 90% of TOUT over 2 atanh(0.8)
   * - tau_comparator
     - tau_c, delay pole
     - a 5 uA step of sense current, delay to half the supply over ln 2

4. Agreement with the transistors
=================================

The model is compiled by openvaf into the run's own folder and run in
ngspice on the same detector fixture and loads as the channel, with 500 fC
in 100 ns at code 4. The figure peak_error_pct is the model's EOUT peak
above its baseline against the channel's own at the same charge and corner,
and the specification requires it within 3%. The runs were made with
`signoff sim signoff/roastrip.toml model --corner CORNER`, with the csa and
follower_bank cells from their extracted netlists and the other blocks from
their schematics. Their results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - EOUT peak, transistors (mV)
     - 337.41
     - 307.55
     - 373.48
   * - EOUT peak, model (mV)
     - 336.99
     - 307.39
     - 372.82
   * - peak_error_pct (%)
     - -0.123
     - -0.053
     - -0.177
   * - TOUT at half the supply after onset, transistors (ns)
     - 34.0
     - 40.5
     - 32.3
   * - TOUT at half the supply after onset, model (ns)
     - 22.2
     - 28.8
     - 20.8

The parameters that the same runs took are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - charge_gain (mV/fC)
     - 0.5036
     - 0.4590
     - 0.5580
   * - tau_loop (ns)
     - 22.5
     - 23.4
     - 20.9
   * - tau_f (us)
     - 9.83
     - 11.67
     - 8.11
   * - gain1
     - 2.083
     - 2.068
     - 2.095
   * - tau1 (us)
     - 0.467
     - 0.563
     - 0.381
   * - tau_amplifier1 (ns)
     - 46.6
     - 52.3
     - 40.3
   * - tau_pz (us)
     - 9.29
     - 10.82
     - 7.75
   * - gain2
     - 2.339
     - 2.339
     - 2.339
   * - tau2 (us)
     - 0.463
     - 0.554
     - 0.380
   * - tau_amplifier2 (ns)
     - 20.6
     - 23.9
     - 17.1
   * - gain3
     - 1.000
     - 1.000
     - 1.000
   * - tau3 (us)
     - 0.448
     - 0.534
     - 0.370
   * - dac_offset (uA)
     - 0.2417
     - 0.2354
     - 0.2562
   * - dac_step (uA)
     - 0.0604
     - 0.0569
     - 0.0655
   * - comparator_offset (uA)
     - -0.0113
     - -0.0076
     - -0.0155
   * - comparator_width (nA)
     - 0.29
     - 0.21
     - 0.39
   * - tau_comparator (ns)
     - 27.3
     - 36.7
     - 25.3

5. Limits of the model
======================

The model holds the EOUT peak, its shape and its return to baseline, but its
timing output is only indicative. TOUT fires about 12 ns earlier than on the
transistors at every corner, because the current in C_f rises more slowly
in the channel than the single loop pole gives, and the comparator's delay
grows as its overdrive builds up. The model's TOUT also rises with the delay
pole's exponential rather than with the comparator's sharp edge. No row
judges the model's timing.

The ramp trips up and down differ by 0.042 to 0.045 uA at the three corners
(comparator_hysteresis_ua). The model takes their mean and has no
hysteresis. The comparator's width is read from a slow ramp and is a static
figure. The baselines of EOUT and OUT follow from vref and eout_drop
and are not compared. The model draws no supply current and has no noise.
