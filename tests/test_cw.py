import math

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import cw
from writers import write_runs, write_wrdata

# A 1 GHz tone keeps the records short. Each step keeps the last 150 ns of a
# 1 us run at 50 ps, which holds both 40-cycle windows 100 ns apart.
FREQUENCY = 1e9
STOP = 1e-6
KEPT = 150e-9
STEP = 50e-12
PINS = [-30, -26, -22, -18] + list(range(-14, -1))
A1 = 4.0
A3 = 18.0

# y = a1 x - a3 x^3 is 1 dB down at X^2 = (1 - 10^(-1/20)) a1 / (0.75 a3),
# with X^2 = 2 * 50 * Pav for a matched 50 ohm input
PIN_1DB = 10 * math.log10((1 - 10 ** (-1 / 20)) * A1 / (0.75 * A3) / 100 / 1e-3)
OP1DB = PIN_1DB + 20 * math.log10(A1) - 1


def input_amplitude(pin_dbm):
    return math.sqrt(100 * 1e-3 * 10 ** (pin_dbm / 10))


def step_times(stop=STOP, kept=KEPT):
    count = int(round(kept / STEP))
    return np.array([float(f"{value:.8e}") for value in stop - kept + np.arange(count + 1) * STEP])


def write_sweep(directory, pins=PINS, drift=None, stop=STOP, kept=KEPT, rows=None):
    # drift(index) scales the output by that many dB in the last 45 ns only,
    # which is inside the late window and outside the early one
    for index, pin in enumerate(pins):
        time = step_times(stop, kept)
        x = input_amplitude(pin) * np.cos(2 * np.pi * FREQUENCY * time + 0.3)
        out = A1 * x - A3 * x**3
        if drift is not None:
            out = np.where(time > stop - 45e-9, out * 10 ** (drift(index) / 20), out)
        write_wrdata(directory / f"cw_{index}.txt", {"time": time, "out": 0.2 + out})
    if rows is None:
        rows = [(index, pin, FREQUENCY, stop) for index, pin in enumerate(pins)]
    write_runs(directory / "steps.txt", ("index", "pin_dbm", "freq_hz", "stop_s"), rows)
    return directory


def test_cubic_compressor(tmp_path):
    figures = cw.measure(write_sweep(tmp_path), FREQUENCY)
    assert list(figures) == ["op1db_dbm", "gain_db", "settle_max_db", "settle_at_p1db_db", "step_ns"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(OP1DB, abs=0.01)
    assert figures["settle_max_db"] < 1e-6
    assert figures["step_ns"] == pytest.approx(1000)


def test_settling_figures(tmp_path):
    # +0.015 dB at the first step past the 1 dB point, -0.018 dB at -26 dBm
    crossing = next(index for index, pin in enumerate(PINS) if pin > PIN_1DB)
    drifts = {1: -0.018, crossing: 0.015}
    figures = cw.measure(write_sweep(tmp_path, drift=lambda index: drifts.get(index, 0.0)), FREQUENCY)
    assert figures["settle_max_db"] == pytest.approx(0.018, abs=1e-6)
    assert figures["settle_at_p1db_db"] == pytest.approx(0.015, abs=1e-6)


@pytest.mark.parametrize("index", [0, len(PINS) - 1])
def test_unsettled_step_fails(tmp_path, index):
    write_sweep(tmp_path, drift=lambda step: 0.03 if step == index else 0.0)
    with pytest.raises(MeasurementError, match=rf"cw_{index}.txt: output moves \+0.0300 dB over the last 100 ns"):
        cw.measure(tmp_path, FREQUENCY)


def test_falling_output_fails_too(tmp_path):
    write_sweep(tmp_path, drift=lambda step: -0.025 if step == 5 else 0.0)
    with pytest.raises(MeasurementError, match=r"cw_5.txt: output moves -0.0250 dB"):
        cw.measure(tmp_path, FREQUENCY)


def test_record_too_short_for_the_early_window(tmp_path):
    write_sweep(tmp_path, kept=120e-9)
    with pytest.raises(MeasurementError, match="after the window"):
        cw.measure(tmp_path, FREQUENCY)


def test_record_not_at_the_end_of_the_step(tmp_path):
    rows = [(index, pin, FREQUENCY, 2e-6) for index, pin in enumerate(PINS)]
    write_sweep(tmp_path, rows=rows)
    with pytest.raises(MeasurementError, match="record ends at 1000 ns, the step runs to 2000 ns"):
        cw.measure(tmp_path, FREQUENCY)


def test_sweep_short_of_compression(tmp_path):
    write_sweep(tmp_path, pins=PINS[:8])
    with pytest.raises(MeasurementError, match="stops short of compression"):
        cw.measure(tmp_path, FREQUENCY)


def test_pins_must_rise(tmp_path):
    write_sweep(tmp_path, pins=PINS[:5] + [PINS[3]] + PINS[6:])
    with pytest.raises(MeasurementError, match="pin_dbm must rise"):
        cw.measure(tmp_path, FREQUENCY)


def test_missing_step_file(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "cw_9.txt").unlink()
    with pytest.raises(MeasurementError, match="cw_9.txt: missing"):
        cw.measure(tmp_path, FREQUENCY)


def test_missing_stop_column(tmp_path):
    write_sweep(tmp_path)
    write_runs(tmp_path / "steps.txt", ("index", "pin_dbm", "freq_hz"), [(index, pin, FREQUENCY) for index, pin in enumerate(PINS)])
    with pytest.raises(MeasurementError, match="no column 'stop_s'"):
        cw.measure(tmp_path, FREQUENCY)


def test_garbled_step_file(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "cw_3.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="cw_3.txt:501: .* is not a number"):
        cw.measure(tmp_path, FREQUENCY)
