# ============================================================================
# enc.py   ENC shares of the noise sources
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

# Sources are grouped by instance path, first match wins.
GROUPS = (
    ("detector", r"\.xdetector\."),
    ("feedback_resistor", r"\.xcsa\.xrf\."),
    ("input_pair", r"\.xcsa\.xm[12]\."),
    ("csa_other", r"\.xcsa\."),
    ("followers", r"\.xfrontend\."),
    ("shaper_stage1", r"\.xshaper\.(xr1|xrpz\d+|xa1|xc1|xcd\d+)\."),
    ("shaper_later", r"\.xshaper\."),
    ("references", r"\.xbias\."),
    ("other", r""),
)

_LINE = re.compile(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$")


class NoiseTableError(ValueError):
    pass


def read_totals(text):
    """{source name: integrated output noise in V rms} from ngspice's integrated-noise plot."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise NoiseTableError(f"unreadable value in {line.strip()!r}") from None
    if not found:
        raise NoiseTableError("no onoise_total_ line")
    return found


def device_noise(totals):
    """{device: V rms} summed over its generators.

    A device's own total is not used, since for the kit's compiled models it
    repeats an input-referred figure; the generators are right and add up to
    ngspice's onoise_total.
    """
    names = set(totals)
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    result = {}
    for device in devices:
        parts = [name for name in names if name.startswith(device + "_") and name not in devices]
        result[device] = math.sqrt(sum(totals[part] ** 2 for part in parts))
    loose = [name for name in names if name not in devices and not any(name.startswith(device + "_") for device in devices)]
    for name in loose:
        result[name] = totals[name]
    return result


def grouped(devices):
    shares = {name: 0.0 for name, _ in GROUPS}
    for device, volts in devices.items():
        group = next(name for name, pattern in GROUPS if re.search(pattern, "." + device))
        shares[group] += volts ** 2
    return {name: math.sqrt(power) for name, power in shares.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        totals = read_totals((folder / "noise_totals.txt").read_text())
        scale = float((folder / "enc_scale.txt").read_text().split()[0])
        if not scale > 0:
            raise NoiseTableError(f"the EOUT peak per electron is {scale:g} V")
        shares = grouped(device_noise(totals))
    except (OSError, ValueError, IndexError) as problem:
        print(f"enc: {problem}", file=sys.stderr)
        return 1
    for name, volts in shares.items():
        print(f"enc_{name}_e = {volts / scale:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
