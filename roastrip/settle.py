# ============================================================================
# settle.py   reference settling after a supply ramp
# ============================================================================

import os
import sys
from pathlib import Path

import numpy

from . import rawfile

TOLERANCE = 0.01
SUPPLY = "v(vdd)"
RUNS = ("startup_fast.raw", "startup_slow.raw")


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


def settle_all(plot):
    """{vector: settling time in s} for every saved vector but time and the supply."""
    time = plot["time"]
    start = ramp_end(time, plot[SUPPLY])
    names = [name for name in plot.vectors if name not in ("time", SUPPLY)]
    if not names:
        raise SettleError("the run saved no reference to judge")
    times = {}
    for name in names:
        try:
            times[name] = settle_time(time, plot[name], start)
        except SettleError as problem:
            raise SettleError(f"{name}: {problem}") from None
    return times


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = {}
    try:
        for run in RUNS:
            times = settle_all(rawfile.read(folder / run)[0])
            slowest = max(times, key=times.get)
            worst[run] = (times[slowest], slowest)
    except (OSError, ValueError) as problem:
        print(f"settle: {problem}", file=sys.stderr)
        return 1
    for run, (seconds, name) in worst.items():
        label = Path(run).stem.removeprefix("startup_")
        print(f"settle_{label}_us = {seconds * 1e6:.3f}")
        print(f"slowest after the {label} ramp is {name}")
    print(f"settle_us = {max(seconds for seconds, _ in worst.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
