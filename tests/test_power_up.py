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


def gauss(time, centre, width):
    return np.exp(-(((time - centre) / width) ** 2))


def settling(time, level, excess=0.2):
    after = np.clip(time - RAMP, 0, None)
    return np.where(time < RAMP, level * time / RAMP, level * (1 + excess * np.exp(-after / TAU)))


def write_ramp(directory, id1=None, id2=None, drains=True):
    time = ramp_times(2e-6)
    id1 = settling(time, ID1) if id1 is None else id1(time)
    id2 = settling(time, ID2) if id2 is None else id2(time)
    columns = {"time": time, "ivdd": id1 + id2 + settling(time, IREST), "vdd": 1.8 * np.minimum(time / RAMP, 1), "out": 0 * time}
    if drains:
        columns.update(id1=id1, id2=id2)
    write_wrdata(directory / "ramp.txt", columns)


# A 10 ns power-up whose peaks sit on the 10 ps grid after the edge: VDS1
# 1.65 V at 11 ns, VDG2 -1.35 V at 10.1 ns (G2 kicked above M2's drain),
# 27 mA at 15 ns
def powerup_columns(time, rise=10e-9, g2_tau=8e-9):
    ramp = np.minimum(time / rise, 1)
    return {
        "time": time,
        "ivdd": 15e-3 * ramp + 12e-3 * gauss(time, 15e-9, 3e-9),
        "vdd": 1.8 * ramp,
        "g1": 0.9 * (1 - np.exp(-time / 5e-9)),
        "g2": 1.05 * ramp + 0.45 * np.exp(-time / g2_tau) * ramp,
        "vds1": 1.45 * ramp + 0.2 * gauss(time, 11e-9, 1e-9),
        "vdg1": 0.5 * ramp + 0.4 * gauss(time, 10.3e-9, 1e-9),
        "vds2": 0.78 * ramp + 0.02 * gauss(time, 100e-9, 10e-9),
        "vdg2": -0.2 * ramp - 1.15 * gauss(time, 10.1e-9, 1e-9),
        "vds3": 0.85 * ramp + 0.55 * gauss(time, 10.5e-9, 1e-9),
        "vdg3": -0.16 * ramp + 0.77 * gauss(time, 10.6e-9, 1e-9),
    }


PEAKS = {"vds1": 1.65, "vdg1": 0.9, "vds2": 0.8, "vdg2": 1.35, "vds3": 1.4, "vdg3": 0.61}


def write_powerup(directory, stop=150e-9, step=10e-12, change=None, **shape):
    columns = powerup_columns(printed_times(stop, step), **shape)
    if change:
        change(columns)
    write_wrdata(directory / "powerup.txt", columns)


def full_case(directory):
    write_ramp(directory)
    write_kick(directory, DECAYING)
    write_powerup(directory)
    return directory


def measure(directory):
    return power.measure(directory, drains=True, powerup=True)


def test_all_figures(tmp_path):
    figures = measure(full_case(tmp_path))
    assert list(figures) == [
        "pdc_mw", "idd_ma", "ipeak_ma", "ring_out_mv", "kick_peak_mv", "id1_ma", "id2_ma",
        "powerup_vds1_v", "powerup_vdg1_v", "powerup_vds2_v", "powerup_vdg2_v", "powerup_vds3_v", "powerup_vdg3_v",
        "powerup_vdev_max_v", "powerup_ipeak_ma",
    ]


def test_drain_currents(tmp_path):
    figures = measure(full_case(tmp_path))
    assert figures["id1_ma"] == pytest.approx(ID1 * 1e3, rel=1e-6)
    assert figures["id2_ma"] == pytest.approx(ID2 * 1e3, rel=1e-6)
    assert figures["idd_ma"] == pytest.approx((ID1 + ID2 + IREST) * 1e3, rel=1e-6)


def test_power_up_peaks(tmp_path):
    figures = measure(full_case(tmp_path))
    for name, peak in PEAKS.items():
        assert figures[f"powerup_{name}_v"] == pytest.approx(peak, abs=1e-6), name
    assert figures["powerup_vdev_max_v"] == pytest.approx(1.65, abs=1e-6)
    assert figures["powerup_ipeak_ma"] == pytest.approx(27, abs=1e-6)


@pytest.mark.parametrize(
    "name, bump, peak",
    [("vdg2", -0.6, 1.95), ("vdg3", 1.2, 1.81), ("vds3", 0.25, 1.651)],
    ids=["negative in the middle", "last column", "third column"],
)
def test_largest_device_voltage_anywhere(tmp_path, name, bump, peak):
    # bump adds to the existing peak: -1.35 - 0.6, 0.61 + 1.2, 1.4 + 0.251
    full_case(tmp_path)

    def change(columns):
        centre = {"vdg2": 10.1e-9, "vdg3": 10.6e-9, "vds3": 10.5e-9}[name]
        columns[name] = columns[name] + (bump + (1e-3 if name == "vds3" else 0)) * gauss(columns["time"], centre, 1e-9)

    write_powerup(tmp_path, change=change)
    figures = measure(tmp_path)
    assert figures["powerup_vdev_max_v"] == pytest.approx(peak, abs=1e-6)
    assert figures[f"powerup_{name}_v"] == pytest.approx(peak, abs=1e-6)


def test_old_figures_without_options(tmp_path):
    write_ramp(tmp_path, drains=False)
    write_kick(tmp_path, DECAYING)
    figures = power.measure(tmp_path)
    assert list(figures) == ["pdc_mw", "idd_ma", "ipeak_ma", "ring_out_mv", "kick_peak_mv"]


def test_drain_columns_missing(tmp_path):
    full_case(tmp_path)
    write_ramp(tmp_path, drains=False)
    with pytest.raises(MeasurementError, match="no column 'id1'"):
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


def test_missing_power_up_file(tmp_path):
    full_case(tmp_path)
    (tmp_path / "powerup.txt").unlink()
    with pytest.raises(MeasurementError, match="powerup.txt: missing"):
        measure(tmp_path)


def test_missing_power_up_column(tmp_path):
    full_case(tmp_path)
    write_powerup(tmp_path, change=lambda columns: columns.pop("vdg3"))
    with pytest.raises(MeasurementError, match="no column 'vdg3'"):
        measure(tmp_path)


def test_gate_still_moving_fails(tmp_path):
    # G2 recovers with 12 ns: 0.45 V (exp(-50 / 12) - exp(-150 / 12)) = 6.9 mV in the last 100 ns
    full_case(tmp_path)
    write_powerup(tmp_path, g2_tau=12e-9)
    with pytest.raises(MeasurementError, match=r"g2 still moves 6\.9[0-9] mV in the last 100 ns"):
        measure(tmp_path)


def test_slow_edge_fails(tmp_path):
    full_case(tmp_path)
    write_powerup(tmp_path, rise=50e-9)
    with pytest.raises(MeasurementError, match="takes 49.[0-9]+ ns to rise"):
        measure(tmp_path)


def test_supply_already_up_fails(tmp_path):
    full_case(tmp_path)

    def change(columns):
        columns["vdd"] = 0 * columns["vdd"] + 1.8

    write_powerup(tmp_path, change=change)
    with pytest.raises(MeasurementError, match="not from 0 V"):
        measure(tmp_path)


def test_coarse_step_fails(tmp_path):
    full_case(tmp_path)
    write_powerup(tmp_path, step=20e-12)
    with pytest.raises(MeasurementError, match="time step 20 ps is over 10 ps"):
        measure(tmp_path)


def test_short_record_fails(tmp_path):
    full_case(tmp_path)
    write_powerup(tmp_path, stop=80e-9)
    with pytest.raises(MeasurementError, match="too short"):
        measure(tmp_path)


def test_options():
    options = power.parse_options(["--drains", "--power-up"])
    assert (options.drains, options.power_up) == (True, True)
    options = power.parse_options([])
    assert (options.drains, options.power_up) == (False, False)


def test_entry_point_with_options(tmp_path):
    full_case(tmp_path)
    printed = printed_figures(run("power", tmp_path, "--drains", "--power-up"))
    assert printed["powerup_vdev_max_v"] == pytest.approx(1.65, abs=1e-5)
    assert printed["id2_ma"] == pytest.approx(ID2 * 1e3, rel=1e-5)


def test_entry_point_fails_without_power_up_file(tmp_path):
    write_ramp(tmp_path)
    write_kick(tmp_path, DECAYING)
    result = run("power", tmp_path, "--power-up")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "powerup.txt: missing" in result.stderr
