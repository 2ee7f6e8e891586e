# ============================================================================
# test_settle.py   reference settling measurement
# ============================================================================

import numpy
import pytest

from roastrip import settle
from roastrip.rawfile import Plot

TIME = numpy.linspace(0, 300e-6, 30001)


def run(tau_a=10e-6, tau_b=30e-6, ramp=1e-6, end_value=1.9):
    supply = numpy.clip(TIME / ramp, 0, 1) * 3.3
    start = ramp
    after = numpy.clip(TIME - start, 0, None)
    vectors = {"time": TIME, "v(vdd)": supply,
               "v(xchannel.vref)": end_value * (1 - numpy.exp(-after / tau_a)),
               "@n.x.xm1[ids]": 10e-6 * (1 - numpy.exp(-after / tau_b))}
    return Plot("Transient Analysis", vectors)


def test_settling_of_an_exponential_is_its_log_of_the_band():
    times = settle.settle_all(run())
    assert times["v(xchannel.vref)"] == pytest.approx(10e-6 * numpy.log(100), rel=0.01)
    assert times["@n.x.xm1[ids]"] == pytest.approx(30e-6 * numpy.log(100), rel=0.01)


def test_the_slower_signal_is_found_in_either_order():
    forward = settle.settle_all(run(10e-6, 30e-6))
    backward = settle.settle_all(run(30e-6, 10e-6))
    assert max(forward, key=forward.get) == "@n.x.xm1[ids]"
    assert max(backward, key=backward.get) == "v(xchannel.vref)"


def test_a_signal_still_moving_at_the_end_fails():
    with pytest.raises(settle.SettleError, match="still moving"):
        settle.settle_all(run(tau_b=200e-6))


def test_a_signal_that_settles_at_zero_fails():
    with pytest.raises(settle.SettleError, match="zero"):
        settle.settle_all(run(end_value=0.0))


def test_a_run_with_only_the_supply_fails():
    with pytest.raises(settle.SettleError, match="no reference"):
        settle.settle_all(Plot("Transient Analysis", {"time": TIME, "v(vdd)": numpy.clip(TIME / 1e-6, 0, 1) * 3.3}))


def test_missing_runs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    assert "startup_fast.raw" in capsys.readouterr().err
