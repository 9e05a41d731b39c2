from pathlib import Path

import numpy as np
import pytest

from chroma_span import evm, model_bench, model_files
from chroma_span import model as behavioural

ROOT = Path(__file__).parent.parent

TONES_HZ = {"signoff/driver.toml": 3.96e9, "signoff/driver_bg3.toml": 7.128e9}
BANDS_HZ = {3.96e9: (3.168e9, 4.752e9), 7.128e9: (6.336e9, 7.92e9)}
FIGURES = {"s21_error_db": 0.0833062, "op1db_dbm": 3.37722, "evm_db": -42.1186}


def write_run(out, corner, tone_hz, figures=FIGURES, fitted_corner=None):
    fit_hz = model_bench.fit_range(BANDS_HZ[tone_hz])
    am_am = np.zeros(behavioural.ORDER + 1)
    am_am[0] = 6.0
    model = behavioural.Model(
        fitted_corner or corner, tone_hz, *fit_hz, np.array([-1e13 + 0j]), np.array([0j]), 6.0 + 0j, 1.0,
        am_am, np.zeros(behavioural.ORDER), np.array(fit_hz), np.full(2, 1e-19),
    )
    run_dir = out / "spec" / "model" / corner
    run_dir.mkdir(parents=True)
    behavioural.save(model, run_dir / "model.txt")
    (run_dir / "command.log").write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))


def write_netlists(out, kind):
    (out / "netlists").mkdir(parents=True)
    if kind == "schematic":
        (out / "netlists" / "core.schematic.spice").write_text("* core\n.subckt stage1 g d vss source\n")
    else:
        (out / "netlists" / "core.spice").write_text("* core, extracted by Magic\n.subckt core a b\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Writes an --out folder of the model bench and copies it with model_files, from the project's root."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(model_files, "netlist_state", lambda: "netlist/ and layout/ at commit 0000000")
    out = tmp_path / "out"

    def copy(config, corners=("tt", "ss_hot"), kind="schematic", tone_hz=None):
        write_netlists(out, kind)
        for corner in corners:
            write_run(out, corner, TONES_HZ[config] if tone_hz is None else tone_hz)
        return model_files.main([str(out), config, str(tmp_path / "model"), "--corners", ",".join(corners)])

    return copy, out, tmp_path / "model"


def test_band_group_3_header(run):
    copy, out, target = run
    assert copy("signoff/driver_bg3.toml") == 0
    lines = (target / "ss_hot.txt").read_text().splitlines()
    assert lines[2:6] == [
        "# Corner ss_hot: ss, 1.08 V, 105 C, res and cap bcs.",
        "# Fitted by the model bench of `signoff sim signoff/driver_bg3.toml` on the schematic netlist of core,",
        f"# with netlist/ and layout/ at commit 0000000, in {out}/spec/model/ss_hot.",
        "# Bench figures: s21_error_db = 0.0833062, op1db_dbm = 3.37722, evm_db = -42.1186.",
    ]
    assert (target / "tt.txt").read_text().splitlines()[2] == "# Corner tt: tt, 1.2 V, 27 C, typical passives."

    # the copy keeps the fit, and the EVM generator reads the run back from the header
    model = behavioural.load(target / "ss_hot.txt")
    assert model.tone_hz == 7.128e9
    assert abs(model.s21(7.128e9)) == pytest.approx(6.0, rel=1e-6)
    result = evm.CornerResult("ss_hot", evm.model_header(target / "ss_hot.txt"), [], None, None)
    assert evm.provenance(result)[2] == evm.Source("signoff/driver_bg3.toml", "schematic")


def test_band_group_3_header_on_the_extraction(run):
    copy, _, target = run
    assert copy("signoff/driver_bg3.toml", kind="extracted") == 0
    assert "on the extracted netlist of core," in (target / "tt.txt").read_text().splitlines()[3]


def test_band_group_1_header(run):
    copy, _, target = run
    assert copy("signoff/driver.toml", kind="extracted") == 0
    lines = (target / "ss_hot.txt").read_text().splitlines()
    assert lines[2] == "# Corner ss_hot: ss, 1.62 V, 105 C, res and cap low."
    assert lines[3] == "# Fitted by the model bench of `signoff sim signoff/driver.toml` on the extracted netlist of core,"


@pytest.mark.parametrize("config, tone_hz", [("signoff/driver_bg3.toml", 3.96e9), ("signoff/driver.toml", 7.128e9)])
def test_folder_of_the_other_group_fails(run, capsys, config, tone_hz):
    copy, _, target = run
    assert copy(config, tone_hz=tone_hz) == 1
    assert f"fitted at {tone_hz / 1e9:g} GHz, not at the" in capsys.readouterr().err
    assert not list(target.glob("*.txt"))


def test_missing_figure_fails(run, capsys):
    _, out, target = run
    write_netlists(out, "schematic")
    write_run(out, "tt", 7.128e9, figures={"s21_error_db": 0.08, "evm_db": -42.1})
    assert model_files.main([str(out), "signoff/driver_bg3.toml", str(target), "--corners", "tt"]) == 1
    assert "no op1db_dbm" in capsys.readouterr().err


def test_missing_run_fails(run, capsys):
    copy, out, target = run
    assert copy("signoff/driver_bg3.toml", corners=("tt",)) == 0
    assert model_files.main([str(out), "signoff/driver_bg3.toml", str(target), "--corners", "tt,ff_cold"]) == 1
    assert "ff_cold/command.log: missing" in capsys.readouterr().err


def test_model_of_another_corner_fails(run, capsys):
    _, out, target = run
    write_netlists(out, "schematic")
    write_run(out, "tt", 7.128e9, fitted_corner="ff_hot")
    assert model_files.main([str(out), "signoff/driver_bg3.toml", str(target), "--corners", "tt"]) == 1
    assert "fitted at corner ff_hot, not tt" in capsys.readouterr().err


def test_configuration_without_a_tone_fails(run, capsys, tmp_path):
    _, out, target = run
    write_netlists(out, "schematic")
    write_run(out, "tt", 7.128e9)
    config = tmp_path / "untoned.toml"
    config.write_text('include = "signoff/driver_bg3.limits.toml"\n[vars]\nband = "6.336e9,7.92e9"\n')
    assert model_files.main([str(out), str(config), str(target), "--corners", "tt"]) == 1
    assert "no tone in [vars]" in capsys.readouterr().err
