# ============================================================================
# stability.py   loop gains of the CSA and shaper amplifiers
# ============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .session import Session, SimulationError


@dataclass(frozen=True)
class Site:
    name: str
    file: str
    subckt: str
    instance: str
    position: int
    path: str


# Each loop is opened at a pin that every path of that loop passes through:
# the output of each amplifier and of the VRF servo, and the input of the
# VTRI servo. The servos live in the bias cell of the sign-off netlist.
NETLIST = "netlist"
SITES = (
    Site("csa", "circuits/frontend.spice", "frontend", "XCSA", 2, "xchannel.xfrontend"),
    Site("a1", "circuits/shaper.spice", "shaper", "XA1", 2, "xchannel.xshaper"),
    Site("a2", "circuits/shaper.spice", "shaper", "XA2", 2, "xchannel.xshaper"),
    Site("vrf", NETLIST, "bias", "XRVO", 0, "xchannel.xbias"),
    Site("vtri", NETLIST, "bias", "XMVD", 1, "xchannel.xbias"),
)
SHAPER_SITES = ("a1", "a2")
SERVO_SITES = ("vrf", "vtri")
PLAIN_FILES = ("benches/detector.spice", "benches/loads.spice", "circuits/follower_bank.spice", "circuits/channel.spice")
SWEEP = "dec 40 10 1g"

# The sign-off's pseudo-transient operating point (200 ns steps for 100 us)
# can stop with a time step too small on one netlist and not on the next,
# while a plain transient of the same power-up runs through (design notes,
# section 1.4). Such a stop is tried once more on the circuit loaded afresh,
# with 250 ns steps for the same 100 us, and the figure op_retried says so.
RETRY_OPTRAN = "optran 0 0 0 250n 100u 0"


class StabilityError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Probe insertion
# ----------------------------------------------------------------------------

def insert_probe(text, subckt, instance, position, tag):
    """The text with a Tian probe between one pin of an instance and its net.

    The pin is moved to a new net NET_tag, joined to the old one by a 0 V
    source Vprobe_tag, and Iprobe_tag injects current into the new net.
    """
    lines = text.splitlines()
    inside, found = False, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance.lower():
            if found is not None:
                raise StabilityError(f"{instance} appears twice in {subckt}")
            found = index
    if found is None:
        raise StabilityError(f"there is no instance {instance} in subcircuit {subckt}")
    if found + 1 < len(lines) and lines[found + 1].lstrip().startswith("+"):
        raise StabilityError(f"{instance} continues on a second line, which the probe does not handle")
    words = lines[found].split("$")[0].split()
    named = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if position + 1 >= named - 1:
        raise StabilityError(f"{instance} has no pin {position}")
    net = words[position + 1]
    moved = f"{net}_{tag}"
    words[position + 1] = moved
    lines[found:found + 1] = [" ".join(words),
                              f"Vprobe_{tag} {moved} {net} dc 0 ac 0",
                              f"Iprobe_{tag} 0 {moved} dc 0 ac 0"]
    return "\n".join(lines) + "\n", moved


def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the voltage-injection run (V1, I1) and the current-injection run (V2, I2)."""
    v1, i1, v2, i2 = (numpy.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, loop):
    """(phase margin in degrees, crossover in Hz) at the first fall of |loop| through 1."""
    frequency, loop = numpy.asarray(frequency, dtype=float), numpy.asarray(loop, dtype=complex)
    magnitude = numpy.abs(loop)
    if magnitude[0] <= 1:
        raise StabilityError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1 from the start")
    below = numpy.flatnonzero(magnitude <= 1)
    if not below.size:
        raise StabilityError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = numpy.unwrap(numpy.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    turned = numpy.flatnonzero(numpy.abs(phase[:index]) >= math.pi)
    if turned.size:
        at = turned[0]
        raise StabilityError(f"the phase passes 180 degrees at {frequency[at]:.3g} Hz, where |T| is {magnitude[at]:.3g}, before the crossover")
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + math.degrees(angle), crossing


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def probed_files(root, folder, netlist):
    """Copies of the probed circuit files in folder, and the probe nets of each site."""
    sources = {NETLIST: Path(netlist)}
    texts, nets = {}, {}
    for site in SITES:
        text = texts.get(site.file) or sources.get(site.file, Path(root, site.file)).read_text()
        texts[site.file], nets[site.name] = insert_probe(text, site.subckt, site.instance, site.position, site.name)
    paths = {}
    for name, text in texts.items():
        paths[name] = Path(folder, "probed_netlist.spice" if name == NETLIST else Path(name).name)
        paths[name].write_text(text)
    return paths, nets


def deck_text(header, root, probed):
    plain = [Path(root, name) for name in PLAIN_FILES]
    order = [header, probed[NETLIST], plain[0], plain[1], plain[2], probed["circuits/frontend.spice"], probed["circuits/shaper.spice"], plain[3]]
    lines = ["* loop gains"] + [f'.include "{path}"' for path in order] + [
        "Vdd       vdd 0   {vdd}",
        "Xdetector in      detector",
        "Xchannel  in eout tout trim0 trim1 trim2 vdd 0 channel",
        "Xloads    eout tout trim0 trim1 trim2 channel_loads code=4",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_loop(path, frequency, loop):
    """The loop gain as frequency, magnitude and phase in degrees, for plots."""
    loop = numpy.asarray(loop, dtype=complex)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    with open(path, "w") as table:
        table.write("frequency_hz,magnitude,phase_deg\n")
        for row in zip(frequency, numpy.abs(loop), phase):
            table.write("%.6g,%.6g,%.4f\n" % row)


def measure(session, site, net, folder=None):
    voltage_source, current_source = f"v.{site.path}.vprobe_{site.name}", f"i.{site.path}.iprobe_{site.name}"
    node, branch = f"v({site.path}.{net})", f"{voltage_source}#branch"
    runs = []
    for source in (voltage_source, current_source):
        session.command(f"alter {voltage_source} acmag={int(source == voltage_source)}")
        session.command(f"alter {current_source} acmag={int(source == current_source)}")
        session.command(f"ac {SWEEP}")
        runs.append((session.vector("frequency"), session.vector(node), session.vector(branch)))
    session.command(f"alter {voltage_source} acmag=0")
    session.command(f"alter {current_source} acmag=0")
    (frequency, v1, i1), (_, v2, i2) = runs
    frequency = [value.real for value in frequency]
    loop = tian(v1, i1, v2, i2)
    if folder is not None:
        write_loop(Path(folder, f"loop_{site.name}.csv"), frequency, loop)
    return phase_margin(frequency, loop)


def operating_point(session, deck):
    """Takes the operating point; 1 if it took the retry, 0 if not."""
    try:
        session.command("op")
        return 0
    except SimulationError as problem:
        if "timestep too small" not in str(problem).lower():
            raise
        print(f"note: the pseudo-transient operating point stopped with a time step too small;"
              f" it is taken again with '{RETRY_OPTRAN}'", file=sys.stderr)
    session.command("remcirc")
    session.command(f"source {deck}")
    session.command(RETRY_OPTRAN)
    session.command("op")
    return 1


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"stability: {missing.args[0]} is not set; this runs as a signoff command bench", file=sys.stderr)
        return 1
    try:
        probed, nets = probed_files(Path.cwd(), folder, netlist)
        deck = folder / "stability.sp"
        deck.write_text(deck_text(header, Path.cwd(), probed))
        session = Session(folder / "ngspice.log")
        session.command(f"source {deck}")
        retried = operating_point(session, deck)
        results = {}
        for site in SITES:
            try:
                results[site.name] = measure(session, site, nets[site.name], folder)
            except StabilityError as problem:
                print(f"stability: {site.name}: {problem}; no margin is given for this loop", file=sys.stderr)
    except (StabilityError, SimulationError, OSError) as problem:
        print(f"stability: {problem}", file=sys.stderr)
        return 1
    print(f"op_retried = {retried}")
    for name, (margin, crossing) in results.items():
        print(f"{name}_pm_deg = {margin:.2f}")
        print(f"{name}_crossover_mhz = {crossing * 1e-6:.4g}")

    # a group's worst margin only where every loop of it was measured
    for group, names in (("shaper", SHAPER_SITES), ("servo", SERVO_SITES)):
        if all(name in results for name in names):
            print(f"{group}_pm_deg = {min(results[name][0] for name in names):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
