# ============================================================================
# plots.py   datasheet plots from the records and transistor runs
# ============================================================================

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import rawfile, records

CORNERS     = records.CORNERS
RUNS        = Path("build/plots")
SIZE        = (6.0, 4.0)
DPI         = 100
PULSES      = (0.1e-12, 0.5e-12, 1.0e-12, 1.5e-12, 2.5e-12)
TARGET_UA   = 0.5
NETLIST     = "csa and follower_bank extracted, other blocks schematic"
PSRR_LIMIT  = 0.1

# The extracted csa keeps no instance names, so its input pair and R_f fall
# into the rest of the CSA; the three are drawn as one bar.
ENC_GROUPS = (
    ("Detector leakage", ("enc_detector_e",)),
    ("CSA, R_f and input pair", ("enc_feedback_resistor_e", "enc_input_pair_e", "enc_csa_other_e")),
    ("Followers", ("enc_followers_e",)),
    ("References", ("enc_references_e",)),
    ("Shaper stage 1", ("enc_shaper_stage1_e",)),
    ("Shaper stage 2, output", ("enc_shaper_later_e",)),
    ("Other", ("enc_other_e",)),
)


class PlotsError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ENC runs
# ----------------------------------------------------------------------------

def figure_from(text, name):
    """The number of the one 'name = number' line in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise PlotsError(f"the log holds {len(found)} lines '{name} = number', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotsError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise PlotsError(f"{name} is {value}")
    return value


def enc_shares(total, figures):
    """ENC of each drawn group, summed in quadrature, checked against the total."""
    shares = {}
    for label, names in ENC_GROUPS:
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotsError(f"the ENC run printed no {', '.join(missing)}")
        shares[label] = math.sqrt(sum(figures[name] ** 2 for name in names))
    summed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if not total > 0 or abs(summed / total - 1) > 0.01:
        raise PlotsError(f"the shares add up to {summed:.1f} e in quadrature, and the total is {total:.1f} e")
    return shares


def enc_run(root, corner):
    """ENC and its shares at 85 C from a transistor run at the corner."""
    folder = RUNS / corner
    command = ["signoff", "sim", "signoff/roastrip.toml", "enc", "--corner", corner, "--out", str(folder)]
    for old in Path(root, folder).glob("spec/enc/*/*.log"):
        old.unlink()
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    runs = sorted(Path(root, folder).glob("spec/enc/*/post.log"))
    if len(runs) != 1:
        raise PlotsError(f"`{' '.join(command)}` left {len(runs)} post.log files (exit {result.returncode}): "
                         f"{(result.stderr or result.stdout).strip()[-300:]}")
    total = figure_from((runs[0].parent / "run.log").read_text(errors="replace"), "enc_e")
    shares = enc_shares(total, records.read_figures(runs[0].read_text(errors="replace")))
    return total, shares


# ----------------------------------------------------------------------------
# Supply rejection runs
# ----------------------------------------------------------------------------

def psrr_curve(folder):
    """(frequency in Hz, EOUT per volt of VDD) of one psrr.sp run, checked against its printed peak."""
    plot = rawfile.read(Path(folder, "psrr.raw"))[-1]
    frequency = numpy.real(plot["frequency"])
    gain = numpy.abs(plot["v(eout)"])
    if frequency.size < 2 or not numpy.all(numpy.isfinite(gain)) or not numpy.all(numpy.diff(frequency) > 0):
        raise PlotsError(f"{folder}: the sweep is not a rising run of finite points")
    peak = figure_from(Path(folder, "run.log").read_text(errors="replace"), "eout_supply_v_per_v")
    if abs(gain.max() / peak - 1) > 1e-3:
        raise PlotsError(f"{folder}: the sweep peaks at {gain.max():.4g} V/V, and the run printed {peak:.4g} V/V")
    return frequency, gain


def psrr_run(root, corner):
    """EOUT per volt of VDD against frequency from a transistor run at the corner."""
    folder = RUNS / "psrr" / corner
    command = ["signoff", "sim", "signoff/roastrip.toml", "psrr", "--corner", corner, "--out", str(folder)]
    for old in Path(root, folder).glob("spec/psrr/*/psrr.raw"):
        old.unlink()
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    runs = sorted(Path(root, folder).glob("spec/psrr/*/psrr.raw"))
    if len(runs) != 1:
        raise PlotsError(f"`{' '.join(command)}` left {len(runs)} psrr.raw files (exit {result.returncode}): "
                         f"{(result.stderr or result.stdout).strip()[-300:]}")
    return psrr_curve(runs[0].parent)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(root, corner):
    path = Path(root, records.RUNS, corner, "records.json")
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise PlotsError(f"{path}: {problem}; run `make records` first") from None
    if record.get("corner") != corner:
        raise PlotsError(f"{path} holds the corner {record.get('corner')!r}")
    return record


def part(record, key):
    found = record.get(key)
    if found is None:
        reasons = "; ".join(reason for label, reason in record.get("failures", []))
        raise PlotsError(f"the {key} record at {record['corner']} failed: {reasons or 'no reason given'}")
    return found


def pulse_traces(root, record, charges=PULSES):
    """(charge, time in us from onset, EOUT above baseline) of the linearity run's nearest charges."""
    linear = part(record, "linearity")
    plot = rawfile.read(Path(root, records.RUNS, record["corner"], "model_runs", "linearity.raw"))[-1]
    traces = []
    for charge in charges:
        index = int(numpy.argmin(numpy.abs(numpy.asarray(linear["charges"]) - charge)))
        if abs(linear["charges"][index] / charge - 1) > 0.05:
            raise PlotsError(f"the linearity run holds no charge near {charge * 1e12:g} pC")
        values = plot[f"v(eout{index})"]
        traces.append((linear["charges"][index], (plot["time"] - records.ONSET) * 1e6,
                       values - records.mean_level(plot["time"], values, *records.QUIET)))
    return traces


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _figure(rows=1):
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1)
    return figure, axes


def _save(figure, target, command):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, metadata={"Description": f"Generated by python3 -m roastrip.plots from `{command}`"})
    from matplotlib import pyplot
    pyplot.close(figure)


def draw_pulses(traces, target, command):
    figure, axis = _figure()
    for charge, time_us, values in traces:
        axis.plot(time_us, values, linewidth=1, label=f"{charge * 1e12:.2g} pC")
    axis.set_xlim(-0.5, 5)
    axis.set_xlabel("time from onset (us)")
    axis.set_ylabel("EOUT above baseline (V)")
    axis.set_title("EOUT pulses, model, tt")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    _save(figure, target, command)


def draw_linearity(linears, target, command):
    figure, (top, bottom) = _figure(2)
    for corner, linear in linears.items():
        charges = numpy.asarray(linear["charges"])
        peaks = numpy.asarray(linear["peaks"])
        line = linear["offset"] + linear["slope"] * charges
        top.plot(charges * 1e12, peaks, linewidth=1, label=corner)
        bottom.plot(charges * 1e12, 100 * (peaks - line) / line, linewidth=1, label=corner)
    top.set_ylabel("EOUT peak (V)")
    top.set_title("EOUT peak against charge, model")
    bottom.set_ylabel("from line (%)")
    bottom.set_ylim(-32, 2)
    bottom.set_xlabel("charge (pC)")
    for axis in (top, bottom):
        axis.axvline(1.5, color="grey", linewidth=0.6, linestyle="--")
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    _save(figure, target, command)


def draw_thresholds(thresholds, target, command):
    figure, axis = _figure()
    for corner, rows in thresholds.items():
        axis.plot([row["code"] for row in rows], [row["pulse"] * 1e6 for row in rows], marker="o", markersize=3, linewidth=1, label=corner)
    axis.axhline(TARGET_UA, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("detector current at which TOUT fires (uA)")
    axis.set_title("Threshold against code, 100 ns pulses, model")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    _save(figure, target, command)


def draw_enc(results, failed, target, command):
    figure, axis = _figure()
    labels = ["Total"] + [label for label, _ in ENC_GROUPS]
    width = 0.8 / max(len(results), 1)
    for number, (corner, (total, shares)) in enumerate(results.items()):
        values = [total] + [shares[label] for label, _ in ENC_GROUPS]
        axis.bar(numpy.arange(len(labels)) + (number - (len(results) - 1) / 2) * width, values, width, label=corner)
    axis.set_xticks(numpy.arange(len(labels)))
    axis.set_xticklabels(labels, rotation=30, ha="right", fontsize=7)
    axis.set_ylabel("ENC (e rms)")
    axis.set_title("ENC at 85 C, .noise estimate, extracted front end", fontsize=10)
    note = NETLIST + "".join(f"\n{corner}: run failed" for corner in failed)
    axis.text(0.99, 0.97, note, transform=axis.transAxes, ha="right", va="top", fontsize=7)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=8, loc="center right")
    _save(figure, target, command)


def draw_psrr(curves, failed, target, command):
    figure, axis = _figure()
    for corner, (frequency, gain) in curves.items():
        axis.loglog(frequency, gain, linewidth=1, label=corner)
    axis.axhline(PSRR_LIMIT, color="grey", linewidth=0.6, linestyle="--", label=f"limit, {PSRR_LIMIT:g} V/V")
    axis.set_ylim(top=max(axis.get_ylim()[1], 3 * PSRR_LIMIT))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("EOUT per volt of VDD (V/V)")
    failures = "".join(f", {corner} run failed" for corner in failed)
    axis.set_title(f"Supply to EOUT, .ac\n{NETLIST}{failures}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    _save(figure, target, command)


def draw_delay(rows, target, command):
    figure, axis = _figure()
    fired = [row for row in rows if not math.isnan(row["delay"])]
    axis.semilogx([row["charge"] * 1e15 for row in fired], [row["delay"] * 1e9 for row in fired], marker="o", markersize=3, linewidth=1)
    axis.set_xlabel("charge in 1 ns (fC)")
    axis.set_ylabel("TOUT delay (ns)")
    axis.set_title("TOUT delay against charge, code 4, model, tt")
    axis.text(0.99, 0.97, "the model's timing is indicative only", transform=axis.transAxes, ha="right", va="top", fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    _save(figure, target, command)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m roastrip.plots FOLDER COMMAND", file=sys.stderr)
        return 2
    target, command = Path(arguments[0]), arguments[1]
    root = Path.cwd()
    import matplotlib
    matplotlib.use("Agg")
    target.mkdir(parents=True, exist_ok=True)
    failures = []

    def attempt(label, work):
        try:
            return work()
        except (PlotsError, records.RecordsError, rawfile.RawFileError, OSError, KeyError, ValueError) as problem:
            failures.append(f"{label}: {problem}")
            return None

    loaded = {corner: attempt(f"records at {corner}", lambda corner=corner: read_record(root, corner)) for corner in CORNERS}
    loaded = {corner: record for corner, record in loaded.items() if record is not None}

    def corners_of(key):
        found = {}
        for corner, record in loaded.items():
            value = attempt(f"{key} at {corner}", lambda record=record: part(record, key))
            if value is not None:
                found[corner] = value
        if not found:
            raise PlotsError(f"no corner has a {key} record")
        return found

    if "tt" in loaded:
        attempt("pulses", lambda: draw_pulses(pulse_traces(root, loaded["tt"]), target / "eout_pulses_tt.png", command))
        attempt("delay", lambda: draw_delay(part(loaded["tt"], "delay"), target / "tout_delay_tt.png", command))
    attempt("linearity", lambda: draw_linearity(corners_of("linearity"), target / "linearity.png", command))
    attempt("threshold", lambda: draw_thresholds(corners_of("threshold"), target / "threshold.png", command))

    results = {}
    for corner in CORNERS:
        print(f"plots: enc at {corner}", flush=True)
        found = attempt(f"enc at {corner}", lambda corner=corner: enc_run(root, corner))
        if found is not None:
            results[corner] = found
    if results:
        failed = [corner for corner in CORNERS if corner not in results]
        attempt("enc", lambda: draw_enc(results, failed, target / "enc.png", command))

    curves = {}
    for corner in CORNERS:
        print(f"plots: psrr at {corner}", flush=True)
        found = attempt(f"psrr at {corner}", lambda corner=corner: psrr_run(root, corner))
        if found is not None:
            curves[corner] = found
    if curves:
        failed = [corner for corner in CORNERS if corner not in curves]
        attempt("psrr", lambda: draw_psrr(curves, failed, target / "psrr.png", command))

    for failure in failures:
        print(f"plots: {failure}", file=sys.stderr)
    print(f"wrote {', '.join(sorted(path.name for path in target.glob('*.png')))} in {target}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
