import math

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import model as behavioural
from chroma_span.evm import evm_at_output, sweep_corner
from chroma_span.ofdm import band_group

GROUP1 = band_group(1)

NOISE_HZ = np.array([1.584e9, 9.504e9])


def flat_model(gain=3.0, phase=0.0, noise_w_hz=1e-40, amplitude_max=1.0, cubic=0.0):
    am_am = np.zeros(behavioural.ORDER + 1)
    am_am[0] = gain
    # b = g a (1 - c a^2), written in x = a / amplitude_max
    am_am[1] = -gain * cubic * amplitude_max**2
    return behavioural.Model(
        "test", 3.96e9, 1.584e9, 9.504e9,
        np.zeros(0, dtype=complex), np.zeros(0, dtype=complex), gain * np.exp(1j * phase),
        amplitude_max, am_am, np.zeros(behavioural.ORDER), NOISE_HZ, np.full(2, noise_w_hz),
    )


@pytest.mark.parametrize("phase", [1.1, -2.3])
def test_pure_gain_and_phase_rotation_give_no_evm(phase):
    operating = evm_at_output(flat_model(gain=3.0, phase=phase), -14.0, GROUP1, symbols=30)
    assert operating.evm.evm_db < -150
    assert operating.output_dbm == pytest.approx(-14.0, abs=0.005)
    assert operating.input_dbm == pytest.approx(-14.0 - 20 * math.log10(3), abs=0.005)


@pytest.mark.parametrize("density", [1e-17, 4e-17])
def test_noise_at_known_density_gives_its_evm(density):
    # EVM^2 = N0 B / P with B = 528 MHz and P the average output power
    expected = 10 * math.log10(density * 528e6 / 1e-3 / 10 ** (-14.0 / 10))
    operating = evm_at_output(flat_model(noise_w_hz=density), -14.0, GROUP1, symbols=200)
    assert operating.evm.evm_db == pytest.approx(expected, abs=0.1)


def test_third_order_error_rises_two_db_per_db():
    model = flat_model(cubic=2000.0, amplitude_max=0.012)
    low = evm_at_output(model, -24.0, GROUP1, symbols=30).evm.evm_db
    high = evm_at_output(model, -14.0, GROUP1, symbols=30).evm.evm_db
    assert high - low == pytest.approx(20, abs=1.5)


def test_level_past_the_fitted_steps_is_refused():
    model = flat_model(cubic=2000.0, amplitude_max=0.012)
    with pytest.raises(behavioural.RangeError, match="does not extrapolate"):
        evm_at_output(model, 0.0, GROUP1, symbols=30)


def test_level_that_does_not_settle_fails_the_sweep():
    # Noise alone puts -11 dBm into the load, 9 dB over the sweep's first level of -20 dBm, so no
    # input lands there. That fails the run: it is not a level past the fitted tone steps.
    density = 1e-3 * 10 ** (-11 / 10) / 4.224e9
    with pytest.raises(MeasurementError, match="did not settle at -20 dBm"):
        sweep_corner(flat_model(noise_w_hz=density), GROUP1)


@pytest.mark.parametrize("code", [5, 6, 7])
def test_each_band_alone_with_noise_at_known_density(code):
    # one band on air all the time sees the same 528 MHz of noise as the hopping signal
    density = 1e-17
    expected = 10 * math.log10(density * 528e6 / 1e-3 / 10 ** (-14.0 / 10))
    operating = evm_at_output(flat_model(noise_w_hz=density), -14.0, GROUP1, symbols=200, code=code)
    assert operating.sent.bands.tolist() == [code - 5] * 200
    assert operating.evm.evm_db == pytest.approx(expected, abs=0.1)
    assert operating.output_dbm == pytest.approx(-14.0, abs=0.005)


def test_unknown_code_is_refused():
    with pytest.raises(MeasurementError, match="time-frequency code 3 is not modelled"):
        evm_at_output(flat_model(), -14.0, GROUP1, symbols=30, code=3)
