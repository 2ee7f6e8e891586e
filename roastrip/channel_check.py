# ============================================================================
# channel_check.py   event checks of the whole-channel run
# ============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import rawfile

STIMULUS = "i(@i.xdetector.isignal[current])"
TOUT, EOUT, OUT = "v(tout)", "v(eout)", "v(xchannel.out)"
TRIM_PINS = ("v(trim0)", "v(trim1)", "v(trim2)")

# event classes, by detector current
QUIET_BELOW_UA = 0.3
FIRE_ABOVE_UA = 2.0
QUIET_LOWEST_CODE = 3

# energy output of large events
SHAPED_FROM_FC = 500
PEAK_WINDOW_US = (0.7, 1.3)
RETURN_AFTER_US = 15
RETURN_LIMIT_PCT = 1.0
BASELINE_US = 0.5
EOUT_MV_PER_FC = 0.667
EOUT_BAND_PCT = 20


class ChannelCheckError(ValueError):
    pass


@dataclass
class Event:
    onset: float
    end: float
    charge: float
    current: float


def find_events(time, current, floor=1e-9):
    """Detector pulses as contiguous stretches above floor, with their charge and flat-top current."""
    time, current = numpy.asarray(time), numpy.abs(numpy.asarray(current))
    above = current > floor
    edges = numpy.flatnonzero(numpy.diff(above.astype(int)))
    starts = [index + 1 for index in edges if not above[index]]
    stops = [index + 1 for index in edges if above[index]]
    if above[0]:
        raise ChannelCheckError("the detector current is on at the start of the run")
    if len(stops) < len(starts):
        raise ChannelCheckError("the run ends inside a detector pulse")
    found = []
    for start, stop in zip(starts, stops):
        span = slice(max(start - 1, 0), stop + 1)
        charge = float(numpy.trapezoid(current[span], time[span]))
        found.append(Event(float(time[start - 1]), float(time[stop]), charge, float(current[span].max())))
    if not found:
        raise ChannelCheckError("the run holds no detector pulse")
    return found


def rising_edges(time, signal, level, start, stop):
    """Times at which signal rises through level within [start, stop)."""
    time, signal = numpy.asarray(time), numpy.asarray(signal)
    high = signal > level
    crossings = numpy.flatnonzero(~high[:-1] & high[1:]) + 1
    moments = [float(numpy.interp(level, signal[index - 1:index + 1], time[index - 1:index + 1])) for index in crossings]
    return [moment for moment in moments if start <= moment < stop]


def code_at(plot, moment, supply):
    bits = [float(numpy.interp(moment, plot["time"], plot[pin])) > 0.5 * supply for pin in TRIM_PINS]
    return sum(bit << index for index, bit in enumerate(bits))


def value_at(plot, name, moment):
    if moment > plot["time"][-1]:
        raise ChannelCheckError(f"the run ends at {plot['time'][-1] * 1e6:.1f} us, before {moment * 1e6:.1f} us")
    return float(numpy.interp(moment, plot["time"], plot[name]))


def check(plot):
    """Figures of the run, with errors counting every event that went wrong."""
    time = plot["time"]
    supply = float(numpy.median(plot["v(vdd)"]))
    events = find_events(time, plot[STIMULUS])
    figures, errors = {}, 0
    windows = [event.onset for event in events] + [float(time[-1]) + 1]

    spurious = rising_edges(time, plot[TOUT], 0.5 * supply, float(time[0]), events[0].onset)
    errors += len(spurious)
    figures["spurious_pulses"] = len(spurious)

    for number, (event, next_onset) in enumerate(zip(events, windows[1:]), 1):
        name = f"event{number}"
        code = code_at(plot, event.onset, supply)
        edges = rising_edges(time, plot[TOUT], 0.5 * supply, event.onset, next_onset)
        figures[f"{name}_charge_fc"] = event.charge * 1e15
        figures[f"{name}_code"] = code
        figures[f"{name}_pulses"] = len(edges)

        current_ua = event.current * 1e6
        if current_ua < QUIET_BELOW_UA:
            if code < QUIET_LOWEST_CODE:
                raise ChannelCheckError(f"{name} is below threshold only at codes from {QUIET_LOWEST_CODE}, and runs at {code}")
            errors += len(edges) > 0
        elif current_ua > FIRE_ABOVE_UA:
            errors += len(edges) != 1
            if edges:
                figures[f"{name}_fire_ns"] = (edges[0] - event.onset) * 1e9
        else:
            raise ChannelCheckError(f"{name} carries {current_ua:.2f} uA, too near the threshold to judge")

        if event.charge * 1e15 >= SHAPED_FROM_FC:
            errors += judge_shape(plot, event, name, figures)
    figures["errors"] = errors
    return figures


def judge_shape(plot, event, name, figures):
    """EOUT peak time, amplitude and return to baseline of one large event; the number of faults."""
    time, eout = plot["time"], plot[EOUT]
    before = (time >= event.onset - BASELINE_US * 1e-6) & (time <= event.onset)
    if not before.any():
        raise ChannelCheckError(f"{name} has no baseline before it")
    baseline = float(eout[before].mean())
    late = event.onset + RETURN_AFTER_US * 1e-6
    residual = value_at(plot, EOUT, late) - baseline
    during = (time >= event.onset) & (time <= late)
    peak_index = numpy.flatnonzero(during)[numpy.argmax(numpy.abs(eout[during] - baseline))]
    amplitude = float(eout[peak_index]) - baseline
    peak_us = (float(time[peak_index]) - event.onset) * 1e6
    residual_pct = 100 * residual / amplitude

    out_before = float(plot[OUT][before].mean())
    out_step = float(plot[OUT][during].max()) - out_before
    figures[f"{name}_eout_v"] = amplitude
    figures[f"{name}_peak_us"] = peak_us
    figures[f"{name}_residual_pct"] = residual_pct
    figures[f"{name}_gain_mv_per_fc"] = 1000 * out_step / (event.charge * 1e15)
    energy_gain = 1000 * amplitude / (event.charge * 1e15)
    figures[f"{name}_eout_mv_per_fc"] = energy_gain
    low, high = PEAK_WINDOW_US
    wrong_gain = abs(energy_gain / EOUT_MV_PER_FC - 1) > EOUT_BAND_PCT / 100
    return int(not low <= peak_us <= high) + int(abs(residual_pct) > RETURN_LIMIT_PCT) + int(wrong_gain)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = check(rawfile.read(folder / "channel.raw")[0])
    except (OSError, ValueError) as problem:
        print(f"channel_check: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
