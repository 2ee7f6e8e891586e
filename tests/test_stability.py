# ============================================================================
# test_stability.py   loop gain measurement
# ============================================================================

import math

import numpy
import pytest

from roastrip import stability
from roastrip.session import Session

SUBCKT = """* test
.subckt stage IN OUT VDD VSS
XA1 VREF IN OUT IB VDD VSS opamp  $ comment
XR1 IN OUT VSS rppd w=1u l=10u
.ends stage
.subckt other IN OUT
XA1 a b c d e f opamp
.ends other
"""


def two_poles(frequency, gain, first, second):
    s = 2j * math.pi * numpy.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_probe_moves_only_the_named_pin_of_the_named_subckt():
    text, net = stability.insert_probe(SUBCKT, "stage", "XA1", 2, "a1")
    assert net == "OUT_a1"
    assert "XA1 VREF IN OUT_a1 IB VDD VSS opamp" in text
    assert "Vprobe_a1 OUT_a1 OUT dc 0 ac 0" in text
    assert "Iprobe_a1 0 OUT_a1 dc 0 ac 0" in text
    assert "XA1 a b c d e f opamp" in text


def test_probe_refuses_a_missing_instance_or_pin():
    with pytest.raises(stability.StabilityError, match="no instance"):
        stability.insert_probe(SUBCKT, "stage", "XA9", 2, "x")
    with pytest.raises(stability.StabilityError, match="no pin"):
        stability.insert_probe(SUBCKT, "stage", "XR1", 3, "x")


def test_phase_margin_of_a_known_two_pole_loop():
    frequency = numpy.logspace(3, 9, 400)
    loop = two_poles(frequency, 1000, 10e3, 10e6)
    margin, crossing = stability.phase_margin(frequency, loop)
    # |T| = 1 near 7.86 MHz, where the phases add to -128.2 degrees
    expected = numpy.logspace(6, 8, 20001)
    index = numpy.argmin(abs(abs(two_poles(expected, 1000, 10e3, 10e6)) - 1))
    assert crossing == pytest.approx(expected[index], rel=0.01)
    assert margin == pytest.approx(180 + math.degrees(numpy.angle(two_poles(expected[index], 1000, 10e3, 10e6))), abs=0.3)
    assert 45 < margin < 60


def test_a_closer_second_pole_lowers_the_margin():
    frequency = numpy.logspace(3, 9, 400)
    wide, _ = stability.phase_margin(frequency, two_poles(frequency, 1000, 10e3, 30e6))
    close, _ = stability.phase_margin(frequency, two_poles(frequency, 1000, 10e3, 3e6))
    assert wide > 70 > 40 > close


def test_a_loop_that_never_crosses_fails():
    frequency = numpy.logspace(3, 6, 50)
    with pytest.raises(stability.StabilityError, match="stays above 1"):
        stability.phase_margin(frequency, two_poles(frequency, 1e6, 10e3, 1e9))
    with pytest.raises(stability.StabilityError, match="below 1 from the start"):
        stability.phase_margin(frequency, two_poles(frequency, 0.5, 10e3, 1e9))


def test_tian_probe_on_an_ideal_loop(tmp_path, monkeypatch):
    # A VCVS integrator stage and a second pole, closed through the probe.
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    deck = tmp_path / "loop.sp"
    deck.write_text("""ideal loop
Eamp  a 0 0 fb 1000
Ra    a b 1k
Ca    b 0 {1/(2*3.14159265*1k*10k)}
Eone  c 0 b 0 1
Rb    c d 1k
Cb    d 0 {1/(2*3.14159265*1k*10meg)}
Vprobe_t d fb dc 0 ac 0
Iprobe_t 0 d dc 0 ac 0
Rload fb 0 1meg
.end
""")
    session = Session(tmp_path / "ngspice.log")
    session.command(f"source {deck}")
    runs = []
    for on in ("v", "i"):
        session.command(f"alter vprobe_t acmag={int(on == 'v')}")
        session.command(f"alter iprobe_t acmag={int(on == 'i')}")
        session.command("ac dec 40 1k 1g")
        runs.append((session.vector("frequency"), session.vector("v(d)"), session.vector("vprobe_t#branch")))
    (frequency, v1, i1), (_, v2, i2) = runs
    margin, crossing = stability.phase_margin([value.real for value in frequency], stability.tian(v1, i1, v2, i2))
    expected, _ = stability.phase_margin(numpy.logspace(3, 9, 241), two_poles(numpy.logspace(3, 9, 241), 1000, 10e3, 10e6))
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossing == pytest.approx(7.86e6, rel=0.03)


def test_a_phase_that_turns_past_180_degrees_before_the_crossover_is_refused():
    frequency = numpy.logspace(3, 9, 400)
    s = 2j * math.pi * frequency
    loop = 1e4 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e6)))
    with pytest.raises(stability.StabilityError, match="passes 180"):
        stability.phase_margin(frequency, loop)


class FakeSession:
    """Stands in for a Session: each op raises the next of the given problems, or passes."""

    def __init__(self, problems):
        self.problems, self.commands = list(problems), []

    def command(self, text):
        self.commands.append(text)
        if text == "op" and self.problems:
            problem = self.problems.pop(0)
            if problem:
                raise stability.SimulationError(problem)
        return []


def test_an_operating_point_that_converges_is_not_taken_again():
    session = FakeSession([None])
    assert stability.operating_point(session, "deck.sp") == 0
    assert session.commands == ["op"]


def test_a_time_step_too_small_is_taken_again_once_on_the_reloaded_circuit():
    session = FakeSession(["ngspice failed on 'op': stderr doAnalyses: OP:  Timestep too small", None])
    assert stability.operating_point(session, "deck.sp") == 1
    assert session.commands == ["op", "remcirc", "source deck.sp", stability.RETRY_OPTRAN, "op"]


def test_a_second_stop_or_another_failure_is_raised():
    session = FakeSession(["Timestep too small", "Timestep too small"])
    with pytest.raises(stability.SimulationError):
        stability.operating_point(session, "deck.sp")
    with pytest.raises(stability.SimulationError, match="singular"):
        stability.operating_point(FakeSession(["singular matrix"]), "deck.sp")
