"""Writes doc/crossings.md from the sparam, compression and power runs at the crossings outside CI."""

import argparse
import sys

from . import MeasurementError
from .records import (
    corner_words, corners, markdown_table, netlist_kind, netlist_state, parse_corner_list, read_config, read_run,
    row, write_document,
)

BENCHES = ("sparam", "compression", "power")

# judged rows, in table order
JUDGED = (
    ("s21_min", "S21 min (dB)", "{:.2f}"),
    ("s11_max", "S11 max (dB)", "{:.2f}"),
    ("s22_max", "S22 max (dB)", "{:.2f}"),
    ("k_min", "K min", "{:.3f}"),
    ("delta_max", "abs(delta) max", "{:.3f}"),
    ("op1db", "OP1dB (dBm)", "{:.2f}"),
    ("device_voltage", "VDS, VGS, VDG, VSB max (V)", "{:.3f}"),
    ("device_voltage_body", "VDB, VGB max (V)", "{:.3f}"),
    ("body_forward_bias", "VBS max (V)", "{:.3f}"),
)
RECORDED = (
    ("compression.vdev_holds_pin_dbm", "Rating holds to (dBm)", "{:g}"),
    ("power.pdc_mw", "Pdc (mW)", "{:.1f}"),
    ("power.id1_ma", "Id1 (mA)", "{:.2f}"),
    ("power.id2_ma", "Id2 (mA)", "{:.2f}"),
)
SHORT_NAMES = {
    "s21_min": "S21", "s11_max": "S11", "s22_max": "S22", "k_min": "K", "delta_max": "abs(delta)",
    "op1db": "OP1dB", "device_voltage": "device voltage", "device_voltage_body": "body voltage",
    "body_forward_bias": "VBS",
}
UNITS = {"dB": " dB", "dBm": " dBm", "V": " V"}


def bound_words(spec):
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def meets(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def figure_key(spec):
    bench, name = spec["figure"].split(".", 1)
    return bench, name


def section(out, config_path, names):
    config = read_config(config_path)
    defined = corners(config)
    unknown = [name for name in names if name not in defined]
    if unknown:
        raise MeasurementError(f"{config_path}: no corner {', '.join(unknown)}")
    judged = [(row(config, name), label, form) for name, label, form in JUDGED]

    needed = {bench: [] for bench in BENCHES}
    for spec, _, _ in judged:
        bench, name = figure_key(spec)
        needed[bench].append(name)
    for figure, _, _ in RECORDED:
        bench, name = figure.split(".", 1)
        needed[bench].append(name)

    runs = {(bench, name): read_run(out, bench, name, needed[bench]) for name in names for bench in BENCHES}
    kind, netlist_cells = netlist_kind(out)

    header = ["Crossing", "Process, supply, temperature, passives"]
    header += [label for _, label, _ in judged] + [label for _, label, _ in RECORDED] + ["Status"]
    rows = []
    failures = []
    for name in names:
        cells = [name, corner_words(defined[name])]
        failed = [run for bench in BENCHES if (run := runs[bench, name]).failure]
        if failed:
            failures += failed
            rows.append(cells + ["no result"] * (len(judged) + len(RECORDED)) + ["run failed"])
            continue

        missed = []
        for spec, _, form in judged:
            bench, figure = figure_key(spec)
            value = runs[bench, name].figures[figure]
            cells.append(form.format(value))
            if not meets(spec, value):
                missed.append(SHORT_NAMES[spec["name"]])
        for figure, _, form in RECORDED:
            bench, figure_name = figure.split(".", 1)
            cells.append(form.format(runs[bench, name].figures[figure_name]))
        cells.append(f"missed ({', '.join(missed)})" if missed else "met")
        rows.append(cells)

    supplies = [corner["vdd"] for corner in defined.values()]
    temperatures = [corner["temp"] for corner in defined.values()]
    limits = ", ".join(f"{SHORT_NAMES[spec['name']]} {bound_words(spec)}{UNITS.get(spec.get('unit'), '')}" for spec, _, _ in judged)
    lines = [
        f"Each run is `signoff sim {config_path}` with no mismatch samples, on the {kind} netlist of "
        f"{netlist_cells}, with {netlist_state()}.",
        "",
        markdown_table(
            ["Bench", "Corner", "Netlist", "Run folder"],
            [[bench, name, kind, f"{out}/spec/{bench}/{name}"] for name in names for bench in BENCHES],
        ),
        "",
        "The five corners in CI pair each process corner with the passives and supply that make it worst. "
        f"These runs take the crossings that the pairing leaves out, within {min(supplies):g} to {max(supplies):g} V "
        f"and {min(temperatures):g} to {max(temperatures):g} C. "
        "Each process corner is run with the opposite passives, and slow and cold and fast and hot are run "
        f"at {max(supplies):g} V with both passive corners. The figures are judged against the configuration's "
        f"rows ({limits}), the device voltages over every input step up to the largest allowed input. "
        "The largest input at which the rating still holds, the DC power and the drain currents of M1 and M2 "
        "(read after the power-up ramp) are recorded only.",
        "",
        markdown_table(header, rows),
    ]
    return lines, failures


def write_groups(groups, document):
    """groups: (title, out, config, corner names) for each configuration, one section each."""
    lines = [
        "# Crossings outside CI",
        "",
        "Generated by chroma_span.crossings through `make crossings`. Edit the generator, not this file.",
    ]
    failures = []
    for title, out, config_path, names in groups:
        body, failed = section(out, config_path, names)
        lines += ["", f"## {title}", ""] + body
        failures += failed
    return write_document(document, lines, failures)


def write(out, config_path, document, names):
    return write_groups([("Crossings", out, config_path, names)], document)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chroma_span.crossings")
    parser.add_argument("document")
    parser.add_argument("--group", nargs=4, action="append", required=True,
                        metavar=("TITLE", "OUT", "CONFIG", "CORNERS"),
                        help="a section: its title, the --out folder of signoff sim, the configuration and its corners")
    options = parser.parse_args(argv)
    try:
        groups = [(title, out, config, parse_corner_list(names)) for title, out, config, names in options.group]
        failures = write_groups(groups, options.document)
    except MeasurementError as error:
        print(f"chroma_span.crossings: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for run in failures:
        print(f"chroma_span.crossings: {run.bench} at {run.corner}: {run.failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
