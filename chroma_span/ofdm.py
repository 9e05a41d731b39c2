"""MB-OFDM test signals of one band group, with their EVM and output spectrum."""

import math
from dataclasses import dataclass, replace
from numbers import Integral, Real

import numpy as np
from scipy.optimize import brentq
from scipy.signal import welch

from . import MeasurementError

# envelope in sqrt(W), so mean(abs(x)**2) is the average power into the load
SAMPLE_RATE_HZ = 4.224e9
BAND_WIDTH_HZ = 528e6
TONES = 128
TONE_SPACING_HZ = 4.125e6

# band n is centred at 2904 + 528 n MHz, three bands to a group
FIRST_CENTRE_HZ = 3.432e9
BANDS = 3

# time-frequency codes: 1 hops over the three bands in turn, 5 to 7 stay on one band each
HOPPING_CODE = 1
FIXED_CODES = {5: 0, 6: 1, 7: 2}

# one symbol at 4.224 GHz
ACTIVE_SAMPLES = 1024
SUFFIX_SAMPLES = 296
SYMBOL_SAMPLES = ACTIVE_SAMPLES + SUFFIX_SAMPLES
MIN_SYMBOLS = 3

# Tone k = -64 .. 63 sits in column k + 64 of the tone arrays. The carrier is the middle
# band's centre, so in every group the bands sit 128 tones below it, on it and above it.
TONE_INDEX = np.arange(TONES) - TONES // 2
BAND_BINS = (np.arange(BANDS) - BANDS // 2) * round(BAND_WIDTH_HZ / TONE_SPACING_HZ)

# delay search
DELAY_POINTS = 32 * TONES
DELAY_TOLERANCE_S = 1e-24

# spectrum
SEGMENT_S = 1e-6
MIN_SEGMENTS = 2
SLOT_DB = 10 * math.log10(BANDS)

# 47 CFR 15.517(c), indoor average emission in dBm/MHz. The rule prints -41.3
# for 3.1 to 10.6 GHz, and we keep the unrounded -41.25 (500 uV/m at 3 m).
# At an edge the lower of the two limits applies.
MASK_EDGES_HZ = np.array([0.96e9, 1.61e9, 1.99e9, 3.1e9, 10.6e9])
MASK_DBM_PER_MHZ = np.array([-75.3, -53.3, -51.3, -41.25, -51.3])


@dataclass(frozen=True)
class BandGroup:
    number: int
    bands: tuple

    @property
    def centres_hz(self):
        return tuple(FIRST_CENTRE_HZ + (band - 1) * BAND_WIDTH_HZ for band in self.bands)

    @property
    def carrier_hz(self):
        return self.centres_hz[BANDS // 2]

    @property
    def edges_hz(self):
        return (self.centres_hz[0] - BAND_WIDTH_HZ / 2, self.centres_hz[-1] + BAND_WIDTH_HZ / 2)

    # the bands just outside the group, one each side
    @property
    def lower_neighbour_hz(self):
        return (self.edges_hz[0] - BAND_WIDTH_HZ, self.edges_hz[0])

    @property
    def upper_neighbour_hz(self):
        return (self.edges_hz[1], self.edges_hz[1] + BAND_WIDTH_HZ)


GROUPS = {1: BandGroup(1, (1, 2, 3)), 3: BandGroup(3, (7, 8, 9))}
EDGE_TOLERANCE_HZ = 1e6


def band_group(number):
    if isinstance(number, bool) or not isinstance(number, Integral) or number not in GROUPS:
        known = " and ".join(str(key) for key in GROUPS)
        raise MeasurementError(f"band group {number!r} is not modelled, only {known}")
    return GROUPS[number]


def group_spanning(edges_hz):
    """The band group whose edges these are."""
    low, high = edges_hz
    for group in GROUPS.values():
        if abs(group.edges_hz[0] - low) <= EDGE_TOLERANCE_HZ and abs(group.edges_hz[1] - high) <= EDGE_TOLERANCE_HZ:
            return group
    raise MeasurementError(f"no band group spans {low / 1e9:g} to {high / 1e9:g} GHz")


@dataclass
class Hopping:
    envelope: np.ndarray
    tones: np.ndarray
    bands: np.ndarray
    group: BandGroup
    sample_rate: float = SAMPLE_RATE_HZ
    code: int = HOPPING_CODE

    @property
    def carrier(self):
        return self.group.carrier_hz

    @property
    def symbols(self):
        return len(self.bands)

    @property
    def tone_amplitude(self):
        """Envelope amplitude (sqrt W) that a unit tone is given while its symbol is on air."""
        tone_power = np.mean(np.sum(np.abs(self.tones) ** 2, axis=1))
        return math.sqrt(average_power(self.envelope) * SYMBOL_SAMPLES / (ACTIVE_SAMPLES * tone_power))


@dataclass
class Evm:
    evm_db: float
    band_evm_db: tuple
    delay_s: float
    band_gains: tuple


@dataclass
class Region:
    name: str
    peak_dbm_per_mhz: float
    peak_hz: float
    margin_db: float
    margin_hz: float


@dataclass
class Spectrum:
    frequency_hz: np.ndarray
    in_slot_dbm_per_mhz: np.ndarray
    group: Region
    lower: Region
    upper: Region

    @property
    def neighbour(self):
        """The neighbouring band with the smaller margin, the lower one on a tie."""
        return self.lower if self.lower.margin_db <= self.upper.margin_db else self.upper


@dataclass
class Margins:
    output: Spectrum
    input: Spectrum


def average_power(envelope):
    return float(np.mean(np.abs(envelope) ** 2))


def dbm_to_watt(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def watt_to_dbm(watt):
    return 10 * math.log10(watt / 1e-3)


def ratio_db(error, reference):
    return 10 * math.log10(error / reference) if error > 0 else -math.inf


def tone_bins(bands):
    return (BAND_BINS[bands][:, None] + TONE_INDEX) % ACTIVE_SAMPLES


def tone_frequencies(bands):
    return (BAND_BINS[bands][:, None] + TONE_INDEX) * TONE_SPACING_HZ


# input checks

def check_whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise MeasurementError(f"{name} must be an int, not {type(value).__name__}")
    if value < least:
        raise MeasurementError(f"{name} is {value}, need at least {least}")
    return int(value)


def check_level(power_dbm):
    if isinstance(power_dbm, bool) or not isinstance(power_dbm, Real) or not math.isfinite(power_dbm):
        raise MeasurementError(f"power_dbm must be a finite number, not {power_dbm!r}")
    return float(power_dbm)


def check_samples(envelope, name="envelope"):
    try:
        samples = np.asarray(envelope, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not an array of complex samples") from None
    if samples.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, has shape {samples.shape}")
    bad = np.flatnonzero(~np.isfinite(samples))
    if bad.size:
        raise MeasurementError(f"{name} has {bad.size} non-finite samples, the first at index {bad[0]}")
    if samples.size == 0 or not np.any(samples):
        raise MeasurementError(f"{name} has zero power")
    return samples


def check_envelope(envelope, hopping):
    samples = check_samples(envelope)
    if samples.size != hopping.envelope.size:
        raise MeasurementError(
            f"envelope holds {samples.size} samples, the signal sent {hopping.envelope.size} "
            f"({hopping.symbols} symbols of {SYMBOL_SAMPLES})"
        )
    return samples


def check_hopping(hopping):
    if not isinstance(hopping, Hopping):
        raise MeasurementError(f"expected a Hopping signal, not {type(hopping).__name__}")
    if not isinstance(hopping.group, BandGroup):
        raise MeasurementError(f"signal group must be a BandGroup, not {type(hopping.group).__name__}")
    if hopping.sample_rate != SAMPLE_RATE_HZ:
        raise MeasurementError(
            f"signal sampled at {hopping.sample_rate / 1e9:g} GHz, the tone grid needs {SAMPLE_RATE_HZ / 1e9:g} GHz"
        )
    for name in ("envelope", "tones", "bands"):
        if not isinstance(getattr(hopping, name), np.ndarray):
            raise MeasurementError(f"signal {name} must be a numpy array")
    bands = hopping.bands
    if bands.ndim != 1 or bands.size < MIN_SYMBOLS:
        raise MeasurementError(f"signal has {bands.size} symbols, need at least {MIN_SYMBOLS}")
    if not np.issubdtype(bands.dtype, np.integer) or np.any((bands < 0) | (bands >= BANDS)):
        raise MeasurementError("band numbers must be integers 0, 1 or 2")
    visited = set(bands.tolist())
    if hopping.code == HOPPING_CODE and visited != set(range(BANDS)):
        raise MeasurementError("signal of TFC 1 does not visit all three bands")
    fixed = set(code_bands(hopping.code, 1).tolist())
    if hopping.code != HOPPING_CODE and visited != fixed:
        raise MeasurementError(
            f"signal of TFC {hopping.code} must stay in band {min(fixed) + 1}, "
            f"visits {' and '.join(str(band + 1) for band in sorted(visited))}"
        )
    if np.shape(hopping.tones) != (bands.size, TONES) or not np.all(np.isfinite(hopping.tones)):
        raise MeasurementError(f"tones must be {bands.size} x {TONES} finite values")
    check_samples(hopping.envelope, "sent envelope")
    if np.size(hopping.envelope) != bands.size * SYMBOL_SAMPLES:
        raise MeasurementError(
            f"sent envelope holds {np.size(hopping.envelope)} samples, "
            f"{bands.size} symbols need {bands.size * SYMBOL_SAMPLES}"
        )


# signal

def code_bands(code, symbols):
    """Band of each symbol under a time-frequency code."""
    if isinstance(code, bool) or not isinstance(code, Integral) or (code != HOPPING_CODE and code not in FIXED_CODES):
        known = ", ".join(str(value) for value in (HOPPING_CODE, *FIXED_CODES))
        raise MeasurementError(f"time-frequency code {code!r} is not modelled, only {known}")
    if code == HOPPING_CODE:
        return np.arange(symbols) % BANDS
    return np.full(symbols, FIXED_CODES[code])


def hopping_signal(symbols, seed, power_dbm, group, code=HOPPING_CODE):
    """Random QPSK on every tone, over the group's bands as the time-frequency code places them
    (TFC 1 hops over all three, TFC 5 to 7 stay on one), at power_dbm averaged over the record."""
    symbols = check_whole(symbols, "symbols", MIN_SYMBOLS)
    seed = check_whole(seed, "seed", 0)
    power_dbm = check_level(power_dbm)
    if not isinstance(group, BandGroup):
        raise MeasurementError(f"group must be a BandGroup, not {type(group).__name__}")
    bands = code_bands(code, symbols)

    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(symbols, TONES, 2))
    tones = ((2 * bits[..., 0] - 1) + 1j * (2 * bits[..., 1] - 1)) / math.sqrt(2)

    spectrum = np.zeros((symbols, ACTIVE_SAMPLES), complex)
    spectrum[np.arange(symbols)[:, None], tone_bins(bands)] = tones
    active = np.fft.ifft(spectrum, axis=1) * ACTIVE_SAMPLES
    record = np.concatenate([active, np.zeros((symbols, SUFFIX_SAMPLES))], axis=1).ravel()

    envelope = record * math.sqrt(dbm_to_watt(power_dbm) / average_power(record))
    return Hopping(envelope, tones, bands, group, code=int(code))


def scaled(hopping, power_dbm):
    check_hopping(hopping)
    power_dbm = check_level(power_dbm)
    factor = math.sqrt(dbm_to_watt(power_dbm) / average_power(hopping.envelope))
    return replace(hopping, envelope=hopping.envelope * factor)


# demodulation and EVM

def demodulate(hopping, envelope):
    """Received tones, one row per symbol, in units of the tones sent in hopping."""
    check_hopping(hopping)
    received = check_envelope(envelope, hopping).reshape(hopping.symbols, SYMBOL_SAMPLES)

    # Overlap-add the zero suffix onto the start of the symbol. Channel memory
    # shorter than the suffix then becomes a circular convolution, and each
    # tone sees a plain complex gain. The envelope must not lead the signal
    # sent, because anything moved ahead of a symbol lands in the suffix of
    # the one before.
    folded = received[:, :ACTIVE_SAMPLES].copy()
    folded[:, :SUFFIX_SAMPLES] += received[:, ACTIVE_SAMPLES:]

    spectrum = np.fft.fft(folded, axis=1) / ACTIVE_SAMPLES
    rows = np.arange(hopping.symbols)[:, None]
    return spectrum[rows, tone_bins(hopping.bands)] / hopping.tone_amplitude


def band_correlations(received, sent, bands):
    correlations, energies = [], []
    for band in np.unique(bands):
        inside = bands == band
        correlations.append(np.sum(np.conj(sent[inside]) * received[inside], axis=0))
        energies.append(np.sum(np.abs(sent[inside]) ** 2))
    return np.array(correlations), np.array(energies)


def common_delay(received, sent, bands):
    """Delay that, with one least-squares gain per band, leaves the least error."""
    correlations, energies = band_correlations(received, sent, bands)
    omega = 2 * np.pi * TONE_INDEX * TONE_SPACING_HZ

    # The error left after the band gains is the received energy less
    # sum |C_b(tau)|^2 / E_b, so we look for the largest sum. Each band's
    # offset from the carrier only turns the phase of C_b, so the tone number
    # alone sets the ramp.
    def slope(delay):
        ramp = np.exp(1j * omega * delay)
        return np.sum(np.real(np.conj(correlations @ ramp) * (correlations @ (1j * omega * ramp))) / energies)

    # coarse grid over one period of the tone spacing
    coarse = np.fft.ifft(correlations, DELAY_POINTS, axis=1) * DELAY_POINTS
    best = int(np.argmax(np.sum(np.abs(coarse) ** 2 / energies[:, None], axis=0)))
    step = 1 / (DELAY_POINTS * TONE_SPACING_HZ)
    start = (best if best < DELAY_POINTS // 2 else best - DELAY_POINTS) * step

    # The main lobe is many grid steps wide, so the slope changes sign within
    # one step either side of the best grid point.
    early, late = start - step, start + step
    if not slope(early) > 0 > slope(late):
        raise MeasurementError(f"no clear correlation peak near a delay of {start * 1e9:.3f} ns")
    return brentq(slope, early, late, xtol=DELAY_TOLERANCE_S)


def evm(hopping, envelope):
    """EVM after one common delay and one complex gain per band, with no per-tone equalisation."""
    received = demodulate(hopping, envelope)
    sent = hopping.tones

    # A receiver's timing synchronisation removes a common delay, so it is no
    # distortion. We take it out as a phase ramp over each tone's baseband
    # frequency before the gains are fitted.
    delay = common_delay(received, sent, hopping.bands)
    aligned = received * np.exp(2j * np.pi * tone_frequencies(hopping.bands) * delay)

    gains, errors, references = [], [], []
    for band in np.unique(hopping.bands):
        inside = hopping.bands == band
        gain = np.vdot(sent[inside], aligned[inside]) / np.vdot(sent[inside], sent[inside])
        if gain == 0:
            raise MeasurementError(f"band {band + 1} of the envelope carries none of the signal sent")
        gains.append(complex(gain))
        errors.append(float(np.sum(np.abs(aligned[inside] - gain * sent[inside]) ** 2)))
        references.append(float(np.sum(np.abs(gain * sent[inside]) ** 2)))

    return Evm(
        evm_db=ratio_db(sum(errors), sum(references)),
        band_evm_db=tuple(ratio_db(error, reference) for error, reference in zip(errors, references)),
        delay_s=float(delay),
        band_gains=tuple(gains),
    )


# spectrum

def psd_dbm_per_mhz(envelope, sample_rate, carrier):
    """Welch PSD with 1 us Hann segments, by absolute frequency, integrating to the average power."""
    samples = check_samples(envelope)
    for name, value in (("sample_rate", sample_rate), ("carrier", carrier)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} must be a positive number, not {value!r}")

    segment = round(SEGMENT_S * sample_rate)
    if samples.size < MIN_SEGMENTS * segment:
        raise MeasurementError(
            f"record of {samples.size / sample_rate * 1e6:.3g} us is too short for "
            f"{MIN_SEGMENTS} segments of {SEGMENT_S * 1e6:g} us"
        )

    # Detrending would take the mean out, which in a baseband envelope is the carrier
    _, density = welch(
        samples,
        fs=sample_rate,
        window="hann",
        nperseg=segment,
        noverlap=segment // 2,
        detrend=False,
        return_onesided=False,
        scaling="density",
    )
    frequency = carrier + (np.arange(segment) - segment // 2) * (sample_rate / segment)
    with np.errstate(divide="ignore"):
        return frequency, 10 * np.log10(np.fft.fftshift(density) * 1e6 / 1e-3)


def fcc_indoor_mask_dbm_per_mhz(frequency_hz):
    frequency = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise MeasurementError("mask frequency is not finite")
    if np.any(frequency < MASK_EDGES_HZ[0]):
        raise MeasurementError(
            f"15.517(c) sets no limit in dBm/MHz below {MASK_EDGES_HZ[0] / 1e9:g} GHz "
            f"(asked for {frequency.min() / 1e9:g} GHz)"
        )
    above = MASK_DBM_PER_MHZ[np.searchsorted(MASK_EDGES_HZ, frequency, side="right") - 1]
    below = MASK_DBM_PER_MHZ[np.maximum(np.searchsorted(MASK_EDGES_HZ, frequency, side="left") - 1, 0)]
    limit = np.minimum(above, below)
    return float(limit) if limit.ndim == 0 else limit


def region(name, frequency, in_slot, inside):
    mask = fcc_indoor_mask_dbm_per_mhz(frequency[inside])
    margin = mask - in_slot[inside]
    peak = int(np.argmax(in_slot[inside]))
    worst = int(np.argmin(margin))
    return Region(
        name=name,
        peak_dbm_per_mhz=float(in_slot[inside][peak]),
        peak_hz=float(frequency[inside][peak]),
        margin_db=float(margin[worst]),
        margin_hz=float(frequency[inside][worst]),
    )


def slot_spectrum(envelope, hopping):
    frequency, psd = psd_dbm_per_mhz(envelope, hopping.sample_rate, hopping.carrier)

    # We take no credit for hopping, so the PSD is referred to one band's own slot
    in_slot = psd + SLOT_DB

    low, high = hopping.group.edges_hz
    lower, upper = hopping.group.lower_neighbour_hz, hopping.group.upper_neighbour_hz
    in_group = (frequency >= low) & (frequency <= high)
    in_lower = (frequency >= lower[0]) & (frequency <= lower[1]) & ~in_group
    in_upper = (frequency >= upper[0]) & (frequency <= upper[1]) & ~in_group
    return Spectrum(
        frequency_hz=frequency,
        in_slot_dbm_per_mhz=in_slot,
        group=region("group", frequency, in_slot, in_group),
        lower=region("lower", frequency, in_slot, in_lower),
        upper=region("upper", frequency, in_slot, in_upper),
    )


def spectrum_margins(hopping, envelope):
    """In-slot spectrum against the indoor mask, for the envelope and for the clean signal at its power."""
    check_hopping(hopping)
    samples = check_envelope(envelope, hopping)
    clean = scaled(hopping, watt_to_dbm(average_power(samples)))
    return Margins(output=slot_spectrum(samples, hopping), input=slot_spectrum(clean.envelope, hopping))
