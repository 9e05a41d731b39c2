import math
import re
from pathlib import Path

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import sparam
from chroma_span.touchstone import load, parse
from writers import GROUP1, band_grid, touchstone_text, wide_grid, write_touchstone

CASES = Path(__file__).parent / "cases"

# Hand-worked two-port, the same at every frequency:
#   S11 = 0.6j, S21 = 3, S12 = 0.05j, S22 = -0.4
#   delta = S11 S22 - S12 S21 = -0.24j - 0.15j = -0.39j, |delta| = 0.39
#   K = (1 - 0.36 - 0.16 + 0.39^2) / (2 * 0.05 * 3) = 0.6321 / 0.3 = 2.107
HAND = np.array([[0.6j, 0.05j], [3.0, -0.4]])
HAND_K = 2.107
HAND_DELTA = 0.39


def sweep(grid, matrix=HAND):
    return np.repeat(np.asarray(matrix, dtype=complex)[None], len(grid), axis=0)


def write_pair(directory, band=None, wide=None):
    write_touchstone(directory / "band.s2p", band_grid(), sweep(band_grid()) if band is None else band)
    write_touchstone(directory / "wide.s2p", wide_grid(), sweep(wide_grid()) if wide is None else wide)
    return directory


def nodal_s21(frequency):
    # Two nodes of tests/cases/formats.sp driven from port 1 (EMF 1 V, 50 ohm)
    omega = 2 * np.pi * frequency
    feedback = 1j * omega * 10e-15
    load = 1j * omega * 0.5e-12
    matrix = np.array([[2 / 50 + feedback, -feedback], [0.1 - feedback, 2 / 50 + load + feedback]])
    _, out = np.linalg.solve(matrix, np.array([1 / 50, 0]))
    return 2 * out


def test_hand_worked_two_port(tmp_path):
    figures = sparam.measure(write_pair(tmp_path), *GROUP1)
    assert figures["k_min"] == pytest.approx(HAND_K, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(HAND_DELTA, abs=1e-6)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert figures["s21_3960_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)


def test_rollett_matches_formula_on_ngspice_case():
    k_worst, delta_worst = [], []
    for name in ("band.s2p", "wide.s2p"):
        path = CASES / name
        _, s = parse(path)
        s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
        delta = s11 * s22 - s12 * s21
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))

        measured_k, measured_delta = sparam.rollett(load(path), path)
        assert np.allclose(measured_k, k, rtol=1e-9, atol=0)
        assert np.allclose(measured_delta, abs(delta), rtol=1e-9, atol=0)
        k_worst.append(k.min())
        delta_worst.append(abs(delta).max())

    figures = sparam.measure(CASES, *GROUP1)
    assert figures["k_min"] == pytest.approx(min(k_worst), rel=1e-9)
    assert figures["delta_max"] == pytest.approx(max(delta_worst), rel=1e-9)


def test_ngspice_case_matches_nodal_analysis():
    figures = sparam.measure(CASES, *GROUP1)
    expected = 20 * math.log10(abs(nodal_s21(3.96e9)))
    assert figures["s21_3960_db"] == pytest.approx(expected, abs=1e-4)
    band = 20 * np.log10([abs(nodal_s21(f)) for f in band_grid()])
    assert figures["s21_min_db"] == pytest.approx(band.min(), abs=1e-4)


def test_centre_gain_is_interpolated(tmp_path):
    # S21 rises 1 dB per GHz, and on a 160-point grid 3.96 GHz falls midway
    # between two points
    grid = np.linspace(3.168e9, 4.752e9, 160)
    band = sweep(grid)
    band[:, 1, 0] = 10 ** ((grid - 3.168e9) / 1e9 / 20) * 3
    write_touchstone(tmp_path / "band.s2p", grid, band)
    write_touchstone(tmp_path / "wide.s2p", wide_grid(), sweep(wide_grid()))
    figures = sparam.measure(tmp_path, *GROUP1)
    assert figures["s21_3960_db"] == pytest.approx(20 * math.log10(3) + 0.792, abs=1e-5)


def flatness_case(directory, s21_db, grid=None):
    grid = band_grid() if grid is None else grid
    band = sweep(grid)
    band[:, 1, 0] = 3 * 10 ** (s21_db / 20)
    write_touchstone(directory / "band.s2p", grid, band)
    write_touchstone(directory / "wide.s2p", wide_grid(), sweep(wide_grid()))
    return sparam.measure(directory, *GROUP1)


BAND_NAMES = ("flatness_3432_db", "flatness_3960_db", "flatness_4488_db")


@pytest.mark.parametrize("band_index", [0, 1, 2])
def test_flatness_is_the_worst_band(tmp_path, band_index):
    # a 0.5 dB step inside one band, and a 0.2 dB tilt across each band that restarts at its
    # low edge, so every band holds 0.2 dB of tilt and the stepped one 0.5 dB more
    grid = band_grid()
    centres = (3.432e9, 3.960e9, 4.488e9)
    s21_db = 0.2 * ((grid - 3.168e9) % 528e6) / 528e6
    inside = np.abs(grid - centres[band_index]) < 100e6
    s21_db[inside] += 0.5
    figures = flatness_case(tmp_path, s21_db)
    assert figures["flatness_db"] == pytest.approx(0.5 + 0.2 * 364 / 528, abs=0.02)
    assert figures[BAND_NAMES[band_index]] == figures["flatness_db"]
    for other in set(range(3)) - {band_index}:
        # the tilt restarts at each band edge, where the point on the edge reads the next band's low value
        assert figures[BAND_NAMES[other]] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_per_band_figures_with_the_worst_first_or_last(tmp_path, order):
    # spreads of 0.3, 0.6 and 0.9 dB, or the reverse: a droop at each band's centre
    grid = band_grid()
    depths = (0.3, 0.6, 0.9) if order == "rising" else (0.9, 0.6, 0.3)
    s21_db = np.zeros(len(grid))
    for centre, depth in zip((3.432e9, 3.960e9, 4.488e9), depths):
        s21_db -= depth * np.exp(-(((grid - centre) / 60e6) ** 2))
    figures = flatness_case(tmp_path, s21_db)
    assert [figures[name] for name in BAND_NAMES] == pytest.approx(depths, abs=0.01)
    assert figures["flatness_db"] == pytest.approx(0.9, abs=0.01)
    assert list(figures)[-4:] == [*BAND_NAMES, "flatness_db"]


def test_droop_on_the_top_band_edge(tmp_path):
    # 1 dB down on the last point, 4.752 GHz, and flat elsewhere
    grid = band_grid()
    s21_db = np.where(grid >= 4.752e9 - 1e3, -1.0, 0.0)
    figures = flatness_case(tmp_path, s21_db)
    assert figures["flatness_4488_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["flatness_3960_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["flatness_db"] == pytest.approx(1.0, abs=1e-6)


def test_edges_between_grid_points_are_read(tmp_path):
    # A tilt of 1 dB per 528 MHz gives exactly 1 dB in every band once both edges are read.
    # The 3.696 and 4.224 GHz edges fall between grid points, and the grid points inside each
    # band span only about 521 MHz of it (0.987 dB).
    grid = band_grid()
    figures = flatness_case(tmp_path, (grid - 3.168e9) / 528e6)
    for name in BAND_NAMES:
        assert figures[name] == pytest.approx(1.0, abs=1e-4), name
    assert np.min(np.abs(grid - 3.696e9)) > 1e6


def test_flatness_of_a_flat_band(tmp_path):
    figures = sparam.measure(write_pair(tmp_path), *GROUP1)
    for name in (*BAND_NAMES, "flatness_db"):
        assert figures[name] == pytest.approx(0, abs=1e-9)


def test_band_beyond_the_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="band at 4.6 GHz runs from 4.336 to 4.864 GHz, outside the sweep"):
        sparam.band_flatness(band_grid(), np.zeros(159), 4.6e9)


@pytest.mark.parametrize("row", [0, -1, 80])
def test_swapped_port_order_is_caught(tmp_path, row):
    band = sweep(band_grid())
    swapped = band[row].copy()
    band[row, 1, 0], band[row, 0, 1] = swapped[0, 1], swapped[1, 0]
    write_pair(tmp_path, band=band)
    with pytest.raises(MeasurementError, match="swapped port order"):
        sparam.measure(tmp_path, *GROUP1)


def test_fully_swapped_file_is_caught(tmp_path):
    write_pair(tmp_path, band=sweep(band_grid(), HAND.T))
    with pytest.raises(MeasurementError, match="swapped port order"):
        sparam.measure(tmp_path, *GROUP1)


WORST = {
    "s21_min_db": ((1, 0), 2.0, 20 * math.log10(2.0)),
    "s11_max_db": ((0, 0), 0.8j, 20 * math.log10(0.8)),
    # S12 = 0.2j: delta = -0.84j, K = (1 - 0.36 - 0.16 + 0.7056) / 1.2 = 0.988
    "k_min": ((0, 1), 0.2j, 0.988),
    # S22 = -0.9: delta = -0.54j - 0.15j = -0.69j
    "delta_max": ((1, 1), -0.9, 0.69),
}


# Gain and return loss come from the band file only, K and delta from both
PLACES = [
    (name, where)
    for name in sorted(WORST)
    for where in ("band first", "band last", "wide first", "wide last")
    if name in ("k_min", "delta_max") or where.startswith("band")
]


@pytest.mark.parametrize("name, where", PLACES)
def test_worst_point_found_anywhere(tmp_path, name, where):
    (row, column), value, expected = WORST[name]
    file, position = where.split()
    band, wide = sweep(band_grid()), sweep(wide_grid())
    target = band if file == "band" else wide
    target[0 if position == "first" else -1, row, column] = value
    figures = sparam.measure(write_pair(tmp_path, band=band, wide=wide), *GROUP1)
    assert figures[name] == pytest.approx(expected, abs=1e-6)


def test_wide_points_do_not_reach_band_figures(tmp_path):
    wide = sweep(wide_grid())
    wide[:, 1, 0] = 1.5
    figures = sparam.measure(write_pair(tmp_path, wide=wide), *GROUP1)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)


# Truncated, garbled and missing files

def band_text():
    return touchstone_text(band_grid(), sweep(band_grid()))


def wide_text():
    return touchstone_text(wide_grid(), sweep(wide_grid()))


def expect_failure(directory, match, band=None, wide=None):
    (directory / "band.s2p").write_text(band_text() if band is None else band)
    (directory / "wide.s2p").write_text(wide_text() if wide is None else wide)
    with pytest.raises(MeasurementError, match=match):
        sparam.measure(directory, *GROUP1)


@pytest.mark.parametrize("file", ["band", "wide"])
def test_cut_mid_row(tmp_path, file):
    text = band_text() if file == "band" else wide_text()
    cut = text[: len(text) - 40]
    expect_failure(tmp_path, "cut short", **{file: cut})


@pytest.mark.parametrize("file", ["band", "wide"])
def test_short_row(tmp_path, file):
    text = band_text() if file == "band" else wide_text()
    cut = text[: len(text) - 40].rstrip() + "\n"
    expect_failure(tmp_path, "fields, a two-port row has 9", **{file: cut})


def test_band_cut_at_row_boundary(tmp_path):
    lines = band_text().splitlines(keepends=True)
    expect_failure(tmp_path, "band edge", band="".join(lines[:-1]))


def test_wide_cut_at_row_boundary(tmp_path):
    lines = wide_text().splitlines(keepends=True)
    expect_failure(tmp_path, "short of 20 GHz", wide="".join(lines[:-1]))


def test_band_missing_row_inside(tmp_path):
    lines = band_text().splitlines(keepends=True)
    del lines[100]
    expect_failure(tmp_path, "frequency step of 20", band="".join(lines))


def test_ngspice_band_grid_passes_step_check(tmp_path):
    # sp lin 159 steps 10.025 MHz, written to 7 digits
    assert np.max(np.diff(parse(CASES / "band.s2p")[0])) == pytest.approx(10.025e6, abs=1e3)


@pytest.mark.parametrize("field", ["abc", "nan", "1.0e-01x", "inf", "--1", "1_000"])
def test_non_numeric_field(tmp_path, field):
    lines = band_text().splitlines(keepends=True)
    words = lines[20].split()
    words[3] = field
    lines[20] = " ".join(words) + "\n"
    expect_failure(tmp_path, "not a number", band="".join(lines))


@pytest.mark.parametrize("option", ["# GHz S RI R 50", "# Hz S MA R 50", "# Hz S RI R 75", "# Hz Y RI R 50"])
def test_wrong_option_line(tmp_path, option):
    expect_failure(tmp_path, "option line", band=touchstone_text(band_grid(), sweep(band_grid()), option=option))


def test_option_line_case_insensitive(tmp_path):
    (tmp_path / "band.s2p").write_text(touchstone_text(band_grid(), sweep(band_grid()), option="# hz s ri r 50"))
    (tmp_path / "wide.s2p").write_text(wide_text())
    assert sparam.measure(tmp_path, *GROUP1)["k_min"] == pytest.approx(HAND_K, abs=1e-6)


def test_frequencies_not_increasing(tmp_path):
    lines = band_text().splitlines(keepends=True)
    lines[30], lines[31] = lines[31], lines[30]
    expect_failure(tmp_path, "not increasing", band="".join(lines))


def test_binary_file(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "band.s2p").write_bytes(bytes(range(256)) + b"\n")
    with pytest.raises(MeasurementError, match="not a text file"):
        sparam.measure(tmp_path, *GROUP1)


@pytest.mark.parametrize("file", ["band.s2p", "wide.s2p"])
def test_missing_file(tmp_path, file):
    write_pair(tmp_path)
    (tmp_path / file).unlink()
    with pytest.raises(MeasurementError, match="missing"):
        sparam.measure(tmp_path, *GROUP1)


def test_empty_file(tmp_path):
    expect_failure(tmp_path, "empty", wide="")


# Output match and isolation across the band. |S22| runs 0.2 to 0.7, so the
# worst is 20 log10(0.7) = -3.098 dB, and |S12| runs 0.01 to 0.1, so the worst
# is 20 log10(0.1) = -20 dB.
RAMPS = {
    "s22_max_db": ((1, 1), -0.2, -0.7, -3.0980),
    "s12_max_db": ((0, 1), 0.01j, 0.1j, -20.0),
}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
@pytest.mark.parametrize("name", sorted(RAMPS))
def test_worst_over_band_in_either_order(tmp_path, name, order):
    (row, column), best, worst, expected = RAMPS[name]
    values = np.linspace(best, worst, len(band_grid()))
    band = sweep(band_grid())
    band[:, row, column] = values[::-1] if order == "worst first" else values
    figures = sparam.measure(write_pair(tmp_path, band=band), *GROUP1)
    assert figures[name] == pytest.approx(expected, abs=1e-4)


# S12 or S21 at zero leaves K with nothing under it. S21 = 0 in the band
# fails the port order check first, so it is placed in the wide file.
ZERO_POINTS = [
    ("band", 0, (0, 1), "3.168"),
    ("band", -1, (0, 1), "4.752"),
    ("wide", 0, (1, 0), "0.1"),
    ("wide", -1, (1, 0), "19.95"),
    ("wide", -1, (0, 1), "19.95"),
]


@pytest.mark.parametrize("file, row, entry, ghz", ZERO_POINTS)
def test_k_undefined_is_an_error(tmp_path, file, row, entry, ghz):
    band, wide = sweep(band_grid()), sweep(wide_grid())
    target = band if file == "band" else wide
    target[(row, *entry)] = 0
    write_pair(tmp_path, band=band, wide=wide)
    match = rf"{file}.s2p: K undefined at {re.escape(ghz)} GHz"
    with pytest.raises(MeasurementError, match=match):
        sparam.measure(tmp_path, *GROUP1)

    path = tmp_path / f"{file}.s2p"
    with pytest.raises(MeasurementError, match=match):
        sparam.rollett(load(path), path)


# Wide sweep low edge, 0.1 GHz with 0.5 % tolerance
@pytest.mark.parametrize("start, accepted", [(0.1e9, True), (0.1004e9, True), (0.102e9, False), (0.2e9, False)])
def test_wide_sweep_low_edge(tmp_path, start, accepted):
    grid = start * (20e9 / start) ** (np.arange(116) / 115)
    write_touchstone(tmp_path / "band.s2p", band_grid(), sweep(band_grid()))
    write_touchstone(tmp_path / "wide.s2p", grid, sweep(grid))
    if accepted:
        assert sparam.measure(tmp_path, *GROUP1)["k_min"] == pytest.approx(HAND_K, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match=rf"wide.s2p: starts at {start / 1e9:g} GHz, above 0.1 GHz"):
            sparam.measure(tmp_path, *GROUP1)


# Band low edge, 3.168 GHz with 1 MHz tolerance. Moving the first point down
# would also open a step over 10 MHz, so only upward moves are tried.
@pytest.mark.parametrize("offset, accepted", [(0.0, True), (0.9e6, True), (1.5e6, False), (5e6, False)])
def test_band_sweep_low_edge(tmp_path, offset, accepted):
    grid = band_grid()
    grid[0] += offset
    write_touchstone(tmp_path / "band.s2p", grid, sweep(grid))
    write_touchstone(tmp_path / "wide.s2p", wide_grid(), sweep(wide_grid()))
    if accepted:
        assert sparam.measure(tmp_path, *GROUP1)["k_min"] == pytest.approx(HAND_K, abs=1e-6)
    else:
        match = rf"band.s2p: starts at {grid[0] / 1e9:.6g} GHz, not at the 3.168 GHz band edge"
        with pytest.raises(MeasurementError, match=match):
            sparam.measure(tmp_path, *GROUP1)


def test_band_sweep_missing_first_row(tmp_path):
    lines = band_text().splitlines(keepends=True)
    del lines[5]
    expect_failure(tmp_path, r"starts at 3.178\d* GHz, not at the 3.168 GHz band edge", band="".join(lines))


@pytest.mark.parametrize("field", ["1e999", "-1.0e+400"])
def test_overflowing_field(tmp_path, field):
    lines = band_text().splitlines(keepends=True)
    words = lines[20].split()
    words[3] = field
    lines[20] = " ".join(words) + "\n"
    expect_failure(tmp_path, rf"band.s2p:21: '{re.escape(field)}' is out of range", band="".join(lines))
