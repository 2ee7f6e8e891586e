# ============================================================================
# fingers.py   parallel MOS fingers of an extraction merged
# ============================================================================

# Magic writes one device for each gate finger. Fingers that share model,
# sizes, gate, bulk and their pair of source and drain nets become one
# instance with m copies, which the kit's model simulates exactly as that many
# fingers in parallel; ng in its place changes the model's noise. Each copy
# takes the mean junction areas and perimeters, net by net.
#
# A merged instance draws its mismatch once. The threshold and mobility terms
# scale with the total area, as for separate fingers, but the kit's 3 nm width
# and length terms then move every finger together.

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_[np]mos", re.I)
SIZES = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", re.I)


class FingersError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise FingersError(f"cannot read the number '{text}'")
    return float(match[1]) * UNITS[match[2].lower()]


def logical_lines(text):
    """The lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Device:
    """One merged MOS: its first finger's name and orientation, and the sums over its fingers."""

    def __init__(self, name, drain, gate, source, bulk, model, sizes, others):
        self.name, self.drain, self.gate, self.source, self.bulk = name, drain, gate, source, bulk
        self.model, self.sizes, self.others = model, sizes, others
        self.copies = 0
        self.area = {drain: 0.0, source: 0.0}
        self.perimeter = {drain: 0.0, source: 0.0}

    def add(self, drain, source, sizes):
        copies = sizes["m"]
        self.copies += copies
        if drain == source:
            # a shorted dummy: both junctions sit on the one net
            self.area[drain] += copies * (sizes["ad"] + sizes["as"])
            self.perimeter[drain] += copies * (sizes["pd"] + sizes["ps"])
        else:
            self.area[drain] += copies * sizes["ad"]
            self.area[source] += copies * sizes["as"]
            self.perimeter[drain] += copies * sizes["pd"]
            self.perimeter[source] += copies * sizes["ps"]

    def text(self):
        share = 2 if self.drain == self.source else 1
        drain_area, source_area = (self.area[net] / share / self.copies for net in (self.drain, self.source))
        drain_perimeter, source_perimeter = (self.perimeter[net] / share / self.copies for net in (self.drain, self.source))
        sizes = (f"w={self.sizes['w']:.6g} l={self.sizes['l']:.6g} ng={self.sizes['ng']} "
                 f"ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")
        return " ".join([self.name, self.drain, self.gate, self.source, self.bulk, self.model, sizes, *self.others, f"m={self.copies}"])


def device_words(words):
    """(name, four nodes, model, {parameter: text}, other words) of a MOS line, or None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or not MOS.fullmatch(words[5]):
        return None
    parameters, others = {}, []
    for word in words[6:]:
        if "=" not in word:
            raise FingersError(f"{words[0]}: '{word}' is no parameter")
        key, value = word.split("=", 1)
        if key.lower() in SIZES:
            parameters[key.lower()] = value
        else:
            others.append(word)
    return words[0], words[1:5], words[5], parameters, others


def sizes_of(name, parameters):
    if "w" not in parameters or "l" not in parameters:
        raise FingersError(f"{name} has no w or no l")
    sizes = {key: number(parameters.get(key, "0")) for key in SIZES if key not in ("ng", "m")}
    for key in ("ng", "m"):
        count = number(parameters.get(key, "1"))
        if count < 1 or count != int(count):
            raise FingersError(f"{name} has {key}={parameters[key]}")
        sizes[key] = int(count)
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise FingersError(f"{name} has a width or length that is not positive")
    return sizes


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def merged(text):
    """(netlist text with parallel fingers merged, MOS lines read, devices written)."""
    lines, inside, devices, read = [], False, {}, 0
    subcircuits = 0
    for line in logical_lines(text):
        words = line.split("$")[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise FingersError("a .subckt opens inside another")
            inside, devices, subcircuits = True, {}, subcircuits + 1
            lines.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise FingersError(".ends with no .subckt")
            inside = False
            lines.append(line)
            continue
        found = device_words(words) if words else None
        if found is None:
            lines.append(line)
            continue
        if not inside:
            raise FingersError(f"{words[0]} lies outside every .subckt")
        name, (drain, gate, source, bulk), model, parameters, others = found
        sizes = sizes_of(name, parameters)
        read += 1
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(sizes["l"] * 1e9),
               round(sizes["w"] * 1e9), sizes["ng"], tuple(sorted(others)))
        if key not in devices:
            devices[key] = Device(name, drain, gate, source, bulk, model, sizes, others)
            lines.append(devices[key])
        devices[key].add(drain, source, sizes)
    if inside:
        raise FingersError("the last .subckt has no .ends")
    if not subcircuits:
        raise FingersError("the netlist holds no .subckt")
    written = sum(isinstance(line, Device) for line in lines)
    text = "\n".join(line.text() if isinstance(line, Device) else line for line in lines) + "\n"
    return text, read, written


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m roastrip.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text, read, written = merged(source.read_text())
    except (OSError, FingersError) as problem:
        print(f"fingers: {source}: {problem}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: {source} with its parallel fingers merged by roastrip.fingers\n" + text)
    print(f"{target}: {read} MOS fingers in {written} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
