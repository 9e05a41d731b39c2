import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import model_bench, ofdm
import test_evm
from writers import BAND1_HZ, TONE1_HZ, printed_times, write_runs, write_touchstone, write_wrdata

FREQUENCY = TONE1_HZ
FIT1_HZ = (1.584e9, 9.504e9)


def tone_steps(directory, pins, gain_db=12.0, phase_deg=-110.0, name="tone_{index}.txt", steps="steps.txt"):
    # output cos(wt + phase) for a source sin(wt), so the gain's phase is phase + 90 degrees
    time = printed_times(30 / FREQUENCY, 1 / FREQUENCY / 40)
    for index, pin in enumerate(pins):
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        amplitude = source / 2 * 10 ** (gain_db / 20)
        out = amplitude * np.cos(2 * np.pi * FREQUENCY * time + math.radians(phase_deg))
        write_wrdata(directory / name.format(index=index), {"time": time, "out": out})
    write_runs(directory / steps, ("index", "pin_dbm", "freq_hz"), [(i, pin, FREQUENCY) for i, pin in enumerate(pins)])


def test_tone_reader_gives_gain_and_phase(tmp_path):
    tone_steps(tmp_path, [-30, -20, -10])
    pins, amplitudes, outputs = model_bench.read_tones(tmp_path, "steps.txt", "tone_{index}.txt", TONE1_HZ)
    assert list(pins) == [-30, -20, -10]
    assert amplitudes[1] == pytest.approx(math.sqrt(1e-5), rel=1e-9)
    gain = outputs / amplitudes
    assert np.allclose(20 * np.log10(np.abs(gain)), 12.0, atol=1e-4)
    assert np.allclose(np.degrees(np.angle(gain)), -20.0, atol=1e-3)


def test_tone_reader_fails_on_a_missing_step(tmp_path):
    tone_steps(tmp_path, [-30, -20, -10])
    (tmp_path / "tone_1.txt").unlink()
    with pytest.raises(MeasurementError, match="tone_1.txt: missing"):
        model_bench.read_tones(tmp_path, "steps.txt", "tone_{index}.txt", TONE1_HZ)


def test_tone_reader_fails_on_another_frequency(tmp_path):
    tone_steps(tmp_path, [-30, -20])
    write_runs(tmp_path / "steps.txt", ("index", "pin_dbm", "freq_hz"), [(0, -30, 3.432e9), (1, -20, 3.432e9)])
    with pytest.raises(MeasurementError, match="not 3.96e"):
        model_bench.read_tones(tmp_path, "steps.txt", "tone_{index}.txt", TONE1_HZ)


def test_transistor_compression_from_steps():
    # 1 dB below 12 dB at 0 dBm in: output P1dB is +11 dBm
    pins = np.arange(-30.0, 3.0)
    amplitudes = np.sqrt(1e-3 * 10 ** (pins / 10))
    drop = np.where(pins < -10, 0.0, -(pins + 10) / 10)
    outputs = amplitudes * 10 ** ((12 + drop) / 20)
    assert model_bench.transistor_op1db(pins, amplitudes, outputs) == pytest.approx(11.0, abs=1e-6)


def test_noise_figure_of_a_known_density():
    # added noise equal to the source's own at 290 K is a noise factor of 2
    frequency = np.linspace(1.584e9, 9.504e9, 101)
    inoise = np.full(101, math.sqrt(4 * 1.380649e-23 * 290 * 50))
    onoise = np.full(101, 1e-9)
    density, nf = model_bench.noise_figures(frequency, onoise, inoise, BAND1_HZ)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert density == pytest.approx(10 * math.log10(1e-18 / 50 / 1e-3), abs=1e-9)


def test_noise_picks_the_worst_point_in_band():
    frequency = np.linspace(1.584e9, 9.504e9, 101)
    onoise = np.full(101, 1e-9)
    onoise[30] = 2e-9
    onoise[80] = 5e-9
    density, _ = model_bench.noise_figures(frequency, onoise, np.full(101, 1e-9), BAND1_HZ)
    assert density == pytest.approx(10 * math.log10(4e-18 / 50 / 1e-3), abs=1e-9)


@pytest.mark.parametrize("text, message", [
    (" frequency       onoise          inoise\n 1.584e9 1e-9\n", "fields"),
    (" frequency       onoise          inoise\n 1.584e9 1e-9 1e-9\n 9.504e9 x 1e-9\n", "not a number"),
    (" frequency       onoise          inoise\n 1.584e9 1e-9 1e-9\n 4.0e9 1e-9 1e-9\n", "does not span"),
    (" frequency       onoise\n 1.584e9 1e-9\n 9.504e9 1e-9\n", "no column 'inoise'"),
])
def test_garbled_noise_run_fails(tmp_path, text, message):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model_bench.read_noise(tmp_path, FIT1_HZ, BAND1_HZ)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="noise.txt: missing"):
        model_bench.read_noise(tmp_path, FIT1_HZ, BAND1_HZ)
    with pytest.raises(MeasurementError, match="fit.s2p: missing"):
        model_bench.read_sparam(tmp_path, FIT1_HZ)


def test_sparam_run_must_span_the_fit_range(tmp_path):
    frequency = np.linspace(3.168e9, 4.752e9, 159)
    write_touchstone(tmp_path / "fit.s2p", frequency, np.array([[0.1, 0.01], [3.0, 0.2]]))
    with pytest.raises(MeasurementError, match="not 1.584 to 9.504 GHz"):
        model_bench.read_sparam(tmp_path, FIT1_HZ)


def test_decks_without_their_include_line_fail(tmp_path, monkeypatch):
    decks = tmp_path / "benches" / "model"
    decks.mkdir(parents=True)
    for name in model_bench.DECKS:
        shutil.copy(Path(model_bench.__file__).parents[1] / "benches" / "model" / f"{name}.spice", decks)
    text = (decks / "noise.spice").read_text()
    (decks / "noise.spice").write_text(text.replace(".include cells.spice\n", ""))
    monkeypatch.chdir(tmp_path)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    with pytest.raises(MeasurementError, match="no line '.include cells.spice'"):
        model_bench.write_decks(run_dir, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_decks_take_the_signoff_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(model_bench.__file__).parents[1])
    model_bench.write_decks(tmp_path, Path("/run/header.spice"), Path("/run/cells.spice"))
    for name in model_bench.DECKS:
        lines = (tmp_path / f"{name}.spice").read_text().splitlines()
        assert ".include /run/header.spice" in lines
        assert ".include /run/cells.spice" in lines
    assert not (tmp_path / ".spiceinit").exists()


def test_bench_needs_signoff_startup_file(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="SPICE_USERINIT_DIR"):
        model_bench.environment()
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert model_bench.environment()[2] == "tt"


def test_failed_simulation_fails(tmp_path):
    (tmp_path / "broken.spice").write_text("* broken deck\nr1 a 0 1k\n.control\nrun\nlet x = nosuchvector\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model_bench.simulate(tmp_path, "broken")


# EVM figures: the noise density steps from 1e-17 to 4e-17 W/Hz between the last tone of one
# band and the first of the next, so the band on the noisy side reads 6.02 dB worse, and the
# hopping signal sees the mean of its three bands.
NOISY_BAND = {"band 3": (4.222e9, (1e-17, 4e-17)), "band 1": (3.694e9, (4e-17, 1e-17))}


@pytest.mark.parametrize("case", sorted(NOISY_BAND))
def test_evm_of_each_band_alone(case):
    edge, (below, above) = NOISY_BAND[case]
    model = replace(
        test_evm.flat_model(),
        noise_hz=np.array([1.584e9, edge - 1e3, edge + 1e3, 9.504e9]),
        noise_w_hz=np.array([below, below, above, above]),
    )
    figures = model_bench.evm_figures(model, ofdm.band_group(1))
    assert list(figures) == ["evm_db", "evm_tfc5_db", "evm_tfc6_db", "evm_tfc7_db"]

    quiet = 10 * math.log10(1e-17 * 528e6 / 1e-3 / 10 ** (-14.0 / 10))
    noisy = quiet + 10 * math.log10(4)
    expected = [noisy, quiet, quiet] if case == "band 1" else [quiet, quiet, noisy]
    assert [figures[f"evm_tfc{code}_db"] for code in (5, 6, 7)] == pytest.approx(expected, abs=0.1)
    assert figures["evm_db"] == pytest.approx(quiet + 10 * math.log10(2), abs=0.1)
