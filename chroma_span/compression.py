"""Output 1-dB compression point and device voltages over the input power sweep."""

from dataclasses import dataclass

import numpy as np

from . import Figures, MeasurementError, devices, options, run, signoff_dir
from .tone import check_tone, dbm, fundamental, read_runs
from .waves import read_waves

SMALL_SIGNAL_SPREAD_DB = 0.1
COMPRESSION_DB = 1.0
STEP_TOLERANCE_DB = 1e-6
TABLE_NAME = "device_voltages.txt"


@dataclass
class Step:
    pin: float
    gain: float
    peaks: devices.Peaks = None


def measure_step(path, frequency, isolated=()):
    table = read_waves(path, required=("out", *devices.NODES))
    tone = fundamental(table, "out", frequency)
    window = table.time >= tone.start
    return dbm(tone.amplitude), devices.peaks(table, window, isolated)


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


def allowed_steps(steps, max_input, where):
    """The steps up to the largest allowed input, which the sweep must reach."""
    if steps[-1].pin < max_input - STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"{where}: the sweep stops at {steps[-1].pin:g} dBm, short of the largest allowed input of {max_input:g} dBm"
        )
    allowed = [step for step in steps if step.pin <= max_input + STEP_TOLERANCE_DB]
    if not allowed:
        raise MeasurementError(f"{where}: no step at or below the largest allowed input of {max_input:g} dBm")
    return allowed


def worst_step(steps, pairs):
    """Largest magnitude among the pairs over the steps, and the first step that reaches it."""
    values = [step.peaks.worst(pairs)[0] for step in steps]
    index = int(np.argmax(values))
    return values[index], steps[index].pin


def holds_up_to(steps, rating):
    """Input of the last step before the rated pairs first exceed the rating."""
    for index, step in enumerate(steps):
        value, device, pair = step.peaks.worst(devices.RATED)
        if value > rating:
            if index == 0:
                raise MeasurementError(
                    f"{device.upper()} {pair.upper()} reaches {value:.3f} V at {step.pin:g} dBm, "
                    f"over the {rating:g} V rating already at the lowest step"
                )
            return steps[index - 1].pin
    return steps[-1].pin


def write_table(path, steps):
    lines = [" ".join(("pin_dbm", "device", *devices.PAIRS, "vbs_forward"))]
    for step in steps:
        for device in devices.DEVICES:
            values = [f"{step.peaks.pairs[device][pair]:.4f}" for pair in devices.PAIRS]
            lines.append(" ".join((f"{step.pin:g}", device, *values, f"{step.peaks.forward[device]:.4f}")))
    path.write_text("\n".join(lines) + "\n")


def measure(directory, tone_hz, max_input, rating, isolated=()):
    if not rating > 0:
        raise MeasurementError(f"rating {rating:g} V must be positive")
    runs = read_runs(directory / "steps.txt", ("index", "pin_dbm", "freq_hz"))
    if len(runs) < 3:
        raise MeasurementError(f"{directory / 'steps.txt'}: {len(runs)} steps, need at least 3")
    pins = [row["pin_dbm"] for row in runs]
    if np.any(np.diff(pins) <= 0):
        raise MeasurementError(f"{directory / 'steps.txt'}: pin_dbm must rise with index")
    check_tone(directory / "steps.txt", runs, tone_hz)

    steps = []
    for row in runs:
        pout, peaks = measure_step(directory / f"comp_{int(row['index'])}.txt", row["freq_hz"], isolated)
        steps.append(Step(row["pin_dbm"], pout - row["pin_dbm"], peaks))
    op1db, small_signal, _ = compression_point(steps)

    allowed = allowed_steps(steps, max_input, directory / "steps.txt")
    write_table(directory / TABLE_NAME, allowed)
    rated, rated_pin = worst_step(allowed, devices.RATED)
    body, body_pin = worst_step(allowed, devices.BODY)

    figures = Figures()
    figures["op1db_dbm"] = op1db
    figures["gain_db"] = small_signal
    for pair in devices.PAIRS:
        figures[f"peak_{pair}_v"] = max(step.peaks.pair_peak(pair) for step in allowed)
    figures["vdev_max_v"] = rated
    figures["vdev_max_pin_dbm"] = rated_pin
    figures["vdev_holds_pin_dbm"] = holds_up_to(allowed, rating)
    figures["vbody_max_v"] = body
    figures["vbody_max_pin_dbm"] = body_pin
    figures["vbs_max_v"] = max(step.peaks.forward_max for step in allowed)
    return figures


def parse_options(argv):
    def add_limits(parser):
        parser.add_argument("--max-input", type=options.finite, required=True, metavar="DBM", help="largest allowed available input")
        parser.add_argument("--rating", type=options.finite, required=True, metavar="V", help="rating of the rated pairs")
        options.add_isolated(parser)

    return options.parse("chroma_span.compression", argv, options.add_tone, add_limits)


def main(argv=None):
    def measure_from_options():
        given = parse_options(argv)
        return measure(signoff_dir(), given.tone, given.max_input, given.rating, given.isolated)

    return run("chroma_span.compression", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
