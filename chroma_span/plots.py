"""Main curves of the driver at one corner, drawn from the sign-off runs' own output files.

Generates doc/plots/sparam_tt.png and doc/plots/compression_tt.png (run `make plots` after `make`).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import MeasurementError, run
from .compression import measure_step
from .tone import read_runs
from .touchstone import load

BAND_HZ = (3.168e9, 4.752e9)


def sparam_plot(run_dir, output):
    band = load(run_dir / "band.s2p")
    wide = load(run_dir / "wide.s2p")
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for (row, column), label in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")):
        axis.plot(wide.f / 1e9, 20 * np.log10(np.abs(wide.s[:, row, column])), label=label)
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9")
    axis.set_xscale("log")
    axis.set_xlim(0.1, 20)
    axis.set_ylim(-50, 30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    s21 = 20 * np.log10(np.abs(band.s[:, 1, 0]))
    axis.set_title(f"S-parameters, tt, extracted core (S21 {s21.min():.1f} to {s21.max():.1f} dB in band)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


def compression_plot(run_dir, output):
    runs = read_runs(run_dir / "steps.txt", ("index", "pin_dbm", "freq_hz"))
    pins, pouts = [], []
    for row in runs:
        _, pout, _ = measure_step(run_dir / f"comp_{int(row['index'])}.txt", row["freq_hz"])
        pins.append(row["pin_dbm"])
        pouts.append(pout)
    pins, pouts = np.array(pins), np.array(pouts)
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    axis.plot(pins, pouts, "o-", label="output power (dBm)")
    axis.plot(pins, pouts - pins, "s-", label="gain (dB)")
    axis.set_xlabel("available input power (dBm)")
    axis.set_title("Single tone at 3.96 GHz, tt, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m chroma_span.plots SIM_DIR OUT_DIR", file=sys.stderr)
        return 2
    sim_dir, out_dir = Path(argv[0]), Path(argv[1])

    def draw():
        for bench, plot in (("sparam", sparam_plot), ("compression", compression_plot)):
            run_dir = sim_dir / f"driver.sim.{bench}" / "spec" / bench / "tt"
            if not run_dir.is_dir():
                raise MeasurementError(f"{run_dir}: no run of bench {bench} at tt (run make first)")
            plot(run_dir, out_dir / f"{bench}_tt.png")
        return {}

    return run("chroma_span.plots", draw)


if __name__ == "__main__":
    raise SystemExit(main())
