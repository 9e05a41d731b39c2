import re
from pathlib import Path

import pytest

from chroma_span import MeasurementError
from chroma_span import crossings, cw_report, records

ROOT = Path(__file__).parent.parent

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "s21_min"
figure = "sparam.s21_min_db"
min = 9
unit = "dB"

[[spec]]
name = "s11_max"
figure = "sparam.s11_max_db"
max = -6
unit = "dB"

[[spec]]
name = "s22_max"
figure = "sparam.s22_max_db"
max = -4
unit = "dB"

[[spec]]
name = "k_min"
figure = "sparam.k_min"
min = 1

[[spec]]
name = "delta_max"
figure = "sparam.delta_max"
max = 1

[[spec]]
name = "op1db"
figure = "compression.op1db_dbm"
min = -3
unit = "dBm"

[[spec]]
name = "device_voltage"
figure = "compression.vdev_max_v"
max = 1.95
unit = "V"

[[spec]]
name = "device_voltage_body"
figure = "compression.vbody_max_v"
max = 3.9
unit = "V"

[[spec]]
name = "body_forward_bias"
figure = "compression.vbs_max_v"
max = 0.3
unit = "V"
"""

OUTSIDE = """
include = "limits.toml"

[[corner]]
name = "ss_hot_high"
process = "ss"
vdd = 1.62
temp = 105
res = "high"
cap = "high"

[[corner]]
name = "ff_cold_low"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
"""

GOOD_SPARAM = {"s21_min_db": 11.5, "s11_max_db": -7.5, "s22_max_db": -8.25, "k_min": 2.5, "delta_max": 0.85}
GOOD_POWER = {"pdc_mw": 23.3, "id1_ma": 4.62, "id2_ma": 8.99}
GOOD_COMPRESSION = {
    "op1db_dbm": 2.25, "vdev_max_v": 1.875, "vdev_holds_pin_dbm": -6, "vbody_max_v": 2.75, "vbs_max_v": 0.004,
}


def write_post(out, bench, corner, figures=None, text=None):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (folder / "post.log").write_text(text)


def write_netlists(out, kind="schematic"):
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    for cell in ("stage1", "stage2", "bias"):
        (out / "netlists" / f"{cell}.{kind}.spice").write_text("* cell\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(crossings, "netlist_state", lambda: "netlist/ at commit 0000000")
    monkeypatch.setattr(cw_report, "netlist_state", lambda: "netlist/ at commit 0000000")
    Path("limits.toml").write_text(LIMITS)
    Path("outside.toml").write_text(OUTSIDE)
    out = Path("out")
    write_netlists(out)
    return out


def crossing_case(out, ss_sparam=None, ff_sparam=None, ff_compression=None):
    write_post(out, "sparam", "ss_hot_high", ss_sparam or GOOD_SPARAM)
    write_post(out, "sparam", "ff_cold_low", ff_sparam or GOOD_SPARAM)
    write_post(out, "compression", "ss_hot_high", GOOD_COMPRESSION)
    write_post(out, "compression", "ff_cold_low", ff_compression or GOOD_COMPRESSION)
    write_post(out, "power", "ss_hot_high", GOOD_POWER)
    write_post(out, "power", "ff_cold_low", {**GOOD_POWER, "pdc_mw": 32.6})


def table_rows(text):
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if re.match(r"\| (ss|ff)_", line)}


def test_read_figures(tmp_path):
    write_post(tmp_path, "sparam", "tt", text="k_min = 2.5\ndelta_max = 0.85\n")
    assert records.read_figures(tmp_path, "sparam", "tt") == {"k_min": 2.5, "delta_max": 0.85}


@pytest.mark.parametrize(
    "text, message",
    [
        ("k_min = 2.5\nchroma_span.sparam: band.s2p: missing\n", "post.log:2: chroma_span.sparam: band.s2p: missing"),
        ("k_min = 2.5\nk_min = 2.6\n", "k_min printed twice"),
        ("k_min = abc\n", "'abc' is not a number"),
        ("", "empty"),
        ("k_min = 2.5", "cut short"),
    ],
    ids=["error line", "repeated", "not a number", "empty", "cut"],
)
def test_unreadable_post_log(tmp_path, text, message):
    write_post(tmp_path, "sparam", "tt", text=text)
    with pytest.raises(MeasurementError, match=message):
        records.read_figures(tmp_path, "sparam", "tt")


def test_missing_post_log(tmp_path):
    with pytest.raises(MeasurementError, match="post.log: missing"):
        records.read_figures(tmp_path, "sparam", "tt")


def test_run_without_a_needed_figure(tmp_path):
    write_post(tmp_path, "power", "tt", {"pdc_mw": 23.3})
    run = records.read_run(tmp_path, "power", "tt", ("pdc_mw", "id1_ma", "id2_ma"))
    assert run.failure == "power at tt printed no id1_ma, id2_ma"
    assert run.figures == {}


def test_netlist_kind(tmp_path):
    write_netlists(tmp_path)
    assert records.netlist_kind(tmp_path) == ("schematic", "bias, stage1 and stage2")


def test_netlist_kind_extracted(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "core.spice").write_text("* core, extracted by Magic\n.subckt core a b\n")
    assert records.netlist_kind(tmp_path) == ("extracted", "core")


def test_netlist_kind_extracted_by_the_project(tmp_path):
    # signoff's header for a netlist given through the extracted key (the merged fingers)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "core.spice").write_text("* core, extracted by the project\n* core\n.subckt core a b\n")
    assert records.netlist_kind(tmp_path) == ("extracted", "core")


def test_netlist_kind_unknown_plain_name(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "core.spice").write_text("* core\n")
    with pytest.raises(MeasurementError, match="extraction header"):
        records.netlist_kind(tmp_path)


def test_netlist_kind_without_netlists(tmp_path):
    with pytest.raises(MeasurementError, match="no netlists"):
        records.netlist_kind(tmp_path)


def test_config_with_includes(project):
    config = records.read_config("outside.toml")
    assert list(records.corners(config)) == ["tt", "ss_hot_high", "ff_cold_low"]
    assert records.row(config, "s11_max")["max"] == -6


def test_corner_defined_twice(project):
    Path("twice.toml").write_text('include = "outside.toml"\n' + OUTSIDE.split("\n", 2)[2])
    with pytest.raises(MeasurementError, match="ss_hot_high is defined twice"):
        records.corners(records.read_config("twice.toml"))


def test_include_loop(project):
    Path("loop.toml").write_text('include = "loop.toml"\n')
    with pytest.raises(MeasurementError, match="included twice"):
        records.read_config("loop.toml")


def test_crossings_met(project):
    crossing_case(project)
    failures = crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low"])
    assert failures == []
    text = Path("crossings.md").read_text()
    head = text.splitlines()[:18]
    assert any("Generated by chroma_span.crossings" in line for line in head[:3])
    for bench in ("sparam", "compression", "power"):
        for corner in ("ss_hot_high", "ff_cold_low"):
            assert f"| {bench} | {corner} | schematic | out/spec/{bench}/{corner} |" in head
    rows = table_rows(text)
    assert rows["ss_hot_high"] == (
        "| ss_hot_high | ss, 1.62 V, 105 C, res and cap high | 11.50 | -7.50 | -8.25 | 2.500 | 0.850 | 2.25 | 1.875 "
        "| 2.750 | 0.004 | -6 | 23.3 | 4.62 | 8.99 | met |"
    )
    assert rows["ff_cold_low"].startswith("| ff_cold_low | ff, 1.98 V, -40 C, res and cap low |")
    assert "| 32.6 |" in rows["ff_cold_low"]


@pytest.mark.parametrize("first", [True, False])
def test_crossing_misses_are_named(project, first):
    missing = {**GOOD_SPARAM, "s11_max_db": -5.5, "k_min": 0.98}
    edge = {**GOOD_SPARAM, "s21_min_db": 9.0, "delta_max": 1.0}
    crossing_case(project, ss_sparam=missing if first else edge, ff_sparam=edge if first else missing)
    crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low"])
    rows = table_rows(Path("crossings.md").read_text())
    missed, met = ("ss_hot_high", "ff_cold_low") if first else ("ff_cold_low", "ss_hot_high")
    assert rows[missed].endswith("| missed (S11, K) |")
    assert rows[met].endswith("| met |")


@pytest.mark.parametrize("figure, value, name", [("s21_min_db", 8.99, "S21"), ("s22_max_db", -3.9, "S22"), ("delta_max", 1.01, "abs(delta)")])
def test_each_limit_is_judged(project, figure, value, name):
    crossing_case(project, ff_sparam={**GOOD_SPARAM, figure: value})
    crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low"])
    assert table_rows(Path("crossings.md").read_text())["ff_cold_low"].endswith(f"| missed ({name}) |")


@pytest.mark.parametrize(
    "figure, value, name",
    [("op1db_dbm", -3.01, "OP1dB"), ("vdev_max_v", 1.951, "device voltage"), ("vbody_max_v", 3.91, "body voltage"),
     ("vbs_max_v", 0.301, "VBS")],
)
def test_each_compression_limit_is_judged(project, figure, value, name):
    crossing_case(project, ff_compression={**GOOD_COMPRESSION, figure: value})
    crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low"])
    rows = table_rows(Path("crossings.md").read_text())
    assert rows["ff_cold_low"].endswith(f"| missed ({name}) |")
    assert rows["ss_hot_high"].endswith("| met |")


def test_compression_without_the_rating_step_fails(project):
    crossing_case(project)
    partial = {name: value for name, value in GOOD_COMPRESSION.items() if name != "vdev_holds_pin_dbm"}
    write_post(project, "compression", "ff_cold_low", partial)
    failures = crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low"])
    assert [(run.bench, run.corner) for run in failures] == [("compression", "ff_cold_low")]


def test_failed_run_is_recorded_and_fails(project):
    crossing_case(project)
    write_post(project, "power", "ff_cold_low", text="chroma_span.power: powerup.txt: missing\n")
    failures = crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low"])
    assert [(run.bench, run.corner) for run in failures] == [("power", "ff_cold_low")]
    text = Path("crossings.md").read_text()
    assert table_rows(text)["ff_cold_low"].endswith("| run failed |")
    assert "chroma_span.power: powerup.txt: missing" in text
    assert crossings.main(["crossings.md", "--group", "Crossings", "out", "outside.toml", "ss_hot_high,ff_cold_low"]) == 1


def test_two_sections_share_one_document(project):
    crossing_case(project)
    failures = crossings.write_groups(
        [("First", project, "outside.toml", ["ss_hot_high"]), ("Second", project, "outside.toml", ["ff_cold_low"])],
        "crossings.md",
    )
    assert failures == []
    lines = Path("crossings.md").read_text().splitlines()
    assert lines.index("## First") < lines.index("## Second")
    assert set(table_rows("\n".join(lines))) == {"ss_hot_high", "ff_cold_low"}


def test_missing_run_fails(project):
    crossing_case(project)
    failures = crossings.write(project, "outside.toml", "crossings.md", ["ss_hot_high", "ff_cold_low", "tt"])
    assert [(run.bench, run.corner) for run in failures] == [("sparam", "tt"), ("compression", "tt"), ("power", "tt")]


def test_unknown_corner(project, capsys):
    crossing_case(project)
    assert crossings.main(["crossings.md", "--group", "Crossings", "out", "outside.toml", "ss_hot_high,ss_hot_low"]) == 1
    assert capsys.readouterr().err == "chroma_span.crossings: outside.toml: no corner ss_hot_low\n"
    assert not Path("crossings.md").exists()


def cw_case(out, steady, fast):
    write_post(out, "cw", "tt", {"op1db_dbm": steady, "gain_db": 15.54, "settle_max_db": 0.00098, "settle_at_p1db_db": 6e-5, "step_ns": 1000})
    write_post(out, "compression", "tt", {"op1db_dbm": fast, "gain_db": 15.55})


@pytest.mark.parametrize("steady, fast, difference", [(4.92, 4.59, "+0.33"), (4.59, 4.92, "-0.33")])
def test_cw_record(project, steady, fast, difference):
    cw_case(project, steady, fast)
    assert cw_report.write(project, "outside.toml", "cw.md", ["tt"]) == []
    text = Path("cw.md").read_text()
    assert any("Generated by chroma_span.cw_report" in line for line in text.splitlines()[:3])
    assert "| cw | tt | schematic | out/spec/cw/tt |" in text
    assert "| compression | tt | schematic | out/spec/compression/tt |" in text
    assert (
        f"| tt | tt, 1.8 V, 27 C, typical passives | {steady:+.2f} | {fast:+.2f} | {difference} | 15.54 | 15.55 | 0.0010 | 1000 |"
        in text
    )


def test_cw_record_with_a_failed_run(project):
    cw_case(project, 4.92, 4.59)
    write_post(project, "cw", "tt", text="chroma_span.cw: cw_5.txt: output moves +0.0300 dB over the last 100 ns\n")
    failures = cw_report.write(project, "outside.toml", "cw.md", ["tt"])
    assert [(run.bench, run.corner) for run in failures] == [("cw", "tt")]
    assert "| run failed |" in Path("cw.md").read_text()


def test_outside_configuration_names_every_crossing(monkeypatch):
    monkeypatch.chdir(ROOT)
    makefile = Path("Makefile").read_text()
    listed = {}
    for name in ("CROSSINGS", "CW_CORNERS"):
        line = next(line for line in makefile.splitlines() if line.startswith(f"{name} :="))
        listed[name] = line.split(":=")[1].strip().split(",")
    config = records.read_config("signoff/outside/driver_outside.toml")
    defined = records.corners(config)
    assert set(listed["CROSSINGS"] + listed["CW_CORNERS"]) <= set(defined)
    assert not set(listed["CROSSINGS"]) & {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    for name, _, _ in crossings.JUDGED:
        records.row(config, name)
