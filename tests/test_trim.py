# ============================================================================
# test_trim.py   trim search procedure
# ============================================================================

import math

import pytest

from roastrip import trim
from roastrip.session import Session, SimulationError


def threshold_at(value):
    calls = []

    def fires(amplitude):
        calls.append(amplitude)
        return amplitude >= value

    return fires, calls


# bisection

def test_bisect_finds_known_threshold():
    fires, calls = threshold_at(0.537)
    found = trim.bisect(fires, 0.0, 1.6)
    assert abs(found - 0.537) <= trim.RESOLUTION_UA / 2 + 1e-12
    assert len(calls) <= 10


def test_bisect_is_not_fooled_by_a_factor_of_two():
    fires, _ = threshold_at(0.25)
    assert abs(trim.bisect(fires, 0.0, 1.6) - 0.25) < 0.01
    fires, _ = threshold_at(1.0)
    assert abs(trim.bisect(fires, 0.0, 1.6) - 1.0) < 0.01


def test_bisect_widens_the_bracket():
    fires, _ = threshold_at(2.4)
    assert abs(trim.bisect(fires, 0.0, 1.6) - 2.4) < 0.01


def test_bisect_fails_when_nothing_fires():
    fires, _ = threshold_at(10.0)
    with pytest.raises(trim.TrimError, match="never fires"):
        trim.bisect(fires, 0.0, 1.6)


def test_bisect_fails_when_the_lower_end_fires():
    fires, _ = threshold_at(0.1)
    with pytest.raises(trim.TrimError, match="below the search range"):
        trim.bisect(fires, 0.3, 0.8)


# bisection inside a predicted bracket

def test_bracketed_finds_a_known_threshold_in_fewer_trials():
    fires, calls = threshold_at(0.537)
    found = trim.bracketed(fires, 0.497, 0.577)
    assert abs(found - 0.537) <= trim.RESOLUTION_UA / 2 + 1e-12
    assert len(calls) == 3


def test_bracketed_misses_a_threshold_below_the_bracket():
    fires, calls = threshold_at(0.45)
    assert trim.bracketed(fires, 0.497, 0.577) is None
    assert all(amplitude > 0.497 for amplitude in calls)


def test_bracketed_misses_a_threshold_above_the_bracket():
    fires, _ = threshold_at(0.6)
    assert trim.bracketed(fires, 0.497, 0.577) is None


def test_bracketed_keeps_a_threshold_one_resolution_inside_either_edge():
    # a quiet and a firing trial bound it
    for value in (0.510, 0.565):
        fires, _ = threshold_at(value)
        found = trim.bracketed(fires, 0.497, 0.577)
        assert found is not None and abs(found - value) <= trim.RESOLUTION_UA


# code choice

def test_choose_code_on_a_known_line():
    # threshold = 0.2 + 0.1 code, so 0.5 uA is code 3
    assert trim.choose_code((1, 6), (0.3, 0.8)) == 3


def test_choose_code_with_probes_in_either_order():
    assert trim.choose_code((6, 1), (0.8, 0.3)) == 3


def test_choose_code_follows_a_doubled_step():
    # threshold = 0.1 + 0.2 code, so 0.5 uA is code 2
    assert trim.choose_code((1, 6), (0.3, 1.3)) == 2


def test_choose_code_clamps_to_the_rails():
    assert trim.choose_code((1, 6), (0.9, 1.4)) == 0
    assert trim.choose_code((1, 6), (0.01, 0.06)) == 7


def test_choose_code_refuses_a_falling_dac():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.choose_code((1, 6), (0.8, 0.3))


# trigger detection

def test_fired_sees_a_crossing_after_onset():
    time = [0, 10e-9, 30e-9, 60e-9, 100e-9]
    assert trim.fired(time, [0, 0, 0.2, 3.0, 3.1], 3.3, 20e-9)
    assert not trim.fired(time, [0, 0, 0.2, 1.5, 1.6], 3.3, 20e-9)


def test_fired_ignores_an_earlier_trial():
    time = [0, 1e-6, 1.2e-6, 5e-6, 8.5e-6, 9e-6, 9.2e-6]
    assert not trim.fired(time, [0, 3.3, 0, 0, 0, 0, 1.0], 3.3, 9e-6)


def test_fired_refuses_an_output_high_before_the_pulse():
    time = [0, 10e-9, 30e-9]
    with pytest.raises(trim.TrimError, match="before the pulse"):
        trim.fired(time, [3.3, 3.3, 3.3], 3.3, 20e-9)


# search on a model of the channel

class LinearChannel:
    """Threshold = offset + step * code, shifted by drift away from the trim conditions."""

    def __init__(self, offset, step, drift=0.0):
        self.offset, self.step, self.drift = offset, step, drift
        self.code, self.trials, self.started = trim.DEFAULT_CODE, 0, []
        self.whole_ranges = 0

    def start(self, temperature, supply, code):
        self.temperature, self.supply, self.code = temperature, supply, code
        self.started.append((temperature, supply, code))

    def fires(self, amplitude):
        self.trials += 1
        shift = 0.0 if (self.temperature, self.supply) == (trim.TRIM_TEMP, trim.TRIM_VDD) else self.drift
        return amplitude >= self.offset + self.step * self.code + shift

    def threshold(self, code, low=trim.SEARCH_UA[0], high=trim.SEARCH_UA[1], resolution=trim.RESOLUTION_UA):
        self.code = code
        self.whole_ranges += 1
        return trim.bisect(self.fires, low, high, resolution)

    def threshold_within(self, code, low, high, resolution=trim.RESOLUTION_UA):
        self.code = code
        return trim.bracketed(self.fires, low, high, resolution)


def test_search_holds_the_code_and_reports_drift():
    channel = LinearChannel(offset=0.18, step=0.12, drift=0.05)
    result = trim.search(channel, -40.0, 3.0)
    assert result.code == 3
    assert channel.started == [(27.0, 3.3, 0), (-40.0, 3.0, 3)]
    assert abs(result.error_ua - (0.18 + 0.36 + 0.05 - 0.5)) < 0.01
    assert abs(result.untrimmed_error_ua - (0.18 + 0.48 + 0.05 - 0.5)) < 0.02


def test_search_falls_back_to_the_whole_range_after_a_large_drift():
    channel = LinearChannel(offset=0.18, step=0.12, drift=-0.4)
    result = trim.search(channel, 85.0, 3.6)
    assert abs(result.error_ua - (0.18 + 0.36 - 0.4 - 0.5)) < 0.01
    # code 6 lies beyond its predicted bracket too, with a DAC this steep
    assert channel.whole_ranges == 2


def test_a_sample_inside_the_predicted_brackets_takes_twelve_trials():
    # near the nominal sample at tt: code 1 at 0.40 uA, 0.066 uA a code
    channel = LinearChannel(offset=0.334, step=0.066)
    result = trim.search(channel, trim.TRIM_TEMP, trim.TRIM_VDD)
    assert result.code == 3 and abs(result.error_ua - 0.032) < 0.01
    assert channel.trials == 12 and channel.whole_ranges == 0


def test_a_first_probe_outside_its_bracket_still_gives_the_code():
    # code 1 at 0.09 uA, below the first probe's bracket, and a DAC so steep
    # that code 6 misses its predicted bracket too
    channel = LinearChannel(offset=0.005, step=0.085)
    result = trim.search(channel, trim.TRIM_TEMP, trim.TRIM_VDD)
    assert result.code == 6 and abs(result.error_ua - 0.015) < 0.01
    assert channel.whole_ranges == 2


def test_search_at_the_trim_conditions_has_no_drift():
    channel = LinearChannel(offset=0.18, step=0.12, drift=0.05)
    result = trim.search(channel, trim.TRIM_TEMP, trim.TRIM_VDD)
    assert abs(result.error_ua - 0.04) < 0.01


def test_reference_gives_the_drift_of_the_held_code():
    channel = LinearChannel(offset=0.18, step=0.12, drift=0.05)
    result = trim.search(channel, -40.0, 3.0)
    assert abs(result.reference_ua - 0.54) < 0.01
    assert abs(result.drift_ua - 0.05) < 0.01


def test_reference_keeps_the_sign_of_a_falling_drift():
    channel = LinearChannel(offset=0.18, step=0.12, drift=-0.03)
    result = trim.search(channel, 85.0, 3.6)
    assert abs(result.drift_ua + 0.03) < 0.01


def test_the_trim_conditions_take_one_power_up():
    channel = LinearChannel(offset=0.18, step=0.12, drift=0.05)
    result = trim.search(channel, 27.0, 3.3)
    assert len(channel.started) == 1
    assert result.drift_ua == 0.0


def test_drift_without_a_reference_is_not_a_number():
    result = trim.Result(3, 0.5, (0.3, 0.8), 0.56)
    assert result.drift_ua != result.drift_ua


# command bench inputs

def test_main_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_main_fails_on_a_garbled_temperature(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert trim.main() == 1
    assert "trim:" in capsys.readouterr().err


def test_session_fails_on_a_missing_deck(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    session = Session(tmp_path / "ngspice.log")
    with pytest.raises(SimulationError):
        session.command(f"source {tmp_path / 'missing.sp'}")


def test_pins_start_at_the_code_parameter():
    for bit in range(3):
        lines = trim.pin_lines(bit)
        expression = f"{{floor(code/{1 << bit})-2*floor(code/{2 << bit})}}"
        assert lines[0].endswith(f"dc {expression}")
        assert lines[2].endswith(f"IC={expression}")


def test_bit_expressions_give_the_code_bits():
    for code in trim.CODES:
        for bit in range(3):
            expression = trim.bit_expression(bit).strip("{}").replace("floor", "math.floor")
            assert eval(expression, {"math": math, "code": code}) == trim.code_bit(code, bit)


def test_pins_rise_with_the_supply_and_change_only_at_a_latch():
    lines = trim.pin_lines(1)
    assert "V=v(vdd)*v(hold1)" in lines[4]
    assert "*v(latch)*(v(target1)-v(hold1))" in lines[1]
    assert trim.HOLD_TAU * 50 <= trim.LATCH_WIDTH


def test_the_latch_falls_between_the_decision_and_the_next_pulse():
    deck = trim.deck_text("header.spice", "cells.spice", "/root")
    latch = next(line for line in deck.splitlines() if line.startswith("Vlatch"))
    values = [float(value) for value in latch.split("PULSE(")[1].rstrip(")").split()]
    delay, rise, fall, width, period = values[2:]
    assert delay - trim.FIRST_SLOT > trim.DECISION_TIME
    assert delay + rise + width + fall < trim.FIRST_SLOT + trim.TRIAL_SPACING
    assert period == pytest.approx(trim.TRIAL_SPACING)


def test_deck_powers_up_before_the_first_pulse():
    deck = trim.deck_text("header.spice", "cells.spice", "/root")
    supply = next(line for line in deck.splitlines() if line.startswith("Vdd"))
    assert supply.split()[3:] == ["PWL(0", "0", "{ramp}", "{vdd})"]
    assert f"ramp={trim.SUPPLY_RAMPS[0]:g}" in deck
    gate = next(line for line in deck.splitlines() if line.startswith("Vgate"))
    onset = float(gate.split("PULSE(")[1].split()[2])
    assert onset == pytest.approx(trim.FIRST_SLOT, abs=1e-12)
    # twice the longest start-up that the startup bench measures (fast_hot)
    assert onset >= 2 * 50e-6


def test_power_up_is_paced_by_breakpoints():
    deck = trim.deck_text("header.spice", "cells.spice", "/root")
    pace = next(line for line in deck.splitlines() if line.startswith("Vpace"))
    values = [float(value) for value in pace.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert set(levels) == {0.0}
    assert times[0] == 0.0 and times[-1] == pytest.approx(trim.PACE_END)
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert max(steps) == pytest.approx(trim.PACE_STEP, rel=1e-6)
    assert min(steps) == pytest.approx(trim.PACE_FINE_STEP, rel=1e-6)
    assert trim.PACE_END > 1.2 * max(trim.SUPPLY_RAMPS)
    fine = [step for moment, step in zip(times, steps) if trim.PACE_FINE_START <= moment < trim.PACE_FINE_END]
    assert max(fine) == pytest.approx(trim.PACE_FINE_STEP, rel=1e-6)
    assert "Rpace     pace   0      1meg" in deck


def test_the_fine_window_holds_the_sinks_turning_on():
    # tt samples 3 and 8 stopped at 7.9 us and slow_cold sample 5 at 12.8 us
    for moment in (7.9e-6, 12.8e-6):
        assert trim.PACE_FINE_START + 2e-6 <= moment <= trim.PACE_FINE_END - 2e-6


class RecordingSession:
    """Takes commands and answers a transient that has reached every stop."""

    def __init__(self):
        self.commands = []
        self.stop = 0.0

    def command(self, text):
        self.commands.append(text)
        if text.startswith("stop when time >"):
            self.stop = float(text.split(">")[1])
        return []

    def vector(self, name):
        if name == "time":
            return [self.stop - 2e-6, self.stop - 1e-6, self.stop + 1e-9]
        return [0.0, 0.0, 0.0]


def test_each_condition_starts_from_discharged_nodes():
    session = RecordingSession()
    bench = trim.Bench(session)
    bench.start(-40.0, 3.0, 4)
    assert not bench.fires(0.5)
    assert not bench.fires(0.25)
    runs = [text for text in session.commands if text.startswith("tran")]
    assert runs == [f"tran 1n {trim.RUN_LIMIT:g} 0 {trim.MAX_STEP:g} uic"]
    assert session.commands.count("resume") == 1
    assert "option temp=-40" in session.commands


class CollapsingSession(RecordingSession):
    """Stops the first few power-ups with a time step too small."""

    def __init__(self, collapses):
        super().__init__()
        self.collapses = collapses

    def command(self, text):
        if text.startswith("tran") and self.collapses:
            self.collapses -= 1
            self.commands.append(text)
            raise SimulationError("Timestep too small; trouble with node \"in\"")
        return super().command(text)


def test_a_collapsed_power_up_runs_again_with_the_slower_ramp():
    session = CollapsingSession(1)
    bench = trim.Bench(session)
    bench.start(-40.0, 3.0, 4)
    assert trim.SUPPLY_RAMPS[:2] == (10e-6, 30e-6)
    bench.set_code(5)
    assert bench.fires(0.5) is False
    resets = [index for index, text in enumerate(session.commands) if text == "reset"]
    assert len(resets) == 3
    assert session.commands[resets[2] - 1] == "alterparam ramp=3e-05"
    assert session.commands[resets[2] - 3] == "alterparam code=5"
    after = session.commands[resets[2]:]
    assert "alter vheight dc=5e-07" in after
    assert f"stop when time > {trim.FIRST_SLOT + trim.DECISION_TIME:.9g}" in after
    assert len(bench.restarts) == 1 and "-40 C, 3 V, 10 us ramp" in bench.restarts[0]
    assert bench.slot == 1


def changed_to_code_6(session):
    """A bench at the trim conditions that has run one trial at code 0 and then set code 6."""
    bench = trim.Bench(session)
    bench.start(27.0, 3.3, 0)
    bench.fires(0.0)
    bench.set_code(6)
    return bench


def test_a_code_change_in_a_running_transient_leaves_slots_empty():
    session = RecordingSession()
    bench = changed_to_code_6(session)
    assert session.commands[-3:] == ["alter vtarget0 dc=0", "alter vtarget1 dc=1", "alter vtarget2 dc=1"]
    bench.set_code(6)
    assert bench.slot == 1 + trim.SETTLE_SLOTS
    bench.fires(0.3)
    onset = trim.FIRST_SLOT + (1 + trim.SETTLE_SLOTS) * trim.TRIAL_SPACING
    assert f"stop when time > {onset + trim.DECISION_TIME:.9g}" in session.commands
    assert session.commands.count("reset") == 1


def test_a_code_outside_the_pins_fails():
    bench = trim.Bench(RecordingSession())
    with pytest.raises(trim.TrimError, match="outside"):
        bench.start(27.0, 3.3, 8)


def test_a_collapse_at_every_ramp_fails_the_sample():
    bench = trim.Bench(CollapsingSession(len(trim.SUPPLY_RAMPS)))
    bench.start(-40.0, 3.0, 4)
    with pytest.raises(SimulationError, match="too small"):
        bench.fires(0.5)
    assert len(bench.restarts) == len(trim.SUPPLY_RAMPS) - 1


def test_the_last_ramp_still_gives_a_value():
    session = CollapsingSession(len(trim.SUPPLY_RAMPS) - 1)
    bench = trim.Bench(session)
    bench.start(-40.0, 3.0, 4)
    assert bench.fires(0.5) is False
    assert f"alterparam ramp={trim.SUPPLY_RAMPS[-1]:g}" in session.commands


def test_each_condition_starts_with_the_faster_ramp():
    session = CollapsingSession(1)
    bench = trim.Bench(session)
    bench.start(27.0, 3.3, 4)
    bench.fires(0.5)
    bench.start(-40.0, 3.0, 4)
    assert session.commands[-6:].count("alterparam ramp=1e-05") == 1


class StallingSession(RecordingSession):
    """Stops the first resume with a time step too small."""

    def __init__(self):
        super().__init__()
        self.stalled = False

    def command(self, text):
        if text == "resume" and not self.stalled:
            self.stalled = True
            self.commands.append(text)
            raise SimulationError("Timestep too small; trouble with node \"in\"")
        return super().command(text)


def test_a_run_that_stops_after_the_power_up_is_powered_up_again_at_its_code():
    session = StallingSession()
    bench = changed_to_code_6(session)
    assert bench.fires(0.8) is False
    after = session.commands[session.commands.index("resume") + 1:]
    assert after[:3] == ["alterparam code=6", "alterparam vdd=3.3", "alterparam ramp=3e-05"]
    onset = trim.FIRST_SLOT + (1 + trim.SETTLE_SLOTS) * trim.TRIAL_SPACING
    assert "alter vheight dc=8e-07" in after
    assert f"stop when time > {onset + trim.DECISION_TIME:.9g}" in after
    assert after[-2] == f"tran 1n {trim.RUN_LIMIT:g} 0 {trim.MAX_STEP:g} uic"
    assert bench.slot == 2 + trim.SETTLE_SLOTS
    assert len(bench.restarts) == 1
