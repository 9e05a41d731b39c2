import math

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import gmid


def synthetic_sweep(corner, rows=None):
    vgs = gmid.sg13_vgs()
    devices = gmid.sg13_devices(corner)
    rows = len(vgs) if rows is None else rows
    dc_columns = [vgs]
    ac_columns = [np.full(len(vgs), gmid.CGG_FREQUENCY)]
    for index, (_, model, _, _, _) in enumerate(devices):
        sign = 1 if model == "nmos" else -1
        current = 1e-6 * (index + 1) * np.exp(vgs)
        dc_columns += [sign * current, current * 8, current / 20, sign * 0.2 * np.ones_like(vgs),
                       sign * 0.45 * np.ones_like(vgs)]
        capacitance = 10e-15 * (index + 1)
        ac_columns.append(sign * 2 * math.pi * gmid.CGG_FREQUENCY * capacitance * np.ones_like(vgs))
    return vgs, devices, np.column_stack(dc_columns)[:rows], np.column_stack(ac_columns)[:rows]


def test_sweep_reader_takes_cgg_from_the_gate_current():
    vgs, devices, dc_raw, ac_raw = synthetic_sweep("tt")
    sweeps = gmid.read_sg13_sweep(dc_raw, ac_raw, devices, vgs)
    assert list(sweeps) == [device[0] for device in devices]
    pmos = sweeps["lv_pmos_l1p0_vds0p6"]
    assert pmos["cgg"] == pytest.approx(60e-15, rel=1e-9)
    assert np.all(pmos["ids"] > 0) and np.all(pmos["vth"] == 0.45)


def test_sweep_reader_fails_on_a_missing_ac_step():
    vgs, devices, dc_raw, ac_raw = synthetic_sweep("ss")
    with pytest.raises(MeasurementError, match="AC runs"):
        gmid.read_sg13_sweep(dc_raw, ac_raw[:-1], devices, vgs)


def test_sweep_reader_fails_on_a_value_that_is_not_finite():
    vgs, devices, dc_raw, ac_raw = synthetic_sweep("ff")
    dc_raw[10, 3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        gmid.read_sg13_sweep(dc_raw, ac_raw, devices, vgs)


def test_corners_sweep_only_the_short_devices():
    assert [device[2] for device in gmid.sg13_devices("ss")] == [0.13, 0.13]
    assert len(gmid.sg13_devices("tt")) == len(gmid.SG13_DEVICES)


def test_ft_and_per_um_columns():
    vgs = np.array([0.6, 0.7])
    cgg = np.array([10e-15, 13e-15])
    values = {"ids": np.array([2e-4, 4e-4]), "gm": 2 * math.pi * 40e9 * cgg,
              "gds": np.array([1e-4, 2e-4]), "vdss": np.array([0.2, 0.24]), "vth": np.array([0.45, 0.45]),
              "cgg": cgg}
    table = gmid.derive_sg13(vgs, values)
    assert table["ft_ghz"] == pytest.approx([40.0, 40.0])
    assert table["id_ua_per_um"] == pytest.approx([20.0, 40.0])
    assert table["cgg_ff_per_um"] == pytest.approx([1.0, 1.3])
    assert table["gm_over_id_s_per_a"] == pytest.approx(values["gm"] / values["ids"])


def test_lookup_takes_the_strong_inversion_side(tmp_path):
    # gm/ID rises to 20 at 0.4 V, then falls linearly
    vgs = np.linspace(0.2, 1.0, 81)
    gm_over_id = np.where(vgs < 0.4, 10 + 50 * (vgs - 0.2), 20 - 20 * (vgs - 0.4))
    table = {"vgs_v": vgs, "gm_over_id_s_per_a": gm_over_id, "id_ua_per_um": 100 * vgs}
    gmid.write_table("synthetic", table, tmp_path)
    read = gmid.read_table(tmp_path / "synthetic.csv")
    assert list(read) == list(table)
    points = gmid.at_gm_over_id(read, [12.0, 15.0], ("vgs_v", "id_ua_per_um"))
    assert points["vgs_v"] == pytest.approx([0.8, 0.65], abs=1e-6)
    assert points["id_ua_per_um"] == pytest.approx([80.0, 65.0], abs=1e-4)


def test_deck_runs_the_ac_loop_before_save():
    deck = gmid.build_sg13_deck("ss", "dc.dat", "ac.dat")
    lines = deck.splitlines()
    assert lines[0].startswith("*") and lines[1].endswith(" mos_ss")
    assert any(line.startswith("pre_osdi ") and line.endswith("psp103.osdi") for line in lines)
    steps = next(line for line in lines if line.startswith("foreach vgs ")).split()[2:]
    assert len(steps) == len(gmid.sg13_vgs())
    assert lines.index("end") < next(k for k, line in enumerate(lines) if line.startswith("save "))


def test_missing_kit_leaves_no_table(tmp_path, monkeypatch):
    table = tmp_path / "tables" / "old.csv"
    table.parent.mkdir()
    table.write_text("vgs_v\n0.5\n")
    monkeypatch.setattr(gmid, "SG13_CORNER_LIB", tmp_path / "missing" / "cornerMOSlv.lib")
    monkeypatch.setattr(gmid, "SG13_TABLE_DIR", table.parent)
    with pytest.raises(SystemExit, match="SG13G2 kit not found"):
        gmid.sg13_main()
    assert not table.exists()
