import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import power
from test_entry_points import figures as printed_figures
from test_entry_points import run
from test_power import DECAYING, ramp_times, write_kick
from writers import printed_times, write_wrdata

ID1 = 4.4e-3
ID2 = 9.3e-3
IREST = 1.3e-3
RAMP = 1e-6
TAU = 65e-9

# idle nodes after the ramp: M1 VDS 1.30, VDG 0.55, M3 VDB 1.80, VSB 0.85
IDLE = {"ld1": 1.35, "g1": 0.80, "s1": 0.05, "casc": 0.85, "g2": 0.70, "s2": 0.05, "ld2": 1.80, "g3": 1.80}


def gauss(time, centre, width):
    return np.exp(-(((time - centre) / width) ** 2))


def settling(time, level, excess=0.2):
    after = np.clip(time - RAMP, 0, None)
    return np.where(time < RAMP, level * time / RAMP, level * (1 + excess * np.exp(-after / TAU)))


def write_ramp(directory, id1=None, id2=None, drains=True, nodes=True):
    time = ramp_times(2e-6)
    id1 = settling(time, ID1) if id1 is None else id1(time)
    id2 = settling(time, ID2) if id2 is None else id2(time)
    ramp = np.minimum(time / RAMP, 1)
    columns = {"time": time, "ivdd": id1 + id2 + settling(time, IREST), "vdd": 1.8 * ramp, "out": 0 * time}
    if drains:
        columns.update(id1=id1, id2=id2)
    if nodes:
        columns.update({name: level * ramp for name, level in IDLE.items()})
    write_wrdata(directory / "ramp.txt", columns)


# A 10 ns power-up. Its peaks sit on grid points after the edge: VDS1 1.60 V at 11 ns, VDB3
# 2.30 V at 10.5 ns, 27 mA at 15 ns. G2 is kicked up and recovers with 8 ns.
def powerup_columns(time, rise=10e-9, g2_tau=8e-9):
    ramp = np.minimum(time / rise, 1)
    return {
        "time": time,
        "ivdd": 15e-3 * ramp + 12e-3 * gauss(time, 15e-9, 3e-9),
        "vdd": 1.8 * ramp,
        "ld1": 1.45 * ramp + 0.2 * gauss(time, 11e-9, 1e-9),
        "g1": 0.8 * (1 - np.exp(-time / 5e-9)),
        "s1": 0.05 * ramp,
        "casc": 0.8 * ramp,
        "g2": 0.7 * ramp + 0.45 * np.exp(-time / g2_tau) * ramp,
        "s2": 0.05 * ramp,
        "ld2": 1.8 * ramp + 0.5 * gauss(time, 10.5e-9, 1e-9),
        "g3": 1.8 * ramp,
    }


EDGE_STOP = 60e-9


def write_edge(directory, stop=EDGE_STOP, step=10e-12, change=None, **shape):
    columns = powerup_columns(printed_times(stop, step), **shape)
    if change:
        change(columns)
    write_wrdata(directory / "powerup.txt", columns)


def write_settle(directory, stop=300e-9, step=100e-12, change=None, **shape):
    columns = powerup_columns(printed_times(stop, step), **shape)
    if change:
        change(columns)
    write_wrdata(directory / "settle.txt", columns)


def full_case(directory):
    write_ramp(directory)
    write_kick(directory, DECAYING)
    write_edge(directory)
    write_settle(directory)
    return directory


def measure(directory):
    return power.measure(directory, drains=True, powerup=True)


def test_all_figures(tmp_path):
    figures = measure(full_case(tmp_path))
    assert list(figures) == [
        "pdc_mw", "idd_ma", "ipeak_ma", "ring_out_mv", "kick_peak_mv", "id1_ma", "id2_ma",
        "ramp_vdev_max_v", "ramp_vbody_max_v", "ramp_vbs_max_v",
        "powerup_vds_v", "powerup_vgs_v", "powerup_vdg_v", "powerup_vdb_v", "powerup_vsb_v", "powerup_vgb_v",
        "powerup_vdev_max_v", "powerup_vbody_max_v", "powerup_vbs_max_v", "powerup_ipeak_ma",
    ]


def test_drain_currents(tmp_path):
    figures = measure(full_case(tmp_path))
    assert figures["id1_ma"] == pytest.approx(ID1 * 1e3, rel=1e-6)
    assert figures["id2_ma"] == pytest.approx(ID2 * 1e3, rel=1e-6)
    assert figures["idd_ma"] == pytest.approx((ID1 + ID2 + IREST) * 1e3, rel=1e-6)


def test_ramp_device_voltages(tmp_path):
    figures = measure(full_case(tmp_path))
    assert figures["ramp_vdev_max_v"] == pytest.approx(1.30, abs=1e-6)
    assert figures["ramp_vbody_max_v"] == pytest.approx(1.80, abs=1e-6)
    assert figures["ramp_vbs_max_v"] == pytest.approx(0.0, abs=1e-9)


def test_power_up_peaks(tmp_path):
    figures = measure(full_case(tmp_path))
    assert figures["powerup_vds_v"] == pytest.approx(1.60, abs=1e-6)
    assert figures["powerup_vdb_v"] == pytest.approx(2.30, abs=1e-6)
    assert figures["powerup_vgb_v"] == pytest.approx(1.80, abs=1e-6)
    assert figures["powerup_vsb_v"] == pytest.approx(0.80, abs=1e-6)
    assert figures["powerup_vgs_v"] == pytest.approx(1.00, abs=1e-6)
    assert figures["powerup_vdev_max_v"] == pytest.approx(1.60, abs=1e-6)
    assert figures["powerup_vbody_max_v"] == pytest.approx(2.30, abs=1e-6)
    assert figures["powerup_ipeak_ma"] == pytest.approx(27, abs=1e-6)


def bump(node, height, centre, record):
    def change(columns):
        columns[node] = columns[node] + height * gauss(columns["time"], centre, 1e-9 if record == "edge" else 10e-9)

    return change


def test_late_peak_from_the_settling_record(tmp_path):
    # CASC rises 1.0 V at 150 ns, past the edge record: VSB3 1.80 V and VDS2 1.75 V
    full_case(tmp_path)
    write_settle(tmp_path, change=bump("casc", 1.0, 150e-9, "settle"))
    figures = measure(tmp_path)
    assert figures["powerup_vsb_v"] == pytest.approx(1.80, abs=1e-6)
    assert figures["powerup_vds_v"] == pytest.approx(1.75, abs=1e-6)
    assert figures["powerup_vdev_max_v"] == pytest.approx(1.80, abs=1e-6)


def test_late_supply_current_from_the_settling_record(tmp_path):
    # 20 mA more at 150 ns, past the edge record, on the settled 15 mA: 35 mA against the
    # edge's 27 mA
    full_case(tmp_path)
    write_settle(tmp_path, change=bump("ivdd", 20e-3, 150e-9, "settle"))
    assert measure(tmp_path)["powerup_ipeak_ma"] == pytest.approx(35, abs=1e-6)


def test_settling_record_inside_the_edge_record_is_not_read(tmp_path):
    # the coarse record's own view of the edge does not count, the 10 ps record does
    full_case(tmp_path)
    write_settle(tmp_path, change=bump("ld2", 1.0, 25e-9, "settle"))
    figures = measure(tmp_path)
    assert figures["powerup_vdb_v"] == pytest.approx(2.30, abs=1e-6)


@pytest.mark.parametrize(
    "node, height, pair",
    [("ld1", 0.7, "powerup_vds_v"), ("ld2", -0.9, "powerup_vds_v"), ("g2", -1.9, "powerup_vgs_v")],
    ids=["M1 drain", "M3 drain below its source", "M2 gate below its source"],
)
def test_largest_device_voltage_anywhere(tmp_path, node, height, pair):
    # At 30 ns VDS1 reaches 1.40 + 0.7 V, and VDS3 dips from 1.0 to 0.1 V, so M1's 1.60 V at
    # 11 ns stays the largest VDS. G2 is 0.7 + 0.45 exp(-30 / 8) - 1.9 = -1.189 V, so VGS2 reads
    # -1.239 V and VDG2 0.8 + 1.189 = 1.989 V.
    full_case(tmp_path)
    write_edge(tmp_path, change=bump(node, height, 30e-9, "edge"))
    write_settle(tmp_path, change=bump(node, height, 30e-9, "edge"))
    figures = measure(tmp_path)
    gate = 0.7 + 0.45 * np.exp(-30 / 8) - 1.9
    expected, largest = {"ld1": (2.10, 2.10), "ld2": (1.60, 1.60), "g2": (0.05 - gate, 0.8 - gate)}[node]
    assert figures[pair] == pytest.approx(expected, abs=1e-3)
    assert figures["powerup_vdev_max_v"] == pytest.approx(largest, abs=1e-3)


def test_forward_body_bias(tmp_path):
    # S1 dips to -0.25 V at 30 ns
    full_case(tmp_path)
    change = bump("s1", -0.3, 30e-9, "edge")
    write_edge(tmp_path, change=change)
    write_settle(tmp_path, change=change)
    assert measure(tmp_path)["powerup_vbs_max_v"] == pytest.approx(0.25, abs=1e-3)


def test_old_figures_without_options(tmp_path):
    write_ramp(tmp_path, drains=False, nodes=False)
    write_kick(tmp_path, DECAYING)
    figures = power.measure(tmp_path)
    assert list(figures) == ["pdc_mw", "idd_ma", "ipeak_ma", "ring_out_mv", "kick_peak_mv"]


def test_drain_columns_missing(tmp_path):
    full_case(tmp_path)
    write_ramp(tmp_path, drains=False)
    with pytest.raises(MeasurementError, match="no column 'id1'"):
        measure(tmp_path)


def test_ramp_node_columns_missing(tmp_path):
    full_case(tmp_path)
    write_ramp(tmp_path, nodes=False)
    with pytest.raises(MeasurementError, match="ramp.txt: no column 'ld1'"):
        measure(tmp_path)


def test_drifting_drain_current_fails(tmp_path):
    full_case(tmp_path)
    write_ramp(tmp_path, id2=lambda time: ID2 * (1 + 3e5 * (time - 2e-6)))
    with pytest.raises(MeasurementError, match=r"ramp.txt: M2 drain current drifts \+1\.51% between"):
        measure(tmp_path)


def test_reversed_drain_current_fails(tmp_path):
    full_case(tmp_path)
    write_ramp(tmp_path, id1=lambda time: -settling(time, ID1))
    with pytest.raises(MeasurementError, match="mean id1 .* is not positive"):
        measure(tmp_path)


@pytest.mark.parametrize("name", ["powerup.txt", "settle.txt"])
def test_missing_power_up_file(tmp_path, name):
    full_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name}: missing"):
        measure(tmp_path)


@pytest.mark.parametrize("writer, name", [(write_edge, "powerup.txt"), (write_settle, "settle.txt")])
def test_missing_power_up_column(tmp_path, writer, name):
    full_case(tmp_path)
    writer(tmp_path, change=lambda columns: columns.pop("s2"))
    with pytest.raises(MeasurementError, match=f"{name}: no column 's2'"):
        measure(tmp_path)


def test_gate_still_moving_fails(tmp_path):
    # G2 recovers with 40 ns: 0.45 V (exp(-200 / 40) - exp(-300 / 40)) = 2.78 mV in the last 100 ns
    full_case(tmp_path)
    write_edge(tmp_path, g2_tau=40e-9)
    write_settle(tmp_path, g2_tau=40e-9)
    with pytest.raises(MeasurementError, match=r"settle.txt: g2 still moves 2\.78 mV in the last 100 ns"):
        measure(tmp_path)


@pytest.mark.parametrize("writer, name", [(write_edge, "powerup.txt"), (write_settle, "settle.txt")])
def test_slow_edge_fails(tmp_path, writer, name):
    full_case(tmp_path)
    writer(tmp_path, rise=20e-9)
    with pytest.raises(MeasurementError, match=f"{name}: vdd takes 19.[0-9]+ ns to rise"):
        measure(tmp_path)


def test_supply_already_up_fails(tmp_path):
    full_case(tmp_path)

    def change(columns):
        columns["vdd"] = 0 * columns["vdd"] + 1.8

    write_edge(tmp_path, change=change)
    with pytest.raises(MeasurementError, match="not from 0 V"):
        measure(tmp_path)


def test_coarse_edge_step_fails(tmp_path):
    full_case(tmp_path)
    write_edge(tmp_path, step=20e-12)
    with pytest.raises(MeasurementError, match="powerup.txt: time step 20 ps is over 10 ps"):
        measure(tmp_path)


def test_coarse_settling_step_fails(tmp_path):
    full_case(tmp_path)
    write_settle(tmp_path, step=200e-12)
    with pytest.raises(MeasurementError, match="settle.txt: time step 200 ps is over 100 ps"):
        measure(tmp_path)


def test_short_edge_record_fails(tmp_path):
    # vdd is within 1 % at 9.9 ns, so 45 ns leaves 35 ns of ringing
    full_case(tmp_path)
    write_edge(tmp_path, stop=45e-9)
    with pytest.raises(MeasurementError, match="powerup.txt: record ends 35.1 ns after vdd settles"):
        measure(tmp_path)


def test_short_settling_record_fails(tmp_path):
    full_case(tmp_path)
    write_settle(tmp_path, stop=80e-9)
    with pytest.raises(MeasurementError, match="settle.txt: .* too short"):
        measure(tmp_path)


def test_records_of_different_power_ups_fail(tmp_path):
    # G2 10 mV apart where the records meet, at 0.7 + 0.45 exp(-60 / 8) = 0.7002 V
    full_case(tmp_path)
    write_settle(tmp_path, change=lambda columns: columns.update(g2=columns["g2"] + 0.01))
    with pytest.raises(MeasurementError, match="settle.txt: g2 is 0.7102 V at 60 ns against 0.7002 V"):
        measure(tmp_path)


def test_options():
    options = power.parse_options(["--drains", "--power-up"])
    assert (options.drains, options.power_up) == (True, True)
    options = power.parse_options([])
    assert (options.drains, options.power_up) == (False, False)


def test_entry_point_with_options(tmp_path):
    full_case(tmp_path)
    printed = printed_figures(run("power", tmp_path, "--drains", "--power-up"))
    assert printed["powerup_vdev_max_v"] == pytest.approx(1.60, abs=1e-5)
    assert printed["id2_ma"] == pytest.approx(ID2 * 1e3, rel=1e-5)


def test_entry_point_fails_without_power_up_file(tmp_path):
    write_ramp(tmp_path)
    write_kick(tmp_path, DECAYING)
    result = run("power", tmp_path, "--power-up")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "powerup.txt: missing" in result.stderr


def test_isolated_cascode_in_the_power_up(tmp_path):
    # With M3's body on casc its 2.30 V drain peak reads 1.50 V to the body, so M1's drain
    # (1.65 V at 11 ns, 1.35 V idle) sets the body pairs
    figures = power.measure(full_case(tmp_path), drains=True, powerup=True, isolated=("m3",))
    assert figures["powerup_vdb_v"] == pytest.approx(1.65, abs=1e-6)
    assert figures["powerup_vbody_max_v"] == pytest.approx(1.65, abs=1e-6)
    assert figures["ramp_vbody_max_v"] == pytest.approx(1.35, abs=1e-6)
    assert figures["powerup_vdev_max_v"] == pytest.approx(1.60, abs=1e-6)
    assert power.parse_options(["--isolated", "m3"]).isolated == ("m3",)
