import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import function
from writers import CENTRES1_HZ, printed_times, write_runs, write_wrdata

CASES = Path(__file__).parent / "cases"
CENTRES = (3.432e9, 3.960e9, 4.488e9)


def nodal_gain_db(frequency):
    # Two nodes of tests/cases/formats.sp, port 1 EMF V into 50 ohm, port 2
    # as the 50 ohm load. Transducer gain is |2 vout / V|^2.
    omega = 2 * np.pi * frequency
    feedback = 1j * omega * 10e-15
    load = 1j * omega * 0.5e-12
    matrix = np.array([[2 / 50 + feedback, -feedback], [0.1 - feedback, 2 / 50 + load + feedback]])
    _, out = np.linalg.solve(matrix, np.array([1 / 50, 0]))
    return 20 * math.log10(abs(2 * out))


def test_ngspice_case_matches_nodal_analysis():
    figures = function.measure(CASES, CENTRES1_HZ)
    assert list(figures) == ["gain_3432_db", "gain_3960_db", "gain_4488_db", "gain_min_db"]

    # Trapezoidal integration at 5 ps reads about 0.015 dB low here, and the
    # error falls as the square of the step (0.0006 dB at 1 ps).
    for name, frequency in zip(figures, CENTRES):
        assert figures[name] == pytest.approx(nodal_gain_db(frequency), abs=0.025)
    assert figures["gain_min_db"] == figures["gain_4488_db"]


def write_tones(directory, gains, pin=-25.0, frequencies=CENTRES, stop=5e-9):
    rows = []
    for index, (frequency, gain) in enumerate(zip(frequencies, gains)):
        time = printed_times(stop, 5e-12)
        amplitude = math.sqrt(100 * 1e-3 * 10 ** ((pin + gain) / 10))
        out = 0.2 + amplitude * np.sin(2 * np.pi * frequency * time) + 0.1 * amplitude * np.sin(6 * np.pi * frequency * time)
        write_wrdata(directory / f"tone_{index}.txt", {"time": time, "out": out})
        rows.append((index, frequency, pin))
    write_runs(directory / "tones.txt", ("index", "freq_hz", "pin_dbm"), rows)
    return directory


@pytest.mark.parametrize("worst", [0, 2])
def test_known_gains(tmp_path, worst):
    gains = [12.0, 11.5, 12.5]
    gains[worst] = 9.25
    figures = function.measure(write_tones(tmp_path, gains), CENTRES1_HZ)
    for name, gain in zip(["gain_3432_db", "gain_3960_db", "gain_4488_db"], gains):
        assert figures[name] == pytest.approx(gain, abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(9.25, abs=1e-3)


def test_tone_order_is_free(tmp_path):
    figures = function.measure(write_tones(tmp_path, [1.0, 2.0, 3.0], frequencies=CENTRES[::-1]), CENTRES1_HZ)
    assert figures["gain_4488_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["gain_3432_db"] == pytest.approx(3.0, abs=1e-3)


def test_tones_table_cut_at_row_boundary(tmp_path):
    write_tones(tmp_path, [10.0, 10.0, 10.0])
    path = tmp_path / "tones.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:3]))
    with pytest.raises(MeasurementError, match="expected 3.432, 3.96 and 4.488 GHz"):
        function.measure(tmp_path, CENTRES1_HZ)


def test_tone_off_a_band_centre(tmp_path):
    write_tones(tmp_path, [10.0, 10.0, 10.0], frequencies=(3.432e9, 3.96e9, 4.5e9))
    with pytest.raises(MeasurementError, match="expected 3.432"):
        function.measure(tmp_path, CENTRES1_HZ)


@pytest.mark.parametrize("file", ["tones.txt", "tone_0.txt", "tone_2.txt"])
def test_missing_file(tmp_path, file):
    write_tones(tmp_path, [10.0, 10.0, 10.0])
    (tmp_path / file).unlink()
    with pytest.raises(MeasurementError, match=f"{file}: missing"):
        function.measure(tmp_path, CENTRES1_HZ)


def test_ngspice_tone_cut_short(tmp_path):
    for path in CASES.glob("tone*.txt"):
        shutil.copy(path, tmp_path)
    path = tmp_path / "tone_1.txt"
    path.write_text(path.read_text()[:-7])
    with pytest.raises(MeasurementError, match="tone_1.txt: last row has no newline"):
        function.measure(tmp_path, CENTRES1_HZ)


def test_record_too_short(tmp_path):
    write_tones(tmp_path, [10.0, 10.0, 10.0], stop=3e-9)
    with pytest.raises(MeasurementError, match="need 10"):
        function.measure(tmp_path, CENTRES1_HZ)
