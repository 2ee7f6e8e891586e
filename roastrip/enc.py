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

# Parts printed on a line of their own beside the group that holds them, and
# not added to the total again. VREFB's filter sits on A2's non-inverting
# input, which carries it to EOUT with the noise gain of stage 2.
PARTS = (
    ("vrefb", "references", r"\.xbias\.(xmpr3|xmnr2|xmpr0b|xmby3|xcb[1-4])\."),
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


# ----------------------------------------------------------------------------
# Extracted CSA
# ----------------------------------------------------------------------------

# An extraction renumbers the devices of csa finger by finger, so the input
# pair and R_f are found by their nets: pMOS with IN or VREF on the gate and
# the source on tail, and the pMOS with VRF on the gate between OUT and IN.
ROLES = (
    ("feedback_resistor", lambda drain, gate, source: gate == "vrf" and {drain, source} == {"in", "out"}),
    ("input_pair", lambda drain, gate, source: gate in ("in", "vref") and "tail" in (drain, source) and drain != source),
)


def extracted_roles(cells_text, subckt="csa"):
    """{group: [device names]} of an extracted subcircuit, or None where it keeps its schematic names."""
    lines, inside = [], False
    for line in cells_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            lines.append(words)
    if not lines:
        raise NoiseTableError(f"the netlist holds no subcircuit {subckt}")
    names = {words[0].lower() for words in lines if words[0][0] in "xX"}
    if "xm1" in names or "xrf" in names:
        return None
    roles = {name: [] for name, _ in ROLES}
    for words in lines:
        if words[0][0] not in "xX" or len(words) < 6 or words[5].lower() != "sg13_hv_pmos":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        role = next((name for name, test in ROLES if test(drain, gate, source)), None)
        if role:
            roles[role].append(words[0].lower())
    missing = [name for name, devices in roles.items() if not devices]
    if missing:
        raise NoiseTableError(f"no device of {', '.join(missing)} is found in the extracted {subckt}")
    return roles


def groups_for(roles):
    """GROUPS with the extracted devices of each role placed ahead of the rest of the CSA."""
    if roles is None:
        return GROUPS
    named = tuple((name, r"\.xcsa\.(" + "|".join(re.escape(device) for device in devices) + r")\.")
                  for name, devices in roles.items())
    plain = tuple(group for group in GROUPS if group[0] not in roles)
    position = next(index for index, (name, _) in enumerate(plain) if name == "csa_other")
    return plain[:position] + named + plain[position:]


def grouped(devices, groups=GROUPS):
    shares = {name: 0.0 for name, _ in groups}
    for device, volts in devices.items():
        group = next(name for name, pattern in groups if re.search(pattern, "." + device))
        shares[group] += volts ** 2
    return {name: math.sqrt(shares[name]) for name, _ in GROUPS}


def part_shares(devices, groups=GROUPS, parts=PARTS):
    """{part: V rms} of the devices that match each part, all of which must fall in its group."""
    shares = {}
    for name, group, pattern in parts:
        members = {device: volts for device, volts in devices.items() if re.search(pattern, "." + device)}
        if not members:
            raise NoiseTableError(f"no device of the {name} share is in the noise table")
        for device in members:
            placed = next(label for label, rule in groups if re.search(rule, "." + device))
            if placed != group:
                raise NoiseTableError(f"{device} of the {name} share falls in {placed}, not in {group}")
        shares[name] = math.sqrt(sum(volts ** 2 for volts in members.values()))
    return shares


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        totals = read_totals((folder / "noise_totals.txt").read_text())
        scale = float((folder / "enc_scale.txt").read_text().split()[0])
        if not scale > 0:
            raise NoiseTableError(f"the EOUT peak per electron is {scale:g} V")
        roles = extracted_roles((folder / "cells.spice").read_text())
        groups = groups_for(roles)
        devices = device_noise(totals)
        shares = grouped(devices, groups)
        parts = part_shares(devices, groups)
    except (OSError, ValueError, IndexError) as problem:
        print(f"enc: {problem}", file=sys.stderr)
        return 1
    for name, volts in shares.items():
        print(f"enc_{name}_e = {volts / scale:.1f}")
    for name, volts in parts.items():
        print(f"enc_{name}_e = {volts / scale:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
