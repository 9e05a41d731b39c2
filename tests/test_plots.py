import shutil
import struct

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import plots
from writers import band_grid, printed_times, wide_grid, write_runs, write_touchstone, write_wrdata

FREQUENCY = 3.96e9
CORNERS = ("tt", "ss_hot", "ff_cold")
PINS = (-30, -20, -10, 0)

CONFIG = """
kind = "models"

[[spec]]
name = "s21_min"
figure = "sparam.s21_min_db"
min = 9
unit = "dB"

[[spec]]
name = "s11_max"
figure = "sparam.s11_max_db"
max = -6
unit = "dB"

[[spec]]
name = "s22_max"
figure = "sparam.s22_max_db"
max = -4
unit = "dB"
"""


def corner_text(name):
    return f'\n[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = 1.8\ntemp = 27\n'


def gain_db(corner, pin):
    # each corner compresses by a known amount at the top steps
    return 15 - CORNERS.index(corner) - max(0, pin + 10) / 5


def phase_degrees(corner, pin):
    return -(CORNERS.index(corner) + 1) * max(0, pin + 20) / 4


def write_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "driver.toml"
    config.write_text(CONFIG + "".join(corner_text(name) for name in CORNERS))
    (folder / "netlists").mkdir()
    (folder / "netlists" / "core.spice").write_text("* core, extracted by Magic\n")

    s = np.array([[0.3, 0.01], [5.0, 0.4]])
    time = printed_times(5e-9, 5e-12)
    for corner in CORNERS:
        sparam = folder / "spec" / "sparam" / corner
        sparam.mkdir(parents=True)
        write_touchstone(sparam / "band.s2p", band_grid(), s)
        write_touchstone(sparam / "wide.s2p", wide_grid(), s)

        compression = folder / "spec" / "compression" / corner
        compression.mkdir(parents=True)
        write_runs(compression / "steps.txt", ("index", "pin_dbm", "freq_hz"),
                   [(index, pin, FREQUENCY) for index, pin in enumerate(PINS)])
        for index, pin in enumerate(PINS):
            amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pin + gain_db(corner, pin)) / 10))
            phase = np.radians(phase_degrees(corner, pin)) + 2.5
            out = amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)
            write_wrdata(compression / f"comp_{index}.txt", {"time": time, "out": out})
    return config


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_curves_of_every_corner(tmp_path):
    write_run(tmp_path)
    for corner in CORNERS:
        pins, gains, phases, frequency = plots.compression_curves(tmp_path / "spec" / "compression" / corner)
        assert list(pins) == list(PINS)
        assert frequency == FREQUENCY
        assert gains == pytest.approx([gain_db(corner, pin) for pin in PINS], abs=1e-3)
        assert phases == pytest.approx([phase_degrees(corner, pin) for pin in PINS], abs=1e-3)


def test_draws_both_plots(tmp_path):
    config = write_run(tmp_path / "run")
    (tmp_path / "plots").mkdir()
    assert plots.main([str(tmp_path / "run"), str(tmp_path / "plots"), "--config", str(config)]) == 0
    for name in ("sparam_corners.png", "compression_corners.png"):
        width, height = png_size(tmp_path / "plots" / name)
        assert 800 <= width <= 900 and 450 <= height <= 600


@pytest.mark.parametrize("bench", ["sparam", "compression"])
def test_missing_corner_fails_before_drawing(tmp_path, bench):
    config = write_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / bench / "ss_hot")
    with pytest.raises(MeasurementError, match=rf"spec/{bench}/ss_hot: no {bench} run at ss_hot"):
        plots.draw(tmp_path, tmp_path, config)
    assert not list(tmp_path.glob("*.png"))


def test_missing_step_fails(tmp_path):
    config = write_run(tmp_path)
    (tmp_path / "spec" / "compression" / "ff_cold" / "comp_2.txt").unlink()
    with pytest.raises(MeasurementError, match="ff_cold/comp_2.txt: missing"):
        plots.draw(tmp_path, tmp_path, config)
    assert not list(tmp_path.glob("*.png"))


def test_missing_run_folder_fails(tmp_path, capsys):
    config = write_run(tmp_path / "run")
    assert plots.main([str(tmp_path / "elsewhere"), str(tmp_path), "--config", str(config)]) == 1
    assert "elsewhere: no sign-off run folder" in capsys.readouterr().err
