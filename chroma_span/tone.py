"""Fundamental of a single-tone transient, and the run tables that list the tones."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .waves import read_table, uniform_step

LOAD_OHM = 50.0
WINDOW_FRACTION = 0.7
MIN_CYCLES = 10
TONE_TOLERANCE_HZ = 1.0


@dataclass
class Tone:
    amplitude: float
    start: float
    stop: float


@dataclass
class Phasor:
    value: complex
    start: float
    stop: float

    @property
    def phase(self):
        return cmath.phase(self.value)


def phasor(table, name, frequency):
    """Complex fundamental, A exp(j phase) for A cos(2 pi f t + phase) on the record's own time axis."""
    time = table.time
    values = table.column(name)
    uniform_step(table)

    # the small offset keeps an exact cycle count from rounding down
    span = time[-1] - time[0]
    cycles = math.floor(WINDOW_FRACTION * span * frequency + 1e-9)
    if cycles < MIN_CYCLES:
        raise MeasurementError(
            f"{table.path}: last {WINDOW_FRACTION:.0%} of the record holds {cycles} cycles "
            f"of {frequency / 1e9:g} GHz, need {MIN_CYCLES}"
        )

    # Integrate over exactly whole cycles ending on the last sample. The start
    # rarely falls on a sample, so it is interpolated rather than rounded to
    # the grid, which would leak DC and harmonics into the result.
    length = cycles / frequency
    start = time[-1] - length
    inside = time > start
    points = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside]))
    value = 2 / length * np.trapezoid(samples * np.exp(-2j * np.pi * frequency * points), points)
    return Phasor(complex(value), float(start), float(time[-1]))


def fundamental(table, name, frequency):
    tone = phasor(table, name, frequency)
    return Tone(float(abs(tone.value)), tone.start, tone.stop)


def dbm(amplitude):
    if amplitude <= 0:
        raise MeasurementError("fundamental amplitude is zero")
    return 10 * math.log10(amplitude**2 / (2 * LOAD_OHM) / 1e-3)


def read_runs(path, names):
    table = read_table(path, required=names)
    index = table.column("index")
    if not np.array_equal(index, np.arange(len(index))):
        raise MeasurementError(f"{path}: index column must count 0, 1, 2 and so on")
    if "freq_hz" in names and np.any(table.column("freq_hz") <= 0):
        raise MeasurementError(f"{path}: freq_hz not positive")
    return [dict(zip(names, (table.column(name)[row] for name in names))) for row in range(len(index))]


def check_tone(path, runs, tone_hz):
    for row in runs:
        if abs(row["freq_hz"] - tone_hz) > TONE_TOLERANCE_HZ:
            raise MeasurementError(f"{path}: tone at {row['freq_hz']:g} Hz, not {tone_hz:g} Hz")
