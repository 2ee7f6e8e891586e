# ============================================================================
# model.py   Verilog-A model parameters and agreement at one corner
# ============================================================================

# The model takes every parameter from block runs at the corner. The
# channel's own EOUT at the reference charge is read only for the comparison,
# so the shaper is driven from a source of its own and never from that run.

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import rawfile

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

REFERENCE_CHARGE  = 500e-15
PULSE_WIDTH       = 100e-9
PULSE_EDGE        = 1e-9
ONSET             = 1e-6
QUIET             = (0.5e-6, 0.95e-6)
PEAK_WINDOW       = (1e-6, 5e-6)

# charge amplifier, a small fast charge
CSA_CHARGE        = 100e-15
FAST_WIDTH        = 1e-9
FAST_EDGE         = 0.2e-9
DECAY_WINDOW      = (2.5e-6, 9.5e-6)
LOOP_WINDOW       = (0.95e-6, 1.5e-6)
GAIN_AGREEMENT    = 0.03

# shaper, a step at its input as large as OUT's for the reference charge
SHAPER_STEP       = 0.25
SHAPER_RAMP       = 100e-9
OUT_LIFT          = 0.1
SHAPER_WINDOW     = (0.9e-6, 11e-6)

# Ten F2 units at 25 uA near weak inversion, 1.3 kT/q over 250 uA.
FOLLOWER_OHMS     = 130

# trim DAC codes, one a microsecond, then code 4 for the comparator
CODE_SLOT         = 1e-6
CODE_SETTLE       = 0.5e-6
RAMP_CODE         = 4
RAMP_START        = 10e-6
RAMP_TOP          = 1.2e-6
RAMP_LENGTH       = 12e-6
STEP_ONSET        = 36e-6
STEP_LENGTH       = 0.4e-6
STEP_CURRENT      = REFERENCE_CHARGE / PULSE_WIDTH

# A2's output swing, with the shaper input ramped past full scale until A1 stops
# at its bottom or A2 at its top, whichever comes first. Only the
# top is taken, because the detector's events drive EOUT upwards, and A1's
# output stops about 0.3 V above VREF long before A2 reaches its bottom.
SWING_UP          = 38e-6
SWING_RAMP        = 0.5e-6
SWING_STEP        = 1.3
SWING_SHORTFALL   = 0.05
BLOCKS_STOP       = 41e-6

PARALLEL_RUNS     = 2
FATAL = re.compile(r"^(Error|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error"
                   r"|Timestep too small|no such command|Unable to find definition|singular matrix", re.I | re.M)

CHANNEL_FILES = ("benches/detector.spice", "benches/loads.spice", "circuits/frontend.spice",
                 "circuits/shaper.spice", "circuits/channel.spice")
MODEL_SOURCE  = "models/roastrip.va"


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def _arrays(time, values):
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 3:
        raise ModelError("a waveform needs at least three points, as many as its time axis")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(time) <= 0):
        raise ModelError("a waveform holds a value that is not a number or a time that does not rise")
    return time, values


def window(time, start, stop):
    selected = (time >= start) & (time <= stop)
    if numpy.count_nonzero(selected) < 3:
        raise ModelError(f"the run holds fewer than three points from {start:g} to {stop:g} s")
    return selected


def baseline(time, values, quiet=QUIET):
    """Mean level over the quiet window before an event."""
    time, values = _arrays(time, values)
    return float(numpy.mean(values[window(time, *quiet)]))


def peak(time, values, span=PEAK_WINDOW, quiet=QUIET):
    """Largest excursion above the baseline within span."""
    time, values = _arrays(time, values)
    return float(numpy.max(values[window(time, *span)]) - baseline(time, values, quiet))


def crossing(time, values, level, rising, start, stop=math.inf):
    """First time after start that values pass level in the given direction."""
    time, values = _arrays(time, values)
    above = values >= level if rising else values <= level
    candidates = numpy.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > start) & (time[1:] <= stop)) + 1
    if not candidates.size:
        raise ModelError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g} from {start:g} to {min(stop, time[-1]):g} s")
    index = candidates[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def decay(time, values, base, start, stop, reference):
    """Amplitude at the reference time and time constant of a single exponential decay."""
    time, values = _arrays(time, values)
    selected = window(time, start, stop)
    excess = values[selected] - base
    if numpy.any(excess <= 0):
        raise ModelError("the decay crosses its baseline")
    slope, intercept = numpy.polyfit(time[selected] - reference, numpy.log(excess), 1)
    if slope >= 0:
        raise ModelError("the signal does not decay")
    residual = numpy.log(excess) - (intercept + slope * (time[selected] - reference))
    if numpy.max(numpy.abs(residual)) > 0.02:
        raise ModelError(f"the decay is not a single exponential (log residual {numpy.max(numpy.abs(residual)):.3f})")
    return float(math.exp(intercept)), float(-1 / slope)


def lowpass(time, values, tau):
    """Output of tau dy/dt + y = values from rest, exact for values linear between points."""
    time, values = _arrays(time, values)
    if tau <= 0:
        raise ModelError("a time constant must be positive")
    result = numpy.zeros_like(values)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        fade = math.exp(-step / tau)
        start, end = values[index - 1], values[index]
        result[index] = (result[index - 1] * fade + start * (1 - fade)
                         + (end - start) * (1 - tau * (1 - fade) / step))
    return result


def pulse_points(charge, onset, width, edge):
    """The detector fixture's trapezoid, as (time, current) pairs."""
    height = charge / width
    return [(0.0, 0.0), (onset, 0.0), (onset + edge, height), (onset + width, height), (onset + width + edge, 0.0)]


def decayed_charge(time, points, tau_f):
    """Charge that a pulse leaves on C_f while R_f drains it, at each time."""
    time = numpy.asarray(time, dtype=float)
    moments = numpy.union1d(time, [moment for moment, _ in points if time[0] < moment < time[-1]])
    current = numpy.interp(moments, *zip(*points))
    return numpy.interp(time, moments, lowpass(moments, tau_f * current, tau_f))


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

@dataclass
class Section:
    """y/x = gain / (1 + s tau)(1 + s tau_fast), times tau (s + 1/tau_pz) where tau_pz is finite."""
    gain: float
    tau: float
    tau_fast: float = 0.0
    tau_pz: float = math.inf


def section_response(time, x, section):
    """Output change of a section for an input change x, both against time."""
    y = lowpass(time, x, section.tau)
    if math.isfinite(section.tau_pz):
        y = x - y + section.tau / section.tau_pz * y
    if section.tau_fast > 0:
        y = lowpass(time, y, section.tau_fast)
    return section.gain * y


def integral(time, values):
    """Running trapezoidal integral from the first point."""
    result = numpy.zeros_like(values)
    result[1:] = numpy.cumsum(0.5 * (values[1:] + values[:-1]) * numpy.diff(time))
    return result


def least_squares(columns, target):
    """Coefficients of target on columns, and the rms residual relative to the target's rms."""
    matrix = numpy.column_stack(columns)
    scale = numpy.linalg.norm(matrix, axis=0)
    if numpy.any(scale == 0) or not numpy.any(target):
        raise ModelError("a fit has a signal that never moves")
    solution, *_ = numpy.linalg.lstsq(matrix / scale, target, rcond=None)
    coefficients = solution / scale
    residual = numpy.sqrt(numpy.mean((matrix @ coefficients - target) ** 2) / numpy.mean(target ** 2))
    return coefficients, float(residual)


def fit_section(time, x, y, poles, pole_zero=False, tolerance=0.01):
    """Section from input x to output y, both taken from their values at the first point.

    The section's differential equation is integrated once per pole, so the
    fit is linear and needs no derivative of the waveforms. For two poles,
    p y'' + s y' + y = a x' + b x with p = tau tau_fast and s = tau + tau_fast.
    """
    time, x = _arrays(time, x)
    _, y = _arrays(time, y)
    time = (time - time[0]) * 1e6
    x, y = x - x[0], y - y[0]
    once_x, once_y = integral(time, x), integral(time, y)
    if poles == 1:
        columns, target = [-y], once_y
        inputs = [x, once_x] if pole_zero else [once_x]
    elif poles == 2:
        columns, target = [-y, -once_y], integral(time, once_y)
        inputs = [once_x, integral(time, once_x)] if pole_zero else [integral(time, once_x)]
    else:
        raise ModelError(f"a section has one or two poles, not {poles}")
    coefficients, residual = least_squares(columns + inputs, target)
    if residual > tolerance:
        raise ModelError(f"the section does not fit its {poles}-pole form (residual {100 * residual:.2f}%)")

    if poles == 1:
        tau, tau_fast = coefficients[0], 0.0
    else:
        product, total = coefficients[0], coefficients[1]
        discriminant = total ** 2 - 4 * product
        if discriminant < 0:
            raise ModelError("the section rings, its two poles are not real")
        tau, tau_fast = 0.5 * (total + math.sqrt(discriminant)), 0.5 * (total - math.sqrt(discriminant))
    if tau_fast < 0 or tau <= 0:
        raise ModelError(f"a time constant of the section is not positive ({tau:.4g}, {tau_fast:.4g} us)")

    if pole_zero:
        derivative, direct = coefficients[-2], coefficients[-1]
        if derivative == 0 or direct == 0 or direct / derivative <= 0:
            raise ModelError("the section's pole-zero time constant is not positive")
        return Section(derivative / tau, tau * 1e-6, tau_fast * 1e-6, derivative / direct * 1e-6)
    return Section(coefficients[-1], tau * 1e-6, tau_fast * 1e-6)


def charge_gain(amplitude, charge, tau_f, tau_loop):
    """V/C at OUT, from the decay's amplitude at the pulse's centre.

    A loop pole in series with the decay raises its extrapolated amplitude
    by tau_f / (tau_f - tau_loop).
    """
    if charge <= 0 or amplitude <= 0 or not 0 < tau_loop < tau_f:
        raise ModelError("the charge amplifier's step, charge and time constants must be positive, with the loop pole the faster")
    return amplitude / charge * (tau_f - tau_loop) / tau_f


def dac_line(currents):
    """Offset and step of the trim DAC from its current at each code, in order from code 0."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.size < 2 or not numpy.all(numpy.isfinite(currents)):
        raise ModelError("the DAC needs a finite current at two codes or more")
    codes = numpy.arange(currents.size)
    step, offset = numpy.polyfit(codes, currents, 1)
    if step <= 0 or numpy.any(numpy.diff(currents) <= 0):
        raise ModelError("the DAC current does not rise with every code")
    worst = numpy.max(numpy.abs(currents - (offset + step * codes)))
    if worst > 0.25 * step:
        raise ModelError(f"the DAC is {worst / step:.2f} of a step off its line")
    return float(offset), float(step)


def ramp_current(points, moment):
    """Value of a PWL source, given as (time, value) pairs, at a moment."""
    times, values = zip(*points)
    return float(numpy.interp(moment, times, values))


@dataclass
class Trip:
    current: float
    width: float


def trip(time, tout, supply, points, rising, start, stop):
    """Sense current at which TOUT passes half the supply on a ramp, and its tanh width.

    A tanh passes 10% to 90% of its swing over 2 atanh(0.8) of its width.
    """
    low, middle, high = (ramp_current(points, crossing(time, tout, share * supply, rising, start, stop)) for share in (0.1, 0.5, 0.9))
    if high <= low:
        raise ModelError("TOUT switches against the direction of the current ramp")
    return Trip(middle, (high - low) / (2 * math.atanh(0.8)))


def peak_error_pct(model_peak, transistor_peak):
    if transistor_peak <= 0 or model_peak <= 0:
        raise ModelError("an EOUT peak is not positive")
    return 100 * (model_peak - transistor_peak) / transistor_peak


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _includes(paths):
    return [f'.include "{path}"' for path in paths]


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points) + ")"


def channel_deck(header, netlist, root, charge, width, edge, stop, raw):
    """The whole channel on the detector fixture with one charge."""
    lines = ["* roastrip channel for the model bench", *_includes([header, netlist, *(Path(root, name) for name in CHANNEL_FILES)]),
             "Vdd       vdd 0   {vdd}",
             f"Xdetector in      detector charge1={charge:.9g} onset1={ONSET:.9g} width={width:.9g} edge={edge:.9g}",
             "Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel",
             f"Xloads    eout tout trim0 trim1 trim2 channel_loads code={RAMP_CODE}",
             ".control", "set num_threads=1",
             "save v(xchannel.out) v(xchannel.vref) v(eout) v(tout)",
             f"tran 1n {stop:.9g} 0 5n", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_points(bit):
    """Trim pin level against time: codes 0 to 7, a slot each, then RAMP_CODE."""
    points = []
    for code in range(8):
        level = f"{{vdd*{(code >> bit) & 1}}}"
        points += [(code * CODE_SLOT + (1e-9 if code else 0), level), ((code + 1) * CODE_SLOT, level)]
    level = f"{{vdd*{(RAMP_CODE >> bit) & 1}}}"
    points.append((8 * CODE_SLOT + 1e-9, level))
    return "PWL(" + " ".join(f"{moment:.9g} {value}" for moment, value in points) + ")"


def sense_points():
    """Current drawn from FB: a slow ramp up and down, then a step as large as the reference pulse."""
    return [(0, 0), (RAMP_START, 0), (RAMP_START + RAMP_LENGTH, RAMP_TOP), (RAMP_START + 2 * RAMP_LENGTH, 0),
            (STEP_ONSET, 0), (STEP_ONSET + PULSE_EDGE, STEP_CURRENT), (STEP_ONSET + STEP_LENGTH, STEP_CURRENT),
            (STEP_ONSET + STEP_LENGTH + PULSE_EDGE, 0)]


def blocks_deck(header, netlist, root, raw):
    """Shaper, follower bank, trim DAC and comparator on one bias generator, as in the channel."""
    held = OUT_LIFT + SHAPER_STEP
    step = [(0, OUT_LIFT), (ONSET, OUT_LIFT), (ONSET + SHAPER_RAMP, held),
            (SWING_UP, held), (SWING_UP + SWING_RAMP, held + SWING_STEP)]
    lines = ["* roastrip blocks for the model bench", *_includes([header, netlist, Path(root, "circuits/shaper.spice")]),
             "Vdd      vdd 0 {vdd}",
             "Xbias    vdd 0 vdd ibf ibsh ibcmp ibdac vref vrefs vrefb vrf vtri start_n bias",
             "",
             "* shaper from a follower-like source on VREFS",
             "Efollow  follow 0 vrefs 0 1",
             f"Vstep    drive follow {pwl(step)}",
             f"Rfollow  drive shin {FOLLOWER_OHMS}",
             "Xshaper  shin eout vrefs vrefb vrf ibsh vdd 0 shaper",
             "Ceout    eout 0 5p",
             "",
             "* follower bank, its OUT held at VREF plus the lift",
             f"Vlift    target vref dc {OUT_LIFT}",
             "Eservo   x 0 target out 1000",
             "Xbank    x fb out sense thr fbr ibf vtri vdd 0 follower_bank",
             f"Isense   fb 0 {pwl(sense_points())}",
             "XCW1     sense 0 cparasitic c=15f",
             "XCW2     thr   0 cparasitic c=15f",
             "XCW3     fbr   0 cparasitic c=10f",
             "",
             "* trim DAC behind an ammeter, pins through 1 kOhm",
             "Vdac     fbr dacout dc 0",
             "Xdac     trim0 trim1 trim2 dacout ibdac vdd 0 trim_dac",
             *(f"Vpin{bit}    pin{bit} 0 {code_points(bit)}" for bit in range(3)),
             *(f"Rpin{bit}    pin{bit} trim{bit} 1k" for bit in range(3)),
             "",
             "* comparator",
             "Xcmp     thr sense tout ibcmp vdd 0 comparator",
             "Ctout    tout 0 0.5p",
             ".control", "set num_threads=1",
             "save v(shin) v(xshaper.v1) v(xshaper.v2) v(eout) v(vrefs) v(tout) i(vdac)",
             f"tran 1n {BLOCKS_STOP:.9g} 0 5n", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_card(parameters):
    return ".model roastrip_model roastrip\n" + "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())


def model_deck(header, root, osdi, parameters, raw):
    """The model in place of the channel, on the same fixture and loads."""
    lines = ["* roastrip Verilog-A model", *_includes([header, Path(root, "benches/detector.spice"), Path(root, "benches/loads.spice")]),
             model_card(parameters),
             ".subckt channel IN EOUT TOUT TRIM0 TRIM1 TRIM2 VDD VSS",
             "Nmodel IN EOUT TOUT TRIM0 TRIM1 TRIM2 VDD VSS roastrip_model",
             ".ends channel",
             "Vdd       vdd 0   {vdd}",
             f"Xdetector in      detector charge1={REFERENCE_CHARGE:.9g} onset1={ONSET:.9g}",
             "Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel",
             f"Xloads    eout tout trim0 trim1 trim2 channel_loads code={RAMP_CODE}",
             ".control", f"pre_osdi {osdi}", "set num_threads=1",
             "save v(eout) v(tout)",
             f"tran 1n {PEAK_WINDOW[1]:.9g} 0 5n", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def check_log(text, name):
    """Raise on the first error line that ngspice wrote."""
    found = FATAL.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise ModelError(f"{name}: ngspice reports '{line.strip()}'")


def simulate(folder, name, text):
    """Run one deck in batch and return the last plot of its raw file."""
    deck, log, raw = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    check_log(log.read_text(errors="replace"), name)
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status}")
    if not raw.is_file():
        raise ModelError(f"{name}: ngspice wrote no {raw.name}")
    return rawfile.read(raw)[-1]


def compile_model(root, folder):
    target = folder / "roastrip.osdi"
    result = subprocess.run(["openvaf", str(Path(root, MODEL_SOURCE)), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {MODEL_SOURCE}: {(result.stderr or result.stdout).strip()[:400]}")
    return target


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def csa_parameters(plot):
    """Charge gain and R_f decay from OUT's tail, and the loop pole from its rise."""
    time, out = plot["time"], plot["v(xchannel.out)"]
    base = baseline(time, out)
    points = pulse_points(CSA_CHARGE, ONSET, FAST_WIDTH, FAST_EDGE)
    amplitude, tau_f = decay(time, out, base, *DECAY_WINDOW, ONSET + 0.5 * (FAST_WIDTH + FAST_EDGE))

    selected = window(time, *LOOP_WINDOW)
    loop = fit_section(time[selected], decayed_charge(time[selected], points, tau_f), out[selected], 1)
    gain = charge_gain(amplitude, CSA_CHARGE, tau_f, loop.tau)
    if abs(loop.gain / gain - 1) > GAIN_AGREEMENT:
        raise ModelError(f"the rise gives {loop.gain * 1e-12:.4f} mV/fC and the tail {gain * 1e-12:.4f} mV/fC")
    return {"charge_gain": gain, "tau_loop": loop.tau, "tau_f": tau_f,
            "vref": baseline(time, plot["v(xchannel.vref)"])}


def shaper_parameters(plot):
    time = plot["time"]
    selected = window(time, *SHAPER_WINDOW)
    levels = {name: baseline(time, plot[name]) for name in ("v(shin)", "v(xshaper.v1)", "v(xshaper.v2)", "v(eout)", "v(vrefs)")}
    trace = {name: plot[name][selected] for name in levels}
    moments = time[selected]
    stage1 = fit_section(moments, trace["v(shin)"], trace["v(xshaper.v1)"], 2, pole_zero=True)
    stage2 = fit_section(moments, trace["v(xshaper.v1)"], trace["v(xshaper.v2)"], 2)
    stage3 = fit_section(moments, trace["v(xshaper.v2)"], trace["v(eout)"], 1)
    for label, section, inverting in (("stage 1", stage1, True), ("stage 2", stage2, True), ("output pole", stage3, False)):
        if (section.gain < 0) != inverting:
            raise ModelError(f"the shaper's {label} has gain {section.gain:.3f}, of the wrong sign")

    # EOUT at rest with OUT at VREF, less the lift that R_pz carries to EOUT
    carried = stage1.gain * stage2.gain * stage3.gain * stage1.tau / stage1.tau_pz * (levels["v(shin)"] - levels["v(vrefs)"])
    return {"gain1": -stage1.gain, "tau1": stage1.tau, "tau_amplifier1": stage1.tau_fast, "tau_pz": stage1.tau_pz,
            "gain2": -stage2.gain, "tau2": stage2.tau, "tau_amplifier2": stage2.tau_fast,
            "gain3": stage3.gain, "tau3": stage3.tau,
            "eout_drop": levels["v(vrefs)"] - levels["v(eout)"] + carried}


def stage1_response(time, drive, shaper):
    """Stage 1's linear output change for a change of its input, from its fitted section."""
    section = Section(-shaper["gain1"], shaper["tau1"], shaper["tau_amplifier1"], shaper["tau_pz"])
    return section_response(time, drive, section)


def stage2_response(time, drive, shaper):
    """Stage 2's linear output change for a change of V1, from its fitted section."""
    return section_response(time, drive, Section(-shaper["gain2"], shaper["tau2"], shaper["tau_amplifier2"]))


def swing_parameters(plot, supply, shaper):
    """Headroom below VDD of the highest level that A2's output reaches with the shaper driven past full scale.

    Either A2's output stops short of stage 2's linear response, or A1's
    output stops short of stage 1's, so that A2 follows a V1 held at A1's
    bottom. A shaper in which neither amplifier saturates gives no value.
    """
    time = plot["time"]
    selected = window(time, SWING_UP - SWING_RAMP, BLOCKS_STOP)
    moments, first, output = time[selected], plot["v(xshaper.v1)"][selected], plot["v(xshaper.v2)"][selected]
    linear = output[0] + stage2_response(moments, first - first[0], shaper)
    highest = float(numpy.max(output))
    if not output[0] < highest <= supply:
        raise ModelError(f"A2's output tops out at {highest:.3f} V, outside its rest at {output[0]:.3f} V and the {supply:g} V supply")
    if numpy.max(linear) - highest < SWING_SHORTFALL:
        drive = plot["v(shin)"][selected]
        first_linear = first[0] + stage1_response(moments, drive - drive[0], shaper)
        if numpy.min(first) - numpy.min(first_linear) < SWING_SHORTFALL:
            raise ModelError(f"A2's output reaches {highest:.3f} V against its linear response {numpy.max(linear):.3f} V, "
                             f"and A1's output {numpy.min(first):.3f} V against {numpy.min(first_linear):.3f} V, "
                             "so the shaper does not saturate")
    return {"swing_headroom": supply - highest}


def timing_parameters(plot, supply):
    time, tout = plot["time"], plot["v(tout)"]

    # the ammeter's branch current flows from FBR into the DAC
    currents = []
    for code in range(8):
        selected = window(time, code * CODE_SLOT + CODE_SETTLE, (code + 1) * CODE_SLOT - 20e-9)
        currents.append(float(numpy.mean(plot["i(vdac)"][selected])))
    offset, step = dac_line(currents)

    # trips on the ramp up and down, and the delay of the step
    points = sense_points()
    top = RAMP_START + RAMP_LENGTH
    up = trip(time, tout, supply, points, True, RAMP_START, top)
    down = trip(time, tout, supply, points, False, top, top + RAMP_LENGTH)
    if numpy.interp(STEP_ONSET, time, tout) > 0.5 * supply:
        raise ModelError("TOUT is high before the current step")
    delay = crossing(time, tout, 0.5 * supply, True, STEP_ONSET, STEP_ONSET + STEP_LENGTH) - (STEP_ONSET + 0.5 * PULSE_EDGE)
    threshold = 0.5 * (up.current + down.current)

    # The tanh swings from -1 to +1 at once for so large a step, so the pole
    # alone sets the delay to the half-supply point.
    tau = delay / math.log(2)
    return {"dac_offset": offset, "dac_step": step,
            "comparator_offset": threshold - (offset + step * RAMP_CODE),
            "comparator_width": 0.5 * (up.width + down.width),
            "tau_comparator": tau}, up.current - down.current


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def environment_value(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise ModelError(f"{name} is not set; the model bench runs as a signoff command bench")
    return value


UNITS = {"charge_gain": ("charge_gain_mv_per_fc", 1e-12), "tau_loop": ("tau_loop_ns", 1e9), "tau_f": ("tau_f_us", 1e6),
         "vref": ("vref_v", 1), "eout_drop": ("eout_drop_v", 1),
         "gain1": ("gain1", 1), "tau1": ("tau1_us", 1e6), "tau_amplifier1": ("tau_amplifier1_ns", 1e9), "tau_pz": ("tau_pz_us", 1e6),
         "gain2": ("gain2", 1), "tau2": ("tau2_us", 1e6), "tau_amplifier2": ("tau_amplifier2_ns", 1e9),
         "gain3": ("gain3", 1), "tau3": ("tau3_us", 1e6),
         "swing_headroom": ("swing_headroom_v", 1),
         "dac_offset": ("dac_offset_ua", 1e6), "dac_step": ("dac_step_ua", 1e6),
         "comparator_offset": ("comparator_offset_ua", 1e6), "comparator_width": ("comparator_width_na", 1e9),
         "tau_comparator": ("tau_comparator_ns", 1e9)}


def main():
    try:
        header = environment_value("SIGNOFF_HEADER")
        netlist = environment_value("SIGNOFF_NETLIST")
        folder = Path(environment_value("SIGNOFF_DIR"))
        supply = float(environment_value("SIGNOFF_VDD"))
        root = Path.cwd()

        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            csa_run = pool.submit(simulate, folder, "csa", channel_deck(header, netlist, root, CSA_CHARGE, FAST_WIDTH, FAST_EDGE, DECAY_WINDOW[1], "csa.raw"))
            blocks_run = pool.submit(simulate, folder, "blocks", blocks_deck(header, netlist, root, "blocks.raw"))
            reference_run = pool.submit(simulate, folder, "reference", channel_deck(header, netlist, root, REFERENCE_CHARGE, PULSE_WIDTH, PULSE_EDGE, PEAK_WINDOW[1], "reference.raw"))

            parameters = csa_parameters(csa_run.result())
            blocks = blocks_run.result()
            parameters.update(shaper_parameters(blocks))
            parameters.update(swing_parameters(blocks, supply, parameters))
            timing, hysteresis = timing_parameters(blocks, supply)
            parameters.update(timing)
            osdi = compile_model(root, folder)
            model_run = pool.submit(simulate, folder, "model", model_deck(header, root, osdi, parameters, "model.raw"))
            reference, model = reference_run.result(), model_run.result()

        transistor_peak = peak(reference["time"], reference["v(eout)"])
        model_peak = peak(model["time"], model["v(eout)"])
        error = peak_error_pct(model_peak, transistor_peak)
        fire = {name: crossing(plot["time"], plot["v(tout)"], 0.5 * supply, True, ONSET) - ONSET for name, plot in (("transistor", reference), ("model", model))}
    except (ModelError, rawfile.RawFileError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"peak_error_pct = {error:.4f}")
    print(f"transistor_peak_mv = {1e3 * transistor_peak:.4f}")
    print(f"model_peak_mv = {1e3 * model_peak:.4f}")
    print(f"transistor_fire_ns = {1e9 * fire['transistor']:.3f}")
    print(f"model_fire_ns = {1e9 * fire['model']:.3f}")
    for name, value in parameters.items():
        label, scale = UNITS[name]
        print(f"{label} = {value * scale:.6g}")
    print(f"comparator_hysteresis_ua = {1e6 * hysteresis:.5f}")
    if not math.isfinite(error):
        print("model: the peak error is not a number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
