# ============================================================================
# gatesource.py   largest gate-source voltage of each device class
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy

from . import rawfile

# Devices that see the full supply by design (the kit's 3.3 V class at +9%)
LOGIC_PATTERNS = (r"\.xcomparator\.xmi[12][np]\.", r"\.xbias\.xmg[12][np]\.", r"\.xbias\.xmtr\.",
                  r"\.xtrim\.xm(s|d|i)")

_DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class ListingError(ValueError):
    pass


def devices(listing_text):
    """(instance, kind, drain, gate, source) of each MOS in an expanded ngspice listing."""
    found = []
    for line in listing_text.splitlines():
        match = _DEVICE.match(line)
        if not match:
            continue
        instance, drain, gate, source, _, model = match.groups()
        kind = "pmos" if "_pmos" in model else "nmos" if "_nmos" in model else None
        if kind:
            found.append((instance, kind, drain, gate, source))
    if not found:
        raise ListingError("the listing names no MOS device")
    return found


def device_class(instance, patterns=LOGIC_PATTERNS):
    return "logic" if any(re.search(pattern, instance) for pattern in patterns) else "analog"


def largest(listing_text, plot, patterns=LOGIC_PATTERNS):
    """{class: (largest |Vgs| over the run, instance)}."""
    def voltage(node):
        if node in ("0", "gnd"):
            return numpy.zeros_like(plot["time"])
        return plot[f"v({node})"]

    worst = {}
    for instance, kind, drain, gate, source in devices(listing_text):
        value = float(numpy.max(numpy.abs(voltage(gate) - voltage(source))))
        name = device_class(instance, patterns)
        if name not in worst or value > worst[name][0]:
            worst[name] = (value, instance)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        listing = (folder / "listing.txt").read_text()
        plot = rawfile.read(folder / "channel.raw")[0]
        worst = largest(listing, plot)
    except (OSError, ValueError) as problem:
        print(f"gatesource: {problem}", file=sys.stderr)
        return 1
    for name in ("analog", "logic"):
        if name not in worst:
            print(f"gatesource: no {name} device was found", file=sys.stderr)
            return 1
        value, instance = worst[name]
        print(f"max_vgs_{name}_v = {value:.3f}")
        print(f"largest {name} gate-source voltage in {instance}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
