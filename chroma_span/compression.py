"""Output 1-dB compression point and device voltage peaks from the power sweep."""

from dataclasses import dataclass

import numpy as np

from . import Figures, MeasurementError, options, run, signoff_dir
from .tone import check_tone, dbm, fundamental, read_runs
from .waves import read_waves

SMALL_SIGNAL_SPREAD_DB = 0.1
COMPRESSION_DB = 1.0


@dataclass
class Step:
    pin: float
    gain: float
    peaks: dict


def measure_step(path, frequency):
    table = read_waves(path, required=("out",))
    tone = fundamental(table, "out", frequency)
    window = table.time >= tone.start
    peaks = {
        name: float(np.max(table.data[window, column]))
        for column, name in enumerate(table.names)
        if name not in ("time", "out")
    }
    return table.names, dbm(tone.amplitude), peaks


def compression_point(steps):
    """Output 1-dB compression point, small-signal gain and the index of the first step past it."""
    if len(steps) < 3:
        raise MeasurementError(f"{len(steps)} steps, need at least 3")
    small_signal = steps[0].gain
    spread = steps[1].gain - small_signal
    if abs(spread) > SMALL_SIGNAL_SPREAD_DB:
        raise MeasurementError(
            f"gain moves {spread:+.3f} dB between the lowest two steps "
            f"({steps[0].pin:g} and {steps[1].pin:g} dBm): the sweep does not start small enough"
        )

    # Expansion ahead of compression is allowed, so take the first crossing
    target = small_signal - COMPRESSION_DB
    crossing = next((index for index, step in enumerate(steps) if step.gain <= target), None)
    if crossing is None:
        lowest = min(step.gain for step in steps) - small_signal
        raise MeasurementError(
            f"gain never falls {COMPRESSION_DB:g} dB below {small_signal:.3f} dB "
            f"(at most {lowest:+.3f} dB up to {steps[-1].pin:g} dBm): the sweep stops short of compression"
        )
    before, after = steps[crossing - 1], steps[crossing]
    fraction = (before.gain - target) / (before.gain - after.gain)
    pin_1db = before.pin + fraction * (after.pin - before.pin)
    return pin_1db + target, small_signal, crossing


def measure(directory, tone_hz):
    runs = read_runs(directory / "steps.txt", ("index", "pin_dbm", "freq_hz"))
    if len(runs) < 3:
        raise MeasurementError(f"{directory / 'steps.txt'}: {len(runs)} steps, need at least 3")
    pins = [row["pin_dbm"] for row in runs]
    if np.any(np.diff(pins) <= 0):
        raise MeasurementError(f"{directory / 'steps.txt'}: pin_dbm must rise with index")
    check_tone(directory / "steps.txt", runs, tone_hz)

    steps = []
    columns = None
    for row in runs:
        path = directory / f"comp_{int(row['index'])}.txt"
        names, pout, peaks = measure_step(path, row["freq_hz"])
        if columns is None:
            columns = names
        elif names != columns:
            raise MeasurementError(f"{path}: columns {' '.join(names)} differ from the first step")
        steps.append(Step(row["pin_dbm"], pout - row["pin_dbm"], peaks))
    if not steps[0].peaks:
        raise MeasurementError(f"{directory / 'comp_0.txt'}: no device voltage columns beside time and out")

    op1db, small_signal, crossing = compression_point(steps)
    after = steps[crossing]

    figures = Figures()
    figures["op1db_dbm"] = op1db
    figures["gain_db"] = small_signal
    for name, peak in after.peaks.items():
        figures[f"peak_{name}_v"] = peak
    figures["vdev_max_v"] = max(after.peaks.values())
    return figures


def main(argv=None):
    def measure_from_options():
        given = options.parse("chroma_span.compression", argv, options.add_tone)
        return measure(signoff_dir(), given.tone)

    return run("chroma_span.compression", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
