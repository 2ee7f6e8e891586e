# ============================================================================
# test_model.py   model parameter extraction and agreement
# ============================================================================

import math
import re

import numpy
import pytest

from roastrip import model
from roastrip.rawfile import Plot

TIME = numpy.linspace(0, 12e-6, 24001)


def step(time, onset=1e-6, ramp=0.1e-6, height=1.0):
    return height * numpy.clip((time - onset) / ramp, 0, 1)


def shaped(time, height=0.3, onset=1e-6, tau=0.45e-6):
    """CR-RC2 pulse of the given height from a baseline of zero."""
    x = numpy.clip(time - onset, 0, None) / tau
    return height * (x / 2) ** 2 * numpy.exp(2 - x)


def pole_zero_stage(time, x, gain, tau, tau_fast, tau_pz):
    slow = model.lowpass(time, x, tau)
    return model.lowpass(time, gain * (x - slow) + gain * tau / tau_pz * slow, tau_fast)


# ----------------------------------------------------------------------------
# Levels, crossings and peaks
# ----------------------------------------------------------------------------

def test_baseline_and_peak_of_a_pulse_on_a_pedestal():
    values = 1.5 + shaped(TIME)
    assert model.baseline(TIME, values) == pytest.approx(1.5, abs=1e-9)
    assert model.peak(TIME, values) == pytest.approx(0.3, rel=1e-4)


def test_peak_catches_a_doubled_pulse():
    assert model.peak(TIME, 1.5 + shaped(TIME, 0.6)) == pytest.approx(0.6, rel=1e-4)


def test_peak_is_not_fooled_by_an_undershoot():
    assert model.peak(TIME, 1.5 - shaped(TIME)) == pytest.approx(0, abs=1e-9)


def test_crossing_of_a_ramp_in_both_directions():
    ramp = TIME / 1e-6
    assert model.crossing(TIME, ramp, 2.5, True, 0) == pytest.approx(2.5e-6, rel=1e-6)
    assert model.crossing(TIME, -ramp, -2.5, False, 0) == pytest.approx(2.5e-6, rel=1e-6)
    with pytest.raises(model.ModelError, match="never falls"):
        model.crossing(TIME, ramp, 2.5, False, 0)


def test_a_garbled_waveform_fails():
    values = numpy.ones_like(TIME)
    values[100] = math.nan
    with pytest.raises(model.ModelError, match="not a number"):
        model.baseline(TIME, values)
    with pytest.raises(model.ModelError, match="three points"):
        model.baseline(TIME[:10], values[:10])


def test_peak_error_sign_and_scale():
    assert model.peak_error_pct(0.33, 0.30) == pytest.approx(10.0)
    assert model.peak_error_pct(0.30, 0.33) == pytest.approx(-9.0909, rel=1e-4)
    assert model.peak_error_pct(0.60, 0.30) == pytest.approx(100.0)
    with pytest.raises(model.ModelError):
        model.peak_error_pct(0.3, 0.0)


# ----------------------------------------------------------------------------
# Charge amplifier
# ----------------------------------------------------------------------------

def test_decay_of_a_known_exponential():
    values = 2.0 + 0.05 * numpy.exp(-(TIME - 1e-6) / 9.8e-6)
    amplitude, tau = model.decay(TIME, values, 2.0, 2.5e-6, 9.5e-6, 1e-6)
    assert amplitude == pytest.approx(0.05, rel=1e-6)
    assert tau == pytest.approx(9.8e-6, rel=1e-6)


def test_decay_that_crosses_its_baseline_fails():
    values = 2.0 + 0.05 * numpy.exp(-(TIME - 1e-6) / 9.8e-6) - 0.04
    with pytest.raises(model.ModelError, match="baseline"):
        model.decay(TIME, values, 2.0, 2.5e-6, 9.5e-6, 1e-6)


def test_decay_of_two_exponentials_fails():
    values = 2.0 + 0.05 * numpy.exp(-TIME / 9.8e-6) + 0.05 * numpy.exp(-TIME / 1e-6)
    with pytest.raises(model.ModelError, match="single exponential"):
        model.decay(TIME, values, 2.0, 2.5e-6, 9.5e-6, 1e-6)


def test_lowpass_step_response():
    response = model.lowpass(TIME, (TIME >= 1e-6).astype(float), 0.5e-6)
    assert numpy.interp(1.5e-6, TIME, response) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_decayed_charge_of_a_pulse():
    points = model.pulse_points(100e-15, 1e-6, 1e-9, 0.2e-9)
    charge = model.decayed_charge(TIME, points, 10e-6)
    assert numpy.interp(1.01e-6, TIME, charge) == pytest.approx(100e-15, rel=2e-3)
    assert numpy.interp(11e-6, TIME, charge) == pytest.approx(100e-15 * math.exp(-1), rel=2e-3)


def test_charge_gain_counts_the_loop_pole():
    assert model.charge_gain(0.05, 100e-15, 10e-6, 20e-9) == pytest.approx(0.5e12 * 0.998)
    with pytest.raises(model.ModelError):
        model.charge_gain(0.05, 100e-15, 20e-9, 10e-6)


def csa_plot(gain=0.5e12, tau_f=9.8e-6, tau_loop=20e-9):
    time = numpy.union1d(numpy.linspace(0, 9.5e-6, 9501), numpy.linspace(0.95e-6, 1.5e-6, 5501))
    charge = model.decayed_charge(time, model.pulse_points(model.CSA_CHARGE, model.ONSET, model.FAST_WIDTH, model.FAST_EDGE), tau_f)
    out = 2.0 + model.lowpass(time, gain * charge, tau_loop)
    return Plot("tran", {"time": time, "v(xchannel.out)": out, "v(xchannel.vref)": numpy.full_like(time, 1.9)})


def test_csa_parameters_of_a_known_amplifier():
    found = model.csa_parameters(csa_plot())
    assert found["charge_gain"] == pytest.approx(0.5e12, rel=2e-3)
    assert found["tau_f"] == pytest.approx(9.8e-6, rel=2e-3)
    assert found["tau_loop"] == pytest.approx(20e-9, rel=0.02)
    assert found["vref"] == pytest.approx(1.9)


def test_csa_parameters_follow_a_halved_gain():
    found = model.csa_parameters(csa_plot(gain=0.25e12))
    assert found["charge_gain"] == pytest.approx(0.25e12, rel=2e-3)


def test_csa_parameters_of_an_inverted_output_fail():
    plot = csa_plot()
    plot.vectors["v(xchannel.out)"] = 4.0 - plot.vectors["v(xchannel.out)"]
    with pytest.raises(model.ModelError):
        model.csa_parameters(plot)


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

SECTION_TIME = numpy.linspace(0.9e-6, 11e-6, 4041)
SECTION_INPUT = step(SECTION_TIME, height=0.25)


def test_one_pole_section():
    output = 1.5 * model.lowpass(SECTION_TIME, SECTION_INPUT, 0.45e-6)
    section = model.fit_section(SECTION_TIME, SECTION_INPUT, output, 1)
    assert section.gain == pytest.approx(1.5, rel=1e-3)
    assert section.tau == pytest.approx(0.45e-6, rel=1e-3)


def test_two_pole_section():
    output = -2.34 * model.lowpass(SECTION_TIME, model.lowpass(SECTION_TIME, SECTION_INPUT, 0.46e-6), 20e-9)
    section = model.fit_section(SECTION_TIME, SECTION_INPUT, output, 2)
    assert section.gain == pytest.approx(-2.34, rel=1e-3)
    assert section.tau == pytest.approx(0.46e-6, rel=2e-3)
    assert section.tau_fast == pytest.approx(20e-9, rel=0.05)


def test_pole_zero_section():
    output = pole_zero_stage(SECTION_TIME, SECTION_INPUT, -2.1, 0.47e-6, 45e-9, 9.5e-6)
    section = model.fit_section(SECTION_TIME, SECTION_INPUT, output, 2, pole_zero=True)
    assert section.gain == pytest.approx(-2.1, rel=2e-3)
    assert section.tau == pytest.approx(0.47e-6, rel=2e-3)
    assert section.tau_fast == pytest.approx(45e-9, rel=0.05)
    assert section.tau_pz == pytest.approx(9.5e-6, rel=2e-3)


def test_section_with_its_ends_swapped_fails():
    output = 1.5 * model.lowpass(SECTION_TIME, SECTION_INPUT, 0.45e-6)
    with pytest.raises(model.ModelError):
        model.fit_section(SECTION_TIME, output, SECTION_INPUT, 1)


def test_section_of_noise_fails():
    noise = numpy.random.default_rng(7).normal(size=SECTION_TIME.size)
    with pytest.raises(model.ModelError):
        model.fit_section(SECTION_TIME, SECTION_INPUT, noise, 2)


def test_ringing_section_fails():
    time = SECTION_TIME - SECTION_TIME[0]
    ringing = 0.25 * (1 - numpy.exp(-time / 0.2e-6) * numpy.cos(time / 0.1e-6))
    with pytest.raises(model.ModelError, match="rings|fit"):
        model.fit_section(SECTION_TIME, SECTION_INPUT, numpy.where(SECTION_INPUT > 0, ringing, 0), 2)


def shaper_plot(gains=(2.1, 2.34, 1.0), lift=0.1):
    gain1, gain2, gain3 = gains
    time = numpy.linspace(0, 11e-6, 11001)
    rest = {"v(vrefs)": 1.9, "v(xshaper.v1)": 1.9, "v(xshaper.v2)": 1.54, "v(eout)": 1.54}
    drive = step(time, height=0.25)
    v1 = pole_zero_stage(time, drive, -gain1, 0.47e-6, 45e-9, 9.5e-6)
    v2 = -gain2 * model.lowpass(time, model.lowpass(time, v1, 0.46e-6), 20e-9)
    eout = gain3 * model.lowpass(time, v2, 0.45e-6)
    vectors = {"time": time, "v(shin)": 1.9 + lift + drive, "v(vrefs)": numpy.full_like(time, 1.9)}
    for name, trace in (("v(xshaper.v1)", v1), ("v(xshaper.v2)", v2), ("v(eout)", eout)):
        vectors[name] = rest[name] + trace
    return Plot("tran", vectors)


def test_shaper_parameters_of_a_known_shaper():
    found = model.shaper_parameters(shaper_plot())
    assert found["gain1"] == pytest.approx(2.1, rel=3e-3)
    assert found["tau_pz"] == pytest.approx(9.5e-6, rel=3e-3)
    assert found["gain2"] == pytest.approx(2.34, rel=3e-3)
    assert found["tau2"] == pytest.approx(0.46e-6, rel=3e-3)
    assert found["gain3"] == pytest.approx(1.0, rel=3e-3)
    assert found["tau3"] == pytest.approx(0.45e-6, rel=3e-3)
    assert found["eout_drop"] == pytest.approx(0.36 + 2.1 * 2.34 * 0.47 / 9.5 * 0.1, rel=3e-3)


def test_shaper_with_a_non_inverting_first_stage_fails():
    plot = shaper_plot()
    plot.vectors["v(xshaper.v1)"] = 3.8 - plot.vectors["v(xshaper.v1)"]
    with pytest.raises(model.ModelError, match="wrong sign"):
        model.shaper_parameters(plot)


SWING_SHAPER = {"gain1": 2.0, "tau1": 0.5e-6, "tau_amplifier1": 40e-9, "tau_pz": 10e-6,
                "gain2": 2.34, "tau2": 0.46e-6, "tau_amplifier2": 20e-9}


def swing_plot(top=3.25, drive=1.0, clip=True, floor=None):
    """The shaper's input stepped at SWING_UP, V1 following stage 1 down to an
    optional floor, and A2's output following stage 2, clipped at top."""
    time = numpy.linspace(model.SWING_UP - 2e-6, model.BLOCKS_STOP, 20001)
    step = drive * numpy.clip((time - model.SWING_UP) / model.SWING_RAMP, 0, 1)
    first = -pole_zero_stage(time, step, 2.0, 0.5e-6, 40e-9, 10e-6)
    if floor is not None:
        first = numpy.maximum(first, floor - 1.88)
    output = 1.64 - 2.34 * model.lowpass(time, model.lowpass(time, first, 0.46e-6), 20e-9)
    if clip:
        output = numpy.minimum(output, top)
    return Plot("tran", {"time": time, "v(shin)": 1.9 + step, "v(xshaper.v1)": 1.88 + first, "v(xshaper.v2)": output})


def test_swing_headroom_of_a_clipped_output():
    assert model.swing_parameters(swing_plot(), 3.3, SWING_SHAPER)["swing_headroom"] == pytest.approx(0.05, abs=1e-6)
    assert model.swing_parameters(swing_plot(top=3.2), 3.3, SWING_SHAPER)["swing_headroom"] == pytest.approx(0.10, abs=1e-6)


def test_swing_headroom_with_a1_at_its_bottom_first():
    plot = swing_plot(clip=False, floor=1.3)
    highest = float(numpy.max(plot["v(xshaper.v2)"]))
    assert 2.5 < highest < 3.2
    assert model.swing_parameters(plot, 3.3, SWING_SHAPER)["swing_headroom"] == pytest.approx(3.3 - highest, abs=1e-9)


def test_swing_of_an_output_that_never_clips_fails():
    with pytest.raises(model.ModelError, match="does not saturate"):
        model.swing_parameters(swing_plot(drive=0.3, clip=False), 3.3, SWING_SHAPER)


def test_swing_read_with_half_the_stage_gain_fails():
    with pytest.raises(model.ModelError, match="does not saturate"):
        model.swing_parameters(swing_plot(), 3.3, dict(SWING_SHAPER, gain2=1.17))


# Listed miss: with stage 1's gain read twice too high, stage 1's linear
# response runs past V1's dip, so an A1 that never stopped looks stopped and
# the headroom is taken from an unsaturated A2. The guard rests on the stage
# 1 section that shaper_parameters fits, whose residual is checked there.
@pytest.mark.xfail(strict=True, reason="listed miss: a stage-1 gain read too high hides an unsaturated shaper")
def test_swing_read_with_twice_the_first_stage_gain_fails():
    with pytest.raises(model.ModelError, match="does not saturate"):
        model.swing_parameters(swing_plot(clip=False, drive=0.3), 3.3, dict(SWING_SHAPER, gain1=4.0))


def test_swing_above_the_supply_or_the_wrong_way_fails():
    with pytest.raises(model.ModelError, match="tops out"):
        model.swing_parameters(swing_plot(), 3.0, SWING_SHAPER)
    plot = swing_plot()
    plot.vectors["v(xshaper.v2)"] = 3.28 - plot.vectors["v(xshaper.v2)"]
    with pytest.raises(model.ModelError, match="tops out"):
        model.swing_parameters(plot, 3.3, SWING_SHAPER)


# ----------------------------------------------------------------------------
# Trim DAC and comparator
# ----------------------------------------------------------------------------

def test_dac_line_of_a_known_dac():
    offset, step_ua = model.dac_line([0.24 + 0.06 * code for code in range(8)])
    assert offset == pytest.approx(0.24)
    assert step_ua == pytest.approx(0.06)


def test_dac_line_catches_a_doubled_step():
    assert model.dac_line([0.24 + 0.12 * code for code in range(8)])[1] == pytest.approx(0.12)


def test_dac_read_from_the_wrong_end_fails():
    with pytest.raises(model.ModelError, match="does not rise"):
        model.dac_line([0.24 + 0.06 * code for code in reversed(range(8))])


def test_dac_with_a_missing_code_fails():
    currents = [0.24 + 0.06 * code for code in range(8)]
    currents[5] = math.nan
    with pytest.raises(model.ModelError, match="finite"):
        model.dac_line(currents)


def test_dac_with_a_bit_off_its_weight_fails():
    currents = [0.24 + 0.06 * ((code & 3) + 2.2 * (code & 4)) for code in range(8)]
    with pytest.raises(model.ModelError, match="off its line"):
        model.dac_line(currents)


def timing_plot(threshold=0.47e-6, width=20e-9, delay_tau=27e-9, supply=3.3, offset=0.24e-6, dac_step=0.06e-6):
    time = numpy.arange(0, model.BLOCKS_STOP, 1e-9)
    current = numpy.interp(time, *zip(*model.sense_points()))
    decision = model.lowpass(time, numpy.tanh((current - threshold) / width), delay_tau)
    codes = numpy.clip(numpy.floor(time / model.CODE_SLOT), 0, 8).astype(int)
    codes[codes == 8] = model.RAMP_CODE
    return Plot("tran", {"time": time, "v(tout)": 0.5 * supply * (1 + decision), "i(vdac)": offset + dac_step * codes})


def test_timing_parameters_of_a_known_comparator():
    found, hysteresis = model.timing_parameters(timing_plot(), 3.3)
    assert found["dac_offset"] == pytest.approx(0.24e-6)
    assert found["dac_step"] == pytest.approx(0.06e-6)
    assert found["comparator_offset"] == pytest.approx(0.47e-6 - 0.48e-6, abs=1e-9)
    assert found["comparator_width"] == pytest.approx(20e-9, rel=0.05)
    assert found["tau_comparator"] == pytest.approx(27e-9, rel=0.05)

    # the pole lags each ramp by tau, in opposite directions
    rate = model.RAMP_TOP / model.RAMP_LENGTH
    assert hysteresis == pytest.approx(2 * 27e-9 * rate, rel=0.05)


def test_timing_parameters_follow_a_doubled_width_and_delay():
    found, _ = model.timing_parameters(timing_plot(width=40e-9, delay_tau=54e-9), 3.3)
    assert found["comparator_width"] == pytest.approx(40e-9, rel=0.05)
    assert found["tau_comparator"] == pytest.approx(54e-9, rel=0.05)


def test_timing_parameters_follow_the_threshold():
    low, _ = model.timing_parameters(timing_plot(threshold=0.3e-6), 3.3)
    high, _ = model.timing_parameters(timing_plot(threshold=0.6e-6), 3.3)
    assert high["comparator_offset"] - low["comparator_offset"] == pytest.approx(0.3e-6, abs=2e-9)


def test_an_inverted_comparator_fails():
    plot = timing_plot()
    plot.vectors["v(tout)"] = 3.3 - plot.vectors["v(tout)"]
    with pytest.raises(model.ModelError):
        model.timing_parameters(plot, 3.3)


def test_trip_on_ramps_in_both_directions():
    points = [(0, 0), (10e-6, 1e-6), (20e-6, 0)]
    time = numpy.arange(0, 20e-6, 1e-9)
    tout = 1.65 * (1 + numpy.tanh((numpy.interp(time, *zip(*points)) - 0.4e-6) / 5e-9))
    up = model.trip(time, tout, 3.3, points, True, 0, 10e-6)
    down = model.trip(time, tout, 3.3, points, False, 10e-6, 20e-6)
    for result in (up, down):
        assert result.current == pytest.approx(0.4e-6, abs=1e-10)
        assert result.width == pytest.approx(5e-9, rel=0.02)


def test_code_schedule_steps_through_every_code():
    levels = []
    for bit in range(3):
        text = re.sub(r"\{vdd\*(\d)\}", r"\1", model.code_points(bit))
        values = [float(word) for word in text[4:-1].split()]
        levels.append((values[0::2], values[1::2]))
    for code in list(range(8)) + [None]:
        moment = (code + 0.5) * model.CODE_SLOT if code is not None else 20e-6
        read = sum(int(numpy.interp(moment, *levels[bit])) << bit for bit in range(3))
        assert read == (code if code is not None else model.RAMP_CODE)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def test_model_deck_loads_the_model_and_its_parameters(tmp_path):
    text = model.model_deck("header.spice", tmp_path, "run/roastrip.osdi", {"charge_gain": 0.5e12, "tau1": 4.7e-7}, "model.raw")
    assert "pre_osdi run/roastrip.osdi" in text
    assert "+ charge_gain=5e+11" in text and "+ tau1=4.7e-07" in text
    assert "set num_threads=1" in text


def test_every_deck_runs_on_one_thread(tmp_path):
    for text in (model.channel_deck("h", "n", tmp_path, 1e-13, 1e-9, 2e-10, 1e-5, "a.raw"), model.blocks_deck("h", "n", tmp_path, "b.raw")):
        assert "set num_threads=1" in text


def test_log_errors_fail_and_warnings_pass():
    model.check_log("Warning: redefinition of .subckt rf_unit, ignored\nNo. of Data Rows : 12\n", "csa")
    with pytest.raises(model.ModelError, match="Timestep too small"):
        model.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", "csa")
    with pytest.raises(model.ModelError, match="Error"):
        model.check_log("Error: unknown subckt: x1 in out bias\n", "blocks")


def test_a_deck_that_writes_no_raw_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path, "empty", "* empty\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
