"""S-parameters of the extracted core with the junctions of an isolated p-well added."""

import re
from pathlib import Path

from . import Figures, MeasurementError, options, run, signoff_dir
from . import package, sparam
from .model_bench import environment, simulate

# Magic's capacitance extraction has no well junctions, so the kit's isolbox model (the p-well
# to nBuLay and nBuLay to substrate diodes) goes in by hand, sized from the drawn well, and the
# sparam or package deck is rerun on that netlist with its own measurement.
BENCHES = {"sparam": sparam.measure, "package": package.measure}
DECK_DIR = Path("benches")
DRIVER_LINE = ".include ../netlist/driver.spice"

SUBCKT = re.compile(r"\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"\.ends\b", re.IGNORECASE)


def well(text):
    """NODE,NWELL,SUBSTRATE,W,L with W and L in um."""
    fields = [field.strip() for field in text.split(",")]
    if len(fields) != 5 or not all(fields):
        raise MeasurementError(f"--well '{text}': expected NODE,NWELL,SUBSTRATE,W,L")
    try:
        width, length = float(fields[3]), float(fields[4])
    except ValueError:
        raise MeasurementError(f"--well '{text}': W and L must be numbers in um") from None
    if not (width > 2.1 and length > 2.1):
        raise MeasurementError(f"--well '{text}': the isolbox model needs W and L above 2.1 um")
    return (*fields[:3], width, length)


def add_well(text, cell, junction):
    """The netlist with the well's isolbox instance placed at the end of the cell's subcircuit."""
    node, nwell, substrate, width, length = junction
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if (found := SUBCKT.match(line.strip())) and found.group(1) == cell), None)
    if start is None:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if ENDS.match(lines[index].strip())), None)
    if end is None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")

    body = lines[start:end]
    for name in (node, nwell, substrate):
        if not any(name in line.split() for line in body):
            raise MeasurementError(f"net {name} is not in subcircuit {cell}")
    instance = f"xwell_junction {node} {nwell} {substrate} isolbox w={width:g}u l={length:g}u"
    return "\n".join(lines[:end] + [instance] + lines[end:]) + "\n"


def write_deck(bench, header, netlist):
    """The bench's own deck, reading the corner's header and the given netlist in place of its
    driver include."""
    source = DECK_DIR / f"{bench}.spice"
    lines = source.read_text().splitlines()
    if lines.count(DRIVER_LINE) != 1:
        raise MeasurementError(f"{source}: expected one line '{DRIVER_LINE}'")
    index = lines.index(DRIVER_LINE)
    lines[index:index + 1] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines) + "\n"


def measure(directory, cell, junction, band_hz, wide_hz, centres_hz, bench="sparam"):
    header, netlist, _ = environment()
    work = directory / "well"
    work.mkdir(exist_ok=True)
    with_well = work / "cells_with_well.spice"
    with_well.write_text(add_well(netlist.read_text(), cell, junction))
    (work / f"{bench}.spice").write_text(write_deck(bench, header, with_well.resolve()))
    simulate(work, bench)
    figures = BENCHES[bench](work, band_hz, wide_hz, centres_hz)
    return Figures((name, value) for name, value in figures.items() if not name.startswith("flatness"))


def main(argv=None):
    def measure_from_options():
        def add_well_options(parser):
            parser.add_argument("--cell", default="core")
            parser.add_argument("--well", type=well, required=True, metavar="NODE,NWELL,SUBSTRATE,W,L")
            parser.add_argument("--bench", choices=sorted(BENCHES), default="sparam")

        given = options.parse(
            "chroma_span.well_junction", argv, options.add_band, options.add_wide, options.add_centres, add_well_options
        )
        return measure(signoff_dir(), given.cell, given.well, given.band, given.wide, given.centres, given.bench)

    return run("chroma_span.well_junction", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
