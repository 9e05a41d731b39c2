import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import model as behavioural

FIT_HZ = np.linspace(1.584e9, 9.504e9, 793)
BAND_HZ = (3.168e9, 4.752e9)
NOISE = (np.array([1.584e9, 9.504e9]), np.array([1e-19, 1e-19]))

# Q = 2 resonance at 5 GHz
RESONANCE_RAD_S = 2 * np.pi * 5e9
QUALITY = 2.0
POLE = RESONANCE_RAD_S * (-1 / (2 * QUALITY) + 1j * np.sqrt(1 - 1 / (4 * QUALITY**2)))
RESIDUE = RESONANCE_RAD_S * (0.8 + 1.5j)
CONSTANT = 0.5


def resonance(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return CONSTANT + RESIDUE / (s - POLE) + np.conj(RESIDUE) / (s - np.conj(POLE))


def straight_steps(gain=5.0, count=20):
    amplitude = np.logspace(-3, -1, count)
    return amplitude, gain * amplitude + 0j


def flat_model(gain=5.0):
    return behavioural.Model(
        "test", 3.96e9, FIT_HZ[0], FIT_HZ[-1],
        np.zeros(0, dtype=complex), np.zeros(0, dtype=complex), complex(gain),
        1.0, np.r_[gain, np.zeros(behavioural.ORDER)], np.zeros(behavioural.ORDER),
        NOISE[0], NOISE[1],
    )


# S21 fit with a complex pole pair

def test_resonance_fitted_over_the_whole_range():
    # The residue is complex, so its conjugate partner differs from it, and the
    # response is 1.9 to 6.3 in magnitude across the range.
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, resonance(FIT_HZ)), straight_steps(), NOISE)
    ratio = model.s21(FIT_HZ) / resonance(FIT_HZ)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.02
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1


def test_resonance_pole_recovered():
    poles, _, _ = behavioural.fit_s21(FIT_HZ, resonance(FIT_HZ))
    nearest = poles[np.argmin(np.abs(poles - POLE))]
    assert nearest == pytest.approx(POLE, rel=1e-3)
    assert np.all(poles.real < 0)


def test_resonance_survives_the_parameter_file(tmp_path):
    model = behavioural.fit("tt", 3.96e9, (FIT_HZ, resonance(FIT_HZ)), straight_steps(), NOISE)
    behavioural.save(model, tmp_path / "tt.txt")
    again = behavioural.load(tmp_path / "tt.txt")
    ratio = again.s21(FIT_HZ) / resonance(FIT_HZ)
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.02
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1


# fit_errors band window

def test_fit_errors_ignore_a_deviation_outside_the_band():
    frequency = FIT_HZ.copy()
    s21 = np.full(len(frequency), 5.0 + 0j)
    outside = (frequency < BAND_HZ[0]) | (frequency > BAND_HZ[1])
    s21[outside] *= 2
    s21_error, am_am_error, _ = behavioural.fit_errors(flat_model(), (frequency, s21), straight_steps(), BAND_HZ)
    assert s21_error == pytest.approx(0.0, abs=1e-9)
    assert am_am_error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("where", ["first", "last"])
def test_fit_errors_count_a_deviation_at_the_band_edge(where):
    # 1 dB off at the edge point of the band alone, on a grid that holds both edges exactly
    frequency = np.linspace(1.584e9, 9.504e9, 801)
    frequency[np.argmin(np.abs(frequency - BAND_HZ[0]))] = BAND_HZ[0]
    frequency[np.argmin(np.abs(frequency - BAND_HZ[1]))] = BAND_HZ[1]
    s21 = np.full(len(frequency), 5.0 + 0j)
    edge = BAND_HZ[0] if where == "first" else BAND_HZ[1]
    s21[frequency == edge] *= 10 ** (1 / 20)
    s21_error, _, _ = behavioural.fit_errors(flat_model(), (frequency, s21), straight_steps(), BAND_HZ)
    assert s21_error == pytest.approx(1.0, abs=1e-9)


# parameter file with an unstable pole

@pytest.mark.parametrize("real_part", ["1.000000000000e+09", "0.000000000000e+00"])
def test_right_half_plane_pole_refused_on_load(tmp_path, real_part):
    model = behavioural.fit("tt", 3.96e9, (FIT_HZ, resonance(FIT_HZ)), straight_steps(), NOISE)
    path = tmp_path / "tt.txt"
    behavioural.save(model, path)
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("pole = "))
    fields = lines[index].split()
    fields[2] = real_part
    lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="right half-plane"):
        behavioural.load(path)
