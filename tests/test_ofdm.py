import math
from dataclasses import replace

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span.ofdm import (
    ACTIVE_SAMPLES,
    BAND_WIDTH_HZ,
    SAMPLE_RATE_HZ,
    SUFFIX_SAMPLES,
    SYMBOL_SAMPLES,
    TONE_SPACING_HZ,
    TONES,
    band_group,
    demodulate,
    evm,
    fcc_indoor_mask_dbm_per_mhz,
    hopping_signal,
    psd_dbm_per_mhz,
    scaled,
    spectrum_margins,
    tone_bins,
    tone_frequencies,
)

GROUP1 = band_group(1)
BAND_CENTRES_HZ = GROUP1.centres_hz
CARRIER_HZ = GROUP1.carrier_hz
SEED = 368
LEVEL_DBM = -14.0
CLEAN_DB = -200.0

# A bin-centred tone under a periodic Hann window reads its power spread over
# the 1.5-bin noise bandwidth, and the in-slot PSD adds 10 log10(3).
HANN_DB = 10 * math.log10(1.5)
SLOT_DB = 10 * math.log10(3)


@pytest.fixture(scope="module")
def signal():
    return hopping_signal(48, SEED, LEVEL_DBM, GROUP1)


def dbm(envelope):
    return 10 * math.log10(np.mean(np.abs(envelope) ** 2) / 1e-3)


def watt(level_dbm):
    return 1e-3 * 10 ** (level_dbm / 10)


def record_filter(envelope, response):
    frequency = np.fft.fftfreq(envelope.size, 1 / SAMPLE_RATE_HZ)
    return np.fft.ifft(np.fft.fft(envelope) * response(frequency))


def tone(envelope, offset_hz, in_slot_dbm_per_mhz):
    # CW tone reading in_slot_dbm_per_mhz at CARRIER_HZ + offset_hz
    power = watt(in_slot_dbm_per_mhz - SLOT_DB + HANN_DB)
    time = np.arange(envelope.size) / SAMPLE_RATE_HZ
    return math.sqrt(power) * np.exp(2j * np.pi * offset_hz * time)


# test signal

def test_average_power(signal):
    assert dbm(signal.envelope) == pytest.approx(LEVEL_DBM, abs=1e-9)
    assert dbm(scaled(signal, -3.5).envelope) == pytest.approx(-3.5, abs=1e-9)
    assert np.array_equal(scaled(signal, -3.5).tones, signal.tones)


def test_qpsk_of_unit_power(signal):
    assert signal.tones.shape == (48, TONES)
    assert np.allclose(np.abs(signal.tones.real), 1 / math.sqrt(2))
    assert np.allclose(np.abs(signal.tones.imag), 1 / math.sqrt(2))
    assert np.mean(signal.tones.real > 0) == pytest.approx(0.5, abs=0.02)
    assert np.mean(signal.tones.imag > 0) == pytest.approx(0.5, abs=0.02)


def test_same_seed_same_signal(signal):
    again = hopping_signal(48, SEED, LEVEL_DBM, GROUP1)
    other = hopping_signal(48, SEED + 1, LEVEL_DBM, GROUP1)
    assert np.array_equal(again.envelope, signal.envelope)
    assert not np.array_equal(other.tones, signal.tones)


def test_symbols_hop_as_tfc1(signal):
    assert signal.bands.tolist() == [0, 1, 2] * 16
    symbols = signal.envelope.reshape(48, SYMBOL_SAMPLES)
    assert np.all(symbols[:, ACTIVE_SAMPLES:] == 0)

    # every symbol's energy sits on its own band's 128 bins and nowhere else
    spectrum = np.fft.fft(symbols[:, :ACTIVE_SAMPLES], axis=1)
    bins = np.fft.fftfreq(ACTIVE_SAMPLES, 1 / ACTIVE_SAMPLES)
    for index, band in enumerate(signal.bands):
        occupied = np.abs(spectrum[index]) > 1e-6 * np.abs(spectrum[index]).max()
        frequency = CARRIER_HZ + bins[occupied] * TONE_SPACING_HZ
        assert occupied.sum() == TONES
        assert frequency.min() == pytest.approx(BAND_CENTRES_HZ[band] - 64 * TONE_SPACING_HZ, abs=1)
        assert frequency.max() == pytest.approx(BAND_CENTRES_HZ[band] + 63 * TONE_SPACING_HZ, abs=1)


def test_band_bins():
    assert tone_bins(np.array([0, 1, 2]))[:, 64].tolist() == [ACTIVE_SAMPLES - 128, 0, 128]
    frequency = tone_frequencies(np.array([0, 1, 2]))
    assert frequency[:, 64] + CARRIER_HZ == pytest.approx(BAND_CENTRES_HZ, abs=1e-3)
    assert frequency[0, 0] + CARRIER_HZ == pytest.approx(BAND_CENTRES_HZ[0] - BAND_WIDTH_HZ / 2)


# demodulation and EVM

def test_clean_signal_demodulates_exactly(signal):
    received = demodulate(signal, signal.envelope)
    assert np.max(np.abs(received - signal.tones)) < 1e-12
    result = evm(signal, signal.envelope)
    assert result.evm_db < CLEAN_DB
    assert max(result.band_evm_db) < CLEAN_DB
    assert abs(result.delay_s) < 1e-20


def test_gain_and_phase_give_no_evm(signal):
    gain = 0.3 * np.exp(1.1j)
    result = evm(signal, gain * signal.envelope)
    assert result.evm_db < CLEAN_DB
    assert np.allclose(result.band_gains, gain, rtol=1e-12, atol=0)


def test_demodulated_gain_is_referred_to_the_signal(signal):
    # a quiet input read at the output of a 10 dB amplifier
    quiet = scaled(signal, -40.0)
    received = demodulate(quiet, signal.envelope)
    assert np.allclose(received, 10 ** (26 / 20) * signal.tones, rtol=1e-12)


def test_record_delay_is_found_and_removed(signal):
    # A fractional delay of the whole record spreads the symbol edges by sinc
    # interpolation, and a little of that leaves the suffix. The residue
    # (about -57 dB) is that spread, not the alignment, which the other
    # delay tests show exact. Without alignment 150 ps reads about -17 dB.
    delay = 150e-12
    delayed = record_filter(signal.envelope, lambda frequency: np.exp(-2j * np.pi * frequency * delay))
    result = evm(signal, delayed)
    assert result.delay_s == pytest.approx(delay, abs=0.05e-12)
    assert result.evm_db < -50
    assert np.allclose(result.band_gains, 1, atol=1e-3)


@pytest.mark.parametrize("samples", [1, 4, 21])
def test_whole_sample_delay_is_exact(signal, samples):
    result = evm(signal, np.roll(signal.envelope, samples))
    assert result.delay_s == pytest.approx(samples / SAMPLE_RATE_HZ, abs=1e-20)
    assert result.evm_db < CLEAN_DB


@pytest.mark.parametrize("delay", [150e-12, 1.3e-9])
def test_symbol_delay_is_exact(signal, delay):
    # Sample every symbol's tones at the delayed times. The tail moves into
    # the suffix, where the overlap-add picks it up again.
    spectrum = np.zeros((signal.symbols, ACTIVE_SAMPLES), complex)
    ramp = np.exp(-2j * np.pi * tone_frequencies(signal.bands) * delay)
    spectrum[np.arange(signal.symbols)[:, None], tone_bins(signal.bands)] = signal.tones * ramp
    periodic = np.fft.ifft(spectrum, axis=1) * ACTIVE_SAMPLES * signal.tone_amplitude
    first = math.ceil(delay * SAMPLE_RATE_HZ)
    symbols = np.zeros((signal.symbols, SYMBOL_SAMPLES), complex)
    symbols[:, first:first + ACTIVE_SAMPLES] = np.roll(periodic, -first, axis=1)

    result = evm(signal, symbols.ravel())
    assert result.delay_s == pytest.approx(delay, abs=1e-20)
    assert result.evm_db < CLEAN_DB


@pytest.mark.parametrize("delay", [-150e-12, -1.3e-9])
def test_leading_envelope_gives_a_negative_delay(signal, delay):
    # Every symbol's tones turned by the ramp of a negative delay, each symbol left in its own
    # slot. The phase ramp repeats every 1 / 4.125 MHz = 242.4 ns, so a delay read 242.4 ns
    # late would fit as well, and only the sign of the coarse search tells them apart.
    spectrum = np.zeros((signal.symbols, ACTIVE_SAMPLES), complex)
    ramp = np.exp(-2j * np.pi * tone_frequencies(signal.bands) * delay)
    spectrum[np.arange(signal.symbols)[:, None], tone_bins(signal.bands)] = signal.tones * ramp
    symbols = np.zeros((signal.symbols, SYMBOL_SAMPLES), complex)
    symbols[:, :ACTIVE_SAMPLES] = np.fft.ifft(spectrum, axis=1) * ACTIVE_SAMPLES * signal.tone_amplitude

    result = evm(signal, symbols.ravel())
    assert result.delay_s == pytest.approx(delay, abs=1e-20)
    assert result.evm_db < CLEAN_DB


def test_white_noise(signal):
    # Noise of density N0 has N0 x 4.224 GHz per sample. The folded FFT sums
    # 1320 samples of it, the tones 1024 x 1024 / 1320 x P / 128 of signal, so
    # EVM^2 = N0 x 4.224 GHz / 8 / P = N0 x 528 MHz / P. Over 300 x 128 tones
    # the estimate scatters by 0.5 % (0.02 dB). The gain checks that P is the
    # output power.
    long = hopping_signal(300, SEED, LEVEL_DBM, GROUP1)
    gain = 2.5 * np.exp(0.7j)
    density = abs(gain) ** 2 * watt(LEVEL_DBM) * 1e-3 / BAND_WIDTH_HZ
    rng = np.random.default_rng(SEED)
    noise = rng.normal(size=(2, long.envelope.size)) * math.sqrt(density * SAMPLE_RATE_HZ / 2)
    result = evm(long, gain * long.envelope + noise[0] + 1j * noise[1])
    assert result.evm_db == pytest.approx(-30.0, abs=0.1)
    assert all(value == pytest.approx(-30.0, abs=0.2) for value in result.band_evm_db)


def test_gain_ripple(signal):
    # One cycle of +-0.5 dB across every band, behind a 24-sample delay that
    # keeps the response causal. EVM is (ln 10 / 20) r / sqrt 2.
    ripple_db = 0.5
    delay = 24 / SAMPLE_RATE_HZ

    def response(frequency):
        gain_db = ripple_db * np.sin(2 * np.pi * frequency / BAND_WIDTH_HZ)
        return 10 ** (gain_db / 20) * np.exp(-2j * np.pi * frequency * delay)

    result = evm(signal, record_filter(signal.envelope, response))
    expected = 20 * math.log10(math.log(10) / 20 * ripple_db / math.sqrt(2))
    assert result.evm_db == pytest.approx(expected, abs=0.01)
    assert result.band_evm_db == pytest.approx([expected] * 3, abs=0.01)
    assert result.delay_s == pytest.approx(delay, abs=1e-18)


def test_band_evm_picks_the_distorted_band(signal):
    # Noise on band 2 symbols only. It moves the common delay a little, which
    # the clean bands then see, far below the noisy one.
    noisy = signal.envelope.reshape(48, SYMBOL_SAMPLES).copy()
    rng = np.random.default_rng(SEED)
    noisy[1::3] += 0.05 * np.sqrt(watt(LEVEL_DBM)) * rng.normal(size=noisy[1::3].shape)
    result = evm(signal, noisy.ravel())
    assert result.band_evm_db[1] > -40
    assert result.band_evm_db[0] < -70 and result.band_evm_db[2] < -70
    assert result.evm_db == pytest.approx(result.band_evm_db[1] - SLOT_DB, abs=0.01)


# spectrum

def test_psd_integrates_to_power(signal):
    frequency, psd = psd_dbm_per_mhz(signal.envelope, SAMPLE_RATE_HZ, CARRIER_HZ)
    step_mhz = (frequency[1] - frequency[0]) / 1e6
    assert step_mhz == pytest.approx(1.0)
    assert 10 * math.log10(np.sum(10 ** (psd / 10)) * step_mhz) == pytest.approx(LEVEL_DBM, abs=0.05)

    # a constant envelope integrates exactly
    cw = tone(signal.envelope, 123.4e6, -30.0)
    _, psd = psd_dbm_per_mhz(cw, SAMPLE_RATE_HZ, CARRIER_HZ)
    assert 10 * math.log10(np.sum(10 ** (psd / 10)) * step_mhz) == pytest.approx(dbm(cw), abs=1e-9)


def test_psd_frequency_and_level(signal):
    cw = tone(signal.envelope, -1.06e9, -45.0)
    frequency, psd = psd_dbm_per_mhz(cw, SAMPLE_RATE_HZ, CARRIER_HZ)
    assert frequency[np.argmax(psd)] == 2.9e9
    assert psd.max() + SLOT_DB == pytest.approx(-45.0, abs=1e-9)
    assert frequency[0] == CARRIER_HZ - SAMPLE_RATE_HZ / 2


def test_flat_signal_in_slot(signal):
    # -14 dBm over one 528 MHz band is -41.2 dBm/MHz while the band is on air
    margins = spectrum_margins(signal, signal.envelope)
    frequency = margins.output.frequency_hz
    inside = (frequency > 3.3e9) & (frequency < 4.6e9)
    level = 10 * np.log10(np.mean(10 ** (margins.output.in_slot_dbm_per_mhz[inside] / 10)))
    assert level == pytest.approx(LEVEL_DBM - 10 * math.log10(528), abs=0.1)
    assert margins.output.group.margin_db == pytest.approx(-41.25 - margins.output.group.peak_dbm_per_mhz)


@pytest.mark.parametrize(
    "frequency, limit",
    [
        (0.96e9, -75.3),
        (1.2e9, -75.3),
        (1.609e9, -75.3),
        (1.61e9, -75.3),
        (1.611e9, -53.3),
        (1.989e9, -53.3),
        (1.99e9, -53.3),
        (1.991e9, -51.3),
        (3.099e9, -51.3),
        (3.1e9, -51.3),
        (3.101e9, -41.25),
        (3.96e9, -41.25),
        (10.599e9, -41.25),
        (10.6e9, -51.3),
        (10.601e9, -51.3),
        (20e9, -51.3),
    ],
)
def test_indoor_mask(frequency, limit):
    assert fcc_indoor_mask_dbm_per_mhz(frequency) == limit


def test_indoor_mask_on_arrays():
    limits = fcc_indoor_mask_dbm_per_mhz(np.array([3.0e9, 4.0e9, 11e9]))
    assert limits.tolist() == [-51.3, -41.25, -51.3]


QUIET_DBM = -40.0


@pytest.fixture(scope="module")
def quiet():
    return hopping_signal(48, SEED, QUIET_DBM, GROUP1)


@pytest.mark.parametrize(
    "lower_level, upper_level, worse",
    [(-45.0, -49.0, "lower"), (-58.0, -35.0, "upper")],
)
def test_neighbour_picks_the_worse_side(quiet, lower_level, upper_level, worse):
    # tones at 2.9 GHz (mask -51.3) and 5.0 GHz (mask -41.25)
    output = quiet.envelope + tone(quiet.envelope, -1.06e9, lower_level) + tone(quiet.envelope, 1.04e9, upper_level)
    spectrum = spectrum_margins(quiet, output).output
    assert spectrum.lower.margin_db == pytest.approx(-51.3 - lower_level, abs=0.02)
    assert spectrum.upper.margin_db == pytest.approx(-41.25 - upper_level, abs=0.02)
    assert (spectrum.lower.margin_hz, spectrum.upper.margin_hz) == (2.9e9, 5.0e9)
    assert spectrum.neighbour.name == worse
    assert spectrum.neighbour.margin_db == min(spectrum.lower.margin_db, spectrum.upper.margin_db)


def test_margin_where_smallest_not_at_the_peak(quiet):
    # -44 at 3.15 GHz is under -41.25, -50 at 3.0 GHz is over -51.3
    output = quiet.envelope + tone(quiet.envelope, -0.81e9, -44.0) + tone(quiet.envelope, -0.96e9, -50.0)
    lower = spectrum_margins(quiet, output).output.lower
    assert lower.peak_hz == 3.15e9
    assert lower.peak_dbm_per_mhz == pytest.approx(-44.0, abs=0.05)
    assert lower.margin_hz == 3.0e9
    assert lower.margin_db == pytest.approx(-1.3, abs=0.05)


def test_lower_neighbour_spans_its_band_and_no_more():
    assert band_group(1).lower_neighbour_hz == (2.64e9, 3.168e9)
    assert band_group(3).lower_neighbour_hz == (5.808e9, 6.336e9)


def test_lower_neighbour_region_from_its_far_edge_to_the_group(quiet):
    # -45 at 2.64 GHz, the neighbour's far edge, and -40 on the group's own edge bin at 3.168 GHz,
    # whose Hann skirt reads -46 at 3.167 GHz. The group's bin is not the neighbour's, so the
    # neighbour peaks at its far edge, 6.3 dB over the -51.3 mask.
    output = quiet.envelope + tone(quiet.envelope, -1.32e9, -45.0) + tone(quiet.envelope, -0.792e9, -40.0)
    lower = spectrum_margins(quiet, output).output.lower
    assert lower.peak_hz == 2.64e9
    assert lower.peak_dbm_per_mhz == pytest.approx(-45.0, abs=0.05)
    assert lower.margin_hz == 2.64e9
    assert lower.margin_db == pytest.approx(-6.3, abs=0.05)


def test_group_spur(quiet):
    output = 0.3 * np.exp(0.4j) * quiet.envelope + tone(quiet.envelope, 0.24e9, -35.0)
    group = spectrum_margins(quiet, output).output.group
    assert group.peak_hz == 4.2e9
    assert group.peak_dbm_per_mhz == pytest.approx(-35.0, abs=0.1)
    assert group.margin_db == pytest.approx(-6.25, abs=0.1)
    assert group.margin_hz == 4.2e9


def test_clean_reference_at_the_output_power(quiet):
    # A linear output reads the same as the reference
    margins = spectrum_margins(quiet, 3 * np.exp(0.4j) * quiet.envelope)
    for name in ("group", "lower", "upper"):
        output, clean = getattr(margins.output, name), getattr(margins.input, name)
        assert output.peak_dbm_per_mhz == pytest.approx(clean.peak_dbm_per_mhz, abs=1e-9)
        assert output.margin_db == pytest.approx(clean.margin_db, abs=1e-9)

    # regrowth shows in the output only, and the reference takes its power
    regrowth = quiet.envelope + tone(quiet.envelope, -1.06e9, -45.0)
    margins = spectrum_margins(quiet, regrowth)
    assert margins.output.lower.margin_db == pytest.approx(-6.3, abs=0.05)
    assert margins.input.lower.margin_db > 20
    reference = spectrum_margins(quiet, scaled(quiet, dbm(regrowth)).envelope)
    assert margins.input.lower.margin_db == pytest.approx(reference.output.lower.margin_db, abs=1e-9)


# bad input

@pytest.mark.parametrize(
    "symbols, seed, level, match",
    [
        (2, 1, -14.0, "need at least 3"),
        (3.0, 1, -14.0, "must be an int"),
        (True, 1, -14.0, "must be an int"),
        (9, 1.5, -14.0, "seed must be an int"),
        (9, "1", -14.0, "seed must be an int"),
        (9, None, -14.0, "seed must be an int"),
        (9, -1, -14.0, "seed is -1"),
        (9, 1, math.nan, "finite number"),
        (9, 1, math.inf, "finite number"),
        (9, 1, "-14", "finite number"),
    ],
)
def test_bad_signal_request(symbols, seed, level, match):
    with pytest.raises(MeasurementError, match=match):
        hopping_signal(symbols, seed, level, GROUP1)


def with_sample(envelope, index, value):
    changed = envelope.copy()
    changed[index] = value
    return changed


@pytest.mark.parametrize(
    "change, match",
    [
        (lambda envelope: envelope[:-1], "holds 63359 samples"),
        (lambda envelope: np.append(envelope, 0), "holds 63361 samples"),
        (lambda envelope: envelope.reshape(48, -1), "one-dimensional"),
        (lambda envelope: with_sample(envelope, 70, math.nan), "first at index 70"),
        (lambda envelope: with_sample(envelope, 3, complex(math.inf, 0)), "non-finite"),
        (lambda envelope: 0 * envelope, "zero power"),
        (lambda envelope: ["a"] * envelope.size, "complex samples"),
    ],
)
@pytest.mark.parametrize("measure", [demodulate, evm, spectrum_margins])
def test_bad_envelope(signal, measure, change, match):
    with pytest.raises(MeasurementError, match=match):
        measure(signal, change(signal.envelope))


@pytest.mark.parametrize(
    "change, match",
    [
        (lambda signal: replace(signal, envelope=signal.envelope[:-5]), "symbols need"),
        (lambda signal: replace(signal, bands=signal.bands[:-1]), "tones must be"),
        (lambda signal: replace(signal, bands=signal.bands + 1), "0, 1 or 2"),
        (lambda signal: replace(signal, bands=np.zeros(48, int)), "all three bands"),
        (lambda signal: replace(signal, bands=signal.bands.tolist()), "numpy array"),
        (lambda signal: replace(signal, sample_rate=2 * SAMPLE_RATE_HZ), "tone grid"),
        (lambda signal: replace(signal, envelope=0 * signal.envelope), "sent envelope has zero power"),
        (lambda signal: signal.envelope, "expected a Hopping"),
    ],
)
def test_bad_signal(signal, change, match):
    with pytest.raises(MeasurementError, match=match):
        evm(change(signal), signal.envelope)
    with pytest.raises(MeasurementError, match=match):
        scaled(change(signal), -10.0)


def test_short_signal():
    signal = hopping_signal(3, SEED, LEVEL_DBM, GROUP1)
    short = replace(signal, bands=signal.bands[:2], tones=signal.tones[:2], envelope=signal.envelope[:2 * SYMBOL_SAMPLES])
    with pytest.raises(MeasurementError, match="need at least 3"):
        demodulate(short, short.envelope)


def test_uncorrelated_envelope(signal):
    # noise alone still gives a number, but an envelope with no tone power cannot
    rng = np.random.default_rng(SEED)
    assert evm(signal, rng.normal(size=signal.envelope.size) + 0j).evm_db > 10

    symbols = np.zeros((48, SYMBOL_SAMPLES), complex)
    symbols[:, ACTIVE_SAMPLES:] = 1.0
    symbols[:, :SUFFIX_SAMPLES] = -1.0
    with pytest.raises(MeasurementError, match="none of the signal|no clear correlation"):
        evm(signal, symbols.ravel())


@pytest.mark.parametrize(
    "length, sample_rate, carrier, match",
    [
        (8448, SAMPLE_RATE_HZ, CARRIER_HZ, None),
        (8447, SAMPLE_RATE_HZ, CARRIER_HZ, "too short"),
        (10000, 0.0, CARRIER_HZ, "sample_rate must be a positive"),
        (10000, math.nan, CARRIER_HZ, "sample_rate must be a positive"),
        (10000, SAMPLE_RATE_HZ, -1.0, "carrier must be a positive"),
        (10000, SAMPLE_RATE_HZ, "3.96e9", "carrier must be a positive"),
    ],
)
def test_bad_psd_request(length, sample_rate, carrier, match):
    envelope = np.ones(length, complex)
    if match is None:
        psd_dbm_per_mhz(envelope, sample_rate, carrier)
        return
    with pytest.raises(MeasurementError, match=match):
        psd_dbm_per_mhz(envelope, sample_rate, carrier)


def test_psd_rejects_zero_power():
    with pytest.raises(MeasurementError, match="zero power"):
        psd_dbm_per_mhz(np.zeros(10000, complex), SAMPLE_RATE_HZ, CARRIER_HZ)


@pytest.mark.parametrize("frequency, match", [(0.9e9, "below 0.96 GHz"), (math.nan, "not finite")])
def test_bad_mask_frequency(frequency, match):
    with pytest.raises(MeasurementError, match=match):
        fcc_indoor_mask_dbm_per_mhz(np.array([3e9, frequency]))



# fixed-frequency codes

@pytest.mark.parametrize("code, band", [(5, 0), (6, 1), (7, 2)])
def test_fixed_code_stays_in_its_band(code, band):
    fixed = hopping_signal(12, SEED, LEVEL_DBM, GROUP1, code=code)
    assert fixed.code == code
    assert fixed.bands.tolist() == [band] * 12
    assert dbm(fixed.envelope) == pytest.approx(LEVEL_DBM, abs=1e-9)

    # every tone lands within its own band, 528 MHz from the carrier per band step
    spectrum = np.abs(np.fft.fft(fixed.envelope.reshape(12, SYMBOL_SAMPLES)[:, :ACTIVE_SAMPLES], axis=1)) ** 2
    frequency = np.fft.fftfreq(ACTIVE_SAMPLES, 1 / SAMPLE_RATE_HZ)
    used = frequency[np.sum(spectrum, axis=0) > 1e-6 * np.max(np.sum(spectrum, axis=0))]
    centre = (band - 1) * BAND_WIDTH_HZ
    assert np.all(np.abs(used - centre) <= 64 * TONE_SPACING_HZ + 1e3)
    assert evm(fixed, 1.7j * fixed.envelope).evm_db < CLEAN_DB


@pytest.mark.parametrize("code", [0, 2, 4, 8, True, 5.0, "5"])
def test_unknown_code(code):
    with pytest.raises(MeasurementError, match="time-frequency code .* is not modelled"):
        hopping_signal(12, SEED, LEVEL_DBM, GROUP1, code=code)


def test_fixed_code_that_leaves_its_band():
    fixed = hopping_signal(12, SEED, LEVEL_DBM, GROUP1, code=6)
    bands = fixed.bands.copy()
    bands[3] = 2
    with pytest.raises(MeasurementError, match="TFC 6 must stay in band 2, visits 2 and 3"):
        evm(replace(fixed, bands=bands), fixed.envelope)


# ripple of 0.25, 0.5 and 1 dB in bands 1, 2 and 3, or the reverse
RIPPLES = {"rising": (0.25, 0.5, 1.0), "falling": (1.0, 0.5, 0.25)}


@pytest.mark.parametrize("order", sorted(RIPPLES))
@pytest.mark.parametrize("code", [5, 6, 7])
def test_each_band_alone_sees_its_own_ripple(order, code):
    # One cycle of ripple across each band, whose depth changes at the band edges where the
    # sine is zero, behind a 24-sample delay. EVM is (ln 10 / 20) r / sqrt 2 for ripple r.
    ripples = RIPPLES[order]
    delay = 24 / SAMPLE_RATE_HZ

    def response(frequency):
        depth = np.select([frequency < -BAND_WIDTH_HZ / 2, frequency <= BAND_WIDTH_HZ / 2], ripples[:2], ripples[2])
        gain_db = depth * np.sin(2 * np.pi * frequency / BAND_WIDTH_HZ)
        return 10 ** (gain_db / 20) * np.exp(-2j * np.pi * frequency * delay)

    fixed = hopping_signal(48, SEED, LEVEL_DBM, GROUP1, code=code)
    result = evm(fixed, record_filter(fixed.envelope, response))
    ripple = ripples[code - 5]
    expected = 20 * math.log10(math.log(10) / 20 * ripple / math.sqrt(2))
    assert result.evm_db == pytest.approx(expected, abs=0.02)
    assert result.band_evm_db == pytest.approx([expected], abs=0.02)

    # one band alone pins the delay less tightly than three, to within 0.1 ps here
    assert result.delay_s == pytest.approx(delay, abs=1e-13)
