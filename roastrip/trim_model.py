# ============================================================================
# trim_model.py   trim search on model samples of the mismatch run
# ============================================================================

# Each model sample keeps the corner's model parameters but comparator_offset
# and dac_step, which are set so that the model's 100 ns pulse thresholds at
# the two probe codes equal those of one transistor sample at 27 C and 3.3 V.

import csv
import io
import math
import multiprocessing
import re
import statistics
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import records, trim
from .session import Session, SimulationError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNERS            = records.CORNERS
LIMITS             = records.LIMITS
OSDI               = records.OSDI
RUNS               = Path("build/trim_model")
FIELDS             = ("corner", "sample", "probe_code1_ua", "probe_code6_ua", "trim_code",
                      "error_ua", "untrimmed_error_ua", "drift_ua", "failure")
FIGURES            = FIELDS[2:-1]
FOLDER_NAME        = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")

# pulse threshold against static threshold, one static value a code, in runs
# of three codes: all eight codes in one run fired below code 3's bracket at
# slow_cold and fast_hot (make trim-model, tried before commit 1afafc0), for
# a cause not yet found
CALIBRATION_RANGE  = (0.05, 1.2)
CALIBRATION_RUNS   = ((0, 1, 2), (3, 4, 5), (6, 7))
CALIBRATION_BELOW  = 0.05
CALIBRATION_ABOVE  = 0.25
CALIBRATION_UA     = 0.001

# A mapping is kept when the search prints the sample's own probe thresholds.
MAPPINGS           = 6
PROBE_MATCH_UA     = 0.001

# threshold at one code after a single earlier pulse of each height
HISTORY_CODE       = 4
HISTORY_PULSES_UA  = (0.0, 0.4, 0.8, 1.6)
HISTORY_BRACKET_UA = (0.1, 1.0)
HISTORY_UA         = 0.0005

CARD               = "roastrip_sample"
SAMPLE_PARAMETERS  = ("comparator_offset", "dac_step")


class TrimModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Collector
# ----------------------------------------------------------------------------

def read_log(text):
    """Figures of one sample's command.log, or the reason it gave none."""
    figures, reasons = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("note:"):
            continue
        if stripped.startswith("trim:"):
            reasons.append(stripped.removeprefix("trim:").strip())
            continue
        name, equals, value = stripped.partition("=")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not re.fullmatch(r"\w+", name) or not math.isfinite(number_value):
            raise TrimModelError(f"line {number} is neither 'name = number' nor a 'trim:' reason: {stripped!r}")
        if name in figures:
            raise TrimModelError(f"{name} is printed twice")
        figures[name] = value.strip()
    if reasons:
        return {"failure": " ".join(reasons)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TrimModelError(f"the log has no {', '.join(missing)} and no 'trim:' reason")
    return {name: figures[name] for name in FIGURES}


def collect(folder):
    """One row a sample folder, in corner order and then by sample number."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else ():
        match = FOLDER_NAME.match(path.name)
        if not path.is_dir() or not match:
            continue
        log = path / "command.log"
        if not log.is_file():
            raise TrimModelError(f"{path.name} has no command.log")
        try:
            row = read_log(log.read_text(errors="replace"))
        except TrimModelError as problem:
            raise TrimModelError(f"{path.name}: {problem}") from None
        found.setdefault(match["corner"], {})[int(match["sample"])] = row
    if not found:
        raise TrimModelError(f"{folder} holds no <corner>_sample_<n> folder")

    rows = []
    for corner in sorted(found, key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)):
        numbers = sorted(found[corner])
        if numbers != list(range(1, len(numbers) + 1)):
            gaps = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
            raise TrimModelError(f"{corner} has no folder for sample {', '.join(map(str, gaps))}")
        for sample in numbers:
            rows.append({"corner": corner, "sample": str(sample), **found[corner][sample]})
    return rows


def table_text(rows, command, folder):
    out = io.StringIO()
    out.write(f"# Generated by python3 -m roastrip.trim_model collect from `{command}`, reading {folder}. Do not edit.\n")
    writer = csv.DictWriter(out, FIELDS, restval="", lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return out.getvalue()


@dataclass
class Sample:
    corner: str
    number: int
    probes_ua: tuple = ()
    code: int = None
    error_ua: float = math.nan
    untrimmed_error_ua: float = math.nan
    drift_ua: float = math.nan
    failure: str = ""


def read_table(text):
    """Samples of the generated table; a garbled row is an error."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise TrimModelError("the samples table does not begin with its 'Generated by' line")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise TrimModelError(f"the samples table's columns are {reader.fieldnames}, not {list(FIELDS)}")
    samples = []
    for number, row in enumerate(reader, 3):
        try:
            if None in row or None in row.values():
                raise ValueError("a row has the wrong number of cells")
            sample = Sample(row["corner"], int(row["sample"]))
            if row["failure"]:
                if any(row[name] for name in FIGURES):
                    raise ValueError("a failed sample holds figures")
                sample.failure = row["failure"]
            else:
                sample.probes_ua = (float(row["probe_code1_ua"]), float(row["probe_code6_ua"]))
                sample.code = int(row["trim_code"])
                sample.error_ua, sample.untrimmed_error_ua, sample.drift_ua = (
                    float(row[name]) for name in ("error_ua", "untrimmed_error_ua", "drift_ua"))
                if not all(map(math.isfinite, (*sample.probes_ua, sample.error_ua, sample.drift_ua))):
                    raise ValueError("a figure is not a number")
        except ValueError as problem:
            raise TrimModelError(f"line {number} of the samples table: {problem}") from None
        samples.append(sample)
    if not samples:
        raise TrimModelError("the samples table holds no sample")
    return samples


# ----------------------------------------------------------------------------
# Offset mapping
# ----------------------------------------------------------------------------

@dataclass
class Calibration:
    """Model pulse threshold at each static threshold, both rising, in uA."""
    static_ua: tuple
    pulse_ua: tuple

    def __post_init__(self):
        static, pulse = numpy.asarray(self.static_ua, dtype=float), numpy.asarray(self.pulse_ua, dtype=float)
        if static.size < 2 or static.shape != pulse.shape:
            raise TrimModelError("a calibration needs two points or more, a pulse threshold each")
        if numpy.any(numpy.diff(static) <= 0) or numpy.any(numpy.diff(pulse) <= 0):
            raise TrimModelError("the calibration's thresholds do not rise together")

    def pulse(self, static_ua):
        return float(numpy.interp(static_ua, self.static_ua, self.pulse_ua))

    def static(self, pulse_ua):
        if not self.pulse_ua[0] <= pulse_ua <= self.pulse_ua[-1]:
            raise TrimModelError(f"{pulse_ua:.4f} uA lies outside the calibration, "
                                 f"{self.pulse_ua[0]:.4f} to {self.pulse_ua[-1]:.4f} uA")
        return float(numpy.interp(pulse_ua, self.pulse_ua, self.static_ua))

    def departure_ua(self):
        """Largest distance of a point from the line through the end points."""
        static, pulse = numpy.asarray(self.static_ua), numpy.asarray(self.pulse_ua)
        line = pulse[0] + (pulse[-1] - pulse[0]) * (static - static[0]) / (static[-1] - static[0])
        return float(numpy.max(numpy.abs(pulse - line)))

    def slope(self):
        return (self.pulse_ua[-1] - self.pulse_ua[0]) / (self.static_ua[-1] - self.static_ua[0])


def map_sample(probes_ua, calibration, dac_offset_ua, codes=trim.PROBE_CODES):
    """comparator_offset and dac_step (uA) whose pulse thresholds at the probe codes are probes_ua."""
    (code_a, code_b), (static_a, static_b) = codes, [calibration.static(value) for value in probes_ua]
    step = (static_b - static_a) / (code_b - code_a)
    if step <= 0:
        raise TrimModelError(f"the probe thresholds do not rise with the code ({probes_ua[0]:.4f} uA at {code_a}, "
                             f"{probes_ua[1]:.4f} uA at {code_b})")
    return static_a - dac_offset_ua - step * code_a, step


def calibration_sample(dac_offset_ua):
    """comparator_offset and dac_step that spread the eight codes evenly over CALIBRATION_RANGE."""
    low, high = CALIBRATION_RANGE
    return low - dac_offset_ua, (high - low) / (len(trim.CODES) - 1)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

class ModelBench(trim.Bench):
    """trim.Bench on the channel model, with one sample's offset and step set before each run."""

    def __init__(self, session):
        super().__init__(session)
        self.sample = None

    def load(self, comparator_offset_ua, dac_step_ua):
        self.sample = (comparator_offset_ua, dac_step_ua)

    def _prepare(self):
        if self.sample is None:
            raise trim.TrimError("no model sample is loaded")
        for name, value in zip(SAMPLE_PARAMETERS, self.sample):
            self.session.command(f"alterparam {name}={value * 1e-6:.9g}")
        super()._prepare()


def deck_text(root, parameters):
    """trim.deck_text's stimulus around the model, whose offset and step are deck parameters."""
    card = [f".model {CARD} roastrip"] + [f"+ {name}={{{name}}}" if name in SAMPLE_PARAMETERS else f"+ {name}={value:.9g}"
                                          for name, value in parameters.items()]
    lines = ["* trim search on the channel model", f'.include "{Path(root, "benches/detector.spice")}"',
             f".param code={trim.DEFAULT_CODE} ramp={trim.SUPPLY_RAMPS[0]:g} vdd={trim.TRIM_VDD:g}",
             ".param " + " ".join(f"{name}={parameters[name]:.9g}" for name in SAMPLE_PARAMETERS),
             *card,
             *trim.stimulus_lines(f"Nchannel  in eout tout trim0 trim1 trim2 vdd 0 {CARD}"),
             ".save v(tout)",
             ".control", "set num_threads=1", ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def open_bench(root, folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trim_model.sp"
    deck.write_text(deck_text(root, parameters))
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)
    session = Session(log)
    session.command("set num_threads=1")
    session.command(f"osdi {Path(root, OSDI)}")
    session.command(f"source {deck}")
    return ModelBench(session)


def calibrate(bench, dac_offset_ua):
    """Pulse threshold of the model at eight static thresholds, at the trim conditions."""
    offset, step = calibration_sample(dac_offset_ua)
    bench.load(offset, step)
    static, pulse = [], []
    for codes in CALIBRATION_RUNS:
        bench.start(trim.TRIM_TEMP, trim.TRIM_VDD, codes[0])
        for code in codes:
            centre = dac_offset_ua + offset + step * code
            static.append(centre)
            pulse.append(bench.threshold(code, max(0.0, centre - CALIBRATION_BELOW), centre + CALIBRATION_ABOVE, CALIBRATION_UA))
    return Calibration(tuple(static), tuple(pulse))


def after_pulse(bench, code, earlier_ua):
    """Threshold at code of a pulse that comes one slot after a pulse of earlier_ua, each trial in a run of its own."""
    def fires(amplitude_ua):
        bench.start(trim.TRIM_TEMP, trim.TRIM_VDD, code)
        bench.fires(earlier_ua)
        return bench.fires(amplitude_ua)
    return trim.bisect(fires, *HISTORY_BRACKET_UA, HISTORY_UA)


@dataclass
class Outcome:
    sample: Sample
    offset_ua: float = math.nan
    step_ua: float = math.nan
    mappings: int = 0
    result: trim.Result = None
    seconds: float = math.nan
    miss: str = ""


def probe_misses(result, sample):
    return [found - wanted for found, wanted in zip(result.probe_thresholds_ua, sample.probes_ua)]


def run_sample(bench, sample, calibration, dac_offset_ua, temperature, supply):
    """The search on a model sample, mapped again with the probe misses taken off until its probes agree."""
    outcome, targets = Outcome(sample), list(sample.probes_ua)
    try:
        while outcome.mappings < MAPPINGS:
            outcome.offset_ua, outcome.step_ua = map_sample(targets, calibration, dac_offset_ua)
            bench.load(outcome.offset_ua, outcome.step_ua)
            outcome.mappings += 1
            start = time.perf_counter()
            result = trim.search(bench, temperature, supply)
            outcome.seconds = time.perf_counter() - start
            misses = probe_misses(result, sample)
            if all(abs(miss) <= PROBE_MATCH_UA for miss in misses):
                outcome.result = result
                return outcome
            # a whole cell back overshoots, so the step halves each time
            targets = [target - miss / 2 ** outcome.mappings for target, miss in zip(targets, misses)]
        found = ", ".join(f"{value:.4f}" for value in result.probe_thresholds_ua)
        raise TrimModelError(f"after {MAPPINGS} mappings the model's probe thresholds are {found} uA")
    except (TrimModelError, trim.TrimError, SimulationError) as problem:
        outcome.miss = str(problem)
    return outcome


def corner_conditions(text):
    """{corner: (temperature, VDD)} from the limits file."""
    try:
        corners = tomllib.loads(text).get("corner", [])
        return {corner["name"]: (float(corner["temp"]), float(corner["vdd"])) for corner in corners}
    except (tomllib.TOMLDecodeError, KeyError, ValueError) as problem:
        raise TrimModelError(f"the limits file gives no temperature and supply for each corner: {problem}") from None


@dataclass
class CornerRun:
    corner: str
    samples: list
    conditions: tuple
    command: str = ""
    parameters: dict = field(default_factory=dict)
    calibration: Calibration = None
    history_ua: tuple = ()
    outcomes: list = field(default_factory=list)
    failure: str = ""


def model_runs(root, run):
    """Calibration, history and every sample of one corner, in one ngspice session."""
    try:
        bench = open_bench(root, Path(root, RUNS, run.corner), run.parameters)
        dac_offset_ua = run.parameters["dac_offset"] * 1e6
        run.calibration = calibrate(bench, dac_offset_ua)
        bench.load(run.parameters["comparator_offset"] * 1e6, run.parameters["dac_step"] * 1e6)
        run.history_ua = tuple(after_pulse(bench, HISTORY_CODE, height) for height in HISTORY_PULSES_UA)
    except (TrimModelError, trim.TrimError, SimulationError, OSError) as problem:
        run.failure = str(problem)
        return run
    temperature, supply = run.conditions
    for sample in run.samples:
        if not sample.failure:
            run.outcomes.append(run_sample(bench, sample, run.calibration, dac_offset_ua, temperature, supply))
    return run


def run_corner(root, corner, samples, conditions):
    run = CornerRun(corner, samples, conditions)
    try:
        figures, status, run.command = records.model_bench(root, corner)
        if status != 0:
            raise TrimModelError(f"`{run.command}` exited with {status}")
        run.parameters = records.model_parameters(figures)
    except (records.RecordsError, TrimModelError) as problem:
        run.failure = str(problem)
        return run

    # A second session in one process cannot load the OSDI library again,
    # so each corner runs in a fresh process of its own.
    context = multiprocessing.get_context("spawn")
    try:
        with ProcessPoolExecutor(max_workers=1, mp_context=context, max_tasks_per_child=1) as pool:
            return pool.submit(model_runs, root, run).result()
    except BrokenProcessPool as problem:
        run.failure = f"the model process of {corner} stopped: {problem}"
        return run


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def _spread(values):
    if not values:
        return "none"
    return f"{min(values):+.4f} to {max(values):+.4f} (sd {statistics.pstdev(values):.4f})"


def summary_rows(runs):
    rows = []
    for run in runs:
        measured = [sample for sample in run.samples if not sample.failure]
        done = [outcome for outcome in run.outcomes if outcome.result]
        agree = sum(outcome.result.code == outcome.sample.code for outcome in done)
        times = [outcome.seconds for outcome in done]
        rows.append([run.corner, str(len(run.samples)), str(len(measured)),
                     "failed" if run.failure else str(len(done)),
                     "n/a" if run.failure else f"{agree} of {len(done)}",
                     _spread([outcome.result.error_ua for outcome in done]),
                     _spread([outcome.sample.error_ua for outcome in done]),
                     _spread([outcome.sample.error_ua - outcome.sample.drift_ua for outcome in done]),
                     ", ".join(str(sum(outcome.mappings == count for outcome in done)) for count in range(1, MAPPINGS + 1)),
                     f"{statistics.mean(times):.3f} / {max(times):.3f}" if times else "n/a"])
    return rows


def corner_rows(run):
    outcomes = {outcome.sample.number: outcome for outcome in run.outcomes}
    rows = []
    for sample in run.samples:
        outcome = outcomes.get(sample.number)
        if sample.failure:
            rows.append([str(sample.number), "no value", "not run", "n/a", "n/a", "n/a"])
        elif outcome is None or outcome.result is None:
            rows.append([str(sample.number), str(sample.code), "miss", "n/a", "n/a", f"{sample.error_ua:+.4f}"])
        else:
            result = outcome.result
            rows.append([str(sample.number), str(sample.code), str(result.code), f"{result.threshold_ua:.4f}",
                         f"{result.error_ua:+.4f}", f"{sample.error_ua:+.4f}"])
    return rows


def failure_rows(runs):
    rows = []
    for run in runs:
        if run.failure:
            rows.append([run.corner, "every sample", "model", run.failure])
        for sample in run.samples:
            if sample.failure:
                rows.append([run.corner, str(sample.number), "transistors", sample.failure])
        for outcome in run.outcomes:
            if outcome.miss:
                rows.append([run.corner, str(outcome.sample.number), "model", outcome.miss])
    return [[cell.replace("\n", " ") for cell in row] for row in rows]


def _numbered(number, title):
    heading = f"{number}. {title}"
    return [heading, "=" * len(heading), ""]


def page(runs, command, table):
    lines = [f".. Generated by python3 -m roastrip.trim_model run from `{command}`. Do not edit.", "",
             "==============================", "roastrip trim on model samples", "==============================", ""]

    # samples and mapping
    lines += _numbered(1, "Model samples")
    lines += ["The trim procedure (roastrip trigger threshold and trim, section 2) is run",
              "here on the Verilog-A model of the channel (roastrip channel model) for every",
              "mismatch sample of the trim bench, the sign-off's 30 fixed-seed samples at",
              "each corner. The transistor",
              f"figures of those samples are held in {table}, which is generated",
              "from the runs' command logs, in the folder that its first line names. At each corner the model",
              "takes its parameters from the model bench",
              "(`signoff sim signoff/roastrip.toml model --corner CORNER`, with the csa and",
              "follower_bank cells extracted and the other blocks schematic). Every figure",
              "on this page comes from the model in ngspice (netlist: model), with one",
              "ngspice session a corner.", "",
              "A model sample keeps every parameter of its corner but comparator_offset and",
              "dac_step. These are set so that the model's thresholds for 100 ns pulses at",
              "codes 1 and 6, at 27 C and 3.3 V, equal the transistor sample's",
              "probe_code1_ua and probe_code6_ua. The model's pulse threshold is first",
              "measured at eight static thresholds (dac_offset + code dac_step +",
              f"comparator_offset) spread evenly from {CALIBRATION_RANGE[0]:g} to {CALIBRATION_RANGE[1]:g} uA, each to {1e3 * CALIBRATION_UA:g} nA.",
              "Each probe threshold is mapped back to a static threshold by linear",
              "interpolation between these points. dac_step is a fifth of the difference",
              "of the two static thresholds, and comparator_offset is what is left at code",
              "1 once dac_offset and one step are taken off. dac_offset stays the corner's.", "",
              "The search is that of the trim bench, with the same pulses, slots, brackets",
              "and resolutions, and a mapping is kept when the search prints the transistor",
              "sample's own two probe thresholds. Because each probe is bisected, a printed",
              "probe threshold is the middle of a cell of 12.5 nA, and the threshold that a",
              "pulse meets depends on the pulses before it by a few nA (section 2). Where a",
              "probe lands in another cell, the sample is mapped again with half the",
              "difference taken off that probe's target, and the correction halves again",
              f"at each further mapping. A sample whose probes still differ after {MAPPINGS}",
              "mappings is a miss. Because the code is chosen from the probes alone, a",
              "sample whose probes agree also agrees on the code, and the comparison that",
              "tells something is that of the threshold at the held code.", "",
              "The model has no temperature, and the supply moves only its levels, not its",
              "thresholds in current. Each corner's parameters come from the model bench at",
              "that corner's own temperature and supply and are used at 27 C and 3.3 V as",
              "well, so the model leaves out the drift after trim. Its error is therefore",
              "to be compared with the transistor error less drift_ua. The model's DAC is a",
              "straight line, so it leaves out the bit mismatch that moves a transistor",
              "code off the line through the probes. Mismatch of every other block (charge",
              "gain, shaper, comparator width and delay) is also left out.", "",
              "The calibration of each corner is listed in the following table (uA).", ""]
    rows = []
    for run in runs:
        calibration = run.calibration
        if calibration is None:
            rows.append([run.corner, "failed", "failed", "failed", "failed"])
            continue
        rows.append([run.corner, f"{1e6 * run.parameters['dac_offset']:.4f}",
                     f"{calibration.pulse_ua[0]:.4f} / {calibration.pulse_ua[-1]:.4f}",
                     f"{calibration.slope():.4f}", f"{1e3 * calibration.departure_ua():.2f}"])
    lines += records._table(["Corner", "dac_offset", f"Pulse threshold at {CALIBRATION_RANGE[0]:g} and {CALIBRATION_RANGE[1]:g} uA static",
                     "Slope of pulse over static threshold", "Largest departure from that line (nA)"], rows)

    # history
    lines += _numbered(2, "Threshold after an earlier pulse")
    lines += [f"A pulse 8 us after another still meets the R_f discharge of the first, which",
              "flows in C_f and so in the sense path. Each figure below is bisected to",
              f"{1e3 * HISTORY_UA:g} nA at code {HISTORY_CODE} with the corner's own offset and step, at 27 C and",
              "3.3 V, each trial in a run of its own that applies one earlier pulse of the",
              "given height first. The thresholds are listed in the following table (uA).", ""]
    rows = []
    for index, height in enumerate(HISTORY_PULSES_UA):
        rows.append([f"{height:g} uA", *[f"{run.history_ua[index]:.4f}" if run.history_ua else "failed" for run in runs]])
    lines += records._table(["Earlier pulse", *[run.corner for run in runs]], rows)

    # summary
    lines += _numbered(3, "Summary")
    lines += ["The counts and error spreads at each corner are listed in the following",
              "table (uA). A code agrees when the model holds the same code as the",
              "transistor sample. The model search run time is the measured wall-clock",
              "time of the search and its reference measurement for one sample with its",
              "kept mapping, in seconds, mean and largest.", ""]
    lines += records._table(["Corner", "Samples", "With a transistor value", "Model searches", "Codes that agree",
                     "Model error", "Transistor error", "Transistor error less drift",
                     f"Samples mapped 1 to {MAPPINGS} times", "Model search run time (s)"], summary_rows(runs))

    # corners
    for number, run in enumerate(runs, 4):
        temperature, supply = run.conditions
        lines += _numbered(number, f"Samples at {run.corner}")
        lines += [f"The held code was measured at {temperature:g} C and {supply:g} V. The codes, the model's",
                  "threshold at the held code and the errors from 0.5 uA of each sample are",
                  "listed in the following table (uA).", ""]
        if run.failure:
            lines += [f"The model run of this corner failed: {run.failure}", ""]
        lines += records._table(["Sample", "Transistor code", "Model code", "Model threshold", "Model error", "Transistor error"],
                        corner_rows(run))

    # failures
    lines += _numbered(len(runs) + 4, "Samples without a value")
    failures = failure_rows(runs)
    if failures:
        lines += ["The samples that gave no value, on transistors or on the model, are listed",
                  "in the following table with their reasons.", ""]
        lines += records._table(["Corner", "Sample", "Run", "Reason"], failures)
    else:
        lines += ["Every sample gave a value.", ""]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def collect_command(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m roastrip.trim_model collect FOLDER TABLE.csv COMMAND", file=sys.stderr)
        return 2
    folder, target, command = arguments
    try:
        rows = collect(folder)
    except (TrimModelError, OSError) as problem:
        print(f"trim_model: {problem}", file=sys.stderr)
        return 1
    Path(target).write_text(table_text(rows, command, folder))
    print(f"wrote {target}, {len(rows)} samples")
    return 0


def run_command(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m roastrip.trim_model run TABLE.csv PAGE.rst COMMAND", file=sys.stderr)
        return 2
    table, target, command = arguments
    root = Path.cwd()
    try:
        samples = read_table(Path(table).read_text())
        conditions = corner_conditions(Path(root, LIMITS).read_text())
        if not Path(root, OSDI).is_file():
            raise TrimModelError(f"{OSDI} is missing; run `make model` first")
        corners = [corner for corner in CORNERS if any(sample.corner == corner for sample in samples)]
        unknown = sorted({sample.corner for sample in samples if sample.corner not in CORNERS or sample.corner not in conditions})
        if unknown:
            raise TrimModelError(f"the samples table names a corner without a model run: {', '.join(unknown)}")
    except (OSError, TrimModelError) as problem:
        print(f"trim_model: {problem}", file=sys.stderr)
        return 1

    runs = []
    for corner in corners:
        print(f"trim_model: {corner}", flush=True)
        runs.append(run_corner(root, corner, [sample for sample in samples if sample.corner == corner], conditions[corner]))
    Path(target).write_text(page(runs, command, table))
    print(f"wrote {target}")
    failures = failure_rows(runs)
    for corner, sample, where, reason in failures:
        print(f"trim_model: {corner} sample {sample}, {where}: {reason}", file=sys.stderr)
    return 1 if any(run.failure or any(outcome.miss for outcome in run.outcomes) for run in runs) else 0


def main(arguments):
    commands = {"collect": collect_command, "run": run_command}
    if not arguments or arguments[0] not in commands:
        print("usage: python3 -m roastrip.trim_model collect|run ...", file=sys.stderr)
        return 2
    return commands[arguments[0]](arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
