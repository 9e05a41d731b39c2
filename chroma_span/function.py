"""Transducer gain at the band group's three centre frequencies."""

import numpy as np

from . import Figures, MeasurementError, options, run, signoff_dir
from .tone import dbm, fundamental, read_runs
from .waves import read_waves

CENTRE_TOLERANCE_HZ = 1e6


def gigahertz(values):
    listed = [f"{value / 1e9:g}" for value in values]
    return listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + f" and {listed[-1]}"


def measure(directory, centres_hz):
    runs = read_runs(directory / "tones.txt", ("index", "freq_hz", "pin_dbm"))
    frequencies = sorted(row["freq_hz"] for row in runs)
    if len(frequencies) != len(centres_hz) or not np.allclose(frequencies, centres_hz, rtol=0, atol=CENTRE_TOLERANCE_HZ):
        listed = ", ".join(f"{value / 1e9:g}" for value in frequencies)
        raise MeasurementError(f"{directory / 'tones.txt'}: tones at {listed} GHz, expected {gigahertz(centres_hz)} GHz")

    figures = Figures()
    gains = []
    for row in runs:
        table = read_waves(directory / f"tone_{int(row['index'])}.txt", required=("out",))
        gain = dbm(fundamental(table, "out", row["freq_hz"]).amplitude) - row["pin_dbm"]
        figures[f"gain_{round(row['freq_hz'] / 1e6)}_db"] = gain
        gains.append(gain)
    figures["gain_min_db"] = min(gains)
    return figures


def main(argv=None):
    def measure_from_options():
        given = options.parse("chroma_span.function", argv, options.add_centres)
        return measure(signoff_dir(), given.centres)

    return run("chroma_span.function", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
