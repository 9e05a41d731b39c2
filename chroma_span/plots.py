"""Main curves of the driver at every corner, drawn from the files of one sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import MeasurementError, run
from .records import corners, netlist_kind, read_config, row
from .tone import dbm, phasor, read_runs
from .touchstone import load
from .waves import read_waves

BAND_HZ = (3.168e9, 4.752e9)
PLOT_RANGE_GHZ = (1.0, 8.0)
DPI = 100
COLOURS = ("black", "tab:red", "tab:blue", "tab:cyan", "tab:orange", "tab:green", "tab:purple")
LINES = ("-", "-", "--", "--", "-.", ":", ":")


def corner_style(index):
    return {"color": COLOURS[index % len(COLOURS)], "linestyle": LINES[index % len(LINES)],
            "linewidth": 2.0 if index == 0 else 1.3}


def run_folder(run_dir, bench, corner):
    folder = Path(run_dir) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no {bench} run at {corner} in this sign-off run")
    return folder


# S-parameters

def sparam_curves(folder):
    # wide.s2p has only eight points across the band, so band.s2p takes over inside it
    band = load(folder / "band.s2p")
    wide = load(folder / "wide.s2p")
    outside = (wide.f < band.f[0]) | (wide.f > band.f[-1])
    frequency = np.concatenate((wide.f[outside], band.f))
    s = np.concatenate((wide.s[outside], band.s))
    order = np.argsort(frequency)
    return frequency[order], 20 * np.log10(np.abs(s[order]))


def sparam_plot(curves, limits, kind, output):
    figure, axes = plt.subplots(1, 3, figsize=(9, 4.5), dpi=DPI, sharex=True)
    panels = (("S21", (1, 0), "at least", limits["s21"]), ("S11", (0, 0), "at most", limits["s11"]),
              ("S22", (1, 1), "at most", limits["s22"]))
    for axis, (label, (out, into), bound, limit) in zip(axes, panels):
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92")
        for index, (name, (frequency, magnitude)) in enumerate(curves.items()):
            axis.plot(frequency / 1e9, magnitude[:, out, into], label=name, **corner_style(index))
        axis.hlines(limit, BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:gray", linewidth=2.5,
                    label="limit in band")
        axis.set_title(f"{label} (dB), {bound} {limit:g} dB in band", fontsize=10)
        axis.set_xlim(*PLOT_RANGE_GHZ)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylim(0, 20)
    axes[1].set_ylim(-30, 0)
    axes[2].set_ylim(-30, 0)
    axes[2].legend(loc="lower right", fontsize=8)
    figure.suptitle(f"S-parameters at every corner, {kind} core (band group 1 shaded)", fontsize=11)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# Compression

def compression_curves(folder):
    runs = read_runs(folder / "steps.txt", ("index", "pin_dbm", "freq_hz"))
    pins = np.array([step["pin_dbm"] for step in runs])
    frequencies = {float(step["freq_hz"]) for step in runs}
    if len(runs) < 2 or np.any(np.diff(pins) <= 0):
        raise MeasurementError(f"{folder / 'steps.txt'}: need two or more steps with pin_dbm rising")
    if len(frequencies) != 1:
        raise MeasurementError(f"{folder / 'steps.txt'}: steps at more than one frequency")

    # The source phase is zero at t = 0 in every step, so the output phase of each
    # step can be compared with that of the smallest one directly.
    gains, phases = [], []
    for step in runs:
        table = read_waves(folder / f"comp_{int(step['index'])}.txt", required=("out",))
        tone = phasor(table, "out", step["freq_hz"])
        gains.append(dbm(abs(tone.value)) - step["pin_dbm"])
        phases.append(tone.phase)
    phases = np.degrees(np.unwrap(phases))
    return pins, np.array(gains), phases - phases[0], frequencies.pop()


def compression_plot(curves, kind, output):
    frequency = {curve[3] for curve in curves.values()}
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(9, 4.5), dpi=DPI, sharex=True)
    for index, (name, (pins, gains, phases, _)) in enumerate(curves.items()):
        gain_axis.plot(pins, gains, marker=".", label=name, **corner_style(index))
        phase_axis.plot(pins, phases, marker=".", label=name, **corner_style(index))
    gain_axis.set_title("gain of the output fundamental (dB)", fontsize=10)
    phase_axis.set_title("phase shift from the smallest step (degrees)", fontsize=10)
    for axis in (gain_axis, phase_axis):
        axis.set_xlabel("available input power (dBm)")
        axis.grid(True, alpha=0.3)
    phase_axis.legend(fontsize=8)
    figure.suptitle(f"Single tone at {frequency.pop() / 1e9:g} GHz at every corner, {kind} core", fontsize=11)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def draw(run_dir, out_dir, config_path):
    if not Path(run_dir).is_dir():
        raise MeasurementError(f"{run_dir}: no sign-off run folder")
    config = read_config(config_path)
    corner_names = list(corners(config))
    limits = {
        "s21": row(config, "s21_min")["min"],
        "s11": row(config, "s11_max")["max"],
        "s22": row(config, "s22_max")["max"],
    }
    kind, _ = netlist_kind(run_dir)

    # every corner is read before anything is drawn
    sparams = {name: sparam_curves(run_folder(run_dir, "sparam", name)) for name in corner_names}
    tones = {name: compression_curves(run_folder(run_dir, "compression", name)) for name in corner_names}
    if len({curve[3] for curve in tones.values()}) != 1:
        raise MeasurementError(f"{run_dir}: compression runs at different frequencies")

    sparam_plot(sparams, limits, kind, Path(out_dir) / "sparam_corners.png")
    compression_plot(tones, kind, Path(out_dir) / "compression_corners.png")
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chroma_span.plots")
    parser.add_argument("run_dir", help="folder of signoff run, such as build/signoff/driver")
    parser.add_argument("out_dir")
    parser.add_argument("--config", default="signoff/driver.toml", help="configuration of the run, for corners and limits")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    return run("chroma_span.plots", lambda: draw(options.run_dir, options.out_dir, options.config))


if __name__ == "__main__":
    raise SystemExit(main())
