# ============================================================================
# test_settle.py   reference settling measurement
# ============================================================================

import numpy
import pytest

from roastrip import settle
from roastrip.rawfile import Plot

TIME = numpy.linspace(0, 300e-6, 30001)
RAW = 1.56
TAP = 1.45


def run(tau_vref=10e-6, tau_current=30e-6, ramp=1e-6, vref_end=RAW, released=40e-6, supply_end=3.3):
    supply = numpy.clip(TIME / ramp, 0, 1) * supply_end
    after = numpy.clip(TIME - ramp, 0, None)
    approach = numpy.exp(-after / tau_vref)
    start_n = numpy.where(TIME >= released, supply, 0.0)
    vectors = {"time": TIME, "v(vdd)": supply, "v(xchannel.start_n)": start_n,
               "v(xchannel.xbias.vref_raw)": numpy.full_like(TIME, RAW),
               "v(xchannel.xbias.vrefb_raw)": numpy.full_like(TIME, TAP),
               "v(xchannel.vref)": vref_end - vref_end * approach,
               "v(xchannel.vrefs)": RAW - RAW * approach,
               "v(in)": RAW - RAW * approach,
               "v(xchannel.vrefb)": TAP - TAP * approach,
               "@n.x.xm1[ids]": 10e-6 * (1 - numpy.exp(-after / tau_current))}
    return Plot("Transient Analysis", vectors)


def test_vref_settles_into_its_band_about_vref_raw():
    times, _ = settle.settle_all(run())
    assert times["v(xchannel.vref)"] == pytest.approx(10e-6 * numpy.log(RAW / settle.BAND), rel=0.01)
    assert times["v(xchannel.vrefb)"] == pytest.approx(10e-6 * numpy.log(TAP / settle.BAND), rel=0.01)
    assert times["@n.x.xm1[ids]"] == pytest.approx(30e-6 * numpy.log(100), rel=0.01)


def test_release_gives_its_time_and_supply():
    times, (moment, supply) = settle.settle_all(run(released=40e-6))
    assert moment == pytest.approx(40e-6, abs=0.02e-6)
    assert supply == pytest.approx(3.3)
    assert times["v(xchannel.start_n)"] == pytest.approx(39e-6, abs=0.02e-6)


def test_release_on_a_slow_ramp_reads_the_supply_of_that_moment():
    _, (moment, supply) = settle.settle_all(run(ramp=200e-6, released=150e-6, tau_vref=2e-6, tau_current=2e-6))
    assert supply == pytest.approx(3.3 * 150 / 200, rel=0.001)


def test_the_last_rise_of_start_n_is_the_release():
    plot = run(released=60e-6)
    glitch = (TIME > 2e-6) & (TIME < 5e-6)
    plot.vectors["v(xchannel.start_n)"] = numpy.where(glitch, 3.3, plot.vectors["v(xchannel.start_n)"])
    _, (moment, _) = settle.settle_all(plot)
    assert moment == pytest.approx(60e-6, abs=0.02e-6)


def test_the_slower_signal_is_found_in_either_order():
    forward, _ = settle.settle_all(run(10e-6, 30e-6))
    backward, _ = settle.settle_all(run(30e-6, 10e-6))
    forward.pop("v(xchannel.start_n)")
    backward.pop("v(xchannel.start_n)")
    assert max(forward, key=forward.get) == "@n.x.xm1[ids]"
    assert max(backward, key=backward.get) in ("v(xchannel.vref)", "v(xchannel.vrefs)", "v(in)")


def test_a_late_release_is_the_slowest():
    times, _ = settle.settle_all(run(released=250e-6))
    assert max(times, key=times.get) == "v(xchannel.start_n)"


def test_vref_settling_far_from_vref_raw_fails():
    with pytest.raises(settle.SettleError, match="v\\(xchannel.vref\\).*outside"):
        settle.settle_all(run(vref_end=1.2))


def test_vref_just_outside_its_band_fails():
    with pytest.raises(settle.SettleError, match="outside"):
        settle.settle_all(run(vref_end=RAW + 2 * settle.BAND))


def test_a_signal_still_moving_at_the_end_fails():
    with pytest.raises(settle.SettleError, match="still moving"):
        settle.settle_all(run(tau_current=200e-6))


def test_start_n_never_released_fails():
    with pytest.raises(settle.SettleError, match="not released"):
        settle.settle_all(run(released=1.0))


def test_a_run_with_only_the_supply_fails():
    with pytest.raises(settle.SettleError, match="saved no"):
        settle.settle_all(Plot("Transient Analysis", {"time": TIME, "v(vdd)": numpy.clip(TIME / 1e-6, 0, 1) * 3.3}))


def test_a_run_without_vref_raw_fails():
    plot = run()
    del plot.vectors["v(xchannel.xbias.vref_raw)"]
    with pytest.raises(settle.SettleError, match="vref_raw"):
        settle.settle_all(plot)


def test_missing_runs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    assert "startup_fast.raw" in capsys.readouterr().err


def test_a_garbled_run_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "startup_fast.raw").write_bytes(b"Title: startup\nNo. Variables: x\ngarbage\n")
    (tmp_path / "startup_slow.raw").write_bytes(b"")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    assert "settle:" in capsys.readouterr().err
