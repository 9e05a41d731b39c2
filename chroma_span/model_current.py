"""Compares a committed model file with the model that a sign-off run has just fitted."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from . import model as behavioural
from . import options as option_types
from .records import config_variable

# the user's model must follow the core within these
GAIN_TOLERANCE_DB = 0.1
PHASE_TOLERANCE_DEG = 2.0


def config_centres(config_path):
    """The band centres of the configuration's [vars], which its sparam bench is given too."""
    try:
        return option_types.hertz(config_variable(config_path, "centres"))
    except argparse.ArgumentTypeError as error:
        raise MeasurementError(f"{config_path}: centres: {error}") from None


def compare(committed, fitted, centres):
    if committed.corner != fitted.corner:
        raise MeasurementError(f"the committed model is of corner {committed.corner}, the run's of {fitted.corner}")
    ours, theirs = committed.s21(centres), fitted.s21(centres)
    gain = 20 * np.log10(np.abs(ours) / np.abs(theirs))
    phase = np.degrees(np.angle(ours / theirs))
    rows = list(zip(centres, gain, phase))
    missed = [
        (frequency, gain_db, phase_deg) for frequency, gain_db, phase_deg in rows
        if abs(gain_db) > GAIN_TOLERANCE_DB or abs(phase_deg) > PHASE_TOLERANCE_DEG
    ]
    return rows, missed


def main(argv=None):
    parser = option_types.Parser(prog="chroma_span.model_current")
    parser.add_argument("committed", type=Path, help="the model file in model/")
    parser.add_argument("fitted", type=Path, help="model.txt of the model bench's run")
    parser.add_argument("--config", type=Path, required=True, help="the configuration whose [vars] give the band centres")
    try:
        options = parser.parse_args(argv)
        centres = config_centres(options.config)
        rows, missed = compare(behavioural.load(options.committed), behavioural.load(options.fitted), centres)
    except MeasurementError as error:
        print(f"chroma_span.model_current: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for frequency, gain_db, phase_deg in rows:
        print(f"{frequency / 1e9:.3f} GHz: committed minus fitted {gain_db:+.3f} dB, {phase_deg:+.2f} degrees")
    if missed:
        print(
            f"chroma_span.model_current: {options.committed} differs from {options.fitted} by more than "
            f"{GAIN_TOLERANCE_DB:g} dB or {PHASE_TOLERANCE_DEG:g} degrees at {len(missed)} band centre(s); "
            "rerun make model on the current core",
            file=sys.stderr,
        )
        return 1
    print(f"{options.committed} agrees with the fit of this run within {GAIN_TOLERANCE_DB:g} dB and "
          f"{PHASE_TOLERANCE_DEG:g} degrees")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
