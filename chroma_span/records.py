"""Figures and provenance of `signoff sim` runs, for the records that make writes into doc/."""

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError, parse_number, read_text

FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
NETLIST_FILE = re.compile(r"([a-z0-9_]+)(?:\.([a-z]+))?\.spice")
# signoff's first line of an extraction, Magic's own or the project's (its extracted key)
EXTRACTED_HEADERS = ("extracted by Magic", "extracted by the project")


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict
    failure: str = ""


def read_figures(out, bench, corner):
    path = Path(out) / "spec" / bench / corner / "post.log"
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path}:{number}"
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            # anything else is the post script's own error message
            raise MeasurementError(f"{where}: {line.strip()}")
        name, field = match.groups()
        if name in figures:
            raise MeasurementError(f"{where}: {name} printed twice")
        figures[name] = parse_number(field, where)
    return figures


def read_run(out, bench, corner, needed=()):
    try:
        figures = read_figures(out, bench, corner)
        missing = [name for name in needed if name not in figures]
        if missing:
            raise MeasurementError(f"{bench} at {corner} printed no {', '.join(missing)}")
    except MeasurementError as error:
        return Run(bench, corner, {}, " ".join(str(error).split()))
    return Run(bench, corner, figures)


def netlist_kind(out):
    # signoff names a schematic CELL.schematic.spice and an extraction CELL.spice, whose first
    # line says that Magic extracted it
    folder = Path(out) / "netlists"
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    matches = [NETLIST_FILE.fullmatch(path.name) for path in files]
    if not files or not all(matches):
        raise MeasurementError(f"{folder}: no netlists named CELL.spice or CELL.KIND.spice")
    kinds = set()
    for path, match in zip(files, matches):
        if match.group(2):
            kinds.add(match.group(2))
        elif any(header in path.read_text(errors="replace").split("\n", 1)[0] for header in EXTRACTED_HEADERS):
            kinds.add("extracted")
        else:
            raise MeasurementError(f"{path}: neither a CELL.KIND.spice name nor an extraction header")
    cells = [match.group(1) for match in matches]
    listed = cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + f" and {cells[-1]}"
    return " and ".join(sorted(kinds)), listed


def netlist_state(root="."):
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", "netlist", "layout")
    changed = git("status", "--porcelain", "--", "netlist", "layout")
    return f"netlist/ and layout/ at commit {commit}" + (" with uncommitted changes" if changed else "")


def config_variable(config_path, name):
    """One entry of a configuration's own [vars], as text."""
    try:
        settings = tomllib.loads(read_text(config_path)).get("vars", {})
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{config_path}: {error}") from None
    if name not in settings:
        raise MeasurementError(f"{config_path}: no {name} in [vars]")
    return str(settings[name])


def read_config(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise MeasurementError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None

    # includes are relative to the project's root, as signoff reads them
    includes = data.get("include", [])
    merged = {"corner": [], "spec": []}
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, seen)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    return merged


def corners(config):
    found = {}
    for corner in config["corner"]:
        if corner["name"] in found:
            raise MeasurementError(f"corner {corner['name']} is defined twice")
        found[corner["name"]] = corner
    return found


def row(config, name):
    for spec in config["spec"]:
        if spec["name"] == name:
            return spec
    raise MeasurementError(f"no row named {name}")


def corner_words(corner):
    passives = f"res and cap {corner['res']}" if "res" in corner else "typical passives"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines)


def parse_corner_list(text):
    names = [name for name in text.split(",") if name]
    if not names:
        raise MeasurementError("no corners given")
    return names


def generate(program, write, argv=None):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("config")
    parser.add_argument("document")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    options = parser.parse_args(argv)
    try:
        failures = write(options.out, options.config, options.document, parse_corner_list(options.corners))
    except MeasurementError as error:
        print(f"{program}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    # the document is written either way, and records the failed runs
    for run in failures:
        print(f"{program}: {run.bench} at {run.corner}: {run.failure}", file=sys.stderr)
    return 1 if failures else 0


def write_document(document, lines, failures):
    if failures:
        lines = lines + ["", "Runs that gave no figures:", ""]
        lines += [f"- {run.bench} at {run.corner}: {run.failure}" for run in failures]
    Path(document).write_text("\n".join(lines) + "\n")
    return failures
