# ============================================================================
# plot.py   waveform plot of the whole-channel run
# ============================================================================

import sys
from pathlib import Path

from . import rawfile
from .channel_check import EOUT, OUT, TOUT


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m roastrip.plot RUN.raw PICTURE.png", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        plot = rawfile.read(source)[0]
        traces = [(OUT, "OUT (V)"), (EOUT, "EOUT (V)"), (TOUT, "TOUT (V)")]
        values = [(plot[name], label) for name, label in traces]
        time_us = plot["time"] * 1e6
    except (OSError, ValueError) as problem:
        print(f"plot: {problem}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(values), 1, sharex=True, figsize=(7, 5), dpi=90)
    for axis, (trace, label) in zip(axes, values):
        axis.plot(time_us, trace, linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
