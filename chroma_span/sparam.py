"""Small-signal figures from the band and wide S-parameter sweeps."""

import numpy as np

from . import Figures, MeasurementError, options, run, signoff_dir
from .touchstone import load

BAND_EDGE_TOLERANCE_HZ = 1e6
WIDE_EDGE_TOLERANCE = 0.005
BAND_HALF_WIDTH_HZ = 264e6

# `sp lin 159` across the band gives 10.025 MHz steps, so the limit sits just
# above that while a single missing row (20 MHz) still fails.
STEP_LIMIT_HZ = 10e6 * 1.005


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def check_band_grid(path, frequency, band):
    low, high = band
    if abs(frequency[0] - low) > BAND_EDGE_TOLERANCE_HZ:
        raise MeasurementError(f"{path}: starts at {frequency[0] / 1e9:.6g} GHz, not at the {low / 1e9:g} GHz band edge")
    if abs(frequency[-1] - high) > BAND_EDGE_TOLERANCE_HZ:
        raise MeasurementError(f"{path}: ends at {frequency[-1] / 1e9:.6g} GHz, not at the {high / 1e9:g} GHz band edge")
    widest = np.max(np.diff(frequency))
    if widest > STEP_LIMIT_HZ:
        raise MeasurementError(f"{path}: frequency step of {widest / 1e6:.6g} MHz, limit 10 MHz")


def check_wide_grid(path, frequency, wide):
    low, high = wide
    if frequency[0] > low * (1 + WIDE_EDGE_TOLERANCE):
        raise MeasurementError(f"{path}: starts at {frequency[0] / 1e9:.6g} GHz, above {low / 1e9:g} GHz")
    if frequency[-1] < high * (1 - WIDE_EDGE_TOLERANCE):
        raise MeasurementError(f"{path}: ends at {frequency[-1] / 1e9:.6g} GHz, short of {high / 1e9:g} GHz")


def check_port_order(path, frequency, s):
    forward = np.abs(s[:, 1, 0])
    reverse = np.abs(s[:, 0, 1])
    swapped = forward < reverse
    if np.any(swapped):
        row = int(np.argmax(swapped))
        raise MeasurementError(
            f"{path}: |S21| {db(forward[row]):.2f} dB is below |S12| {db(reverse[row]):.2f} dB "
            f"at {frequency[row] / 1e9:.4g} GHz, which means a swapped port order"
        )


def rollett(network, path):
    s = network.s
    k = network.stability
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    if not np.all(np.isfinite(k)):
        row = int(np.argmax(~np.isfinite(k)))
        raise MeasurementError(f"{path}: K undefined at {network.f[row] / 1e9:.4g} GHz (S12 or S21 is zero)")
    return k, np.abs(delta)


def band_flatness(frequency, s21_db, centre):
    """Peak-to-peak S21 within one 528 MHz band, with its edges read between grid points."""
    low, high = centre - BAND_HALF_WIDTH_HZ, centre + BAND_HALF_WIDTH_HZ
    if low < frequency[0] - BAND_EDGE_TOLERANCE_HZ or high > frequency[-1] + BAND_EDGE_TOLERANCE_HZ:
        raise MeasurementError(
            f"the band at {centre / 1e9:g} GHz runs from {low / 1e9:g} to {high / 1e9:g} GHz, "
            f"outside the sweep from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"
        )
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 points in the band at {centre / 1e9:g} GHz")
    edges = np.interp([low, high], frequency, s21_db)
    return float(np.ptp(np.concatenate((edges, s21_db[inside]))))


def measure(directory, band_hz, wide_hz, centres_hz):
    options.check_inside("--centres", centres_hz, band_hz)
    centre_hz = (band_hz[0] + band_hz[1]) / 2

    band_path = directory / "band.s2p"
    wide_path = directory / "wide.s2p"
    band = load(band_path)
    wide = load(wide_path)

    check_band_grid(band_path, band.f, band_hz)
    check_wide_grid(wide_path, wide.f, wide_hz)
    check_port_order(band_path, band.f, band.s)

    band_k, band_delta = rollett(band, band_path)
    wide_k, wide_delta = rollett(wide, wide_path)
    s21_db = db(band.s[:, 1, 0])

    figures = Figures()
    figures["s21_min_db"] = float(np.min(s21_db))
    figures["s11_max_db"] = float(np.max(db(band.s[:, 0, 0])))
    figures["s22_max_db"] = float(np.max(db(band.s[:, 1, 1])))
    figures["s12_max_db"] = float(np.max(db(band.s[:, 0, 1])))
    figures["k_min"] = float(min(np.min(band_k), np.min(wide_k)))
    figures["delta_max"] = float(max(np.max(band_delta), np.max(wide_delta)))
    figures[f"s21_{round(centre_hz / 1e6)}_db"] = float(np.interp(centre_hz, band.f, s21_db))
    spreads = [band_flatness(band.f, s21_db, centre) for centre in centres_hz]
    for centre, spread in zip(centres_hz, spreads):
        figures[f"flatness_{round(centre / 1e6)}_db"] = spread
    figures["flatness_db"] = max(spreads)
    return figures


def parse_options(program, argv):
    return options.parse(program, argv, options.add_band, options.add_wide, options.add_centres)


def main(argv=None):
    def measure_from_options():
        given = parse_options("chroma_span.sparam", argv)
        return measure(signoff_dir(), given.band, given.wide, given.centres)

    return run("chroma_span.sparam", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
