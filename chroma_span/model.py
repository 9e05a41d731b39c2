"""Behavioural model of the driver at one corner."""

import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError, parse_number, read_text

LOAD_OHM = 50.0

# S21 order: the fewest poles, up to 10, that hold the fit within 1e-5 of S21 over the whole
# range (about 1e-4 dB and 6e-4 degrees). The extracted cores take 8 or 9.
POLES_MAX = 10
S21_TOLERANCE = 1e-5
RELOCATIONS_MAX = 50

# odd powers a to a^15 for AM-AM, even powers a^2 to a^14 for AM-PM
ORDER = 7

# ngspice prints 9 to 10 digits, so an input just past the last step is still that step
RANGE_TOLERANCE = 1e-6


class RangeError(MeasurementError):
    pass


@dataclass
class Model:
    """S21 as a rational function, the tone curves at tone_hz as polynomials, and noise as a table.

    Amplitudes are envelope magnitudes in sqrt(W): a tone of available power P has a = sqrt(P),
    and the output envelope b delivers abs(b)^2 into the 50 ohm load.
    """

    corner: str
    tone_hz: float
    fit_low_hz: float
    fit_high_hz: float
    poles: np.ndarray
    residues: np.ndarray
    constant: complex
    amplitude_max: float
    am_am: np.ndarray
    am_pm: np.ndarray
    noise_hz: np.ndarray
    noise_w_hz: np.ndarray

    # linear part: H(s) = d + sum r/(s - p) + conj(r)/(s - conj(p)), a real pole taken once
    def s21(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = float(np.min(frequency)), float(np.max(frequency))
        if low < self.fit_low_hz * (1 - RANGE_TOLERANCE) or high > self.fit_high_hz * (1 + RANGE_TOLERANCE):
            raise RangeError(
                f"S21 asked for {low / 1e9:.4g} to {high / 1e9:.4g} GHz, fitted only from "
                f"{self.fit_low_hz / 1e9:.4g} to {self.fit_high_hz / 1e9:.4g} GHz"
            )
        return rational(frequency, self.poles, self.residues, self.constant)

    # AM-AM: b = amplitude_max * sum c_k x^(2k+1), x = a / amplitude_max
    def _check_amplitude(self, amplitude):
        largest = float(np.max(amplitude)) if np.size(amplitude) else 0.0
        if largest > self.amplitude_max * (1 + RANGE_TOLERANCE):
            raise RangeError(
                f"input amplitude reaches {amplitude_dbm(largest):+.2f} dBm, past the largest fitted step "
                f"at {amplitude_dbm(self.amplitude_max):+.2f} dBm: the model does not extrapolate"
            )

    def output_amplitude(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        self._check_amplitude(amplitude)
        x = amplitude / self.amplitude_max
        return self.amplitude_max * np.polynomial.polynomial.polyval(x, _odd(self.am_am))

    # AM-PM: phase = sum p_k x^(2k), zero at small signal
    def phase_shift(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        self._check_amplitude(amplitude)
        x = amplitude / self.amplitude_max
        return np.polynomial.polynomial.polyval(x, _even(self.am_pm))

    # complex gain of the curves relative to their own small-signal gain
    def compression(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        self._check_amplitude(amplitude)
        x = amplitude / self.amplitude_max
        relative = np.polynomial.polynomial.polyval(x**2, self.am_am) / self.am_am[0]
        return relative * np.exp(1j * self.phase_shift(amplitude))

    def noise_density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = float(np.min(frequency)), float(np.max(frequency))
        if low < self.noise_hz[0] * (1 - RANGE_TOLERANCE) or high > self.noise_hz[-1] * (1 + RANGE_TOLERANCE):
            raise RangeError(
                f"noise asked for {low / 1e9:.4g} to {high / 1e9:.4g} GHz, simulated only from "
                f"{self.noise_hz[0] / 1e9:.4g} to {self.noise_hz[-1] / 1e9:.4g} GHz"
            )
        return np.interp(frequency, self.noise_hz, self.noise_w_hz)

    def forward(self, envelope, sample_rate, carrier, rng=None):
        """Output envelope for an input envelope sampled at sample_rate around carrier.

        S21 acts on the spectrum. The curves then act on the envelope, driven by the filtered
        signal referred back to the input through S21 at the tone, because the compression sits
        in the output stage and sees the signal that the stages ahead have shaped. Noise is added
        last, from rng (none when rng is None).
        """
        envelope = np.asarray(envelope, dtype=complex)
        if envelope.ndim != 1 or len(envelope) < 2:
            raise MeasurementError("envelope must be a 1-D array of at least 2 samples")
        if not np.all(np.isfinite(envelope)):
            raise MeasurementError("envelope holds non-finite samples")
        offset = np.fft.fftfreq(len(envelope), 1 / sample_rate)
        frequency = carrier + offset

        linear = np.fft.ifft(np.fft.fft(envelope) * self.s21(frequency))
        drive = np.abs(linear) / abs(self.s21(self.tone_hz))
        output = linear * self.compression(drive)

        if rng is not None:
            white = (rng.standard_normal(len(envelope)) + 1j * rng.standard_normal(len(envelope))) * math.sqrt(sample_rate / 2)
            output = output + np.fft.ifft(np.fft.fft(white) * np.sqrt(self.noise_density(frequency)))
        return output

    def tone_gain_db(self, amplitude):
        return 20 * np.log10(np.abs(self.s21(self.tone_hz) * self.compression(amplitude)))

    def op1db_dbm(self):
        """Output 1-dB compression point of a tone at tone_hz, from the fitted curves alone."""
        amplitude = self.amplitude_max * np.linspace(1e-3, 1, 20001)
        drop = 20 * np.log10(np.abs(self.compression(amplitude)))
        past = np.nonzero(drop <= -1)[0]
        if len(past) == 0:
            raise RangeError(
                f"the fitted curves compress only {-drop.min():.2f} dB up to "
                f"{amplitude_dbm(self.amplitude_max):+.2f} dBm input, short of 1 dB"
            )
        index = past[0]
        fraction = (drop[index - 1] + 1) / (drop[index - 1] - drop[index])
        point = amplitude[index - 1] + fraction * (amplitude[index] - amplitude[index - 1])
        return amplitude_dbm(point) + float(self.tone_gain_db(point))


def rational(frequency, poles, residues, constant):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.full(s.shape, constant, dtype=complex)
    for pole, residue in zip(poles, residues):
        response += residue / (s - pole)
        if pole.imag != 0:
            response += np.conj(residue) / (s - np.conj(pole))
    return response


def amplitude_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 1e-3)


def dbm_amplitude(power_dbm):
    return math.sqrt(1e-3 * 10 ** (power_dbm / 10))


def _odd(coefficients):
    series = np.zeros(2 * len(coefficients))
    series[1::2] = coefficients
    return series


def _even(coefficients):
    series = np.zeros(2 * len(coefficients) + 1)
    series[2::2] = coefficients
    return series


# fits

def fit_order(network, order):
    """Vector fit from order // 2 complex pairs and order % 2 real poles spread over the range,
    and whether its pole relocation settled."""
    from skrf.vectorFitting import VectorFitting

    fitter = VectorFitting(network)
    fitter.max_iterations = RELOCATIONS_MAX
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=order % 2, n_poles_cmplx=order // 2, fit_proportional=False)
    settled = len(fitter.delta_max_history) < RELOCATIONS_MAX
    poles = np.asarray(fitter.poles, dtype=complex)
    return poles, np.asarray(fitter.residues[0], dtype=complex), complex(fitter.constant_coeff[0]), settled


def fit_s21(frequency, s21):
    """Poles, residues and constant of the lowest-order rational fit that holds S21 to S21_TOLERANCE.

    The order climbs one pole at a time. Poles beyond what the response holds have nothing to fit.
    They drift far above the range with residues that cancel, the relocation never settles, and
    the answer then depends on the rounding of the BLAS kernel.
    """
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if len(frequency) < 4 * POLES_MAX:
        raise MeasurementError(f"{len(frequency)} S21 points are too few for a fit of up to {POLES_MAX} poles")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s21.reshape(-1, 1, 1), z0=LOAD_OHM)

    for order in range(1, POLES_MAX + 1):
        poles, residues, constant, settled = fit_order(network, order)
        error = np.abs(rational(frequency, poles, residues, constant) - s21)
        if settled and np.all(error <= S21_TOLERANCE * np.abs(s21)):
            break
    if not settled:
        raise MeasurementError(f"the S21 fit of {POLES_MAX} poles did not settle in {RELOCATIONS_MAX} relocations")
    if np.any(poles.real >= 0):
        raise MeasurementError("the S21 fit has a pole in the right half-plane")
    return poles, residues, constant


def fit_curves(amplitude, output):
    """AM-AM and AM-PM polynomials from tone steps (input amplitude, complex output phasor)."""
    amplitude = np.asarray(amplitude, dtype=float)
    output = np.asarray(output, dtype=complex)
    if len(amplitude) < 2 * ORDER + 2:
        raise MeasurementError(f"{len(amplitude)} tone steps are too few for polynomials of order {ORDER}")
    if np.any(np.diff(amplitude) <= 0):
        raise MeasurementError("tone steps must rise in amplitude")
    if np.any(np.abs(output) <= 0):
        raise MeasurementError("a tone step has no output")
    amplitude_max = float(amplitude[-1])
    x = amplitude / amplitude_max

    # relative weights, so that the small steps fit as well as the compressed ones
    magnitude = np.abs(output)
    basis = np.stack([x ** (2 * k + 1) for k in range(ORDER + 1)], axis=1) * amplitude_max
    am_am, *_ = np.linalg.lstsq(basis / magnitude[:, None], np.ones_like(magnitude), rcond=None)

    # the constant term is the small-signal phase, which S21 already carries
    phase = np.unwrap(np.angle(output))
    basis = np.stack([x ** (2 * k) for k in range(ORDER + 1)], axis=1)
    am_pm, *_ = np.linalg.lstsq(basis, phase - phase[0], rcond=None)
    return amplitude_max, am_am, am_pm[1:]


def fit(corner, tone_hz, sparam, tones, noise):
    """Model from one corner's runs: sparam = (Hz, S21), tones = (sqrt W in, complex sqrt W out),
    noise = (Hz, W/Hz added into the load)."""
    frequency, s21 = sparam
    poles, residues, constant = fit_s21(frequency, s21)
    amplitude_max, am_am, am_pm = fit_curves(*tones)
    noise_hz, noise_w_hz = (np.asarray(values, dtype=float) for values in noise)
    if len(noise_hz) < 2 or np.any(np.diff(noise_hz) <= 0):
        raise MeasurementError("noise frequencies must rise, at least 2 of them")
    if np.any(noise_w_hz <= 0):
        raise MeasurementError("noise density must be positive")
    return Model(
        corner, float(tone_hz), float(frequency[0]), float(frequency[-1]),
        poles, residues, constant, amplitude_max, am_am, am_pm, noise_hz, noise_w_hz,
    )


def fit_errors(model, sparam, tones, band_hz):
    """Largest S21 error in band (dB), largest AM-AM (dB) and AM-PM (degrees) error over the steps."""
    frequency, s21 = sparam
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    s21_error = np.max(np.abs(20 * np.log10(np.abs(model.s21(frequency[inside]) / s21[inside]))))

    amplitude, output = tones
    am_am_error = np.max(np.abs(20 * np.log10(model.output_amplitude(amplitude) / np.abs(output))))
    # against the fit's own small-signal phase, which is the mean residual of a fit with a constant
    phase = np.unwrap(np.angle(output))
    residual = phase - phase[0] - model.phase_shift(amplitude)
    am_pm_error = np.max(np.abs(np.degrees(residual - np.mean(residual))))
    return float(s21_error), float(am_am_error), float(am_pm_error)


# parameter files

SCALARS = ("tone_hz", "fit_low_hz", "fit_high_hz", "amplitude_max")


def save(model, path, comments=()):
    lines = [f"# {line}" for line in comments]
    lines.append(f"corner = {model.corner}")
    for name in SCALARS:
        lines.append(f"{name} = {getattr(model, name):.12e}")
    lines.append(f"constant = {model.constant.real:.12e} {model.constant.imag:.12e}")
    for pole, residue in zip(model.poles, model.residues):
        lines.append(f"pole = {pole.real:.12e} {pole.imag:.12e} {residue.real:.12e} {residue.imag:.12e}")
    lines.append("am_am = " + " ".join(f"{value:.12e}" for value in model.am_am))
    lines.append("am_pm = " + " ".join(f"{value:.12e}" for value in model.am_pm))
    for frequency, density in zip(model.noise_hz, model.noise_w_hz):
        lines.append(f"noise = {frequency:.9e} {density:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    counts = {"pole": 4, "noise": 2, "constant": 2, "am_am": ORDER + 1, "am_pm": ORDER}
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("#"):
            continue
        if " = " not in line:
            raise MeasurementError(f"{where}: expected 'name = value', found '{line.strip()}'")
        name, text = (part.strip() for part in line.split(" = ", 1))
        if name == "corner":
            values[name] = text
            continue
        if name not in counts and name not in SCALARS:
            raise MeasurementError(f"{where}: unknown entry '{name}'")
        numbers = [parse_number(field, where) for field in text.split()]
        if len(numbers) != counts.get(name, 1):
            raise MeasurementError(f"{where}: {name} takes {counts.get(name, 1)} numbers, found {len(numbers)}")
        if name in ("pole", "noise"):
            values.setdefault(name, []).append(numbers)
        elif name in values:
            raise MeasurementError(f"{where}: {name} given twice")
        else:
            values[name] = numbers

    for name in ("corner", "constant", "am_am", "am_pm", "pole", "noise", *SCALARS):
        if name not in values:
            raise MeasurementError(f"{path}: no '{name}' entry")
    poles = np.array(values["pole"])
    noise = np.array(values["noise"])
    model = Model(
        values["corner"], values["tone_hz"][0], values["fit_low_hz"][0], values["fit_high_hz"][0],
        poles[:, 0] + 1j * poles[:, 1], poles[:, 2] + 1j * poles[:, 3],
        complex(*values["constant"]), values["amplitude_max"][0],
        np.array(values["am_am"]), np.array(values["am_pm"]), noise[:, 0], noise[:, 1],
    )
    if np.any(model.poles.real >= 0):
        raise MeasurementError(f"{path}: a pole in the right half-plane")
    if np.any(np.diff(model.noise_hz) <= 0) or np.any(model.noise_w_hz <= 0):
        raise MeasurementError(f"{path}: noise table must rise in frequency with positive densities")
    if model.amplitude_max <= 0 or model.am_am[0] <= 0:
        raise MeasurementError(f"{path}: amplitude_max and the first am_am term must be positive")
    return model
