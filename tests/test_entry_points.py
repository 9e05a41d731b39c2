import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import chroma_span
import test_compression
import test_power

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE_LINE = re.compile(r"[a-z][a-z0-9_]* = [-+]?[0-9.]+(e[-+][0-9]+)?")

# band group 1, as signoff/driver.toml passes it
BAND = ("--band", "3.168e9,4.752e9")
WIDE = ("--wide", "0.1e9,20e9")
CENTRES = ("--centres", "3.432e9,3.96e9,4.488e9")
TONE = ("--tone", "3.96e9")
OPTIONS = {
    "sparam": BAND + WIDE + CENTRES,
    "package": BAND + WIDE + CENTRES,
    "ground": WIDE,
    "function": CENTRES,
    "compression": TONE + ("--max-input", "2", "--rating", "1.95"),
    "cw": TONE,
    "power": (),
}


def run(module, directory, *options):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment["OPENBLAS_NUM_THREADS"] = "1"
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, "-m", f"chroma_span.{module}", *options],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.fullmatch(line) for line in lines), result.stdout
    names = [line.split(" = ")[0] for line in lines]
    assert len(set(names)) == len(names)
    return {name: float(line.split(" = ")[1]) for name, line in zip(names, lines)}


@pytest.mark.parametrize("module", ["sparam", "compression", "function", "power", "package", "ground", "cw"])
def test_missing_input_fails(tmp_path, module):
    result = run(module, tmp_path, *OPTIONS[module])
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"chroma_span.{module}: ") and "missing" in result.stderr


def test_signoff_dir_unset():
    result = run("sparam", None, *OPTIONS["sparam"])
    assert result.returncode != 0
    assert result.stderr.strip() == "chroma_span.sparam: SIGNOFF_DIR is not set"


def test_sparam_prints(tmp_path):
    for name in ("band.s2p", "wide.s2p"):
        shutil.copy(CASES / name, tmp_path)
    printed = figures(run("sparam", tmp_path, *OPTIONS["sparam"]))
    assert list(printed) == [
        "s21_min_db", "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "delta_max", "s21_3960_db",
        "flatness_3432_db", "flatness_3960_db", "flatness_4488_db", "flatness_db",
    ]


def test_function_prints(tmp_path):
    for path in CASES.glob("tone*.txt"):
        shutil.copy(path, tmp_path)
    printed = figures(run("function", tmp_path, *OPTIONS["function"]))
    assert list(printed) == ["gain_3432_db", "gain_3960_db", "gain_4488_db", "gain_min_db"]


def test_compression_prints(tmp_path):
    test_compression.write_sweep(tmp_path)
    printed = figures(run("compression", tmp_path, *OPTIONS["compression"]))
    assert list(printed) == [
        "op1db_dbm", "gain_db", "peak_vds_v", "peak_vgs_v", "peak_vdg_v", "peak_vdb_v", "peak_vsb_v", "peak_vgb_v",
        "vdev_max_v", "vdev_max_pin_dbm", "vdev_holds_pin_dbm", "vbody_max_v", "vbody_max_pin_dbm", "vbs_max_v",
    ]
    assert printed["op1db_dbm"] == pytest.approx(test_compression.OP1DB, abs=0.01)
    assert printed["vdev_max_v"] == pytest.approx(1.30, abs=1e-5)


def test_power_prints_and_takes_options(tmp_path):
    test_power.settled_case(tmp_path)
    printed = figures(run("power", tmp_path, "--window", "40e-9", "--kick", "1e-9"))
    assert list(printed) == ["pdc_mw", "idd_ma", "ipeak_ma", "ring_out_mv", "kick_peak_mv"]
    assert printed["pdc_mw"] == pytest.approx(7.2, rel=1e-5)


def test_failure_prints_no_figures(tmp_path):
    test_power.settled_case(tmp_path)
    test_power.write_kick(tmp_path, {"out": test_power.ring(0.3, 1e-3, -200e-9)})
    result = run("power", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "out does not decay" in result.stderr


def test_bad_option_is_one_line(tmp_path):
    result = run("power", tmp_path, "--window")
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1


# run and parse_number in-process

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("position", ["first", "last"])
def test_non_finite_figure_is_refused(capsys, value, position):
    figures = {"gain_db": 12.5, "k_min": 1.25}
    figures = {"bad_db": value, **figures} if position == "first" else {**figures, "bad_db": value}
    code = chroma_span.run("chroma_span.probe", lambda: figures)
    printed = capsys.readouterr()
    assert code == 1
    assert printed.out == ""
    assert printed.err == f"chroma_span.probe: bad_db is not finite ({value})\n"


def test_finite_figures_are_printed(capsys):
    code = chroma_span.run("chroma_span.probe", lambda: {"gain_db": 12.5, "k_min": 1.25, "ring_out_mv": -3e-5})
    printed = capsys.readouterr()
    assert code == 0
    assert printed.out == "gain_db = 12.5\nk_min = 1.25\nring_out_mv = -3e-05\n"
    assert printed.err == ""


@pytest.mark.parametrize("field", ["1e999", "-1e999", "1.0E+309"])
def test_overflowing_number_is_refused(field):
    with pytest.raises(chroma_span.MeasurementError, match=rf"^steps.txt:4: '{re.escape(field)}' is out of range$"):
        chroma_span.parse_number(field, "steps.txt:4")


@pytest.mark.parametrize("field, value", [("1e308", 1e308), ("-2.5e-3", -2.5e-3), ("+.5", 0.5), ("7", 7.0)])
def test_number_in_range_is_read(field, value):
    assert chroma_span.parse_number(field, "steps.txt:4") == value
