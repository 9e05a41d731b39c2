"""layout/bg3/wide_space.py on small layouts drawn here, each a few rectangles in um."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCRIPT = ROOT / "layout" / "bg3" / "wide_space.py"

# writes a GDS of one cell from {"name": [[layer, datatype, x1, y1, x2, y2], ...]}
DRAW = """
import json, sys
import klayout.db as db
shapes = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in shapes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)


def rect(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def run(tmp_path, shapes):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON_EXE, "-c", DRAW, str(gds), json.dumps(shapes)], check=True)
    result = subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds)], capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        found = re.match(r"(M\d\.[ef]): (\d+) places", line)
        if found:
            counts[found.group(1)] = int(found.group(2))
    if result.returncode not in (0, 1) or len(counts) != 10:
        pytest.fail(f"wide_space.py exited {result.returncode}:\n{result.stdout}\n{result.stderr}")
    return result.returncode, {name: count for name, count in counts.items() if count}


def test_wide_lines_closer_than_the_rule(tmp_path):
    # two straps 0.68 um wide, 0.22 um apart over 2.88 um: M4.b (0.21) holds, M4.e (0.24) not
    code, hits = run(tmp_path, [rect(METAL4, 0, 0, 0.68, 2.88), rect(METAL4, 0.9, 0, 1.58, 2.88)])
    assert (code, hits) == (1, {"M4.e": 1})


def test_wide_lines_at_the_rule(tmp_path):
    code, hits = run(tmp_path, [rect(METAL4, 0, 0, 0.66, 2.88), rect(METAL4, 0.9, 0, 1.56, 2.88)])
    assert (code, hits) == (0, {})


def test_narrow_lines_need_only_the_plain_space(tmp_path):
    code, hits = run(tmp_path, [rect(METAL4, 0, 0, 0.3, 2.88), rect(METAL4, 0.52, 0, 0.82, 2.88)])
    assert (code, hits) == (0, {})


def test_short_run_beside_a_wide_line(tmp_path):
    # side by side over 0.9 um only
    code, hits = run(tmp_path, [rect(METAL4, 0, 0, 0.68, 2.88), rect(METAL4, 0.9, 1.98, 1.58, 4.86)])
    assert (code, hits) == (0, {})


def test_finger_of_a_plate_beside_a_strap(tmp_path):
    # a plate whose finger hangs down beside a strap of another net, as in a Metal4 comb
    code, hits = run(tmp_path, [
        rect(METAL4, 0, 5.53, 4, 8.03),
        rect(METAL4, 0.9, 0, 1.58, 5.53),
        rect(METAL4, 1.8, -2.5, 2.48, 2.88),
    ])
    assert (code, hits) == (1, {"M4.e": 1})


def test_metal1_takes_its_own_values(tmp_path):
    # Metal1 lines wider than 0.3 um need 0.22 um; 0.2 um is above M1.b's 0.18 um
    code, hits = run(tmp_path, [rect(METAL1, 0, 0, 0.35, 2), rect(METAL1, 0.55, 0, 0.9, 2)])
    assert (code, hits) == (1, {"M1.e": 1})


def test_line_beside_a_very_wide_plate(tmp_path):
    code, hits = run(tmp_path, [rect(METAL2, 0, 0, 12, 16), rect(METAL2, 12.45, 2, 12.75, 14)])
    assert (code, hits) == (1, {"M2.f": 1})


def test_narrow_lines_that_end_on_a_very_wide_plate(tmp_path):
    # two narrow lines 0.45 um apart run 20 um into the plate's edge: neither runs beside it
    code, hits = run(tmp_path, [
        rect(METAL2, 0, 0, 12, 16),
        rect(METAL2, -20, 5, 0, 5.3),
        rect(METAL2, -20, 5.75, 0, 6.05),
    ])
    assert (code, hits) == (0, {})


def test_a_file_it_cannot_read_fails(tmp_path):
    result = subprocess.run([PYTHON_EXE, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "none.gds" in result.stderr
