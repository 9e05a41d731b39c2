import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import ground
from writers import WIDE1_HZ, wide_grid, write_runs, write_touchstone

# S11 = S22 = 0.5, S21 = 4, S12 = r, all real:
#   delta = 0.25 - 4 r and K = (0.5 + delta^2) / 8 r,
# so K = 1 and delta = 0 exactly at r = 1/16. Above it K falls below 1.
BORDER_S12 = 1 / 16


def two_port(s12):
    s = np.zeros((len(s12), 2, 2))
    s[:, 0, 0] = 0.5
    s[:, 1, 1] = 0.5
    s[:, 1, 0] = 4.0
    s[:, 0, 1] = s12
    return s


def k_and_delta(s12):
    delta = 0.25 - 4 * s12
    return (0.5 + delta**2) / (8 * s12), abs(delta)


def nearest(frequency, target):
    return int(np.argmin(np.abs(np.log(frequency / target))))


def dip(frequency, centre=3.1e9):
    # 1 at the grid point nearest the centre, 0.5 everywhere else
    shape = np.full(len(frequency), 0.5)
    shape[nearest(frequency, centre)] = 1.0
    return shape


def write_sweep(directory, inductances, s12_of, grid=None):
    grid = wide_grid() if grid is None else grid
    write_runs(directory / "ground.txt", ("index", "inductance_h"), list(enumerate(inductances)))
    for index, inductance in enumerate(inductances):
        write_touchstone(directory / f"ground_{index}.s2p", grid, two_port(s12_of(inductance, grid)))
    return directory


def border_at(inductance_h, centre=3.1e9):
    # r reaches 1/16 at the dip when the inductance reaches inductance_h
    return lambda inductance, frequency: BORDER_S12 * inductance / inductance_h * dip(frequency, centre)


STEPS = np.arange(1, 25) * 5e-12


def test_first_failure_sets_the_tolerance(tmp_path):
    # the border at 77.5 pH: 75 pH holds, 80 pH fails
    figures = ground.measure(write_sweep(tmp_path, STEPS, border_at(77.5e-12)), WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(75, abs=1e-6)
    assert figures["ground_sweep_top_ph"] == pytest.approx(120, abs=1e-6)
    assert figures["ground_unstable_steps"] == 24 - 15
    assert figures["ground_fail_ph"] == pytest.approx(80, abs=1e-6)

    k, delta = k_and_delta(BORDER_S12 * 80 / 77.5)
    assert figures["ground_fail_k_min"] == pytest.approx(k, rel=1e-6)
    assert figures["ground_fail_k_min"] < 1
    assert figures["ground_fail_delta_max"] == pytest.approx(max(delta, k_and_delta(BORDER_S12 * 40 / 77.5)[1]), rel=1e-6)
    frequency = wide_grid()
    assert figures["ground_fail_ghz"] == pytest.approx(frequency[nearest(frequency, 3.1e9)] / 1e9, rel=1e-6)


@pytest.mark.parametrize("centre", [0.2e9, 15e9])
def test_failure_anywhere_in_the_wide_sweep(tmp_path, centre):
    figures = ground.measure(write_sweep(tmp_path, STEPS, border_at(52.5e-12, centre)), WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(50, abs=1e-6)
    frequency = wide_grid()
    assert figures["ground_fail_ghz"] == pytest.approx(frequency[nearest(frequency, centre)] / 1e9, rel=1e-6)


def test_no_failure_is_the_top_of_the_sweep(tmp_path):
    figures = ground.measure(write_sweep(tmp_path, STEPS, border_at(500e-12)), WIDE1_HZ)
    assert list(figures) == ["ground_tolerance_ph", "ground_sweep_top_ph", "ground_unstable_steps"]
    assert figures["ground_tolerance_ph"] == pytest.approx(120, abs=1e-6)
    assert figures["ground_sweep_top_ph"] == pytest.approx(120, abs=1e-6)
    assert figures["ground_unstable_steps"] == 0


def test_failure_at_the_first_step(tmp_path):
    figures = ground.measure(write_sweep(tmp_path, STEPS, border_at(4e-12)), WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == 0
    assert figures["ground_fail_ph"] == pytest.approx(5, abs=1e-6)


def test_recovery_above_the_first_failure_does_not_count(tmp_path):
    # unstable at 60 and 65 pH alone
    def s12(inductance, frequency):
        scale = 1.2 if 57.5e-12 < inductance < 67.5e-12 else 0.5
        return BORDER_S12 * scale * dip(frequency)

    figures = ground.measure(write_sweep(tmp_path, STEPS, s12), WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(55, abs=1e-6)
    assert figures["ground_unstable_steps"] == 2


def test_delta_alone_fails_a_step(tmp_path):
    # With S11 = S22 = 0 and |S12 S21| = 1.2, K = 1.0167 stays above 1 but delta = 1.2
    write_sweep(tmp_path, STEPS, border_at(500e-12))
    s = np.zeros((len(wide_grid()), 2, 2))
    s[:, 1, 0] = 4.0
    s[:, 0, 1] = 0.01
    s[40, 0, 1] = 0.3
    for index in range(6, len(STEPS)):
        write_touchstone(tmp_path / f"ground_{index}.s2p", wide_grid(), s)
    figures = ground.measure(tmp_path, WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(30, abs=1e-6)
    assert figures["ground_fail_k_min"] == pytest.approx((1 + 1.2**2) / 2.4, rel=1e-6)
    assert figures["ground_fail_delta_max"] == pytest.approx(1.2, rel=1e-6)
    assert figures["ground_fail_ghz"] == pytest.approx(wide_grid()[40] / 1e9, rel=1e-6)


@pytest.mark.parametrize("deeper_first", [True, False])
def test_fail_k_is_the_lowest_of_two_dips(tmp_path, deeper_first):
    # Both dips are unstable from 50 pH on, the one at 1.5 times the border deeper
    def s12(inductance, frequency):
        low, high = (1.5, 1.1) if deeper_first else (1.1, 1.5)
        if inductance < 47.5e-12:
            low = high = 0.9
        scale = np.full(len(frequency), 0.5)
        scale[nearest(frequency, 1e9)] = low
        scale[nearest(frequency, 8e9)] = high
        return BORDER_S12 * scale

    figures = ground.measure(write_sweep(tmp_path, STEPS, s12), WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(45, abs=1e-6)
    assert figures["ground_fail_k_min"] == pytest.approx(k_and_delta(BORDER_S12 * 1.5)[0], rel=1e-6)
    frequency = wide_grid()
    expected = frequency[nearest(frequency, 1e9 if deeper_first else 8e9)]
    assert figures["ground_fail_ghz"] == pytest.approx(expected / 1e9, rel=1e-6)


def test_missing_step_file(tmp_path):
    write_sweep(tmp_path, STEPS, border_at(77.5e-12))
    (tmp_path / "ground_7.s2p").unlink()
    with pytest.raises(MeasurementError, match="ground_7.s2p: missing"):
        ground.measure(tmp_path, WIDE1_HZ)


def test_missing_inductance_table(tmp_path):
    write_sweep(tmp_path, STEPS, border_at(77.5e-12))
    (tmp_path / "ground.txt").unlink()
    with pytest.raises(MeasurementError, match="ground.txt: missing"):
        ground.measure(tmp_path, WIDE1_HZ)


@pytest.mark.parametrize(
    "inductances, message",
    [
        (np.concatenate((STEPS[:5], STEPS[4:])), "does not rise"),
        (np.concatenate((STEPS[:5], STEPS[3:4], STEPS[5:])), "does not rise"),
        (STEPS + 5e-12, "starts at 10 pH, above 5 pH"),
        (np.concatenate((STEPS[:5], STEPS[6:])), "step of 10 pH to index 5, coarser than 5 pH"),
        (-STEPS, "not positive"),
    ],
    ids=["repeated", "falling", "late start", "coarse", "negative"],
)
def test_bad_inductance_list(tmp_path, inductances, message):
    write_sweep(tmp_path, inductances, lambda inductance, frequency: BORDER_S12 * 0.5 + 0 * frequency)
    with pytest.raises(MeasurementError, match=message):
        ground.measure(tmp_path, WIDE1_HZ)


def test_finer_steps_from_below_5_ph(tmp_path):
    inductances = np.arange(1, 40) * 2.5e-12
    figures = ground.measure(write_sweep(tmp_path, inductances, border_at(63.75e-12)), WIDE1_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(62.5, abs=1e-6)


@pytest.mark.parametrize(
    "grid, message",
    [
        (wide_grid()[:-20], "short of 20 GHz"),
        (wide_grid()[10:], "above 0.1 GHz"),
        (np.geomspace(0.1e9, 20e9, 58), "coarser than 50 points a decade"),
    ],
    ids=["short", "late", "coarse"],
)
def test_bad_wide_grid(tmp_path, grid, message):
    write_sweep(tmp_path, STEPS, border_at(77.5e-12), grid=grid)
    with pytest.raises(MeasurementError, match=message):
        ground.measure(tmp_path, WIDE1_HZ)


def test_grid_changing_between_steps(tmp_path):
    write_sweep(tmp_path, STEPS, border_at(77.5e-12))
    grid = np.geomspace(0.1e9, 20e9, 130)
    write_touchstone(tmp_path / "ground_3.s2p", grid, two_port(np.full(len(grid), 0.01)))
    with pytest.raises(MeasurementError, match="ground_3.s2p: frequency grid differs"):
        ground.measure(tmp_path, WIDE1_HZ)


def test_index_column_must_count(tmp_path):
    write_sweep(tmp_path, STEPS, border_at(77.5e-12))
    write_runs(tmp_path / "ground.txt", ("index", "inductance_h"), [(0, 5e-12), (2, 10e-12)])
    with pytest.raises(MeasurementError, match="index column"):
        ground.measure(tmp_path, WIDE1_HZ)
