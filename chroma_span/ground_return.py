"""Metal resistance of the ground returns, from Magic's resistance extraction of the drawn core."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import Figures, MeasurementError, parse_number, read_text, run, signoff_dir
from .options import Parser

GROUNDS = ("vss1", "vss2")
SOURCES = {"s1": "rs1", "s2": "rs2"}
MAGIC_TIMEOUT_S = 300


@dataclass(frozen=True)
class Kit:
    rcfile: str
    resistors: tuple
    nmos: str
    replica_length: float


# the replicas are the diode-connected nmos at the RF devices' length (um)
KITS = {
    "sky130": Kit("sky130A/libs.tech/magic/sky130A.magicrc", ("res_",), "nfet", 0.15),
    "ihp-sg13g2": Kit("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc", ("rppd", "rhigh", "rsil"), "sg13_lv_nmos", 0.13),
}

# extresist works on a flat copy, and ext2spice then names every piece of a net NET.tN or NET.nN,
# with the bare name left on the piece that carries the pin's label
EXTRACT_SCRIPT = """\
load core
flatten core_flat
load core_flat
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice cthresh 1000
ext2spice extresist on
ext2spice -o core_flat_rc.spice
quit -noprompt
"""


@dataclass
class Device:
    name: str
    terminals: list
    model: str
    params: dict


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"(.*?)(meg|[tgkmunpf])", re.IGNORECASE)


def spice_number(text, where):
    """A number as SPICE writes it, with an optional scale suffix (2u, 0.68p)."""
    scaled = SCALED.fullmatch(text)
    if scaled and scaled.group(1):
        return parse_number(scaled.group(1), where) * SCALES[scaled.group(2).lower()]
    return parse_number(text, where)


def net_of(node):
    return node.split(".")[0]


def read_netlist(path, resistors_needed=True):
    resistors = []
    devices = []
    lines = read_text(path).splitlines()

    # continuation lines join their parent
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for number, line in enumerate(joined, 1):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        where = f"{path} line {number}"
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise MeasurementError(f"{where}: resistor with {len(fields)} fields")
            value = parse_number(fields[3], where)
            if value <= 0:
                raise MeasurementError(f"{where}: resistor of {value:g} ohm")
            resistors.append((fields[1], fields[2], value))
        elif kind == "X":
            params = {}
            nodes = []
            for field in fields[1:]:
                if "=" in field:
                    key, _, text = field.partition("=")
                    params[key.lower()] = spice_number(text, where)
                else:
                    nodes.append(field)
            if len(nodes) < 2:
                raise MeasurementError(f"{where}: device with no model or terminals")
            devices.append(Device(fields[0], nodes[:-1], nodes[-1], params))
        elif kind == "C":
            continue
        else:
            raise MeasurementError(f"{where}: unexpected line '{line.strip()}'")
    if resistors_needed and not resistors:
        raise MeasurementError(f"{path}: no resistors, so no resistance extraction")
    return resistors, devices


def resistance(resistors, net, node, pin):
    """Resistance between two nodes of one net, from its resistor network alone."""
    nodes = sorted({end for resistor in resistors for end in resistor[:2] if net_of(end) == net})
    index = {name: position for position, name in enumerate(nodes)}
    for name in (node, pin):
        if name not in index:
            raise MeasurementError(f"node {name} is not in the resistor network of {net}")
    if node == pin:
        return 0.0

    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if net_of(first) != net or net_of(second) != net:
            continue
        i, j = index[first], index[second]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # A node cut off from the pin leaves the reduced matrix singular
    kept = [position for position in range(len(nodes)) if position != index[pin]]
    reduced = conductance[np.ix_(kept, kept)]
    current = np.zeros(len(kept))
    row = kept.index(index[node])
    current[row] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise MeasurementError(f"{node} has no resistive path to the {pin} pin") from None
    if not np.all(np.isfinite(voltage)) or voltage[row] <= 0:
        raise MeasurementError(f"{node} has no resistive path to the {pin} pin")
    return float(voltage[row])


def is_resistor(device, kit=KITS["sky130"]):
    return any(name in device.model for name in kit.resistors)


def head(resistors, terminal):
    """The node where the metal meets a resistor's head.

    extresist joins a device terminal to its net by one lumped resistor of the local interconnect
    over the head's contact array, about 15/w ohm for a head w um wide. The contacts cover the
    head, so the real path is the contacts' own, which the kit's resistor model counts in its
    head resistance. The figure therefore starts past that one resistor.
    """
    joined = [resistor for resistor in resistors if terminal in resistor[:2]]
    if len(joined) != 1:
        return terminal
    first, second, _ = joined[0]
    return second if first == terminal else first


def ground_end(device, far_net):
    """The ground-side terminal of a two-terminal resistor whose other end is on far_net."""
    ends = device.terminals[:2]
    nets = [net_of(end) for end in ends]
    if far_net not in nets:
        return None
    other = ends[1 - nets.index(far_net)]
    return other if net_of(other) in GROUNDS else None


def length_um(device):
    """Drawn length in um, whether the netlist writes it in um (sky130) or in metres with a suffix."""
    length = device.params.get("l", 0.0)
    return length * 1e6 if 0 < length < 1e-3 else length


def replica_sources(devices, kit=KITS["sky130"]):
    """Source nets of the diode-connected RF-length nmos, which are the two replicas."""
    sources = []
    for device in devices:
        if kit.nmos not in device.model or len(device.terminals) < 4:
            continue
        drain, gate, source = (net_of(node) for node in device.terminals[:3])
        # a dummy finger has its gate, drain and source on one net
        if drain == gate != source and abs(length_um(device) - kit.replica_length) < 1e-6:
            sources.append(source)
    return sorted(set(sources))


def returns(resistors, devices, from_head=True, kit=KITS["sky130"]):
    """Resistance from each degeneration resistor's ground end to its pin, by group."""
    groups = {}

    def to_pin(end):
        start = head(resistors, end) if from_head else end
        # A head joined straight to the pin node leaves no metal in the network to measure
        if from_head and start == net_of(end) != end:
            raise MeasurementError(
                f"{end} reaches the {net_of(end)} pin node through its head resistor alone, "
                f"so the extraction holds none of the metal between them"
            )
        return resistance(resistors, net_of(end), start, net_of(end))

    for source, label in SOURCES.items():
        for device in devices:
            if is_resistor(device, kit):
                end = ground_end(device, source)
                if end is not None:
                    groups.setdefault(label, []).append(to_pin(end))
        if label not in groups:
            raise MeasurementError(f"no resistor from {source} to vss1 or vss2: the {label} legs are missing")

    replicas = replica_sources(devices, kit)
    if len(replicas) != 2:
        raise MeasurementError(f"{len(replicas)} diode-connected replicas found, expected 2")
    for number, source in enumerate(replicas, 1):
        values = []
        for device in devices:
            if is_resistor(device, kit):
                end = ground_end(device, source)
                if end is not None:
                    values.append(to_pin(end))
        if not values:
            raise MeasurementError(f"replica source {source} has no resistor to vss1 or vss2")
        groups[f"replica{number}"] = values
    return groups


def extract(layout, work, rcfile):
    work.mkdir(parents=True, exist_ok=True)
    cells = sorted(Path(layout).glob("*.mag"))
    if not any(cell.name == "core.mag" for cell in cells):
        raise MeasurementError(f"{layout}/core.mag is missing: run make layout first")
    for cell in cells:
        shutil.copy(cell, work / cell.name)
    (work / "resistance.tcl").write_text(EXTRACT_SCRIPT)
    if shutil.which("magic") is None:
        raise MeasurementError("magic is not on the PATH")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "resistance.tcl"]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"magic did not finish in {MAGIC_TIMEOUT_S} s") from None
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"magic exited with {result.returncode}, see {work / 'magic.log'}")
    netlist = work / "core_flat_rc.spice"
    if not netlist.is_file():
        raise MeasurementError(f"magic wrote no {netlist.name}, see {work / 'magic.log'}")
    return netlist


def degeneration_legs(devices, kit=KITS["sky130"]):
    """Width and length (um) of every resistor from s1 or s2 to a ground, sorted."""
    legs = []
    for device in devices:
        if is_resistor(device, kit) and any(ground_end(device, source) for source in SOURCES):
            width = device.params.get("w", 0.0)
            legs.append((round(width * 1e6 if 0 < width < 1e-3 else width, 4), round(length_um(device), 4)))
    return sorted(legs)


def check_same_core(devices, judged, kit=KITS["sky130"]):
    """The resistance extraction must be of the core that the rows judge."""
    _, judged_devices = read_netlist(judged, resistors_needed=False)
    ours, theirs = degeneration_legs(devices, kit), degeneration_legs(judged_devices, kit)
    if ours != theirs:
        raise MeasurementError(
            f"{judged} has degeneration legs {theirs}, the resistance extraction {ours}: not the same core"
        )
    if len(replica_sources(judged_devices, kit)) != len(replica_sources(devices, kit)):
        raise MeasurementError(f"{judged} and the resistance extraction differ in their replicas")


def measure(netlist, judged=None, kit=KITS["sky130"]):
    resistors, devices = read_netlist(netlist)
    if judged is not None:
        check_same_core(devices, judged, kit)
    figures = Figures()
    worst = 0.0
    for label, values in sorted(returns(resistors, devices, kit=kit).items()):
        figures[f"{label}_return_ohm"] = max(values)
        worst = max(worst, max(values))
    figures["ground_return_ohm"] = worst
    terminal = returns(resistors, devices, from_head=False, kit=kit)
    figures["ground_return_terminal_ohm"] = max(max(values) for values in terminal.values())
    return figures


def main(argv=None):
    def measure_from_options():
        parser = Parser(prog="chroma_span.ground_return")
        parser.add_argument("--layout", default="build/layout", help="folder of core.mag and its cells")
        parser.add_argument("--netlist", type=Path, help="read this resistance netlist instead of extracting")
        parser.add_argument("--kit", choices=sorted(KITS), default="sky130")
        given = parser.parse_args(argv)
        kit = KITS[given.kit]
        if given.netlist is not None:
            return measure(given.netlist, kit=kit)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        rcfile = Path(pdk) / kit.rcfile
        if not rcfile.is_file():
            raise MeasurementError(f"{rcfile} is missing")
        judged = os.environ.get("SIGNOFF_NETLIST")
        if not judged:
            raise MeasurementError("SIGNOFF_NETLIST is not set")
        return measure(extract(given.layout, signoff_dir() / "resistance", rcfile), Path(judged), kit)

    return run("chroma_span.ground_return", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
