import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from chroma_span import model as behavioural
from chroma_span import model_bench
from writers import BAND1_HZ, TONE1_HZ, printed_times, write_runs, write_touchstone, write_wrdata

ROOT = Path(model_bench.__file__).parents[1]
FIT1_HZ = (1.584e9, 9.504e9)
BOLTZMANN = 1.380649e-23

# the noise deck's grid: a twentieth of the band, 101 points, both band edges on it
NOISE_HZ = np.linspace(*FIT1_HZ, 101)

# b = g a (1 - c a^2), 1 dB compressed at -10 dBm in
GAIN = 4.0
CUBIC = (1 - 10 ** (-1 / 20)) / 1e-4


def fit_s2p(path, s21, s12, count=397):
    frequency = np.linspace(*FIT1_HZ, count)
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 0] = s21(frequency)
    s[:, 0, 1] = s12(frequency)
    s[:, 1, 1] = 0.2
    write_touchstone(path, frequency, s)
    return frequency, s


def tone_waves(directory, pins, steps, name):
    # out = 10 b cos(wt - 90 deg) for the source sin(wt) gives the output envelope b, real
    time = printed_times(30 / TONE1_HZ, 1 / TONE1_HZ / 40)
    for index, pin in enumerate(pins):
        amplitude = math.sqrt(1e-3 * 10 ** (pin / 10))
        envelope = GAIN * amplitude * (1 - CUBIC * amplitude**2)
        out = 10 * envelope * np.cos(2 * np.pi * TONE1_HZ * time - math.pi / 2)
        write_wrdata(directory / name.format(index=index), {"time": time, "out": out})
    write_runs(directory / steps, ("index", "pin_dbm", "freq_hz"), [(i, pin, TONE1_HZ) for i, pin in enumerate(pins)])


def noise_densities(frequency):
    # onoise rises with frequency and inoise falls, so each worst sits at a different band edge
    onoise = 1e-9 * (1 + frequency / 1e10)
    inoise = 1e-9 * (2 - frequency / 1e10)
    return onoise, inoise


# S-parameter reader

def test_sparam_reader_takes_s21_not_s12(tmp_path):
    frequency, s = fit_s2p(
        tmp_path / "fit.s2p",
        s21=lambda f: 3.0 - 0.5j * f / 1e10,
        s12=lambda f: 0.02 + 0.01j * f / 1e10,
    )
    read_hz, s21 = model_bench.read_sparam(tmp_path, FIT1_HZ)
    assert np.allclose(read_hz, frequency, rtol=1e-6)
    assert np.allclose(s21, s[:, 1, 0], rtol=1e-5, atol=0)


# noise figure and density

@pytest.mark.parametrize("where", ["first", "last"])
def test_noise_figure_takes_the_worst_band_point(where):
    # inoise rises across the band, or falls, and is larger still outside it
    inside = (NOISE_HZ >= BAND1_HZ[0] - 1e6) & (NOISE_HZ <= BAND1_HZ[1] + 1e6)
    source = math.sqrt(4 * BOLTZMANN * 290 * 50)
    ramp = np.linspace(0.5, 1.0, np.count_nonzero(inside))
    inoise = np.full(len(NOISE_HZ), 3 * source)
    inoise[inside] = source * (ramp if where == "last" else ramp[::-1])
    onoise = np.full(len(NOISE_HZ), 1e-9)
    _, nf = model_bench.noise_figures(NOISE_HZ, onoise, inoise, BAND1_HZ)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("where", ["first", "last"])
def test_output_noise_takes_the_worst_band_point(where):
    inside = (NOISE_HZ >= BAND1_HZ[0] - 1e6) & (NOISE_HZ <= BAND1_HZ[1] + 1e6)
    ramp = np.linspace(1e-9, 2e-9, np.count_nonzero(inside))
    onoise = np.full(len(NOISE_HZ), 5e-9)
    onoise[inside] = ramp if where == "last" else ramp[::-1]
    density, _ = model_bench.noise_figures(NOISE_HZ, onoise, np.full(len(NOISE_HZ), 1e-9), BAND1_HZ)
    assert density == pytest.approx(10 * math.log10(4e-18 / 50 / 1e-3), abs=1e-9)


# measure, run to the end on prepared outputs

@pytest.fixture
def prepared_run(tmp_path, monkeypatch):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    fit_s2p(run_dir / "fit.s2p", s21=lambda f: np.full(len(f), GAIN + 0j), s12=lambda f: np.full(len(f), 0.01 + 0j))
    pins = np.linspace(-40, -6.5, 24)
    tone_waves(run_dir, pins, "steps.txt", "tone_{index}.txt")
    tone_waves(run_dir, [-25.0], "gain_steps.txt", "gain.txt")
    onoise, inoise = noise_densities(NOISE_HZ)
    write_wrdata(run_dir / "noise.txt", {"frequency": NOISE_HZ, "onoise": onoise, "inoise": inoise})

    # The simulator is replaced by one that only checks that its deck was written, so the
    # files above stand for its output.
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    simulator = bin_dir / "ngspice"
    simulator.write_text('#!/bin/sh\ntest "$1" = -b && test -s "$2"\n')
    simulator.chmod(simulator.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    return run_dir


def test_measure_saves_the_noise_table_in_watts(prepared_run):
    figures = model_bench.measure(prepared_run, BAND1_HZ, TONE1_HZ)
    model = behavioural.load(prepared_run / "model.txt")
    onoise, inoise = noise_densities(NOISE_HZ)

    # onoise squared over 50 ohm, 2.5e-20 to 1.8e-19 W/Hz across the sweep
    assert np.allclose(model.noise_hz, NOISE_HZ, rtol=1e-9)
    assert np.allclose(model.noise_w_hz, onoise**2 / 50, rtol=1e-5, atol=0)

    # worst output noise at 4.752 GHz, worst noise figure at 3.168 GHz
    top = 1e-9 * (1 + BAND1_HZ[1] / 1e10)
    assert figures["noise_dbm_hz"] == pytest.approx(10 * math.log10(top**2 / 50 / 1e-3), abs=1e-6)
    worst_inoise = 1e-9 * (2 - BAND1_HZ[0] / 1e10)
    factor = 1 + worst_inoise**2 / (4 * BOLTZMANN * 290 * 50)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(factor), abs=1e-6)


def test_measure_gives_the_gain_of_its_runs(prepared_run):
    figures = model_bench.measure(prepared_run, BAND1_HZ, TONE1_HZ)
    gain_db = 20 * math.log10(GAIN)
    small = math.sqrt(1e-3 * 10 ** (-25 / 10))
    assert figures["s21_model_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(GAIN * (1 - CUBIC * small**2)), abs=1e-3)
    assert figures["fit_s21_error_db"] < 0.01

    # 1 dB compressed at -10 dBm in
    assert figures["op1db_dbm"] - figures["op1db_error_db"] == pytest.approx(-10 + gain_db - 1, abs=0.1)
    assert abs(figures["op1db_error_db"]) < 0.1


def test_measure_s21_error_is_a_magnitude(prepared_run):
    # S21 1 dB under the gain of the runs, and the gain run at -25 dBm compressed by
    # 20 log10(1 - c a^2) = -0.0299 dB, so the model reads 0.970 dB under the tone gain
    low = GAIN * 10 ** (-1 / 20)
    fit_s2p(prepared_run / "fit.s2p", s21=lambda f: np.full(len(f), low + 0j), s12=lambda f: np.full(len(f), 0.01 + 0j))
    figures = model_bench.measure(prepared_run, BAND1_HZ, TONE1_HZ)
    small = math.sqrt(1e-3 * 10 ** (-25 / 10))
    expected = 1 + 20 * math.log10(1 - CUBIC * small**2)
    assert figures["s21_model_db"] - figures["tone_gain_db"] == pytest.approx(-expected, abs=1e-3)
    assert figures["s21_error_db"] == pytest.approx(expected, abs=1e-3)
