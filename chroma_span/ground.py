"""Ground tolerance of the driver."""

import numpy as np

from . import Figures, MeasurementError, options, run, signoff_dir
from .sparam import check_wide_grid, rollett
from .tone import read_runs
from .touchstone import load

FIRST_STEP_H = 5e-12
STEP_H = 5e-12
STEP_TOLERANCE = 1e-3
POINTS_PER_DECADE = 50


def check_density(path, frequency):
    ratio = float(np.max(frequency[1:] / frequency[:-1]))
    limit = 10 ** (1 / POINTS_PER_DECADE) * (1 + 1e-6)
    if ratio > limit:
        raise MeasurementError(
            f"{path}: frequency ratio {ratio:.6g} between points, coarser than {POINTS_PER_DECADE} points a decade"
        )


def read_inductances(path):
    runs = read_runs(path, ("index", "inductance_h"))
    inductance = np.array([row["inductance_h"] for row in runs])
    if inductance[0] <= 0:
        raise MeasurementError(f"{path}: first inductance {inductance[0]:g} H is not positive")
    if inductance[0] > FIRST_STEP_H * (1 + STEP_TOLERANCE):
        raise MeasurementError(
            f"{path}: sweep starts at {inductance[0] * 1e12:.4g} pH, above {FIRST_STEP_H * 1e12:g} pH"
        )
    steps = np.diff(inductance)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}: inductance {inductance[row] * 1e12:.4g} pH at index {row} does not rise above "
            f"{inductance[row - 1] * 1e12:.4g} pH"
        )
    if np.any(steps > STEP_H * (1 + STEP_TOLERANCE)):
        row = int(np.argmax(steps > STEP_H * (1 + STEP_TOLERANCE))) + 1
        raise MeasurementError(
            f"{path}: step of {steps[row - 1] * 1e12:.4g} pH to index {row}, coarser than {STEP_H * 1e12:g} pH"
        )
    return inductance


def stability(path, grid, wide_hz):
    network = load(path)
    check_wide_grid(path, network.f, wide_hz)
    check_density(path, network.f)
    if grid is not None and (network.f.shape != grid.shape or not np.allclose(network.f, grid, rtol=1e-9, atol=0)):
        raise MeasurementError(f"{path}: frequency grid differs from the first step's")
    k, delta = rollett(network, path)
    return network.f, k, delta


def measure(directory, wide_hz):
    inductance = read_inductances(directory / "ground.txt")

    grid = None
    first_failure = None
    unstable = 0
    for index in range(len(inductance)):
        frequency, k, delta = stability(directory / f"ground_{index}.s2p", grid, wide_hz)
        grid = frequency
        if np.all(k > 1) and np.all(delta < 1):
            continue
        unstable += 1
        if first_failure is None:
            # where the thinner of the two margins is thinnest
            margin = np.minimum(k - 1, 1 - delta)
            first_failure = (index, float(np.min(k)), float(np.max(delta)), float(frequency[np.argmin(margin)]))

    if first_failure is None:
        tolerance = inductance[-1]
    elif first_failure[0] == 0:
        tolerance = 0.0
    else:
        tolerance = inductance[first_failure[0] - 1]

    figures = Figures()
    figures["ground_tolerance_ph"] = tolerance * 1e12
    figures["ground_sweep_top_ph"] = inductance[-1] * 1e12
    figures["ground_unstable_steps"] = float(unstable)
    if first_failure is not None:
        index, k_min, delta_max, frequency = first_failure
        figures["ground_fail_ph"] = inductance[index] * 1e12
        figures["ground_fail_k_min"] = k_min
        figures["ground_fail_delta_max"] = delta_max
        figures["ground_fail_ghz"] = frequency / 1e9
    return figures


def main(argv=None):
    def measure_from_options():
        given = options.parse("chroma_span.ground", argv, options.add_wide)
        return measure(signoff_dir(), given.wide)

    return run("chroma_span.ground", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
