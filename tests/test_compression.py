import math

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import compression
from writers import printed_times, write_runs, write_wrdata

FREQUENCY = 3.96e9
A1 = 4.0
A3 = 18.0
PINS = np.arange(-30.0, 1.0, 1.0)

# y = a1 x - a3 x^3 driven by x = X cos(wt) has a fundamental of
# a1 X - 0.75 a3 X^3, so the gain is 1 dB down at
#   X^2 = (1 - 10^(-1/20)) a1 / (0.75 a3) = 0.145 a1 / a3
# A matched 50 ohm input sees X^2 = 2 * 50 * Pav.
ONE_DB_AMPLITUDE_SQUARED = (1 - 10 ** (-1 / 20)) * A1 / (0.75 * A3)
PIN_1DB = 10 * math.log10(ONE_DB_AMPLITUDE_SQUARED / 100 / 1e-3)
OP1DB = PIN_1DB + 20 * math.log10(A1) - 1


def input_amplitude(pin_dbm):
    return math.sqrt(100 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_gain_db(pin_dbm, a1=A1, a3=A3):
    amplitude = input_amplitude(pin_dbm)
    return 20 * math.log10(abs(a1 - 0.75 * a3 * amplitude**2))


def write_sweep(directory, pins=PINS, a1=A1, a3=A3, out=None):
    time = printed_times(6e-9, 5e-12)
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    rows = []
    for index, pin in enumerate(pins):
        rows.append((index, pin, FREQUENCY))
        x = input_amplitude(pin) * np.cos(phase)
        columns = {"time": time, "out": a1 * x - a3 * x**3 if out is None else out(index, pin, phase)}

        # An early spike outside the measured window must not reach the peaks
        vds = 1.0 + 0.01 * index + 0.2 * np.cos(phase)
        vds[100] = 5.0
        columns["vds1"] = vds
        columns["vdg1"] = 0.5 + 0.02 * index - 0.1 * np.cos(phase)
        write_wrdata(directory / f"comp_{index}.txt", columns)
    write_runs(directory / "steps.txt", ("index", "pin_dbm", "freq_hz"), rows)
    return directory


def test_compression_point_is_one_db_down(tmp_path):
    # Gain falls 0.5 dB a step from -19 dBm and reaches 9 dB exactly on the
    # -17 dBm step, so OP1dB = -17 + 9 = -8 dBm. A 0.5 dB or 2 dB point would
    # land on -8.5 or -7 dBm.
    gains = [10.0, 10.0, 9.5, 9.0, 8.5, 8.0, 7.5]
    figures = compression.measure(sweep_from_gains(tmp_path, gains), FREQUENCY)
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(-8.0, abs=1e-3)


def test_cubic_compressor(tmp_path):
    figures = compression.measure(write_sweep(tmp_path), FREQUENCY)

    # Exactly what linear interpolation between the steps must give
    gains = [cubic_gain_db(pin) for pin in PINS]
    target = gains[0] - 1
    crossing = next(index for index, gain in enumerate(gains) if gain <= target)
    fraction = (gains[crossing - 1] - target) / (gains[crossing - 1] - gains[crossing])
    pin_1db = PINS[crossing - 1] + fraction
    assert figures["gain_db"] == pytest.approx(gains[0], abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + target, abs=2e-3)

    # and the closed form, less the interpolation error of 1 dB steps
    assert figures["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(OP1DB, abs=0.01)


def test_cubic_compressor_with_output_offset(tmp_path):
    def out(index, pin, phase):
        x = input_amplitude(pin) * np.cos(phase)
        return 0.9 + A1 * x - A3 * x**3

    figures = compression.measure(write_sweep(tmp_path, out=out), FREQUENCY)
    assert figures["op1db_dbm"] == pytest.approx(OP1DB, abs=0.01)


def test_device_peaks_from_step_past_the_one_db_point(tmp_path):
    figures = compression.measure(write_sweep(tmp_path), FREQUENCY)
    step = int(np.argmax(PINS > PIN_1DB))
    assert figures["peak_vds1_v"] == pytest.approx(1.0 + 0.01 * step + 0.2, abs=1e-3)
    assert figures["peak_vdg1_v"] == pytest.approx(0.5 + 0.02 * step + 0.1, abs=1e-3)
    assert figures["vdev_max_v"] == figures["peak_vds1_v"]
    assert list(figures) == ["op1db_dbm", "gain_db", "peak_vds1_v", "peak_vdg1_v", "vdev_max_v"]


def test_expanding_cubic_never_compresses(tmp_path):
    write_sweep(tmp_path, a3=-A3)
    with pytest.raises(MeasurementError, match="stops short of compression"):
        compression.measure(tmp_path, FREQUENCY)


def test_sweep_that_stops_short(tmp_path):
    write_sweep(tmp_path, pins=np.arange(-30.0, -6.0, 1.0))
    with pytest.raises(MeasurementError, match="stops short of compression"):
        compression.measure(tmp_path, FREQUENCY)


def test_sweep_that_starts_compressed(tmp_path):
    write_sweep(tmp_path, pins=np.arange(-8.0, 1.0, 1.0))
    with pytest.raises(MeasurementError, match="does not start small enough"):
        compression.measure(tmp_path, FREQUENCY)


def sweep_from_gains(directory, gains, pins=None):
    pins = np.arange(-20.0, -20.0 + len(gains)) if pins is None else pins
    table = dict(zip(pins, gains))

    def out(index, pin, phase):
        pout = pin + table[pin]
        return math.sqrt(100 * 1e-3 * 10 ** (pout / 10)) * np.cos(phase)

    return write_sweep(directory, pins=pins, out=out)


def test_expansion_before_compression(tmp_path):
    gains = [10.0, 10.02, 10.3, 10.5, 10.2, 9.5, 8.8, 8.0]
    figures = compression.measure(sweep_from_gains(tmp_path, gains), FREQUENCY)
    pin_1db = -15 + (9.5 - 9.0) / (9.5 - 8.8)
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + 9.0, abs=1e-3)


def test_first_crossing_is_taken(tmp_path):
    gains = [10.0, 10.0, 9.5, 8.9, 9.2, 8.0]
    figures = compression.measure(sweep_from_gains(tmp_path, gains), FREQUENCY)
    pin_1db = -18 + (9.5 - 9.0) / (9.5 - 8.9)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + 9.0, abs=1e-3)
    assert figures["peak_vds1_v"] == pytest.approx(1.0 + 0.03 + 0.2, abs=1e-3)


def test_missing_step_file(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "comp_12.txt").unlink()
    with pytest.raises(MeasurementError, match="comp_12.txt: missing"):
        compression.measure(tmp_path, FREQUENCY)


def test_missing_steps_table(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "steps.txt").unlink()
    with pytest.raises(MeasurementError, match="steps.txt: missing"):
        compression.measure(tmp_path, FREQUENCY)


def test_step_file_cut_short(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "comp_20.txt"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(MeasurementError, match="cut short"):
        compression.measure(tmp_path, FREQUENCY)


def test_step_file_cut_at_row_boundary(tmp_path):
    # 2.2 ns leaves 6 cycles in the last 70 %
    write_sweep(tmp_path)
    path = tmp_path / "comp_20.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:442]))
    with pytest.raises(MeasurementError, match="need 10"):
        compression.measure(tmp_path, FREQUENCY)


def test_columns_must_match_between_steps(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "comp_3.txt"
    path.write_text(path.read_text().replace("vdg1", "vdg2", 1))
    with pytest.raises(MeasurementError, match="differ from the first step"):
        compression.measure(tmp_path, FREQUENCY)


def test_device_columns_required(tmp_path):
    time = printed_times(6e-9, 5e-12)
    rows = []
    for index, pin in enumerate(PINS):
        x = input_amplitude(pin) * np.cos(2 * np.pi * FREQUENCY * time)
        write_wrdata(tmp_path / f"comp_{index}.txt", {"time": time, "out": A1 * x - A3 * x**3})
        rows.append((index, pin, FREQUENCY))
    write_runs(tmp_path / "steps.txt", ("index", "pin_dbm", "freq_hz"), rows)
    with pytest.raises(MeasurementError, match="no device voltage columns"):
        compression.measure(tmp_path, FREQUENCY)


@pytest.mark.parametrize(
    "text, match",
    [
        ("index pin_dbm freq_hz\n0 -30 3.96e9\n2 -29 3.96e9\n1 -28 3.96e9\n", "count 0, 1, 2"),
        ("index pin_dbm freq_hz\n0 -30 3.96e9\n1 -31 3.96e9\n2 -28 3.96e9\n", "must rise"),
        ("index pin_dbm\n0 -30\n1 -29\n2 -28\n", "no column 'freq_hz'"),
        ("index pin_dbm freq_hz\n0 -30 3.96e9\n1 -29 3.96e9\n", "need at least 3"),
        ("index pin_dbm freq_hz\n0 -30 3.96e9\n1 -29 0\n2 -28 3.96e9\n", "not positive"),
    ],
)
def test_bad_steps_table(tmp_path, text, match):
    write_sweep(tmp_path, pins=PINS[:3])
    (tmp_path / "steps.txt").write_text(text)
    with pytest.raises(MeasurementError, match=match):
        compression.measure(tmp_path, FREQUENCY)


def write_device_sweep(directory, levels):
    # Each device column swings 0.1 V around its level, which rises 10 mV a step
    time = printed_times(6e-9, 5e-12)
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    rows = []
    for index, pin in enumerate(PINS):
        x = input_amplitude(pin) * np.cos(phase)
        columns = {"time": time, "out": A1 * x - A3 * x**3}
        for name, level in levels.items():
            columns[name] = level + 0.01 * index + 0.1 * np.cos(phase)
        write_wrdata(directory / f"comp_{index}.txt", columns)
        rows.append((index, pin, FREQUENCY))
    write_runs(directory / "steps.txt", ("index", "pin_dbm", "freq_hz"), rows)
    return directory


# The step past the 1 dB point is index 26 (-4 dBm), so the vds2 peak is
# 1.6 + 0.26 + 0.1 = 1.96 V wherever its column sits
DEVICE_ORDERS = {
    "worst first": {"vds2": 1.6, "vds1": 1.0, "vgs1": 0.7},
    "worst between": {"vds1": 1.0, "vds2": 1.6, "vgs1": 0.7},
    "worst last": {"vgs1": 0.7, "vds1": 1.0, "vds2": 1.6},
}


@pytest.mark.parametrize("order", sorted(DEVICE_ORDERS))
def test_device_voltage_is_largest_column(tmp_path, order):
    figures = compression.measure(write_device_sweep(tmp_path, DEVICE_ORDERS[order]), FREQUENCY)
    assert int(np.argmax(PINS > PIN_1DB)) == 26
    assert figures["peak_vds2_v"] == pytest.approx(1.96, abs=1e-3)
    assert figures["peak_vds1_v"] == pytest.approx(1.36, abs=1e-3)
    assert figures["peak_vgs1_v"] == pytest.approx(1.06, abs=1e-3)
    assert figures["vdev_max_v"] == figures["peak_vds2_v"]


@pytest.mark.parametrize("repeat", [1, 15, 30])
def test_repeated_input_power(tmp_path, repeat):
    pins = PINS.copy()
    pins[repeat] = pins[repeat - 1]
    write_sweep(tmp_path, pins=pins)
    with pytest.raises(MeasurementError, match="steps.txt: pin_dbm must rise with index"):
        compression.measure(tmp_path, FREQUENCY)
