import math
from dataclasses import replace

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import model as behavioural

FIT_HZ = np.linspace(1.584e9, 9.504e9, 793)
NOISE = (np.array([1.584e9, 9.504e9]), np.array([1e-19, 1e-19]))


def one_pole(frequency, gain=5.0, pole_hz=5e9):
    return gain / (1 + 1j * frequency / pole_hz)


def cubic_steps(gain=5.0, cubic=40.0, count=33):
    # b = g a (1 - c a^2) peaks at a = 1 / sqrt(3 c); the steps stop short of it
    top = 0.9 / math.sqrt(3 * cubic)
    amplitude = top * np.logspace(-1.5, 0, count)
    return amplitude, gain * amplitude * (1 - cubic * amplitude**2) + 0j


def flat_model(gain=5.0, phase=0.0, noise_w_hz=1e-19, amplitude_max=1.0):
    return behavioural.Model(
        "test", 3.96e9, 1.584e9, 9.504e9,
        np.zeros(0, dtype=complex), np.zeros(0, dtype=complex), gain * np.exp(1j * phase),
        amplitude_max, np.r_[gain, np.zeros(behavioural.ORDER)], np.zeros(behavioural.ORDER),
        NOISE[0], np.full(2, noise_w_hz),
    )


# S21 fit

def test_one_pole_recovered():
    poles, residues, constant = behavioural.fit_s21(FIT_HZ, one_pole(FIT_HZ))
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, one_pole(FIT_HZ)), cubic_steps(), NOISE)
    probe = np.array([1.6e9, 3.168e9, 3.96e9, 5e9, 9.5e9])
    assert np.allclose(model.s21(probe), one_pole(probe), rtol=1e-5)
    assert abs(model.s21(5e9)) == pytest.approx(5 / math.sqrt(2), rel=1e-5)
    assert np.degrees(np.angle(model.s21(5e9))) == pytest.approx(-45, abs=1e-3)
    assert np.all(poles.real < 0)


def test_s21_refuses_frequencies_outside_the_fit():
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, one_pole(FIT_HZ)), cubic_steps(), NOISE)
    with pytest.raises(behavioural.RangeError, match="fitted only"):
        model.s21([1.0e9, 4e9])
    with pytest.raises(behavioural.RangeError):
        model.s21(12e9)


def test_too_few_s21_points_fail():
    with pytest.raises(MeasurementError, match="too few"):
        behavioural.fit_s21(FIT_HZ[:10], one_pole(FIT_HZ[:10]))


# AM-AM and AM-PM

def test_cubic_compressor_gives_its_p1db():
    gain, cubic = 5.0, 40.0
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / cubic)
    expected = 10 * math.log10((gain * amplitude * 10 ** (-1 / 20)) ** 2 / 1e-3)
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, np.full(len(FIT_HZ), gain + 0j)), cubic_steps(gain, cubic), NOISE)
    assert model.op1db_dbm() == pytest.approx(expected, abs=0.01)

    # a quarter of the cubic term puts P1dB 6 dB higher
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, np.full(len(FIT_HZ), gain + 0j)), cubic_steps(gain, cubic / 4), NOISE)
    assert model.op1db_dbm() == pytest.approx(expected + 10 * math.log10(4), abs=0.01)


def test_phase_curve_sign_and_size():
    amplitude, output = cubic_steps()
    rotation = 0.3 * (amplitude / amplitude[-1]) ** 2
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, np.full(len(FIT_HZ), 5 + 0j)), (amplitude, output * np.exp(1j * rotation)), NOISE)
    assert model.phase_shift(amplitude[-1]) == pytest.approx(0.3, abs=1e-6)
    assert model.phase_shift(amplitude[0]) == pytest.approx(rotation[0], abs=1e-6)
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, np.full(len(FIT_HZ), 5 + 0j)), (amplitude, output * np.exp(-1j * rotation)), NOISE)
    assert model.phase_shift(amplitude[-1]) == pytest.approx(-0.3, abs=1e-6)


def test_refuses_to_extrapolate_past_the_largest_step():
    amplitude, output = cubic_steps()
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, np.full(len(FIT_HZ), 5 + 0j)), (amplitude, output), NOISE)
    model.output_amplitude(amplitude[-1])
    with pytest.raises(behavioural.RangeError, match="does not extrapolate"):
        model.output_amplitude(amplitude[-1] * 1.01)
    with pytest.raises(behavioural.RangeError):
        model.forward(np.full(64, amplitude[-1] * 1.1), 4.224e9, 3.96e9)


def test_no_compression_short_of_1db_fails():
    amplitude, output = cubic_steps()
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, np.full(len(FIT_HZ), 5 + 0j)), (amplitude[:20], output[:20]), NOISE)
    with pytest.raises(behavioural.RangeError, match="short of 1 dB"):
        model.op1db_dbm()


def test_steps_must_rise():
    amplitude, output = cubic_steps()
    with pytest.raises(MeasurementError, match="rise"):
        behavioural.fit_curves(amplitude[::-1], output[::-1])


# forward path

def test_forward_applies_s21_at_each_frequency():
    model = behavioural.fit("test", 3.96e9, (FIT_HZ, one_pole(FIT_HZ)), cubic_steps(), NOISE)
    sample_rate, count = 4.224e9, 1024
    time = np.arange(count) / sample_rate
    for offset in (-528e6, 0.0, 528e6):
        bin_hz = round(offset / (sample_rate / count)) * sample_rate / count
        tone = 1e-4 * np.exp(2j * np.pi * bin_hz * time)
        output = model.forward(tone, sample_rate, 3.96e9)
        assert np.allclose(output / tone, one_pole(3.96e9 + bin_hz), rtol=1e-6)


def test_forward_drive_takes_the_magnitude_of_s21():
    # S21 of 5 at 2 rad and b = g a (1 - 20 a^2): a tone of 0.1 sqrt(W) at the carrier drives the
    # curves at 0.1 and leaves 0.8 of its small-signal gain, whatever the phase of S21
    model = replace(flat_model(gain=5.0, phase=2.0), am_am=np.r_[5.0, -100.0, np.zeros(behavioural.ORDER - 1)])
    tone = np.full(64, 0.1 + 0j)
    output = model.forward(tone, 4.224e9, 3.96e9)
    assert np.allclose(output, 0.8 * 5.0 * np.exp(2j) * tone, rtol=1e-12)


def test_forward_noise_has_its_density():
    model = flat_model(gain=1.0, noise_w_hz=2e-18)
    sample_rate = 4.224e9
    output = model.forward(np.zeros(2**18), sample_rate, 3.96e9, rng=np.random.default_rng(3))
    density = np.mean(np.abs(output) ** 2) / sample_rate
    assert density == pytest.approx(2e-18, rel=0.02)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    model = behavioural.fit("tt", 3.96e9, (FIT_HZ, one_pole(FIT_HZ)), cubic_steps(), NOISE)
    path = tmp_path / "tt.txt"
    behavioural.save(model, path, ("test model",))
    again = behavioural.load(path)
    assert again.corner == "tt"
    assert np.allclose(again.s21(FIT_HZ), model.s21(FIT_HZ), rtol=1e-9)
    assert again.op1db_dbm() == pytest.approx(model.op1db_dbm(), abs=1e-9)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("am_pm = ", "am_pm = 1 "), "am_pm takes"),
        (lambda text: text.replace("amplitude_max = ", "amplitude_max = x"), "not a number"),
        (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("noise")) + "\n", "no 'noise'"),
        (lambda text: text + "gain = 3\n", "unknown entry"),
        (lambda text: text[: len(text) // 2], "cut short"),
        (lambda text: text.replace("constant = ", "constant: "), "expected 'name = value'"),
    ],
)
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    model = behavioural.fit("tt", 3.96e9, (FIT_HZ, one_pole(FIT_HZ)), cubic_steps(), NOISE)
    path = tmp_path / "tt.txt"
    behavioural.save(model, path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        behavioural.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        behavioural.load(tmp_path / "ss_hot.txt")
