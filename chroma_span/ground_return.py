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
RF_DEVICES = {"m1": "s1", "m2": "s2"}
MAGIC_TIMEOUT_S = 300
NGSPICE_TIMEOUT_S = 300
TEST_CURRENT_A = 1e-4


@dataclass(frozen=True)
class Kit:
    rcfile: str
    resistors: tuple
    nmos: str
    replica_length: float
    tech: str = ""
    models: tuple = ()


# the replicas are the diode-connected nmos at the RF devices' length (um)
KITS = {
    "sky130": Kit("sky130A/libs.tech/magic/sky130A.magicrc", ("res_",), "nfet", 0.15,
                  "sky130A/libs.tech/magic/sky130A.tech",
                  ("sky130A/libs.tech/ngspice/sky130.lib.spice", "tt")),
    "ihp-sg13g2": Kit("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc", ("rppd", "rhigh", "rsil"), "sg13_lv_nmos", 0.13),
}

# Magic's n-diffusion contact value, one line in each extraction style
DIFFUSION_CONTACT = re.compile(r"^(\s*contact\s+ndc\S*\s+)\d+", re.MULTILINE)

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
    return tied_resistance(resistors, net, [node], [pin], f"{node} has no resistive path to the {pin} pin")


def tied_resistance(resistors, net, starts, ends, cut_off):
    """Resistance of one net's resistor network between two groups of nodes, each group tied together."""
    nodes = sorted({end for resistor in resistors for end in resistor[:2] if net_of(end) == net})
    for name in (*starts, *ends):
        if name not in nodes:
            raise MeasurementError(f"node {name} is not in the resistor network of {net}")
    if set(starts) & set(ends):
        return 0.0

    # each group becomes one node
    index = {name: position for position, name in enumerate(nodes)}
    merged = {name: index[starts[0]] for name in starts}
    merged.update({name: index[ends[0]] for name in ends})
    place = [merged.get(name, index[name]) for name in nodes]

    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if net_of(first) != net or net_of(second) != net:
            continue
        i, j = place[index[first]], place[index[second]]
        if i == j:
            continue
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # Tied and cut-off nodes alike leave the reduced matrix singular, so the first are dropped
    # and the second fail the solve.
    kept = [position for position in sorted(set(place)) if position != place[index[ends[0]]]]
    reduced = conductance[np.ix_(kept, kept)]
    current = np.zeros(len(kept))
    row = kept.index(place[index[starts[0]]])
    current[row] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise MeasurementError(cut_off) from None
    if not np.all(np.isfinite(voltage)) or voltage[row] <= 0:
        raise MeasurementError(cut_off)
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
    """Source nets of the diode-connected RF-length nmos, which are the two replicas.

    The extraction cannot tell a drain from a source, so either side may carry the gate. An off
    dummy has its gate on its source side too, and is told apart by the degeneration resistor to
    a ground that only a replica's source has.
    """
    grounded = {net_of(end) for device in devices if is_resistor(device, kit)
                for end in device.terminals[:2] if ground_end(device, net_of(end)) is not None}
    sources = []
    for device in devices:
        if kit.nmos not in device.model or len(device.terminals) < 4:
            continue
        if abs(length_um(device) - kit.replica_length) > 1e-6:
            continue
        drain, gate, source = (net_of(node) for node in device.terminals[:3])
        # a shorted dummy has its gate, drain and source on one net
        if drain == source or gate not in (drain, source):
            continue
        other = source if gate == drain else drain
        if other in grounded:
            sources.append(other)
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


def source_terminals(devices, net, kit=KITS["sky130"]):
    """The terminals on net of the conducting RF-length nmos fingers whose source is net.

    A finger with its gate on net is a dummy and carries no current.
    """
    terminals = []
    for device in devices:
        if kit.nmos not in device.model or len(device.terminals) < 4:
            continue
        if abs(length_um(device) - kit.replica_length) > 1e-6:
            continue
        drain, gate, source = device.terminals[:3]
        if net_of(gate) == net:
            continue
        sides = [node for node in (drain, source) if net_of(node) == net]
        if len(sides) == 1:
            terminals.append(sides[0])
    return terminals


def degeneration_heads(devices, net, kit=KITS["sky130"]):
    """The resistors from net to a ground, each with its terminal on net."""
    legs = []
    for device in devices:
        if is_resistor(device, kit) and ground_end(device, net) is not None:
            ends = device.terminals[:2]
            legs.append((device, ends[0] if net_of(ends[0]) == net else ends[1]))
    return legs


def rf_sources(devices, kit=KITS["sky130"]):
    """Source net of M1, M2 and each replica, by the names that the figures use."""
    nets = dict(RF_DEVICES)
    replicas = replica_sources(devices, kit)
    if len(replicas) != 2:
        raise MeasurementError(f"{len(replicas)} diode-connected replicas found, expected 2")
    for number, source in enumerate(replicas, 1):
        nets[f"replica{number}"] = source
    return nets


def source_metal(resistors, devices, label, net, kit=KITS["sky130"]):
    """Metal from a device's source terminals, tied, to the source-side heads of its degeneration legs, tied.

    Both ends start past extresist's lumped terminal resistor, as head() does for the ground return.
    """
    terminals = source_terminals(devices, net, kit)
    if not terminals:
        raise MeasurementError(f"no conducting finger has its source on {net}: {label} is missing")
    legs = degeneration_heads(devices, net, kit)
    if not legs:
        raise MeasurementError(f"no resistor from {net} to vss1 or vss2: the degeneration of {label} is missing")
    joined = {end for resistor in resistors for end in resistor[:2]}
    for terminal in terminals + [end for _, end in legs]:
        if terminal not in joined:
            raise MeasurementError(f"{label}'s terminal {terminal} is not in the resistor network of {net}")

    starts = sorted({head(resistors, terminal) for terminal in terminals})
    ends = sorted({head(resistors, end) for _, end in legs})
    if set(starts) & set(ends):
        raise MeasurementError(
            f"{label}'s source terminals and its degeneration heads share a node, so no metal is left to measure"
        )
    return tied_resistance(resistors, net, starts, ends,
                           f"{label}'s source terminals have no resistive path to its degeneration resistor")


def kit_degeneration(legs, kit=KITS["sky130"], work=None):
    """Resistance of each device's degeneration legs in parallel, from an operating point with the kit's models.

    legs maps each label to its resistor devices. The legs are written as the extraction gives them,
    with their bodies on ground, and each group is fed a small test current.
    """
    if not kit.models:
        raise MeasurementError("no ngspice model library is known for this kit")
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on the PATH")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.models[0]
    if not library.is_file():
        raise MeasurementError(f"{library} is missing")

    lines = ["* degeneration legs at the typical corner", f".lib {library} {kit.models[1]}"]
    for label, devices in legs.items():
        for number, device in enumerate(devices):
            sizes = " ".join(f"{key}={value:.6g}" for key, value in device.params.items())
            lines.append(f"x{label}_{number} {label} 0 0 {device.model} {sizes}")
        lines.append(f"i{label} 0 {label} {TEST_CURRENT_A:g}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "{label} $&v({label})"' for label in legs]
    lines += [".endc", ".end"]

    work = Path(work) if work is not None else signoff_dir() / "degeneration"
    work.mkdir(parents=True, exist_ok=True)
    (work / "legs.spice").write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "legs.spice"], cwd=work, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice did not finish in {NGSPICE_TIMEOUT_S} s") from None
    (work / "legs.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {work / 'legs.log'}")

    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in legs:
            values[fields[0]] = parse_number(fields[1], f"{work / 'legs.log'}") / TEST_CURRENT_A
    for label in legs:
        if label not in values:
            raise MeasurementError(f"ngspice printed no voltage for {label}, see {work / 'legs.log'}")
        if values[label] <= 0:
            raise MeasurementError(f"{label}'s degeneration reads {values[label]:g} ohm")
    return values


def source_figures(kit_netlist, metal_netlist, kit=KITS["sky130"], degeneration=kit_degeneration):
    """Source metal of M1, M2 and both replicas, against each device's degeneration resistance.

    metal_netlist is the same layout extracted with the diffusion contacts at 0 ohm, since those
    contacts are the transistor's own. kit_netlist, extracted with the kit's values, gives the
    figures with the contacts counted.
    """
    resistors, devices = kit_netlist
    metal_resistors, metal_devices = metal_netlist
    nets = rf_sources(devices, kit)
    if rf_sources(metal_devices, kit) != nets:
        raise MeasurementError("the two resistance extractions name the replica sources differently")

    metal = {label: source_metal(metal_resistors, metal_devices, label, net, kit) for label, net in nets.items()}
    with_contacts = {label: source_metal(resistors, devices, label, net, kit) for label, net in nets.items()}
    ohms = degeneration({label: [device for device, _ in degeneration_heads(devices, net, kit)]
                         for label, net in nets.items()})

    figures = Figures()
    worst = 0.0
    worst_with_contacts = 0.0
    for label in nets:
        figures[f"{label}_degeneration_ohm"] = ohms[label]
        figures[f"{label}_source_metal_ohm"] = metal[label]
        figures[f"{label}_source_metal_percent"] = 100 * metal[label] / ohms[label]
        figures[f"{label}_source_with_contacts_ohm"] = with_contacts[label]
        worst = max(worst, 100 * metal[label] / ohms[label])
        worst_with_contacts = max(worst_with_contacts, 100 * with_contacts[label] / ohms[label])
    figures["source_metal_percent"] = worst
    figures["source_with_contacts_percent"] = worst_with_contacts
    return figures


def contact_free_tech(tech):
    """The kit's Magic tech file with every n-diffusion contact at 0 ohm.

    Magic counts 185 ohm for each such contact, 31 ohm on a 2 um source stripe, and extresist lumps
    it with the vias above into one resistor, so it cannot be left out afterwards. The contacts are
    the transistor's own, and the kit's nfet model carries its source and drain resistance.
    """
    text = read_text(tech)
    text, count = DIFFUSION_CONTACT.subn(lambda match: match.group(1) + "0", text)
    if count == 0:
        raise MeasurementError(f"{tech} has no 'contact ndc' line in its extraction styles")
    return text


def extract(layout, work, rcfile, tech=None):
    work.mkdir(parents=True, exist_ok=True)
    cells = sorted(Path(layout).glob("*.mag"))
    if not any(cell.name == "core.mag" for cell in cells):
        raise MeasurementError(f"{layout}/core.mag is missing: run make layout first")
    for cell in cells:
        shutil.copy(cell, work / cell.name)
    script = EXTRACT_SCRIPT
    if tech is not None:
        (work / "extraction.tech").write_text(tech)
        script = "tech load extraction.tech\n" + script
    (work / "resistance.tcl").write_text(script)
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


def measure(netlist, judged=None, kit=KITS["sky130"], sources=None, degeneration=kit_degeneration):
    """Ground-return figures, and with sources (the contact-free extraction) the source-metal figures."""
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

    if sources is not None:
        metal = read_netlist(sources)
        for name, value in source_figures((resistors, devices), metal, kit, degeneration).items():
            figures[name] = value
    return figures


def main(argv=None):
    def measure_from_options():
        parser = Parser(prog="chroma_span.ground_return")
        parser.add_argument("--layout", default="build/layout", help="folder of core.mag and its cells")
        parser.add_argument("--netlist", type=Path, help="read this resistance netlist instead of extracting")
        parser.add_argument("--kit", choices=sorted(KITS), default="sky130")
        parser.add_argument("--sources", action="store_true",
                            help="also the metal from each RF device's and replica's sources to its degeneration")
        parser.add_argument("--source-netlist", type=Path,
                            help="with --netlist, the same layout extracted with the diffusion contacts at 0 ohm")
        given = parser.parse_args(argv)
        kit = KITS[given.kit]
        if given.sources and not kit.tech:
            raise MeasurementError(f"--sources has no Magic tech file or models for {given.kit}")
        if given.netlist is not None:
            if given.sources and given.source_netlist is None:
                raise MeasurementError("--sources with --netlist needs --source-netlist")
            return measure(given.netlist, kit=kit, sources=given.source_netlist if given.sources else None)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        rcfile = Path(pdk) / kit.rcfile
        if not rcfile.is_file():
            raise MeasurementError(f"{rcfile} is missing")
        judged = os.environ.get("SIGNOFF_NETLIST")
        if not judged:
            raise MeasurementError("SIGNOFF_NETLIST is not set")
        netlist = extract(given.layout, signoff_dir() / "resistance", rcfile)
        sources = None
        if given.sources:
            tech = contact_free_tech(Path(pdk) / kit.tech)
            sources = extract(given.layout, signoff_dir() / "resistance_metal", rcfile, tech)
        return measure(netlist, Path(judged), kit, sources)

    return run("chroma_span.ground_return", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
