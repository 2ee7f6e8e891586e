# ============================================================================
# trim.py   trim code search on the trigger threshold
# ============================================================================

# The code is chosen where the chip is trimmed (the sample's own process and
# passives, 27 C, 3.3 V) and then held while the threshold is measured at the
# corner's temperature and supply, so the error includes the drift after trim.

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .session import Session, SimulationError

TARGET_UA = 0.5
RESOLUTION_UA = 0.01
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
PROBE_CODES = (1, 6)
DEFAULT_CODE = 4
CODES = range(8)
SEARCH_UA = (0.0, 1.6)
WIDEST_UA = 3.2
PROBE_RESOLUTION_UA = 0.02

# Each threshold after the first trial is sought by bisection inside a
# bracket predicted from what the sample has already shown, and over the
# whole range, with both ends checked, only where the bracket misses (every
# trial in it fired, or none did). The spans cover with margin what the 90
# mismatch samples of an earlier sign-off run gave (doc/trim_samples.csv):
# code 1's threshold from 0.21 to 0.56 uA, code 6's from 0.29 to 0.38 uA
# above code 1's, the chosen code's from 0.012 uA below to 0.004 uA above
# the line through the probes, and its drift to the corner's own conditions
# from -0.020 to +0.043 uA. A bracket of width W at resolution r takes
# log2(W / r) trials, and each checked end one more.
FIRST_PROBE_BRACKET_UA = (0.10, 0.74)
PROBE_GAP_UA = 0.33
PROBE_SPAN_UA = 0.08
CHOSEN_SPAN_UA = 0.04
HELD_SPAN_UA = 0.08

# One transient carries every trial at a condition. A gate source opens a
# 100 ns pulse every TRIAL_SPACING, and its height is a DC source that is set
# while the transient is paused before the pulse and cleared after it. The
# spacing lets the R_f discharge of the last pulse fade below the 0.01 uA
# resolution (8 nA after 1.6 uA on the model at tt).
PULSE_WIDTH = 100e-9
PULSE_EDGE = 1e-9
DECISION_TIME = 400e-9
TRIAL_SPACING = 8e-6
RUN_LIMIT = 10e-3
MAX_STEP = 500e-9

# The trim pins are set while the transient is paused, as a tester would set
# them between pulses. An altered pin source stopped the run, so each pin
# follows a held level instead: a DC target is set while paused, and a latch
# pulse LATCH_DELAY after each pulse's onset copies it onto a 1 nF hold node,
# within the latch's 1 ns rising edge, whose ends are breakpoints, as a
# pin source's edge was before. The pin driver is the supply times that
# level, so the pins rise with the supply at power-up. The slot after a
# change is left empty, so a new code settles for 13 us before its first
# pulse. Where the gate of the next slot copied the level instead, the
# change stopped the transient with a time step too small at that gate's
# edge: slow_cold sample 1 at 27 C with a 10 ns copy, and samples 4 and 8 of
# the first 16 with a 2 ns copy.
LATCH_DELAY = 3e-6
LATCH_EDGE = 1e-9
LATCH_WIDTH = 20e-9
HOLD_CAP = 1e-9
HOLD_TAU = 0.2e-9
SETTLE_SLOTS = 1

# Every transient ramps the supply up from zero, so the channel powers up as
# on a tester, and the first pulse comes after POWER_UP, twice the longest
# start-up that the startup bench measures (50 us at fast_hot). The
# sign-off's pseudo-transient operating point stopped with a time step too
# small on 5 of 30 mismatch samples at slow_cold. Started from it with the
# supply flat, a condition took 8 s in place of a 19 s power-up (tt sample
# 1 alone), but 2 of 90 samples still stopped there with its 200 ns step,
# 4 of 90 with a 10 us source ramp and all 30 at fast_hot with a 100 ns
# step, and each such sample gives no value (doc/design_notes.rst).
#
# Without a shorter step the power-up stops too (tt sample 8 at 7.9 us,
# slow_cold sample 5 at 12.8 us), when a device evaluation turns every node
# to NaN as the CSA's sinks come up: the fold nodes fall by about 2 V in
# 0.1 us, and the 500 ns step limit lets the solver step over it. A
# breakpoint source holds the step to PACE_STEP through the power-up, and to
# PACE_FINE_STEP from PACE_FINE_START to PACE_FINE_END, where the sinks come
# up. With 100 ns alone tt sample 3 still stopped at 7.9 us; a breakpoint
# after each step cuts the next to a tenth of the spacing, so the fine
# spacing is kept to that window. Should a run still stop, in the power-up
# or later, the condition is powered up again with the next ramp at the code
# that it holds, the search goes on at the same slot, and each restart is
# printed; the sign-off counts such a sample as giving no value, since its
# log holds ngspice's error.
SUPPLY_RAMPS = (10e-6, 30e-6, 3e-6)
PACE_STEP = 100e-9
PACE_FINE_STEP = 20e-9
PACE_FINE_START = 3e-6
PACE_FINE_END = 16e-6
PACE_END = 45e-6
POWER_UP = 100e-6
FIRST_SLOT = POWER_UP + 5e-6
POWER_UP_COMMAND = f"tran 1n {RUN_LIMIT:g} 0 {MAX_STEP:g} uic"

# The sign-off's pseudo-transient still ran before each uic transient and
# changed its numerical path, so slow_cold sample 28 stopped at 193 us with a
# time step too small at IN, and did not without it. It is switched off here.
OPERATING_POINT_OFF = "optran 1 1 1 0 0 0"

CIRCUIT_FILES = ("benches/detector.spice", "circuits/follower_bank.spice", "circuits/frontend.spice", "circuits/shaper.spice", "circuits/channel.spice")


class TrimError(RuntimeError):
    pass


@dataclass
class Result:
    code: int
    threshold_ua: float
    probe_thresholds_ua: tuple
    untrimmed_ua: float
    reference_ua: float = math.nan

    @property
    def error_ua(self):
        return self.threshold_ua - TARGET_UA

    @property
    def untrimmed_error_ua(self):
        return self.untrimmed_ua - TARGET_UA

    @property
    def drift_ua(self):
        return self.threshold_ua - self.reference_ua


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bisect(fires, low, high, resolution=RESOLUTION_UA, widest=WIDEST_UA):
    """Threshold of a monotonic trigger, to within resolution.

    fires(amplitude) tells whether a pulse of that amplitude trips the output.
    A nonzero lower end is checked first, and the upper end is doubled up to widest.
    """
    if low > 0 and fires(low):
        raise TrimError(f"the output fires at {low:g} uA, below the search range")
    while not fires(high):
        if high >= widest:
            raise TrimError(f"the output never fires up to {high:g} uA")
        low, high = high, min(2 * high, widest)
    low, high, _, _ = halve(fires, low, high, resolution)
    return 0.5 * (low + high)


def halve(fires, low, high, resolution):
    """Bisect (low, high] down to resolution; also whether any trial stayed quiet and any fired."""
    quiet = loud = False
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if fires(middle):
            high, loud = middle, True
        else:
            low, quiet = middle, True
    return low, high, quiet, loud


def bracketed(fires, low, high, resolution=RESOLUTION_UA):
    """Threshold of a monotonic trigger inside (low, high], by bisection alone.

    Neither end is checked, so where every trial fired, or none did, the
    threshold may lie outside the bracket, and None is returned.
    """
    low, high, quiet, loud = halve(fires, low, high, resolution)
    return 0.5 * (low + high) if quiet and loud else None


def line_through(codes, thresholds):
    """Offset and slope of threshold against code, from two probe codes."""
    (code_a, code_b), (threshold_a, threshold_b) = codes, thresholds
    if code_a == code_b:
        raise TrimError("the probe codes must differ")
    slope = (threshold_b - threshold_a) / (code_b - code_a)
    if slope <= 0:
        raise TrimError(f"the threshold does not rise with the code ({threshold_a:.3f} uA at {code_a}, {threshold_b:.3f} uA at {code_b})")
    return threshold_a - slope * code_a, slope


def choose_code(codes, thresholds, target=TARGET_UA):
    """The code whose interpolated threshold lies nearest the target."""
    offset, slope = line_through(codes, thresholds)
    ideal = (target - offset) / slope
    return min(CODES, key=lambda code: (abs(code - ideal), code))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def check_code(code):
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES[-1]}")


def code_bit(code, bit):
    return (code >> bit) & 1


def bit_expression(bit):
    """Level of one pin, 0 or 1, from the deck parameter code."""
    return f"{{floor(code/{1 << bit})-2*floor(code/{2 << bit})}}"


def pin_lines(bit):
    """A held pin level, set by the target source at each latch pulse, and its driver."""
    return [
        f"Vtarget{bit}  target{bit} 0     dc {bit_expression(bit)}",
        f"Bhold{bit}    0 hold{bit}       I={HOLD_CAP / HOLD_TAU:.6g}*v(latch)*(v(target{bit})-v(hold{bit}))",
        f"Chold{bit}    hold{bit} 0       {HOLD_CAP:g} IC={bit_expression(bit)}",
        f"Rhold{bit}    hold{bit} 0       1T",
        f"Bdrive{bit}   drive{bit} 0      V=v(vdd)*v(hold{bit})",
        f"Rtrim{bit}    drive{bit} trim{bit}  1k",
    ]


def pace_times():
    """Breakpoints every PACE_STEP until PACE_END, and every PACE_FINE_STEP inside the fine window."""
    coarse = [index * PACE_STEP for index in range(round(PACE_END / PACE_STEP) + 1)]
    fine = [PACE_FINE_START + index * PACE_FINE_STEP
            for index in range(round((PACE_FINE_END - PACE_FINE_START) / PACE_FINE_STEP) + 1)]
    outside = [moment for moment in coarse if not PACE_FINE_START <= moment <= PACE_FINE_END]
    return sorted(outside + fine)


def pace_source():
    """A source on its own node whose corners are the pace breakpoints."""
    points = " ".join(f"{moment:.9g} 0" for moment in pace_times())
    return f"Vpace     pace   0      PWL({points})"


def stimulus_lines(channel, extra=()):
    """Supply ramp, detector, loads, pin drivers and the gated pulse source around a channel instance."""
    edge, flat = f"{PULSE_EDGE:.9g}", f"{PULSE_WIDTH - PULSE_EDGE:.9g}"
    return [
        "Vdd       vdd    0      PWL(0 0 {ramp} {vdd})",
        "Xdetector in     detector",
        channel,
        "Ceout     eout   0      5p",
        "Ctout     tout   0      0.5p",
        f"Vlatch    latch  0      PULSE(0 1 {FIRST_SLOT + LATCH_DELAY:.9g} {LATCH_EDGE:.9g} {LATCH_EDGE:.9g} {LATCH_WIDTH:.9g} {TRIAL_SPACING:.9g})",
        *(line for bit in range(3) for line in pin_lines(bit)),
        *extra,
        "* pulses enter at the sensor node of the fixture, behind its 20 Ohm",
        f"Vgate     gate   0      PULSE(0 1 {FIRST_SLOT:.9g} {edge} {edge} {flat} {TRIAL_SPACING:.9g})",
        "Vheight   height 0      dc 0",
        "Bpulse    xdetector.d 0 I=v(gate)*v(height)",
    ]


def deck_text(header, netlist, root):
    includes = [header, netlist, *(Path(root, name) for name in CIRCUIT_FILES)]
    pace = (pace_source(), "Rpace     pace   0      1meg")
    lines = ["* trim search"] + [f'.include "{path}"' for path in includes] + [
        f".param code={DEFAULT_CODE} ramp={SUPPLY_RAMPS[0]:g}",
        *stimulus_lines("Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel", pace),
        ".save v(tout)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    """A channel in one ngspice session, fired by 100 ns pulses in one transient a condition."""

    def __init__(self, session):
        self.session = session
        self.trials = 0
        self.restarts = []
        self.code = None

    def start(self, temperature, supply, code):
        """A new transient, powered up from discharged nodes with the pins at code."""
        check_code(code)
        self.temperature, self.supply, self.code = temperature, supply, code
        self.ramp = SUPPLY_RAMPS[0]
        self._prepare()

    def _prepare(self):
        self.session.command(f"alterparam code={self.code}")
        self.session.command(f"alterparam vdd={self.supply:g}")
        self.session.command(f"alterparam ramp={self.ramp:g}")
        self.session.command("reset")
        # reset takes the deck's own temperature back, so set it after
        self.session.command(f"option temp={self.temperature:g}")
        self.session.command("alter vheight dc=0")
        self.started = False
        self.slot = 0

    def set_code(self, code):
        """Set the pins; a running transient takes the code at the next latch and leaves SETTLE_SLOTS empty."""
        check_code(code)
        if code == self.code:
            return
        self.code = code
        if not self.started:
            self._prepare()
            return
        for bit in range(3):
            self.session.command(f"alter vtarget{bit} dc={code_bit(code, bit)}")
        self.slot += SETTLE_SLOTS

    def _run_until(self, moment, height):
        self.session.command("delete all")
        self.session.command(f"stop when time > {moment:.9g}")
        try:
            self.session.command("resume" if self.started else POWER_UP_COMMAND)
        except SimulationError as problem:
            self._restart(moment, height, problem)
        self.started = True
        time = self.session.vector("time")
        if time[-1] < moment:
            raise SimulationError(f"the transient ended at {time[-1]:g} s, before {moment:g} s")
        return time, self.session.vector("v(tout)")

    def _restart(self, moment, height, problem):
        """Power the condition up again with the next ramp, at the code that it holds, up to moment."""
        while True:
            attempt = SUPPLY_RAMPS.index(self.ramp) + 1
            if attempt == len(SUPPLY_RAMPS):
                raise problem
            self.restarts.append(f"{self.temperature:g} C, {self.supply:g} V, {self.ramp * 1e6:g} us ramp: {problem}")
            slot = self.slot
            self.ramp = SUPPLY_RAMPS[attempt]
            self._prepare()
            self.slot = slot
            self.session.command(f"alter vheight dc={height:.9g}")
            self.session.command(f"stop when time > {moment:.9g}")
            try:
                self.session.command(POWER_UP_COMMAND)
                return
            except SimulationError as again:
                problem = again

    def fires(self, amplitude_ua):
        onset = FIRST_SLOT + self.slot * TRIAL_SPACING
        if onset + TRIAL_SPACING > RUN_LIMIT:
            raise TrimError(f"the run has no slot left after {self.slot} slots")
        height = amplitude_ua * 1e-6
        self.session.command(f"alter vheight dc={height:.9g}")
        time, tout = self._run_until(onset + DECISION_TIME, height)
        self.session.command("alter vheight dc=0")
        self.trials += 1
        self.slot += 1
        return fired(time, tout, self.supply, onset)

    def threshold(self, code, low=SEARCH_UA[0], high=SEARCH_UA[1], resolution=RESOLUTION_UA):
        self.set_code(code)
        return bisect(self.fires, low, high, resolution)

    def threshold_within(self, code, low, high, resolution=RESOLUTION_UA):
        self.set_code(code)
        return bracketed(self.fires, low, high, resolution)


def fired(time, tout, supply, onset):
    """Whether TOUT crossed half the supply after onset; a TOUT high just before it is an error."""
    window = [(moment, value) for moment, value in zip(time, tout) if moment >= onset - 1e-6]
    before = [value for moment, value in window if moment < onset]
    if not before:
        raise TrimError("the run holds no point before the pulse")
    if max(before) > 0.5 * supply:
        raise TrimError(f"TOUT is high before the pulse ({max(before):.2f} V)")
    return max(value for moment, value in window if moment >= onset) > 0.5 * supply


def threshold_near(bench, code, low, high, resolution=RESOLUTION_UA):
    """Threshold at code inside a predicted bracket, or over the whole range should it miss."""
    value = bench.threshold_within(code, max(0.0, low), high, resolution)
    if value is None:
        value = bench.threshold(code, resolution=resolution)
    return value


def search(bench, corner_temperature, corner_supply):
    """Choose the code at the trim conditions and measure it there, then hold it at the corner's own."""
    bench.start(TRIM_TEMP, TRIM_VDD, CODES[0])
    if bench.fires(0.0):
        raise TrimError("TOUT fires with no signal at the lowest code")
    first = threshold_near(bench, PROBE_CODES[0], *FIRST_PROBE_BRACKET_UA, PROBE_RESOLUTION_UA)
    guess = first + PROBE_GAP_UA
    second = threshold_near(bench, PROBE_CODES[1], guess - PROBE_SPAN_UA, guess + PROBE_SPAN_UA, PROBE_RESOLUTION_UA)
    probes = (first, second)
    offset, slope = line_through(PROBE_CODES, probes)
    code = choose_code(PROBE_CODES, probes)
    guess = offset + slope * code
    reference = threshold_near(bench, code, guess - CHOSEN_SPAN_UA, guess + CHOSEN_SPAN_UA)

    # the drift is measured at the held code, not interpolated
    if (corner_temperature, corner_supply) == (TRIM_TEMP, TRIM_VDD):
        threshold = reference
    else:
        bench.start(corner_temperature, corner_supply, code)
        threshold = threshold_near(bench, code, reference - HELD_SPAN_UA, reference + HELD_SPAN_UA)
    untrimmed = threshold + slope * (DEFAULT_CODE - code)
    return Result(code, threshold, probes, untrimmed, reference)


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def environment_value(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise TrimError(f"{name} is not set; trim runs as a signoff command bench")
    return value


def print_restarts(bench):
    for note in bench.restarts if bench else ():
        print(f"note: powered up again after {note}", file=sys.stderr)


def main():
    bench = None
    try:
        header = environment_value("SIGNOFF_HEADER")
        netlist = environment_value("SIGNOFF_NETLIST")
        folder = Path(environment_value("SIGNOFF_DIR"))
        temperature = float(environment_value("SIGNOFF_TEMP"))
        supply = float(environment_value("SIGNOFF_VDD"))
        deck = folder / "trim.sp"
        deck.write_text(deck_text(header, netlist, Path.cwd()))
        session = Session(folder / "ngspice.log")
        session.command(OPERATING_POINT_OFF)
        session.command(f"source {deck}")
        bench = Bench(session)
        result = search(bench, temperature, supply)
    except (TrimError, SimulationError, OSError, ValueError) as problem:
        print_restarts(bench)
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    print(f"error_ua = {result.error_ua:.4f}")
    print(f"untrimmed_error_ua = {result.untrimmed_error_ua:.4f}")
    print(f"threshold_ua = {result.threshold_ua:.4f}")
    print(f"drift_ua = {result.drift_ua:.4f}")
    print(f"trim_code = {result.code}")
    print(f"code_at_rail = {int(result.code in (CODES[0], CODES[-1]))}")
    for code, value in zip(PROBE_CODES, result.probe_thresholds_ua):
        print(f"probe_code{code}_ua = {value:.4f}")
    print(f"trials = {bench.trials}")
    print(f"restarts = {len(bench.restarts)}")
    print_restarts(bench)
    figures = (result.error_ua, result.untrimmed_error_ua, result.drift_ua)
    if not all(map(math.isfinite, figures)):
        print("trim: a figure of this sample is not a number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
