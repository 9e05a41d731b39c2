import numpy as np
import pytest

from chroma_span import MeasurementError, sparam
from writers import BAND1_HZ, CENTRES1_HZ, band_grid


def largest_spread(frequency, s21_db, centres):
    return max(sparam.band_flatness(frequency, s21_db, centre) for centre in centres)


@pytest.mark.parametrize("where", ["first", "last"])
def test_dip_at_a_band_edge_point_counts(where):
    # 12 dB everywhere but one edge point of the group, which droops 1 dB
    frequency = band_grid()
    s21_db = np.full(len(frequency), 12.0)
    s21_db[0 if where == "first" else -1] = 11.0
    assert largest_spread(frequency, s21_db, CENTRES1_HZ) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("where", ["first", "last"])
def test_dip_at_a_band_edge_point_counts_on_the_written_grid(where):
    # the same on a grid as printed into the Touchstone file, six significant digits
    frequency = np.array([float(f"{value:e}") for value in band_grid()])
    s21_db = np.full(len(frequency), 12.0)
    s21_db[0 if where == "first" else -1] = 11.0
    assert largest_spread(frequency, s21_db, CENTRES1_HZ) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("first_db, last_db", [(0.4, 0.9), (0.9, 0.4)])
def test_largest_band_spread_wins(first_db, last_db):
    # a step inside band 1 and another inside band 3, of unequal size
    frequency = band_grid()
    s21_db = np.full(len(frequency), 12.0)
    s21_db[frequency < 3.3e9] += first_db
    s21_db[frequency > 4.6e9] -= last_db
    assert largest_spread(frequency, s21_db, CENTRES1_HZ) == pytest.approx(max(first_db, last_db), abs=1e-12)


def test_band_without_points_fails():
    frequency = np.linspace(*BAND1_HZ, 159)
    frequency = frequency[frequency < 4.3e9]
    with pytest.raises(MeasurementError, match="4.488 GHz"):
        largest_spread(frequency, np.full(len(frequency), 12.0), CENTRES1_HZ)
