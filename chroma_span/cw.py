"""Steady CW output P1dB at the centre of the band group."""

import numpy as np

from . import Figures, MeasurementError, options, run, signoff_dir
from .compression import Step, compression_point
from .tone import check_tone, dbm, fundamental, read_runs
from .waves import Table, read_waves

WINDOW_CYCLES = 40
WINDOW_GAP_S = 100e-9
SETTLE_LIMIT_DB = 0.02


def window(table, stop, frequency):
    start = stop - WINDOW_CYCLES / frequency
    if start < table.time[0]:
        raise MeasurementError(
            f"{table.path}: record starts at {table.time[0] * 1e9:.6g} ns, after the window "
            f"from {start * 1e9:.6g} ns"
        )
    inside = (table.time >= start) & (table.time <= stop * (1 + 1e-12))
    return Table(table.path, table.names, table.data[inside])


def measure_step(path, frequency, stop):
    table = read_waves(path, required=("out",))
    end = table.time[-1]
    if abs(end - stop) > 1e-6 * stop:
        raise MeasurementError(f"{path}: record ends at {end * 1e9:.6g} ns, the step runs to {stop * 1e9:.6g} ns")

    early = fundamental(window(table, end - WINDOW_GAP_S, frequency), "out", frequency)
    late = fundamental(window(table, end, frequency), "out", frequency)
    return dbm(late.amplitude), dbm(late.amplitude) - dbm(early.amplitude)


def measure(directory, tone_hz):
    steps_path = directory / "steps.txt"
    runs = read_runs(steps_path, ("index", "pin_dbm", "freq_hz", "stop_s"))
    if len(runs) < 3:
        raise MeasurementError(f"{steps_path}: {len(runs)} steps, need at least 3")
    if np.any(np.diff([row["pin_dbm"] for row in runs]) <= 0):
        raise MeasurementError(f"{steps_path}: pin_dbm must rise with index")
    check_tone(steps_path, runs, tone_hz)

    steps = []
    drifts = []
    for row in runs:
        path = directory / f"cw_{int(row['index'])}.txt"
        pout, drift = measure_step(path, row["freq_hz"], row["stop_s"])

        # The tone shifts G2 through Cc and Rb2 brings it back over 100 to
        # 250 ns, so a drifting output means the step ended too soon.
        if abs(drift) > SETTLE_LIMIT_DB:
            raise MeasurementError(
                f"{path}: output moves {drift:+.4f} dB over the last {WINDOW_GAP_S * 1e9:g} ns "
                f"at {row['pin_dbm']:g} dBm, so the gate bias has not settled"
            )
        steps.append(Step(row["pin_dbm"], pout - row["pin_dbm"], {}))
        drifts.append(drift)

    op1db, small_signal, crossing = compression_point(steps)

    figures = Figures()
    figures["op1db_dbm"] = op1db
    figures["gain_db"] = small_signal
    figures["settle_max_db"] = float(np.max(np.abs(drifts)))
    figures["settle_at_p1db_db"] = drifts[crossing]
    figures["step_ns"] = min(row["stop_s"] for row in runs) * 1e9
    return figures


def main(argv=None):
    def measure_from_options():
        given = options.parse("chroma_span.cw", argv, options.add_tone)
        return measure(signoff_dir(), given.tone)

    return run("chroma_span.cw", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
