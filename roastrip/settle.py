# ============================================================================
# settle.py   reference settling after a supply ramp
# ============================================================================

import os
import sys
from pathlib import Path

import numpy

from . import rawfile

TOLERANCE = 0.01
BAND = 5e-3
SUPPLY = "v(vdd)"
RELEASE = "v(xchannel.start_n)"
RAW = "v(xchannel.xbias.vref_raw)"
RAW_B = "v(xchannel.xbias.vrefb_raw)"
RUNS = ("startup_fast.raw", "startup_slow.raw")

# Nodes that follow a tap of the string through a filter or a loop, judged
# by their distance from it within BAND. vref_raw's own settling is judged
# as the currents are.
TRACKING = {
    "v(xchannel.vref)": RAW,
    "v(xchannel.vrefs)": RAW,
    "v(in)": RAW,
    "v(xchannel.vrefb)": RAW_B,
}


class SettleError(ValueError):
    pass


def ramp_end(time, supply):
    """First time the supply reaches 99.9% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise SettleError("the supply never rises")
    return float(time[numpy.flatnonzero(supply >= 0.999 * final)[0]])


def settle_time(time, signal, start, tolerance=TOLERANCE):
    """Time after start at which signal last leaves tolerance of its final value (0 if it never does)."""
    time, signal = numpy.asarray(time), numpy.asarray(signal)
    final = signal[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise SettleError("a signal settles at zero, which has no relative band")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if numpy.max(numpy.abs(signal[tail] - final)) > 0.2 * band:
        raise SettleError("a signal is still moving at the end of the run")
    after = time >= start
    outside = numpy.flatnonzero(after & (numpy.abs(signal - final) > band))
    return 0.0 if not outside.size else float(time[outside[-1]] - start)


def tracking_time(time, signal, reference, start, band=BAND):
    """Time after start at which signal last leaves band about reference (0 if it never does)."""
    time = numpy.asarray(time)
    offset = numpy.asarray(signal) - numpy.asarray(reference)
    if abs(offset[-1]) > band:
        raise SettleError(f"it ends {offset[-1] * 1e3:.2f} mV from its reference, outside {band * 1e3:g} mV")
    outside = numpy.flatnonzero((time >= start) & (numpy.abs(offset) > band))
    return 0.0 if not outside.size else float(time[outside[-1]] - start)


def release(time, supply, start_n):
    """(time, supply) at the last rise of START_N through half the supply."""
    time, supply, start_n = (numpy.asarray(vector) for vector in (time, supply, start_n))
    high = start_n > 0.5 * supply
    if not high[-1]:
        raise SettleError("START_N is not released by the end of the run")
    low = numpy.flatnonzero(~high)
    if not low.size:
        raise SettleError("START_N is high from the start, so no release is seen")
    index = low[-1] + 1
    return float(time[index]), float(supply[index])


def settle_all(plot):
    """({vector: settling time in s}, (release time, supply at release)) of one run.

    Every saved vector is judged but time and the supply. START_N counts
    as settled at its release.
    """
    time = plot["time"]
    supply = plot[SUPPLY]
    start = ramp_end(time, supply)
    for name in (RELEASE, *TRACKING, *set(TRACKING.values())):
        if name not in plot.vectors:
            raise SettleError(f"the run saved no {name}")
    released = release(time, supply, plot[RELEASE])
    times = {RELEASE: max(0.0, released[0] - start)}
    for name in plot.vectors:
        if name in ("time", SUPPLY, RELEASE):
            continue
        try:
            if name in TRACKING:
                times[name] = tracking_time(time, plot[name], plot[TRACKING[name]], start)
            else:
                times[name] = settle_time(time, plot[name], start)
        except SettleError as problem:
            raise SettleError(f"{name}: {problem}") from None
    return times, released


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    try:
        for run in RUNS:
            plot = rawfile.read(folder / run)[0]
            times, released = settle_all(plot)
            offset = plot["v(xchannel.vref)"][-1] - plot[RAW][-1]
            results[run] = (times, released, offset)
    except (OSError, ValueError) as problem:
        print(f"settle: {problem}", file=sys.stderr)
        return 1
    worst = []
    for run, (times, (moment, supply), offset) in results.items():
        label = Path(run).stem.removeprefix("startup_")
        slowest = max(times, key=times.get)
        worst.append(times[slowest])
        print(f"settle_{label}_us = {times[slowest] * 1e6:.3f}")
        print(f"slowest after the {label} ramp is {slowest}")
        print(f"release_{label}_us = {moment * 1e6:.3f}")
        print(f"vdd_release_{label}_v = {supply:.4f}")
        print(f"vref_less_raw_{label}_mv = {offset * 1e3:.3f}")
    print(f"settle_us = {max(worst) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
