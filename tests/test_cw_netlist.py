from pathlib import Path

import pytest

from chroma_span import cw_report

OUTSIDE = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""


def write_post(out, bench, figures):
    folder = out / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cw_report, "netlist_state", lambda: "netlist/ at commit 0000000")
    Path("outside.toml").write_text(OUTSIDE)
    out = Path("out")
    write_post(out, "cw", {"op1db_dbm": 5.17, "gain_db": 15.77, "settle_max_db": 0.0022, "step_ns": 1000})
    write_post(out, "compression", {"op1db_dbm": 4.85, "gain_db": 15.77})
    (out / "netlists").mkdir()
    return out


def test_schematic_record_says_it_has_no_wire_loads(project):
    (project / "netlists" / "core.schematic.spice").write_text("* core\n")
    assert cw_report.write(project, "outside.toml", "cw.md", ["tt"]) == []
    text = " ".join(Path("cw.md").read_text().split())
    assert "on the schematic netlist of core" in text
    assert "The schematic carries no wire or MIM bottom-plate loads" in text


def test_extracted_record_makes_no_schematic_claim(project):
    (project / "netlists" / "core.spice").write_text("* core extracted by Magic\n")
    assert cw_report.write(project, "outside.toml", "cw.md", ["tt"]) == []
    text = Path("cw.md").read_text()
    assert "on the extracted netlist of core" in text
    assert "schematic" not in text
