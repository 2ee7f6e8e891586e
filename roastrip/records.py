# ============================================================================
# records.py   long records of the channel model at three corners
# ============================================================================

import json
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from . import inl, model, rawfile

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNERS         = ("tt", "slow_cold", "fast_hot")
CONFIG          = "signoff/roastrip.toml"
LIMITS          = "signoff/roastrip.limits.toml"
OSDI            = "build/models/roastrip.osdi"
RUNS            = Path("build/records")
PARALLEL_RUNS   = 2

ONSET           = 2e-6
QUIET           = (1e-6, 1.95e-6)
PULSE_WIDTH     = 100e-9
PULSE_EDGE      = 1e-9
MAX_STEP        = 20e-9
CODE            = 4

# linearity, 100 charges over the fit range and more up to 3 pC
FIT_RANGE       = (10e-15, 1.5e-12)
FIT_POINTS      = 100
BEYOND          = tuple(numpy.round(numpy.arange(1.6, 3.05, 0.1), 2) * 1e-12)
COMPRESSION     = 0.01
LINEARITY_STOP  = 8e-6

# EOUT load, 1 pC
LOADS           = (5e-12, 10e-12, 15e-12, 20e-12)
BENCH_LOAD      = 5e-12
LOAD_CHARGE     = 1e-12
LOAD_STOP       = 16e-6
RESOLVING_SHARE = 0.01

# The model drives EOUT through a few ohms and holds the bench's 5 pF in
# tau3, so another load enters by scaling tau3 with the output pole's
# capacitance, C_O of the shaper (four 18.75 pF units) plus the load.
OUTPUT_CAPACITANCE = 75e-12

# threshold, a ladder of 100 ns pulses a code
CODES           = tuple(range(8))
LADDER_BELOW    = 0.05e-6
LADDER_ABOVE    = 0.15e-6
LADDER_STEP     = 2e-9
LADDER_SPACING  = 20e-6
DECISION_TIME   = 400e-9
LADDER_MAX_STEP = 2e-9

# random events
RATES           = (10e3, 30e3, 100e3)
EVENTS          = 250
SEED            = 1
CHARGE_RANGE    = (50e-15, 1.5e-12)
PILE_UP_SHIFT   = 0.01
PEAK_REACH      = 3
RATE_TAIL       = 20e-6

# TOUT delay, 1 ns pulses as in the rise row
DELAY_CHARGES   = (20e-15, 30e-15, 50e-15, 100e-15, 200e-15, 500e-15, 1e-12, 1.5e-12)
FAST_WIDTH      = 1e-9
FAST_EDGE       = 0.2e-9
DELAY_STOP      = ONSET + 1e-6
DELAY_MAX_STEP  = 1e-9


class RecordsError(RuntimeError):
    pass


class PeakError(RecordsError):
    pass


# ----------------------------------------------------------------------------
# Model bench log
# ----------------------------------------------------------------------------

def read_figures(text):
    """{name: number} of every 'name = number' line; other lines are left alone."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            raise RecordsError(f"line {number} is not 'name = number': {line.strip()!r}") from None
        if not name or " " in name or not math.isfinite(value):
            raise RecordsError(f"line {number} is not 'name = number': {line.strip()!r}")
        if name in figures:
            raise RecordsError(f"{name} is printed twice")
        figures[name] = value
    return figures


def model_parameters(figures):
    """Model parameters in SI units from the bench's printed figures, every one of them."""
    parameters, missing = {}, []
    for name, (label, scale) in model.UNITS.items():
        if label in figures:
            parameters[name] = figures[label] / scale
        else:
            missing.append(label)
    if missing:
        raise RecordsError(f"the model bench printed no {', '.join(missing)}")
    return parameters


def corner_supplies(text):
    """{corner: VDD} from the limits file."""
    try:
        corners = tomllib.loads(text).get("corner", [])
    except tomllib.TOMLDecodeError as problem:
        raise RecordsError(f"the limits file is not TOML: {problem}") from None
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def _trace(time, values):
    try:
        return model._arrays(time, values)
    except model.ModelError as problem:
        raise RecordsError(str(problem)) from None


def level_at(time, values, moment):
    time, values = _trace(time, values)
    if not time[0] <= moment <= time[-1]:
        raise RecordsError(f"the run does not reach {moment:g} s")
    return float(numpy.interp(moment, time, values))


def mean_level(time, values, start, stop):
    time, values = _trace(time, values)
    selected = (time >= start) & (time <= stop)
    if numpy.count_nonzero(selected) < 2:
        raise RecordsError(f"the run holds fewer than two points from {start:g} to {stop:g} s")
    return float(numpy.mean(values[selected]))


def peak_of(time, values, start, stop):
    """(time, value) of the largest point in [start, stop], refined by a parabola through its neighbours.

    A largest point at either end of the window is no peak, and raises PeakError.
    """
    time, values = _trace(time, values)
    inside = numpy.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 3:
        raise RecordsError(f"the run holds fewer than three points from {start:g} to {stop:g} s")
    index = inside[numpy.argmax(values[inside])]
    if index in (inside[0], inside[-1]):
        raise PeakError(f"the signal is largest at the edge of {start:g} to {stop:g} s, so it has no peak there")
    moments, levels = time[index - 1:index + 2], values[index - 1:index + 2]
    coefficients = numpy.polyfit(moments - moments[1], levels, 2)
    if coefficients[0] >= 0:
        return float(time[index]), float(values[index])
    offset = min(max(-coefficients[1] / (2 * coefficients[0]), moments[0] - moments[1]), moments[2] - moments[1])
    return float(moments[1] + offset), float(numpy.polyval(coefficients, offset))


def pulse_timing(time, values, onset, base, share=RESOLVING_SHARE):
    """Peak above base, peaking time and resolving time of an isolated pulse.

    The resolving time runs from onset until the pulse has fallen for good
    below share of its peak.
    """
    time, values = _trace(time, values)
    moment, top = peak_of(time, values, onset, time[-1])
    height = top - base
    if height <= 0:
        raise RecordsError("the pulse does not rise above its baseline")
    above = numpy.flatnonzero((values - base >= share * height) & (time >= moment))
    last = above[-1]
    if last == time.size - 1:
        raise RecordsError(f"the pulse is still above {100 * share:g}% of its peak when the run ends")
    fraction = (values[last] - base - share * height) / (values[last] - values[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return float(height), float(moment - onset), float(settled - onset)


def fires(time, tout, supply, onset, decision=DECISION_TIME):
    """Whether TOUT crosses half the supply within decision after onset; high just before it is an error."""
    time, tout = _trace(time, tout)
    before = tout[(time >= onset - 1e-6) & (time < onset)]
    after = tout[(time >= onset) & (time <= onset + decision)]
    if not before.size or not after.size:
        raise RecordsError(f"the run holds no point around the pulse at {onset:g} s")
    if numpy.max(before) > 0.5 * supply:
        raise RecordsError(f"TOUT is high before the pulse at {onset:g} s")
    return bool(numpy.max(after) > 0.5 * supply)


def ladder_threshold(amplitudes, fired):
    """Midpoint between the largest amplitude that does not fire and the smallest that does."""
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    fired = [bool(flag) for flag in fired]
    if amplitudes.size < 2 or amplitudes.size != len(fired):
        raise RecordsError("a ladder needs two rungs or more, with a decision each")
    if not numpy.all(numpy.isfinite(amplitudes)) or numpy.any(numpy.diff(amplitudes) <= 0):
        raise RecordsError("the ladder's amplitudes do not rise")
    if fired[0]:
        raise RecordsError(f"TOUT fires at the bottom of the ladder, {amplitudes[0] * 1e6:.3f} uA")
    if not fired[-1]:
        raise RecordsError(f"TOUT never fires up to {amplitudes[-1] * 1e6:.3f} uA")
    first = fired.index(True)
    if not all(fired[first:]):
        miss = first + fired[first:].index(False)
        raise RecordsError(f"TOUT fires at {amplitudes[first] * 1e6:.3f} uA but not at {amplitudes[miss] * 1e6:.3f} uA")
    return float(0.5 * (amplitudes[first - 1] + amplitudes[first]))


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

@dataclass
class Linearity:
    slope: float
    offset: float
    inl_pct: float
    worst_charge: float
    full_scale: float
    compression_charge: float
    largest_peak: float


def linearity(charges, peaks, fit_range=FIT_RANGE, compression=COMPRESSION):
    """Least-squares line and INL over fit_range, and the first charge that falls compression below the line.

    compression_charge is NaN where no charge does.
    """
    charges, peaks = numpy.asarray(charges, dtype=float), numpy.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or not numpy.all(numpy.isfinite(charges)) or not numpy.all(numpy.isfinite(peaks)):
        raise RecordsError("every charge needs a finite peak")
    order = numpy.argsort(charges)
    charges, peaks = charges[order], peaks[order]
    if numpy.any(numpy.diff(charges) <= 0):
        raise RecordsError("a charge appears twice")
    low, high = fit_range
    inside = (charges >= low * (1 - 1e-9)) & (charges <= high * (1 + 1e-9))
    if not (numpy.any(numpy.isclose(charges, low, rtol=1e-6, atol=0)) and numpy.any(numpy.isclose(charges, high, rtol=1e-6, atol=0))):
        raise RecordsError(f"the charges do not reach both ends of {low:g} to {high:g} C")
    rows = list(zip(charges[inside], peaks[inside]))
    try:
        offset, slope = inl.fit(rows)
        inl_pct = inl.inl_percent(rows)
    except inl.PeakTableError as problem:
        raise RecordsError(str(problem)) from None
    if slope <= 0:
        raise RecordsError("the peaks do not rise with the charge")
    deviation = peaks[inside] - (offset + slope * charges[inside])
    line = offset + slope * charges
    below = numpy.flatnonzero(peaks < (1 - compression) * line)
    return Linearity(slope=float(slope), offset=float(offset), inl_pct=float(inl_pct),
                     worst_charge=float(charges[inside][numpy.argmax(numpy.abs(deviation))]),
                     full_scale=float(numpy.max(numpy.abs(peaks[inside]))),
                     compression_charge=float(charges[below[0]]) if below.size else math.nan,
                     largest_peak=float(numpy.max(peaks)))


# ----------------------------------------------------------------------------
# Random events
# ----------------------------------------------------------------------------

def poisson_events(rate, count, seed, charge_range, start):
    """Onsets with exponential gaps from start and charges uniform in charge_range."""
    if rate <= 0 or count < 1:
        raise RecordsError("a random train needs a positive rate and at least one event")
    generator = numpy.random.default_rng(seed)
    onsets = start + numpy.cumsum(generator.exponential(1 / rate, count))
    charges = generator.uniform(*charge_range, count)
    return onsets, charges


def pulse_train(onsets, charges, width=PULSE_WIDTH, edge=PULSE_EDGE):
    """(time, current) corners of the sum of the detector's trapezoids, overlaps added."""
    onsets, charges = numpy.asarray(onsets, dtype=float), numpy.asarray(charges, dtype=float)
    if onsets.shape != charges.shape or not onsets.size:
        raise RecordsError("every onset needs its charge")
    corners = numpy.stack([onsets, onsets + edge, onsets + width, onsets + width + edge], axis=1)
    moments = numpy.union1d(corners.ravel(), [0.0])
    current = numpy.zeros_like(moments)
    for shape, charge in zip(corners, charges):
        current += numpy.interp(moments, shape, [0, charge / width, charge / width, 0], left=0, right=0)
    return list(zip(moments.tolist(), current.tolist()))


@dataclass
class PileUp:
    events: int
    close: int
    merged: int
    piled: int
    piled_separate: int
    worst_separate_shift_pct: float
    baseline_mean: float
    baseline_largest: float


def pile_up(time, eout, base, onsets, expected, peaking_time, resolving_time, shift=PILE_UP_SHIFT):
    """Pile-up of a train of events on EOUT.

    expected holds each event's isolated peak above base. An event is close
    when it follows the one before within resolving_time, and separate
    otherwise. It is merged when it shows no peak of its own before the next
    onset or PEAK_REACH peaking times, and piled when its peak, read from
    base, misses its expected value by more than shift. The baseline shift
    is EOUT less base at the onsets of separate events, their mean and
    their largest.
    """
    time, eout = _trace(time, eout)
    onsets, expected = numpy.asarray(onsets, dtype=float), numpy.asarray(expected, dtype=float)
    if onsets.shape != expected.shape or not onsets.size or numpy.any(numpy.diff(onsets) < 0):
        raise RecordsError("the events need rising onsets and an expected peak each")
    if numpy.any(expected <= 0) or peaking_time <= 0 or resolving_time <= 0:
        raise RecordsError("expected peaks, the peaking time and the resolving time must be positive")
    ends = numpy.minimum(numpy.append(onsets[1:], math.inf), onsets + PEAK_REACH * peaking_time)
    if ends[-1] > time[-1]:
        raise RecordsError("the run ends before the last event has peaked")
    separate = numpy.append(True, numpy.diff(onsets) >= resolving_time)

    merged, shifts = 0, numpy.full(onsets.size, math.nan)
    for index, (onset, end, target) in enumerate(zip(onsets, ends, expected)):
        try:
            _, top = peak_of(time, eout, onset, end)
        except PeakError:
            merged += 1
            continue
        shifts[index] = (top - base) / target - 1
    piled = numpy.abs(shifts) > shift
    apart = shifts[separate & numpy.isfinite(shifts)]

    baseline = (numpy.interp(onsets, time, eout) - base)[separate]
    return PileUp(events=int(onsets.size), close=int(numpy.count_nonzero(~separate)), merged=merged,
                  piled=int(numpy.count_nonzero(piled)), piled_separate=int(numpy.count_nonzero(piled & separate)),
                  worst_separate_shift_pct=float(100 * apart[numpy.argmax(numpy.abs(apart))]) if apart.size else math.nan,
                  baseline_mean=float(numpy.mean(baseline)), baseline_largest=float(baseline[numpy.argmax(numpy.abs(baseline))]))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def model_card(name, parameters):
    return f".model {name} roastrip\n" + "\n".join(f"+ {key}={value:.9g}" for key, value in parameters.items())


def pwl(points, per_line=6):
    """A PWL source body, continued over lines."""
    pairs = [f"{moment:.12g} {value:.9g}" for moment, value in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def channel_lines(index, card, detector="", code=CODE, extra_load=0.0):
    """One model channel on its own detector fixture and loads."""
    lines = [f"Xdetector{index} in{index} detector {detector}".rstrip(),
             f"Nchannel{index} in{index} eout{index} tout{index} pina{index} pinb{index} pinc{index} vdd 0 {card}",
             f"Xloads{index} eout{index} tout{index} pina{index} pinb{index} pinc{index} channel_loads code={code}"]
    if extra_load > 0:
        lines.append(f"Cextra{index} eout{index} 0 {extra_load:.9g}")
    return lines


def deck(title, root, supply, cards, body, saves, stop, max_step, raw):
    lines = [f"* {title}",
             f'.include "{Path(root, "benches/detector.spice")}"',
             f'.include "{Path(root, "benches/loads.spice")}"',
             f".param vdd={supply:g}",
             *cards,
             "Vdd vdd 0 {vdd}",
             *body,
             ".control", f"pre_osdi {Path(root, OSDI)}", "set num_threads=1",
             "save " + " ".join(saves),
             f"tran 1n {stop:.9g} 0 {max_step:.9g}", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def linearity_charges():
    return tuple(numpy.linspace(*FIT_RANGE, FIT_POINTS)) + BEYOND


def linearity_deck(root, supply, parameters):
    body = []
    for index, charge in enumerate(linearity_charges()):
        body += channel_lines(index, "roastrip_model", f"charge1={charge:.9g} onset1={ONSET:.9g}")
    saves = [f"v(eout{index})" for index in range(len(linearity_charges()))]
    return deck("roastrip model, linearity", root, supply, [model_card("roastrip_model", parameters)],
                body, saves, LINEARITY_STOP, MAX_STEP, "linearity.raw")


def load_tau3(tau3, load):
    return tau3 * (OUTPUT_CAPACITANCE + load) / (OUTPUT_CAPACITANCE + BENCH_LOAD)


def load_deck(root, supply, parameters):
    cards, body = [], []
    for index, load in enumerate(LOADS):
        cards.append(model_card(f"roastrip_load{index}", dict(parameters, tau3=load_tau3(parameters["tau3"], load))))
        body += channel_lines(index, f"roastrip_load{index}", f"charge1={LOAD_CHARGE:.9g} onset1={ONSET:.9g}",
                              extra_load=load - BENCH_LOAD)
    return deck("roastrip model, EOUT load", root, supply, cards, body,
                [f"v(eout{index})" for index in range(len(LOADS))], LOAD_STOP, MAX_STEP, "load.raw")


def static_threshold(parameters, code):
    return parameters["dac_offset"] + parameters["dac_step"] * code + parameters["comparator_offset"]


def ladder(parameters, code):
    centre = static_threshold(parameters, code)
    count = int(round((LADDER_BELOW + LADDER_ABOVE) / LADDER_STEP)) + 1
    return max(centre - LADDER_BELOW, 0.0) + LADDER_STEP * numpy.arange(count)


def ladder_onsets(count):
    return ONSET + LADDER_SPACING * numpy.arange(count)


def threshold_deck(root, supply, parameters):
    body = []
    for code in CODES:
        amplitudes = ladder(parameters, code)
        points = pulse_train(ladder_onsets(amplitudes.size), amplitudes * PULSE_WIDTH)
        body += channel_lines(code, "roastrip_model", code=code)
        body.append(f"Iladder{code} xdetector{code}.d 0 {pwl(points)}")
    stop = ladder_onsets(ladder(parameters, 0).size)[-1] + DECISION_TIME + 1e-6
    return deck("roastrip model, threshold against code", root, supply, [model_card("roastrip_model", parameters)],
                body, [f"v(tout{code})" for code in CODES], stop, LADDER_MAX_STEP, "threshold.raw")


def rate_events(rate):
    return poisson_events(rate, EVENTS, SEED, CHARGE_RANGE, ONSET)


def rate_deck(root, supply, parameters, rate, name):
    onsets, charges = rate_events(rate)
    body = channel_lines(0, "roastrip_model") + [f"Itrain xdetector0.d 0 {pwl(pulse_train(onsets, charges))}"]
    return deck(f"roastrip model, random events at {rate / 1e3:g} kHz", root, supply, [model_card("roastrip_model", parameters)],
                body, ["v(eout0)"], onsets[-1] + RATE_TAIL, MAX_STEP, f"{name}.raw")


def delay_deck(root, supply, parameters):
    body = []
    for index, charge in enumerate(DELAY_CHARGES):
        body += channel_lines(index, "roastrip_model",
                              f"charge1={charge:.9g} onset1={ONSET:.9g} width={FAST_WIDTH:.9g} edge={FAST_EDGE:.9g}")
    return deck("roastrip model, TOUT delay against charge", root, supply, [model_card("roastrip_model", parameters)],
                body, [f"v(tout{index})" for index in range(len(DELAY_CHARGES))], DELAY_STOP, DELAY_MAX_STEP, "delay.raw")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in batch and return the last plot of its raw file."""
    try:
        return model.simulate(folder, name, text)
    except (model.ModelError, rawfile.RawFileError, OSError) as problem:
        raise RecordsError(str(problem)) from None


def model_bench(root, corner):
    """Run the model bench at a corner and return its printed figures and the command."""
    folder = RUNS / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)]
    log = Path(root, folder, "spec", "model", corner, "command.log")
    log.unlink(missing_ok=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if not log.is_file():
        raise RecordsError(f"`{' '.join(command)}` wrote no {log.name} (exit {result.returncode}): "
                           f"{(result.stderr or result.stdout).strip()[-300:]}")
    figures = read_figures(log.read_text(errors="replace"))
    if result.returncode != 0 and not figures:
        raise RecordsError(f"`{' '.join(command)}` exited with {result.returncode} and printed no figure")
    return figures, result.returncode, " ".join(command)


def eout_base(plot, name):
    return mean_level(plot["time"], plot[name], *QUIET)


def linearity_record(plot):
    charges = linearity_charges()
    peaks = []
    for index in range(len(charges)):
        name = f"v(eout{index})"
        _, top = peak_of(plot["time"], plot[name], ONSET, LINEARITY_STOP * 0.99)
        peaks.append(top - eout_base(plot, name))
    result = linearity(charges, peaks)
    return {"charges": list(charges), "peaks": peaks, **asdict(result)}


def load_record(plot):
    rows = []
    for index, load in enumerate(LOADS):
        name = f"v(eout{index})"
        height, peaking, resolving = pulse_timing(plot["time"], plot[name], ONSET, eout_base(plot, name))
        rows.append({"load": load, "peak": height, "peaking_time": peaking, "resolving_time": resolving})
    return rows


def threshold_record(plot, parameters, supply):
    rows = []
    for code in CODES:
        amplitudes = ladder(parameters, code)
        decisions = [fires(plot["time"], plot[f"v(tout{code})"], supply, onset) for onset in ladder_onsets(amplitudes.size)]
        rows.append({"code": code, "static": static_threshold(parameters, code),
                     "pulse": ladder_threshold(amplitudes, decisions)})
    return rows


def rate_record(plot, rate, linear, bench_pulse):
    onsets, charges = rate_events(rate)
    expected = numpy.interp(charges, linear["charges"], linear["peaks"])
    base = eout_base(plot, "v(eout0)")
    found = pile_up(plot["time"], plot["v(eout0)"], base, onsets, expected,
                    bench_pulse["peaking_time"], bench_pulse["resolving_time"])
    return {"rate": rate, "duration": float(onsets[-1] - onsets[0]), **asdict(found)}


def delay_record(plot, supply):
    """Delay of TOUT past half the supply for each charge, NaN where it never gets there."""
    rows = []
    for index, charge in enumerate(DELAY_CHARGES):
        time, tout = _trace(plot["time"], plot[f"v(tout{index})"])
        if numpy.max(tout[time >= ONSET]) <= 0.5 * supply:
            rows.append({"charge": charge, "delay": math.nan})
            continue
        rows.append({"charge": charge, "delay": model.crossing(time, tout, 0.5 * supply, True, ONSET) - ONSET})
    return rows


def corner_records(root, corner, supply):
    """Every record of one corner; a failed part holds its reason in place of its result."""
    record = {"corner": corner, "supply": supply, "failures": []}
    try:
        figures, status, command = model_bench(root, corner)
        record["bench_command"], record["bench_status"], record["figures"] = command, status, figures
        if status != 0:
            record["failures"].append(("model bench", f"`{command}` exited with {status}"))
        parameters = model_parameters(figures)
    except RecordsError as problem:
        record["failures"].append(("model bench", str(problem)))
        return record
    record["parameters"] = parameters
    folder = Path(root, RUNS, corner, "model_runs")
    folder.mkdir(parents=True, exist_ok=True)

    decks = {"linearity": linearity_deck(root, supply, parameters), "load": load_deck(root, supply, parameters),
             "threshold": threshold_deck(root, supply, parameters), "delay": delay_deck(root, supply, parameters)}
    for rate in RATES:
        decks[f"rate_{rate / 1e3:g}k"] = rate_deck(root, supply, parameters, rate, f"rate_{rate / 1e3:g}k")
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = {name: pool.submit(simulate, folder, name, text) for name, text in decks.items()}

    def attempt(label, work):
        try:
            return work()
        except (RecordsError, model.ModelError, rawfile.RawFileError, ValueError) as problem:
            record["failures"].append((label, str(problem)))
            return None

    record["linearity"] = attempt("linearity", lambda: linearity_record(runs["linearity"].result()))
    record["load"] = attempt("EOUT load", lambda: load_record(runs["load"].result()))
    record["threshold"] = attempt("threshold", lambda: threshold_record(runs["threshold"].result(), parameters, supply))
    record["delay"] = attempt("TOUT delay", lambda: delay_record(runs["delay"].result(), supply))
    record["rate"] = {}
    for rate in RATES:
        label = f"rate {rate / 1e3:g} kHz"
        if record["linearity"] is None or record["load"] is None:
            record["failures"].append((label, "needs the linearity and load records, which failed"))
            continue
        record["rate"][rate] = attempt(label, lambda rate=rate: rate_record(runs[f"rate_{rate / 1e3:g}k"].result(), rate,
                                                                             record["linearity"], record["load"][0]))
    return record


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def _number(value, format_spec):
    return "n/a" if value is None or (isinstance(value, float) and math.isnan(value)) else format(value, format_spec)


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def _per_corner(records, key, cell):
    """One cell a corner, 'failed' where the corner's record is missing."""
    return [cell(record[key]) if record.get(key) is not None else "failed" for record in records]


def page(records, command):
    corners = [record["corner"] for record in records]
    lines = [f".. Generated by python3 -m roastrip.records from `{command}`. Do not edit.", "",
             "========================", "roastrip channel records", "========================", "",
             "1. Runs", "=======", "",
             "Every record on this page comes from the Verilog-A model of the channel",
             "(roastrip channel model, section 2) run in ngspice, not from transistors.",
             "At each corner the model bench first runs the blocks on transistors",
             "(`signoff sim signoff/roastrip.toml model --corner CORNER`, with the csa and",
             "follower_bank cells extracted and the other blocks schematic) and prints",
             "the parameters, which the model then takes for that corner alone. The",
             "detector fixture and loads are those of the benches (20 pF, 20 nA, 100 ns",
             "pulses, 5 pF on EOUT, code 4) unless a section says otherwise. The model",
             "bench's own figures, which come from those transistor runs, are listed in",
             "the following table.", ""]
    def figure(name, scale, format_spec):
        def cell(record):
            value = record.get("figures", {}).get(name)
            return "failed" if value is None else format(value * scale, format_spec)
        return cell

    bench_rows = [
        ("EOUT peak at 500 fC, model against transistors (%)", [figure("peak_error_pct", 1, "+.3f")]),
        ("Charge gain at OUT (mV/fC)", [figure("charge_gain_mv_per_fc", 1, ".4f")]),
        ("Shaper tau1, tau2 and tau3 (us)", [figure(name, 1, ".3f") for name in ("tau1_us", "tau2_us", "tau3_us")]),
        ("A2 output headroom below VDD, swing_headroom (mV)", [figure("swing_headroom_v", 1e3, ".1f")]),
        ("DAC current at code 0 and a code's step (uA)", [figure(name, 1, ".4f") for name in ("dac_offset_ua", "dac_step_ua")]),
        ("Comparator offset at code 4 (uA)", [figure("comparator_offset_ua", 1, "+.4f")]),
    ]
    lines += _table(["Figure", *corners], [[label, *[" / ".join(cell(record) for cell in cells) for record in records]]
                                           for label, cells in bench_rows])

    # linearity
    lines += ["2. Linearity", "============", "",
              f"EOUT's peak above its baseline was read for {FIT_POINTS} charges spaced evenly from",
              f"10 fC to 1.5 pC and for {len(BEYOND)} more up to 3.0 pC. The least-squares line and the",
              "INL use the charges from 10 fC to 1.5 pC, and the INL is given in % of the",
              "peak at 1.5 pC.",
              "The model is linear below its clip, so its INL shows only that the records",
              "read their peaks cleanly, and the transistors' INL is the inl row's. Above",
              "that range the model saturates where A2's output reaches VDD less",
              "swing_headroom, which the model bench takes from the shaper driven past",
              "full scale on transistors (roastrip channel model, section 3). The",
              "charge amplifier and A1 are linear in the model at every charge. The",
              "compression point is the smallest charge whose peak",
              f"falls more than {100 * COMPRESSION:g}% below the line. The results of the model at each",
              "corner are listed in the following table.", ""]
    linear_rows = [
        ("Slope (mV/fC)", lambda linear: f"{linear['slope'] * 1e-12:.4f}"),
        ("Offset (mV)", lambda linear: f"{linear['offset'] * 1e3:.3f}"),
        ("INL, 10 fC to 1.5 pC (% of full scale)", lambda linear: f"{linear['inl_pct']:.4f}"),
        ("Charge of the largest deviation (fC)", lambda linear: f"{linear['worst_charge'] * 1e15:.0f}"),
        ("Peak at 1.5 pC (V)", lambda linear: f"{linear['full_scale']:.4f}"),
        ("Compression point, 1% below the line (pC)", lambda linear: _number(linear["compression_charge"] * 1e12, ".1f")
         if not math.isnan(linear["compression_charge"]) else "none up to 3.0 pC"),
        ("Largest peak up to 3.0 pC (V)", lambda linear: f"{linear['largest_peak']:.4f}"),
    ]
    lines += _table(["Figure", *corners], [[label, *_per_corner(records, "linearity", cell)] for label, cell in linear_rows])
    chosen = (10e-15, 1.5e-12, 2.0e-12, 2.5e-12, 3.0e-12)

    def deviation(linear, charge):
        index = int(numpy.argmin(numpy.abs(numpy.asarray(linear["charges"]) - charge)))
        found, line = linear["peaks"][index], linear["offset"] + linear["slope"] * linear["charges"][index]
        return f"{found:.4f} ({100 * (found - line) / line:+.2f}%)"

    lines += ["The peaks at a few charges, with their deviation from the line, are listed",
              "in the following table (model, V).", ""]
    lines += _table(["Charge", *corners], [[f"{charge * 1e15:.0f} fC", *_per_corner(records, "linearity", lambda linear, charge=charge: deviation(linear, charge))]
                                            for charge in chosen])

    # load
    lines += ["3. EOUT load", "============", "",
              f"A {LOAD_CHARGE * 1e12:g} pC charge was read with 5, 10, 15 and 20 pF on EOUT. The model drives EOUT",
              "through a few ohms and holds the 5 pF of the benches in tau3, so each load",
              f"scales tau3 by (C_O + C_L)/(C_O + 5 pF), with C_O the shaper's {OUTPUT_CAPACITANCE * 1e12:g} pF. The",
              "peaking time runs from the pulse onset to the peak, and the resolving time",
              f"from the onset until EOUT has fallen for good below {100 * RESOLVING_SHARE:g}% of its peak. The",
              "results of the model are listed in the following table.", ""]
    rows = []
    for index, load in enumerate(LOADS):
        rows.append([f"{load * 1e12:g} pF", *_per_corner(records, "load", lambda load_rows, index=index:
                     f"{load_rows[index]['peak'] * 1e3:.1f} mV, {load_rows[index]['peaking_time'] * 1e9:.0f} ns")])
    rows.append(["Resolving time at 5 pF", *_per_corner(records, "load", lambda load_rows: f"{load_rows[0]['resolving_time'] * 1e6:.2f} us")])
    lines += _table(["Load", *corners], rows)

    # threshold
    lines += ["4. Threshold against code", "=========================", "",
              "Each code was fired by a ladder of 100 ns pulses, rising by",
              f"{LADDER_STEP * 1e9:g} nA from {LADDER_BELOW * 1e6:g} uA below the model's static threshold, one every",
              f"{LADDER_SPACING * 1e6:g} us. The threshold is the midpoint between the last pulse that leaves",
              f"TOUT low and the first that drives it past half the supply within {DECISION_TIME * 1e9:g} ns. The",
              "static threshold is dac_offset + code dac_step + comparator_offset. The",
              "detector current at which TOUT fires in the model is listed in the",
              "following table (uA, pulse threshold and static threshold).", ""]
    rows = []
    for code in CODES:
        rows.append([str(code), *_per_corner(records, "threshold", lambda threshold_rows, code=code:
                     f"{threshold_rows[code]['pulse'] * 1e6:.3f} ({threshold_rows[code]['static'] * 1e6:.3f})")])
    lines += _table(["Code", *corners], rows)

    # rate
    lines += ["5. Rate", "=======", "",
              f"Each run holds {EVENTS} events with Poisson arrivals at the mean rate (seed {SEED})",
              f"and charges uniform from {CHARGE_RANGE[0] * 1e15:.0f} fC to {CHARGE_RANGE[1] * 1e12:g} pC. An event is close when it",
              "follows the one before within the resolving time of section 3, and",
              "separate otherwise. It is merged when it shows no peak of its own before",
              "the next one arrives. Its peak is read from the quiet baseline before the",
              "first event, as a peak-and-hold with a fixed reference would read it, and",
              "it is piled up when it misses the isolated peak of its charge (section 2)",
              f"by more than {100 * PILE_UP_SHIFT:g}%. The baseline shift is EOUT less the quiet baseline at the",
              "onsets of the separate events. The results of the model are listed in the",
              "following table.", ""]
    rate_rows = [
        ("Events", lambda found: str(found["events"])),
        ("Span of the run (ms)", lambda found: f"{found['duration'] * 1e3:.2f}"),
        ("Close, within the resolving time", lambda found: str(found["close"])),
        ("Merged, no peak of its own", lambda found: str(found["merged"])),
        (f"Piled up, peak off by more than {100 * PILE_UP_SHIFT:g}%", lambda found: str(found["piled"])),
        ("Piled up among separate events", lambda found: str(found["piled_separate"])),
        ("Largest peak shift of a separate event (%)", lambda found: _number(found["worst_separate_shift_pct"], "+.2f")),
        ("Mean baseline shift before a separate event (mV)", lambda found: f"{found['baseline_mean'] * 1e3:.2f}"),
        ("Largest baseline shift before a separate event (mV)", lambda found: f"{found['baseline_largest'] * 1e3:.2f}"),
    ]
    rows = []
    for rate in RATES:
        for label, cell in rate_rows:
            rows.append([f"{rate / 1e3:g} kHz, {label[0].lower() + label[1:]}",
                         *[cell(record["rate"][rate]) if record.get("rate", {}).get(rate) is not None else "failed" for record in records]])
    lines += _table(["Rate and figure", *corners], rows)

    # timing
    lines += ["6. Timing output delay", "======================", "",
              f"The delay from the onset of a {FAST_WIDTH * 1e9:g} ns pulse to TOUT at half the supply, at code {CODE},",
              "is listed in the following table (model, ns). The model's timing output is",
              "indicative only, because it fires about 12 ns earlier than the transistors",
              "(roastrip channel model, section 5).", ""]
    rows = []
    for index, charge in enumerate(DELAY_CHARGES):
        rows.append([f"{charge * 1e15:g} fC", *_per_corner(records, "delay", lambda delay_rows, index=index:
                     _number(delay_rows[index]["delay"] * 1e9, ".1f") if not math.isnan(delay_rows[index]["delay"]) else "does not fire")])
    lines += _table(["Charge", *corners], rows)

    # failures
    lines += ["7. Failed runs", "==============", ""]
    failures = [(record["corner"], label, reason) for record in records for label, reason in record["failures"]]
    if failures:
        lines += ["The runs that failed are listed in the following table, with their reasons.", ""]
        lines += _table(["Corner", "Record", "Reason"], [[corner, label, reason.replace("\n", " ")] for corner, label, reason in failures])
    else:
        lines += ["No run failed.", ""]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m roastrip.records PAGE.rst COMMAND", file=sys.stderr)
        return 2
    target, command = Path(arguments[0]), arguments[1]
    root = Path.cwd()
    try:
        supplies = corner_supplies(Path(root, LIMITS).read_text())
        if not Path(root, OSDI).is_file():
            raise RecordsError(f"{OSDI} is missing; run `make model` first")
        missing = [corner for corner in CORNERS if corner not in supplies]
        if missing:
            raise RecordsError(f"the limits file has no corner {', '.join(missing)}")
    except (OSError, RecordsError) as problem:
        print(f"records: {problem}", file=sys.stderr)
        return 1

    records = []
    for corner in CORNERS:
        print(f"records: {corner}", flush=True)
        record = corner_records(root, corner, supplies[corner])
        records.append(record)
        Path(root, RUNS, corner).mkdir(parents=True, exist_ok=True)
        Path(root, RUNS, corner, "records.json").write_text(json.dumps(record, indent=1, default=str))
        for label, reason in record["failures"]:
            print(f"records: {corner}: {label}: {reason}", file=sys.stderr)
    target.write_text(page(records, command))
    print(f"wrote {target}")
    return 1 if any(record["failures"] for record in records) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
