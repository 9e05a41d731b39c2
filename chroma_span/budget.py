"""Figures of doc/error_budget.md."""

import os

# Keep BLAS to one thread because the vectors are short and the build machine is shared.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

SEED = 368
SPREAD_SEEDS = range(SEED, SEED + 8)
TONES = 128
OVERSAMPLING = 4
SYMBOLS = 100_000
CHUNK = 10_000
EVM_SYMBOLS = 4_000
CCDF_POINT = 1e-4

MASK_DBM_PER_MHZ = -41.25
BAND_MHZ = 528.0
BANDS_HOPPED = 3

P1DB_OUT_DBM = -3.0
RAPP_SMOOTHNESS = 2.0
SWEEP_DBM = np.arange(-20.0, -5.0, 1.0)

# EVM allocation in dB
STANDARD_EVM_DB = -17.0
DRIVER_EVM_DB = -27.0
RIPPLE_EVM_DB = -30.0
COMPRESSION_EVM_DB = -32.0
NOISE_EVM_DB = -35.0

LOAD_OHM = 50.0


def db_to_ratio(db):
    return 10 ** (db / 20)


def ratio_to_db(ratio):
    return 20 * np.log10(ratio)


def dbm_to_watt(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def qpsk(rng, count):
    bits = rng.integers(0, 2, size=(count, TONES, 2))
    return ((2 * bits[..., 0] - 1) + 1j * (2 * bits[..., 1] - 1)) / np.sqrt(2)


def modulate(tones):
    # tones sit on bins -64..63 of the oversampled FFT, the rest stay empty
    size = TONES * OVERSAMPLING
    spectrum = np.zeros((tones.shape[0], size), complex)
    spectrum[:, :TONES // 2] = tones[:, TONES // 2:]
    spectrum[:, -TONES // 2:] = tones[:, :TONES // 2]
    return np.fft.ifft(spectrum, axis=1) * size / np.sqrt(TONES)


def demodulate(samples):
    size = TONES * OVERSAMPLING
    spectrum = np.fft.fft(samples, axis=1) * np.sqrt(TONES) / size
    return np.concatenate([spectrum[:, -TONES // 2:], spectrum[:, :TONES // 2]], axis=1)


def papr_statistics(rng):
    papr = []
    envelope = []
    for _ in range(SYMBOLS // CHUNK):
        samples = modulate(qpsk(rng, CHUNK))
        power = np.abs(samples) ** 2
        papr.append(power.max(axis=1) / power.mean(axis=1))
        envelope.append(np.quantile(power, 1 - CCDF_POINT))
    papr_db = 10 * np.log10(np.concatenate(papr))
    return {
        "symbol": np.quantile(papr_db, 1 - CCDF_POINT),
        "largest": papr_db.max(),
        "sample": 10 * np.log10(np.mean(envelope)),
    }


def rapp_saturation(p1db_amplitude):
    linear_at_p1db = p1db_amplitude / db_to_ratio(-1.0)
    return linear_at_p1db / (10 ** (RAPP_SMOOTHNESS / 10) - 1) ** (1 / (2 * RAPP_SMOOTHNESS))


def rapp(amplitude, p1db_amplitude):
    # amplitude in and out both referred to the output, so the small-signal gain is one
    order = 2 * RAPP_SMOOTHNESS
    saturation = rapp_saturation(p1db_amplitude)
    return amplitude / (1 + (amplitude / saturation) ** order) ** (1 / order)


def cubic(amplitude, p1db_amplitude):
    # third-order check with the same P1dB, held flat past its maximum
    linear_at_p1db = p1db_amplitude / db_to_ratio(-1.0)
    coefficient = (1 - db_to_ratio(-1.0)) / linear_at_p1db ** 2
    limited = np.minimum(amplitude, 1 / np.sqrt(3 * coefficient))
    return limited * (1 - coefficient * limited ** 2)


def evm(received, sent):
    gain = np.vdot(sent, received) / np.vdot(sent, sent)
    error = received - gain * sent
    return np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(gain * sent) ** 2))


def compression_evm(tones, samples, model, average_dbm):
    # amplitudes in sqrt(W), so |x|^2 is the power delivered to the load
    drive = samples * np.sqrt(dbm_to_watt(average_dbm))
    p1db_amplitude = np.sqrt(dbm_to_watt(P1DB_OUT_DBM))
    amplitude = np.abs(drive)
    gain = np.divide(model(amplitude, p1db_amplitude), amplitude, out=np.ones_like(amplitude),
                     where=amplitude > 0)
    shaped = drive * gain
    return evm(demodulate(shaped), tones)


def ripple_evm(ripple_db, shape):
    # gain error of +-ripple_db across the band, no per-tone equalization
    position = (np.arange(TONES) + 0.5) / TONES
    if shape == "tilt":
        error_db = ripple_db * (2 * position - 1)
    else:
        error_db = ripple_db * np.sin(2 * np.pi * shape * position)
    gain = db_to_ratio(error_db)
    return np.sqrt(np.mean((gain - gain.mean()) ** 2)) / gain.mean()


def crossing(levels_dbm, evm_db, limit_db):
    above = np.nonzero(evm_db > limit_db)[0]
    if above.size == 0:
        return np.nan
    index = above[0]
    if index == 0:
        return levels_dbm[0]
    return np.interp(limit_db, evm_db[index - 1:index + 1], levels_dbm[index - 1:index + 1])


def main():
    rng = np.random.default_rng(SEED)

    # emission limit
    band_dbm = MASK_DBM_PER_MHZ + 10 * np.log10(BAND_MHZ)
    hop_credit_db = 10 * np.log10(BANDS_HOPPED)
    print("emission limit")
    print(f"  mask over one {BAND_MHZ:.0f} MHz band        {band_dbm:7.2f} dBm")
    print(f"  hopping credit, not taken           {hop_credit_db:7.2f} dB")

    # PAPR
    papr = papr_statistics(rng)
    print(f"OFDM PAPR, {TONES} QPSK tones, {OVERSAMPLING}x oversampled, "
          f"{SYMBOLS} symbols, seed {SEED}")
    print(f"  theoretical maximum                 {10 * np.log10(TONES):7.2f} dB")
    print(f"  per-symbol PAPR, CCDF {CCDF_POINT:.0e}       {papr['symbol']:7.2f} dB")
    print(f"  largest symbol PAPR seen            {papr['largest']:7.2f} dB")
    print(f"  envelope power, CCDF {CCDF_POINT:.0e}        {papr['sample']:7.2f} dB")
    print(f"  symbol peak at {band_dbm:.1f} dBm average  {band_dbm + papr['symbol']:7.2f} dBm")

    # the 1e-4 point rests on about ten symbols, so its spread over seeds is printed too
    spread = np.array([papr_statistics(np.random.default_rng(seed))["symbol"] for seed in SPREAD_SEEDS])
    print(f"  per-symbol PAPR, CCDF {CCDF_POINT:.0e}, seeds {SPREAD_SEEDS[0]} to {SPREAD_SEEDS[-1]}")
    print(f"    lowest to highest                 {spread.min():7.2f} to {spread.max():.2f} dB")
    print(f"    standard deviation                {spread.std(ddof=1):7.2f} dB")

    # compression
    tones = qpsk(rng, EVM_SYMBOLS)
    samples = modulate(tones)
    rapp_db = np.array([ratio_to_db(compression_evm(tones, samples, rapp, level))
                        for level in SWEEP_DBM])
    cubic_db = np.array([ratio_to_db(compression_evm(tones, samples, cubic, level))
                         for level in SWEEP_DBM])
    rapp_at_band = np.interp(band_dbm, SWEEP_DBM, rapp_db)
    cubic_at_band = np.interp(band_dbm, SWEEP_DBM, cubic_db)
    rapp_limit = crossing(SWEEP_DBM, rapp_db, COMPRESSION_EVM_DB)
    cubic_limit = crossing(SWEEP_DBM, cubic_db, COMPRESSION_EVM_DB)
    print(f"compression, output P1dB {P1DB_OUT_DBM:.1f} dBm, {EVM_SYMBOLS} symbols")
    saturation_db = ratio_to_db(rapp_saturation(1.0))
    print(f"  Rapp saturation above the P1dB output   {saturation_db:.2f} dB")
    print(f"  {'Pavg dBm':>9} {'back-off dB':>12} {'Rapp p=2 dB':>12} {'cubic dB':>9}")
    for level, rapp_value, cubic_value in zip(SWEEP_DBM, rapp_db, cubic_db):
        print(f"  {level:9.1f} {P1DB_OUT_DBM - level:12.1f} {rapp_value:12.1f} {cubic_value:9.1f}")
    print(f"  EVM at {band_dbm:.1f} dBm: Rapp {rapp_at_band:.1f} dB, cubic {cubic_at_band:.1f} dB")
    print(f"  back-off for {COMPRESSION_EVM_DB:.0f} dB: Rapp {P1DB_OUT_DBM - rapp_limit:.1f} dB, "
          f"cubic {P1DB_OUT_DBM - cubic_limit:.1f} dB")

    # gain ripple
    ripple_share = db_to_ratio(RIPPLE_EVM_DB)
    ripple_limit_db = ripple_share * 20 * np.sqrt(2) / np.log(10)
    print("gain ripple")
    print(f"  +-r dB for {RIPPLE_EVM_DB:.0f} dB (formula)         +-{ripple_limit_db:.2f} dB, "
          f"{2 * ripple_limit_db:.2f} dB pp")
    shapes = (("tilt", "linear tilt"), (1, "one ripple cycle"), (2, "two ripple cycles"))
    for shape, label in shapes:
        ripple_db = ratio_to_db(ripple_evm(ripple_limit_db, shape))
        print(f"  {label + ' at that r':<35} {ripple_db:7.2f} dB")

    # noise
    signal_watt = dbm_to_watt(band_dbm)
    density_watt = signal_watt * db_to_ratio(NOISE_EVM_DB) ** 2 / (BAND_MHZ * 1e6)
    density_dbm = 10 * np.log10(density_watt / 1e-3)
    density_volt = np.sqrt(density_watt * LOAD_OHM)
    print("output noise")
    print(f"  density for {NOISE_EVM_DB:.0f} dB               {density_dbm:7.1f} dBm/Hz, "
          f"{density_volt * 1e9:.1f} nV/sqrt(Hz) into {LOAD_OHM:.0f} ohm")

    # total
    shares = [RIPPLE_EVM_DB, COMPRESSION_EVM_DB, NOISE_EVM_DB]
    total = np.sqrt(sum(db_to_ratio(share) ** 2 for share in shares))
    used = np.sqrt(db_to_ratio(RIPPLE_EVM_DB) ** 2 + db_to_ratio(rapp_at_band) ** 2
                   + db_to_ratio(NOISE_EVM_DB) ** 2)
    print("driver EVM")
    print(f"  allocation {DRIVER_EVM_DB:.0f} dB, shares sum to      {ratio_to_db(total):7.2f} dB "
          f"({100 * total:.2f} %)")
    print(f"  with the Rapp compression at {band_dbm:.1f} dBm {ratio_to_db(used):7.2f} dB")
    print(f"  standard {STANDARD_EVM_DB:.0f} dB ({100 * db_to_ratio(STANDARD_EVM_DB):.1f} %), "
          f"driver {DRIVER_EVM_DB:.0f} dB ({100 * db_to_ratio(DRIVER_EVM_DB):.2f} %)")


if __name__ == "__main__":
    main()
