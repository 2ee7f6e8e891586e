# ============================================================================
# test_records.py   measures of the long model records
# ============================================================================

import math

import numpy
import pytest

from roastrip import model, plots, records

TIME = numpy.linspace(0, 12e-6, 12001)
TAU = 0.45e-6


def shaped(time, height=0.3, onset=2e-6, tau=TAU):
    """CR-RC2 pulse peaking at height, 2 tau after onset."""
    x = numpy.clip(time - onset, 0, None) / tau
    return height * (x / 2) ** 2 * numpy.exp(2 - x)


# ----------------------------------------------------------------------------
# Model bench log
# ----------------------------------------------------------------------------

def bench_log(**changes):
    figures = {label: 1.0 for label, _ in model.UNITS.values()}
    figures.update(peak_error_pct=-0.13, charge_gain_mv_per_fc=0.5036, tau1_us=0.467, swing_headroom_v=0.0032)
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def test_parameters_come_back_in_si_units():
    parameters = records.model_parameters(records.read_figures(bench_log()))
    assert parameters["charge_gain"] == pytest.approx(0.5036e12)
    assert parameters["tau1"] == pytest.approx(0.467e-6)
    assert parameters["swing_headroom"] == pytest.approx(0.0032)
    assert set(parameters) == set(model.UNITS)


def test_a_missing_parameter_fails():
    text = "\n".join(line for line in bench_log().splitlines() if not line.startswith("tau_loop_ns"))
    with pytest.raises(records.RecordsError, match="tau_loop_ns"):
        records.model_parameters(records.read_figures(text))


def test_a_garbled_or_repeated_figure_fails():
    with pytest.raises(records.RecordsError, match="line 3"):
        records.read_figures("a = 1\nb = 2\ntau1_us = 0.4x7\n")
    with pytest.raises(records.RecordsError, match="not 'name = number'"):
        records.read_figures("gain1 = nan\n")
    with pytest.raises(records.RecordsError, match="twice"):
        records.read_figures("gain1 = 2\ngain1 = 3\n")


def test_lines_without_a_figure_are_left_alone():
    assert records.read_figures("model: running\ngain1 = 2.08\n") == {"gain1": 2.08}


def test_corner_supplies():
    text = '[[corner]]\nname = "tt"\nvdd = 3.3\n[[corner]]\nname = "slow_cold"\nvdd = 3.0\n'
    assert records.corner_supplies(text) == {"tt": 3.3, "slow_cold": 3.0}
    with pytest.raises(records.RecordsError, match="TOML"):
        records.corner_supplies("[[corner]\nname = tt")


# ----------------------------------------------------------------------------
# Peaks and pulse timing
# ----------------------------------------------------------------------------

def test_peak_of_a_parabola_between_samples():
    time = numpy.linspace(0, 1e-6, 11)
    values = 1.0 - ((time - 0.537e-6) / 1e-6) ** 2
    moment, top = records.peak_of(time, values, 0, 1e-6)
    assert moment == pytest.approx(0.537e-6, rel=1e-9)
    assert top == pytest.approx(1.0, rel=1e-9)


def test_peak_of_a_shaped_pulse_on_coarse_samples():
    coarse = numpy.linspace(0, 12e-6, 241)
    moment, top = records.peak_of(coarse, 1.5 + shaped(coarse), 2e-6, 12e-6)
    assert top - 1.5 == pytest.approx(0.3, rel=1e-4)
    assert moment == pytest.approx(2e-6 + 2 * TAU, abs=5e-9)
    assert records.peak_of(coarse, 1.5 + shaped(coarse, 0.6), 2e-6, 12e-6)[1] - 1.5 == pytest.approx(0.6, rel=1e-4)


def test_peak_at_the_edge_of_its_window_is_no_peak():
    with pytest.raises(records.PeakError):
        records.peak_of(TIME, shaped(TIME), 2e-6, 2.5e-6)
    with pytest.raises(records.PeakError):
        records.peak_of(TIME, -shaped(TIME), 2e-6, 12e-6)


def test_peak_of_a_garbled_trace_fails():
    values = shaped(TIME)
    values[3000] = math.nan
    with pytest.raises(records.RecordsError, match="not a number"):
        records.peak_of(TIME, values, 2e-6, 12e-6)
    with pytest.raises(records.RecordsError, match="three points"):
        records.peak_of(TIME, shaped(TIME), 20e-6, 30e-6)


def test_pulse_timing_of_a_known_pulse():
    height, peaking, resolving = records.pulse_timing(TIME, 1.5 + shaped(TIME), 2e-6, 1.5)
    assert height == pytest.approx(0.3, rel=1e-5)
    assert peaking == pytest.approx(2 * TAU, rel=1e-3)

    # x^2 exp(2 - x) / 4 falls to 1% at x = 9.779
    assert resolving == pytest.approx(9.7794 * TAU, rel=2e-3)


def test_pulse_timing_follows_a_doubled_time_constant():
    time = numpy.linspace(0, 30e-6, 30001)
    _, peaking, resolving = records.pulse_timing(time, shaped(time, tau=2 * TAU), 2e-6, 0.0)
    assert peaking == pytest.approx(4 * TAU, rel=1e-3)
    assert resolving == pytest.approx(2 * 9.7794 * TAU, rel=2e-3)


def test_pulse_that_has_not_returned_fails():
    with pytest.raises(records.RecordsError, match="still above"):
        records.pulse_timing(TIME[:6000], shaped(TIME[:6000]), 2e-6, 0.0)


def test_pulse_below_its_baseline_fails():
    with pytest.raises(records.RecordsError):
        records.pulse_timing(TIME, 1.5 - shaped(TIME), 2e-6, 1.5)


# ----------------------------------------------------------------------------
# Threshold crossing
# ----------------------------------------------------------------------------

def tout_trace(onsets, fired, supply=3.3, delay=30e-9):
    time = numpy.arange(0, onsets[-1] + 2e-6, 5e-9)
    tout = numpy.zeros_like(time)
    for onset, flag in zip(onsets, fired):
        if flag:
            tout[(time >= onset + delay) & (time < onset + 300e-9)] = supply
    return time, tout


def test_fires_reads_each_pulse():
    onsets = [2e-6, 22e-6, 42e-6]
    time, tout = tout_trace(onsets, [False, True, True])
    assert [records.fires(time, tout, 3.3, onset) for onset in onsets] == [False, True, True]


def test_fires_late_is_not_firing():
    time, tout = tout_trace([2e-6], [True], delay=500e-9)
    assert not records.fires(time, tout, 3.3, 2e-6)


def test_tout_high_before_a_pulse_fails():
    time, tout = tout_trace([2e-6], [False])
    tout[:] = 3.3
    with pytest.raises(records.RecordsError, match="high before"):
        records.fires(time, tout, 3.3, 2e-6)


def test_ladder_threshold_known_answer():
    amplitudes = 0.40e-6 + 2e-9 * numpy.arange(100)
    fired = amplitudes > 0.4831e-6
    assert records.ladder_threshold(amplitudes, fired) == pytest.approx(0.483e-6, abs=1.01e-9)
    doubled = amplitudes > 2 * 0.4831e-6 - 0.4e-6
    assert records.ladder_threshold(amplitudes, doubled) == pytest.approx(0.566e-6, abs=1.01e-9)


def test_ladder_that_fires_everywhere_or_nowhere_fails():
    amplitudes = 0.4e-6 + 2e-9 * numpy.arange(10)
    with pytest.raises(records.RecordsError, match="bottom"):
        records.ladder_threshold(amplitudes, [True] * 10)
    with pytest.raises(records.RecordsError, match="never fires"):
        records.ladder_threshold(amplitudes, [False] * 10)


def test_ladder_that_fires_then_stops_fails():
    amplitudes = 0.4e-6 + 2e-9 * numpy.arange(6)
    with pytest.raises(records.RecordsError, match="but not"):
        records.ladder_threshold(amplitudes, [False, False, True, False, True, True])


def test_ladder_read_backwards_or_short_fails():
    amplitudes = 0.4e-6 + 2e-9 * numpy.arange(6)
    with pytest.raises(records.RecordsError, match="do not rise"):
        records.ladder_threshold(amplitudes[::-1], [False, False, False, True, True, True])
    with pytest.raises(records.RecordsError, match="decision each"):
        records.ladder_threshold(amplitudes, [False, True])


def test_static_threshold_and_ladder():
    parameters = {"dac_offset": 0.24e-6, "dac_step": 0.06e-6, "comparator_offset": -0.01e-6}
    assert records.static_threshold(parameters, 4) == pytest.approx(0.47e-6)
    rungs = records.ladder(parameters, 4)
    assert rungs[0] == pytest.approx(0.47e-6 - records.LADDER_BELOW)
    assert rungs[-1] == pytest.approx(0.47e-6 + records.LADDER_ABOVE)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

CHARGES = numpy.concatenate([numpy.linspace(10e-15, 1.5e-12, 100), numpy.arange(1.6, 3.05, 0.1) * 1e-12])


def bowed(bow, slope=0.675e12, clip=math.inf):
    """Peaks on a line with a parabolic bow of the given height at 1.5 pC's middle, clipped above."""
    low, high = records.FIT_RANGE
    share = (CHARGES - low) / (high - low)
    return numpy.minimum(slope * CHARGES + bow * 4 * share * (1 - share), clip)


def test_linearity_of_a_straight_line():
    found = records.linearity(CHARGES, bowed(0.0))
    assert found.slope == pytest.approx(0.675e12, rel=1e-9)
    assert found.inl_pct == pytest.approx(0, abs=1e-9)
    assert math.isnan(found.compression_charge)
    assert found.full_scale == pytest.approx(0.675e12 * 1.5e-12)


def test_linearity_of_a_known_bow_in_either_sign():
    # a parabola against its least-squares line deviates by 2/3 of its height at the ends
    up = records.linearity(CHARGES, bowed(3e-3))
    down = records.linearity(CHARGES, bowed(-3e-3))
    expected = 100 * (2 / 3) * 3e-3 / (0.675e12 * 1.5e-12)
    assert up.inl_pct == pytest.approx(expected, rel=0.02)
    assert down.inl_pct == pytest.approx(expected, rel=0.02)
    assert records.linearity(CHARGES, bowed(6e-3)).inl_pct == pytest.approx(2 * expected, rel=0.02)
    assert up.worst_charge in (pytest.approx(10e-15), pytest.approx(1.5e-12))


def test_linearity_finds_the_worst_charge_on_either_side():
    peaks = bowed(0.0)
    early, late = numpy.argmin(numpy.abs(CHARGES - 0.3e-12)), numpy.argmin(numpy.abs(CHARGES - 1.2e-12))
    first, second = peaks.copy(), peaks.copy()
    first[early] += 4e-3
    first[late] -= 2e-3
    second[early] += 2e-3
    second[late] -= 4e-3
    assert records.linearity(CHARGES, first).worst_charge == pytest.approx(CHARGES[early])
    assert records.linearity(CHARGES, second).worst_charge == pytest.approx(CHARGES[late])


def test_compression_point_of_a_clipped_output():
    found = records.linearity(CHARGES, bowed(0.0, clip=0.675e12 * 2.0e-12))
    # 2.1 pC is the first charge that falls more than 1% short of the line
    assert found.compression_charge == pytest.approx(2.1e-12)
    assert found.largest_peak == pytest.approx(0.675e12 * 2.0e-12)
    assert found.inl_pct == pytest.approx(0, abs=1e-9)


def test_linearity_with_a_missing_peak_or_range_fails():
    peaks = bowed(0.0)
    peaks[40] = math.nan
    with pytest.raises(records.RecordsError, match="finite"):
        records.linearity(CHARGES, peaks)
    with pytest.raises(records.RecordsError, match="both ends"):
        records.linearity(CHARGES[5:], bowed(0.0)[5:])
    with pytest.raises(records.RecordsError, match="twice"):
        records.linearity(numpy.append(CHARGES, CHARGES[3]), numpy.append(bowed(0.0), 0.1))


def test_falling_peaks_fail():
    with pytest.raises(records.RecordsError, match="do not rise"):
        records.linearity(CHARGES, -bowed(0.0))


# ----------------------------------------------------------------------------
# Random events and pile-up
# ----------------------------------------------------------------------------

def test_poisson_events_are_repeatable_and_at_their_rate():
    onsets, charges = records.poisson_events(30e3, 4000, 1, (50e-15, 1.5e-12), 2e-6)
    again, _ = records.poisson_events(30e3, 4000, 1, (50e-15, 1.5e-12), 2e-6)
    assert numpy.array_equal(onsets, again)
    assert numpy.all(numpy.diff(onsets) > 0) and onsets[0] > 2e-6
    assert 1 / numpy.mean(numpy.diff(onsets)) == pytest.approx(30e3, rel=0.05)
    assert charges.min() >= 50e-15 and charges.max() <= 1.5e-12
    assert numpy.mean(charges) == pytest.approx(0.775e-12, rel=0.03)


def test_pulse_train_holds_each_charge_and_adds_overlaps():
    points = records.pulse_train([1e-6, 1.05e-6], [100e-15, 300e-15])
    time, current = map(numpy.asarray, zip(*points))
    assert float(model.integral(time, current)[-1]) == pytest.approx(400e-15, rel=1e-9)
    assert numpy.interp(1.07e-6, time, current) == pytest.approx(1e-6 + 3e-6)
    assert numpy.interp(1.12e-6, time, current) == pytest.approx(3e-6)
    with pytest.raises(records.RecordsError):
        records.pulse_train([1e-6], [])


def train(onsets, heights, base=1.5, time=None):
    time = numpy.linspace(0, onsets[-1] + 10e-6, int((onsets[-1] + 10e-6) / 5e-9) + 1) if time is None else time
    values = base + sum(shaped(time, height, onset) for onset, height in zip(onsets, heights))
    return time, values


def test_pile_up_of_lone_events_is_nil():
    onsets, heights = [2e-6, 20e-6, 40e-6], [0.3, 0.6, 0.1]
    time, values = train(onsets, heights)
    found = records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    assert (found.events, found.close, found.merged, found.piled) == (3, 0, 0, 0)
    assert abs(found.worst_separate_shift_pct) < 0.01


def test_pile_up_counts_a_small_event_on_a_large_tail():
    # 0.03 V of the 1 V pulse remains 3.4 us after its onset
    onsets, heights = [2e-6, 5.4e-6, 30e-6], [1.0, 0.3, 0.3]
    time, values = train(onsets, heights)
    found = records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    assert (found.close, found.merged, found.piled, found.piled_separate) == (1, 0, 1, 0)

    # with a shorter resolving time the same event counts as separate
    found = records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 3 * TAU)
    assert (found.close, found.piled_separate) == (0, 1)
    assert found.worst_separate_shift_pct > 1


def test_pile_up_worst_shift_keeps_its_sign_in_either_order():
    onsets, heights = [2e-6, 20e-6, 40e-6], [0.3, 0.3, 0.3]
    time, values = train(onsets, heights)
    low = records.pile_up(time, values, 1.5, onsets, [0.3, 0.6, 0.32], 2 * TAU, 9.78 * TAU)
    high = records.pile_up(time, values, 1.5, onsets, [0.3, 0.32, 0.6], 2 * TAU, 9.78 * TAU)
    assert low.worst_separate_shift_pct == pytest.approx(-50, abs=0.01)
    assert high.worst_separate_shift_pct == pytest.approx(-50, abs=0.01)
    doubled = records.pile_up(time, values, 1.5, onsets, [0.3, 0.15, 0.32], 2 * TAU, 9.78 * TAU)
    assert doubled.worst_separate_shift_pct == pytest.approx(100, abs=0.01)
    assert (low.piled, high.piled, doubled.piled) == (2, 2, 2)


def test_pile_up_merges_an_event_that_arrives_before_the_peak():
    onsets, heights = [2e-6, 2.4e-6, 30e-6], [0.3, 0.3, 0.3]
    time, values = train(onsets, heights)
    found = records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    assert found.close == 1
    assert found.merged == 1
    assert found.baseline_largest == pytest.approx(0, abs=1e-6)


def test_baseline_shift_of_a_known_pedestal():
    onsets, heights = [2e-6, 20e-6, 40e-6], [0.3, 0.3, 0.3]
    time, values = train(onsets, heights, base=1.52)
    found = records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    assert found.baseline_largest == pytest.approx(0.02, abs=1e-6)
    assert found.baseline_mean == pytest.approx(0.02, abs=1e-6)


def test_baseline_shift_on_a_tail_in_either_sign():
    # 4.5 us after a 1 V pulse, x = 10 leaves 25 exp(-8) V
    onsets, heights = [2e-6, 6.5e-6, 30e-6], [1.0, 0.3, 0.3]
    time, values = train(onsets, heights)
    expected = 25 * math.exp(-8)
    up = records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    assert up.baseline_largest == pytest.approx(expected, rel=0.01)
    assert up.baseline_mean == pytest.approx(expected / 3, rel=0.01)

    flipped = values.copy()
    around = (time > 6e-6) & (time < 7e-6)
    flipped[around] = 3.0 - values[around]
    down = records.pile_up(time, flipped, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    assert down.baseline_largest == pytest.approx(-expected, rel=0.01)


def test_pile_up_with_missing_or_garbled_input_fails():
    onsets, heights = [2e-6, 20e-6], [0.3, 0.3]
    time, values = train(onsets, heights)
    with pytest.raises(records.RecordsError):
        records.pile_up(time, values, 1.5, onsets, [0.3], 2 * TAU, 9.78 * TAU)
    with pytest.raises(records.RecordsError):
        records.pile_up(time, values, 1.5, onsets[::-1], heights, 2 * TAU, 9.78 * TAU)
    with pytest.raises(records.RecordsError, match="ends before"):
        records.pile_up(time[time < 21e-6], values[time < 21e-6], 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)
    values[100] = math.inf
    with pytest.raises(records.RecordsError, match="not a number"):
        records.pile_up(time, values, 1.5, onsets, heights, 2 * TAU, 9.78 * TAU)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_load_scales_the_output_pole():
    assert records.load_tau3(0.45e-6, 5e-12) == pytest.approx(0.45e-6)
    assert records.load_tau3(0.45e-6, 20e-12) == pytest.approx(0.45e-6 * 95 / 80)


def test_every_deck_runs_on_one_thread_with_the_model(tmp_path):
    parameters = {name: 1.0 for name in model.UNITS}
    parameters.update(dac_offset=0.24e-6, dac_step=0.06e-6, comparator_offset=0.0, tau3=0.45e-6)
    for text in (records.linearity_deck(tmp_path, 3.3, parameters), records.load_deck(tmp_path, 3.3, parameters),
                 records.threshold_deck(tmp_path, 3.3, parameters), records.delay_deck(tmp_path, 3.3, parameters),
                 records.rate_deck(tmp_path, 3.3, parameters, 100e3, "rate")):
        assert "set num_threads=1" in text
        assert f"pre_osdi {tmp_path / records.OSDI}" in text
        assert ".param vdd=3.3" in text


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

ENC_SHARES = {"enc_detector_e": 393.1, "enc_feedback_resistor_e": 0.0, "enc_input_pair_e": 0.0, "enc_csa_other_e": 559.9,
              "enc_followers_e": 115.2, "enc_shaper_stage1_e": 373.5, "enc_shaper_later_e": 294.8,
              "enc_references_e": 351.4, "enc_other_e": 0.0}


def test_enc_total_is_read_from_its_one_line():
    text = "base                =  1.556410e+00 from=  5.0e-07 to=  9.8e-07\nenc_e = 9.1167850237e+02\n"
    assert plots.figure_from(text, "enc_e") == pytest.approx(911.6785)
    with pytest.raises(plots.PlotsError, match="0 lines"):
        plots.figure_from("base = 1.5\n", "enc_e")
    with pytest.raises(plots.PlotsError, match="2 lines"):
        plots.figure_from("enc_e = 900\nenc_e = 910\n", "enc_e")
    with pytest.raises(plots.PlotsError, match="not a number"):
        plots.figure_from("enc_e = 9l1\n", "enc_e")


def test_enc_shares_add_in_quadrature():
    shares = plots.enc_shares(911.68, ENC_SHARES)
    assert shares["CSA, R_f and input pair"] == pytest.approx(559.9)
    split = dict(ENC_SHARES, enc_input_pair_e=300.0, enc_csa_other_e=400.0, enc_feedback_resistor_e=240.0)
    assert plots.enc_shares(911.68, split)["CSA, R_f and input pair"] == pytest.approx(math.sqrt(300**2 + 400**2 + 240**2))


def test_enc_shares_that_miss_the_total_fail():
    with pytest.raises(plots.PlotsError, match="add up"):
        plots.enc_shares(2 * 911.68, ENC_SHARES)
    with pytest.raises(plots.PlotsError, match="add up"):
        plots.enc_shares(911.68, dict(ENC_SHARES, enc_detector_e=2 * 393.1))
    with pytest.raises(plots.PlotsError, match="enc_followers_e"):
        plots.enc_shares(911.68, {name: value for name, value in ENC_SHARES.items() if name != "enc_followers_e"})


def test_a_failed_record_reports_its_reason():
    record = {"corner": "tt", "linearity": None, "failures": [["linearity", "ngspice reports 'singular matrix'"]]}
    with pytest.raises(plots.PlotsError, match="singular matrix"):
        plots.part(record, "linearity")
