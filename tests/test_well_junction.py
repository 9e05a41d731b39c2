import pytest

from chroma_span import MeasurementError
from chroma_span.well_junction import add_well, main, well

NETLIST = """\
* two cells
.subckt stage2 g d casc
X0 d g casc casc sg13_lv_nmos w=2u l=0.13u
.ends
.subckt core rfin rfout vdd vss1
X1 ld2 g3 casc casc sg13_lv_nmos w=2u l=0.13u
X2 casc g2 s2 vss1 sg13_lv_nmos w=2u l=0.13u
C1 vdd vss1 1f
.ends core
"""


def test_well_lands_at_the_end_of_its_cell():
    lines = add_well(NETLIST, "core", ("casc", "vdd", "vss1", 27.0, 15.5)).splitlines()
    assert lines[-2] == "xwell_junction casc vdd vss1 isolbox w=27u l=15.5u"
    assert lines[-1] == ".ends core"
    assert lines[3] == ".ends"


def test_net_outside_the_cell_fails():
    # g is a net of stage2 only
    with pytest.raises(MeasurementError, match="net g is not in subcircuit core"):
        add_well(NETLIST, "core", ("g", "vdd", "vss1", 27.0, 15.0))


def test_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit driver"):
        add_well(NETLIST, "driver", ("casc", "vdd", "vss1", 27.0, 15.0))


def test_unterminated_cell_fails():
    with pytest.raises(MeasurementError, match="has no .ends"):
        add_well(NETLIST.replace(".ends core\n", ""), "core", ("casc", "vdd", "vss1", 27.0, 15.0))


@pytest.mark.parametrize("text", ["casc,vdd,vss1,27", "casc,vdd,vss1,27,x", "casc,vdd,vss1,2,15", "casc,,vss1,27,15"])
def test_bad_well_option(text):
    with pytest.raises(MeasurementError):
        well(text)


def test_entry_point_fails_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    arguments = ["--band", "6.336e9,7.92e9", "--wide", "0.1e9,40e9", "--centres", "7.128e9", "--well", "casc,vdd,vss1,27,15"]
    assert main(arguments) == 1


@pytest.mark.parametrize("bench", ["sparam", "package"])
def test_deck_is_the_bench_with_the_netlist_read_in(bench, monkeypatch):
    from pathlib import Path

    from chroma_span.well_junction import write_deck

    monkeypatch.chdir(Path(__file__).parent.parent)
    source = Path("benches") / f"{bench}.spice"
    deck = write_deck(bench, "/run/header.spice", "/run/cells_with_well.spice")
    assert ".include ../netlist/driver.spice" not in deck
    assert ".include /run/header.spice\n.include /run/cells_with_well.spice\n" in deck
    assert len(deck.splitlines()) == len(source.read_text().splitlines()) + 1


def test_deck_without_its_driver_line_fails(tmp_path, monkeypatch):
    from chroma_span import well_junction

    (tmp_path / "sparam.spice").write_text("* title\n.include driver.spice\n.end\n")
    monkeypatch.setattr(well_junction, "DECK_DIR", tmp_path)
    with pytest.raises(MeasurementError, match="expected one line"):
        well_junction.write_deck("sparam", "h", "c")
