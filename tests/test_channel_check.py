# ============================================================================
# test_channel_check.py   event checks of the whole-channel run
# ============================================================================

import numpy
import pytest

from roastrip import channel_check
from roastrip.rawfile import Plot

STEP = 10e-9
END = 62e-6
SUPPLY = 3.3
TAU = 0.5e-6


def pulse_current(time, onset, charge, width=100e-9):
    return numpy.where((time >= onset) & (time < onset + width), charge / width, 0.0)


def shaped(time, onset, amplitude, peak=1.0e-6, residual=0.0):
    """CR-RC2-like pulse of given height and peaking time, with an optional long tail."""
    tau = peak / 2
    t = numpy.clip(time - onset, 0, None)
    body = amplitude * (t / peak) ** 2 * numpy.exp(2 * (1 - t / peak))
    tail = residual * amplitude * numpy.clip(t / 15e-6, 0, 1) * (time > onset)
    return body + tail


def channel_run(events, tout_edges, code_changes=((0.0, 4),), peak=1.0e-6, residual=0.0, end=END, energy_scale=1.0):
    time = numpy.arange(0, end, STEP)
    current = numpy.zeros_like(time)
    eout = numpy.full_like(time, 0.8)
    out = numpy.full_like(time, 2.0)
    for onset, charge in events:
        current += pulse_current(time, onset, charge)
        eout += shaped(time, onset, energy_scale * charge / 1.5e-12, peak, residual)
        out += 0.5e12 * charge * numpy.exp(-numpy.clip(time - onset - 100e-9, 0, None) / 10e-6) * (time > onset + 100e-9)
    tout = numpy.zeros_like(time)
    for start, stop in tout_edges:
        tout[(time >= start) & (time < stop)] = SUPPLY
    bits = {pin: numpy.zeros_like(time) for pin in channel_check.TRIM_PINS}
    for moment, code in code_changes:
        for index, pin in enumerate(channel_check.TRIM_PINS):
            bits[pin][time >= moment] = SUPPLY * ((code >> index) & 1)
    vectors = {"time": time, channel_check.STIMULUS: -current, channel_check.EOUT: eout,
               channel_check.OUT: out, channel_check.TOUT: tout, "v(vdd)": numpy.full_like(time, SUPPLY), **bits}
    return Plot("Transient Analysis", vectors)


GOOD_EVENTS = [(1e-6, 1.5e-12), (25e-6, 20e-15), (30e-6, 1e-12)]
GOOD_TOUT = [(1.02e-6, 1.3e-6), (30.02e-6, 30.2e-6)]
GOOD_CODES = ((0.0, 0), (18e-6, 4))


def test_a_clean_run_has_no_errors():
    figures = channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES))
    assert figures["errors"] == 0
    assert figures["event1_charge_fc"] == pytest.approx(1500, rel=1e-3)
    assert figures["event1_code"] == 0 and figures["event2_code"] == 4
    assert figures["event3_peak_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["event3_fire_ns"] == pytest.approx(20, abs=STEP * 1e9)
    assert figures["event3_gain_mv_per_fc"] == pytest.approx(0.5, rel=0.01)


def test_a_second_pulse_on_a_large_event_is_an_error():
    tout = GOOD_TOUT + [(1.5e-6, 1.6e-6)]
    figures = channel_check.check(channel_run(GOOD_EVENTS, tout, GOOD_CODES))
    assert figures["event1_pulses"] == 2
    assert figures["errors"] == 1


def test_a_quiet_event_that_fires_is_an_error():
    tout = GOOD_TOUT + [(25.05e-6, 25.2e-6)]
    assert channel_check.check(channel_run(GOOD_EVENTS, tout, GOOD_CODES))["errors"] == 1


def test_a_missed_large_event_is_an_error():
    assert channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT[:1], GOOD_CODES))["errors"] == 1


def test_a_pulse_before_any_event_is_spurious():
    tout = [(0.2e-6, 0.3e-6)] + GOOD_TOUT
    figures = channel_check.check(channel_run(GOOD_EVENTS, tout, GOOD_CODES))
    assert figures["spurious_pulses"] == 1 and figures["errors"] == 1


def test_late_peaks_are_errors_on_both_large_events():
    figures = channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES, peak=1.6e-6))
    assert figures["event3_peak_us"] == pytest.approx(1.6, abs=0.02)
    assert figures["errors"] == 2


def test_early_peaks_are_errors_too():
    assert channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES, peak=0.5e-6))["errors"] == 2


def test_a_wrong_energy_gain_is_an_error_on_both_large_events():
    figures = channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES))
    assert figures["event1_eout_mv_per_fc"] == pytest.approx(0.667, rel=0.01)
    for scale in (0.5, 1.3):
        figures = channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES, energy_scale=scale))
        assert figures["event3_eout_mv_per_fc"] == pytest.approx(0.667 * scale, rel=0.01)
        assert figures["errors"] == 2


def test_an_energy_gain_inside_the_band_passes():
    for scale in (0.85, 1.15):
        assert channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES, energy_scale=scale))["errors"] == 0


def test_a_slow_return_is_an_error():
    figures = channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES, residual=0.03))
    assert figures["event3_residual_pct"] == pytest.approx(3, abs=0.2)
    assert figures["errors"] == 2


def test_a_quiet_event_at_a_low_code_cannot_be_judged():
    with pytest.raises(channel_check.ChannelCheckError, match="codes from"):
        channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, ((0.0, 0),)))


def test_an_event_near_threshold_cannot_be_judged():
    events = GOOD_EVENTS[:2] + [(30e-6, 80e-15)]
    with pytest.raises(channel_check.ChannelCheckError, match="too near"):
        channel_check.check(channel_run(events, GOOD_TOUT[:1], GOOD_CODES))


def test_a_run_too_short_for_the_return_fails():
    with pytest.raises(channel_check.ChannelCheckError, match="run ends"):
        channel_check.check(channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES, end=40e-6))


def test_a_missing_trace_fails():
    plot = channel_run(GOOD_EVENTS, GOOD_TOUT, GOOD_CODES)
    del plot.vectors[channel_check.TOUT]
    with pytest.raises(ValueError):
        channel_check.check(plot)
