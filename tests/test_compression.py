import math
import tomllib

import numpy as np
import pytest

from pathlib import Path

from chroma_span import MeasurementError
from chroma_span import compression, devices
from chroma_span.waves import Table
from writers import printed_times, write_runs, write_wrdata

FREQUENCY = 3.96e9
A1 = 4.0
A3 = 18.0
PINS = np.arange(-30.0, 3.0, 1.0)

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


# Idle node voltages against the body. With them M1 reads VDS 1.30, VGS 0.75, VDG 0.55,
# VDB 1.35, VSB 0.05, VGB 0.80; M2 0.80, 0.64, 0.16, 0.85, 0.05, 0.70; M3 0.95, 0.95, 0.00,
# 1.80, 0.85, 1.80.
IDLE = {"ld1": 1.35, "g1": 0.80, "s1": 0.05, "casc": 0.85, "g2": 0.70, "s2": 0.05, "ld2": 1.80, "g3": 1.80}
MAX_INPUT = 2.0
RATING = 1.95


def idle_nodes(index, pin, phase):
    return {name: level + 0 * phase for name, level in IDLE.items()}


def write_sweep(directory, pins=PINS, a1=A1, a3=A3, out=None, nodes=idle_nodes):
    time = printed_times(6e-9, 5e-12)
    phase = 2 * np.pi * FREQUENCY * time + 0.3
    rows = []
    for index, pin in enumerate(pins):
        rows.append((index, pin, FREQUENCY))
        x = input_amplitude(pin) * np.cos(phase)
        columns = {"time": time, "out": a1 * x - a3 * x**3 if out is None else out(index, pin, phase)}
        columns.update(nodes(index, pin, phase))
        write_wrdata(directory / f"comp_{index}.txt", columns)
    write_runs(directory / "steps.txt", ("index", "pin_dbm", "freq_hz"), rows)
    return directory


def measure(directory, max_input=MAX_INPUT, rating=RATING):
    return compression.measure(directory, FREQUENCY, max_input, rating)


def test_compression_point_is_one_db_down(tmp_path):
    # Gain falls 0.5 dB a step from -19 dBm and reaches 9 dB exactly on the
    # -17 dBm step, so OP1dB = -17 + 9 = -8 dBm. A 0.5 dB or 2 dB point would
    # land on -8.5 or -7 dBm.
    gains = [10.0, 10.0, 9.5, 9.0, 8.5, 8.0, 7.5]
    figures = measure(sweep_from_gains(tmp_path, gains), max_input=-14)
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(-8.0, abs=1e-3)


def test_cubic_compressor(tmp_path):
    figures = measure(write_sweep(tmp_path))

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

    figures = measure(write_sweep(tmp_path, out=out))
    assert figures["op1db_dbm"] == pytest.approx(OP1DB, abs=0.01)


def test_expanding_cubic_never_compresses(tmp_path):
    write_sweep(tmp_path, a3=-A3)
    with pytest.raises(MeasurementError, match="stops short of compression"):
        measure(tmp_path)


def test_sweep_that_stops_short(tmp_path):
    write_sweep(tmp_path, pins=np.arange(-30.0, -6.0, 1.0))
    with pytest.raises(MeasurementError, match="stops short of compression"):
        measure(tmp_path)


def test_sweep_that_starts_compressed(tmp_path):
    write_sweep(tmp_path, pins=np.arange(-8.0, 1.0, 1.0))
    with pytest.raises(MeasurementError, match="does not start small enough"):
        measure(tmp_path)


def sweep_from_gains(directory, gains, pins=None):
    pins = np.arange(-20.0, -20.0 + len(gains)) if pins is None else pins
    table = dict(zip(pins, gains))

    def out(index, pin, phase):
        pout = pin + table[pin]
        return math.sqrt(100 * 1e-3 * 10 ** (pout / 10)) * np.cos(phase)

    return write_sweep(directory, pins=pins, out=out)


def test_expansion_before_compression(tmp_path):
    gains = [10.0, 10.02, 10.3, 10.5, 10.2, 9.5, 8.8, 8.0]
    figures = measure(sweep_from_gains(tmp_path, gains), max_input=-13)
    pin_1db = -15 + (9.5 - 9.0) / (9.5 - 8.8)
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + 9.0, abs=1e-3)


def test_first_crossing_is_taken(tmp_path):
    gains = [10.0, 10.0, 9.5, 8.9, 9.2, 8.0]
    figures = measure(sweep_from_gains(tmp_path, gains), max_input=-15)
    pin_1db = -18 + (9.5 - 9.0) / (9.5 - 8.9)
    assert figures["op1db_dbm"] == pytest.approx(pin_1db + 9.0, abs=1e-3)


def test_missing_step_file(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "comp_12.txt").unlink()
    with pytest.raises(MeasurementError, match="comp_12.txt: missing"):
        measure(tmp_path)


def test_missing_steps_table(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "steps.txt").unlink()
    with pytest.raises(MeasurementError, match="steps.txt: missing"):
        measure(tmp_path)


def test_step_file_cut_short(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "comp_20.txt"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(MeasurementError, match="cut short"):
        measure(tmp_path)


def test_step_file_cut_at_row_boundary(tmp_path):
    # 2.2 ns leaves 6 cycles in the last 70 %
    write_sweep(tmp_path)
    path = tmp_path / "comp_20.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:442]))
    with pytest.raises(MeasurementError, match="need 10"):
        measure(tmp_path)


def test_node_column_renamed_in_one_step(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "comp_3.txt"
    path.write_text(path.read_text().replace("s2 ", "s3 ", 1))
    with pytest.raises(MeasurementError, match="comp_3.txt: no column 's2'"):
        measure(tmp_path)


@pytest.mark.parametrize("node", sorted(IDLE))
def test_every_node_column_required(tmp_path, node):
    def nodes(index, pin, phase):
        columns = idle_nodes(index, pin, phase)
        columns.pop(node)
        return columns

    write_sweep(tmp_path, nodes=nodes)
    with pytest.raises(MeasurementError, match=f"comp_0.txt: no column '{node}'"):
        measure(tmp_path)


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
        measure(tmp_path)


@pytest.mark.parametrize("repeat", [1, 15, 30])
def test_repeated_input_power(tmp_path, repeat):
    pins = PINS.copy()
    pins[repeat] = pins[repeat - 1]
    write_sweep(tmp_path, pins=pins)
    with pytest.raises(MeasurementError, match="steps.txt: pin_dbm must rise with index"):
        measure(tmp_path)


# device voltages

def test_idle_pairs_of_every_device(tmp_path):
    figures = measure(write_sweep(tmp_path))
    assert figures["peak_vds_v"] == pytest.approx(1.30, abs=1e-9)
    assert figures["peak_vgs_v"] == pytest.approx(0.95, abs=1e-9)
    assert figures["peak_vdg_v"] == pytest.approx(0.55, abs=1e-9)
    assert figures["peak_vdb_v"] == pytest.approx(1.80, abs=1e-9)
    assert figures["peak_vsb_v"] == pytest.approx(0.85, abs=1e-9)
    assert figures["peak_vgb_v"] == pytest.approx(1.80, abs=1e-9)
    assert figures["vdev_max_v"] == pytest.approx(1.30, abs=1e-9)
    assert figures["vbody_max_v"] == pytest.approx(1.80, abs=1e-9)
    assert figures["vbs_max_v"] == pytest.approx(-0.05, abs=1e-9)
    assert figures["vdev_holds_pin_dbm"] == 2
    assert (figures["vdev_max_pin_dbm"], figures["vbody_max_pin_dbm"]) == (-30, -30)
    assert list(figures) == [
        "op1db_dbm", "gain_db", "peak_vds_v", "peak_vgs_v", "peak_vdg_v", "peak_vdb_v", "peak_vsb_v", "peak_vgb_v",
        "vdev_max_v", "vdev_max_pin_dbm", "vdev_holds_pin_dbm", "vbody_max_v", "vbody_max_pin_dbm", "vbs_max_v",
    ]


def test_pairs_on_a_known_table():
    # one device at a time against hand-worked differences, with the sign of each node kept
    time = np.arange(4) * 1e-12
    nodes = {"ld1": 1.2, "g1": 2.0, "s1": -0.25, "casc": 0.9, "g2": 0.6, "s2": 0.1, "ld2": -0.4, "g3": 1.1}
    table = Table(Path("known.txt"), ["time", *nodes], np.column_stack([time, *[np.full(4, value) for value in nodes.values()]]))
    peaks = devices.peaks(table)
    assert peaks.pairs["m1"] == pytest.approx({"vds": 1.45, "vgs": 2.25, "vdg": 0.8, "vdb": 1.2, "vsb": 0.25, "vgb": 2.0})
    assert peaks.pairs["m2"] == pytest.approx({"vds": 0.8, "vgs": 0.5, "vdg": 0.3, "vdb": 0.9, "vsb": 0.1, "vgb": 0.6})
    assert peaks.pairs["m3"] == pytest.approx({"vds": 1.3, "vgs": 0.2, "vdg": 1.5, "vdb": 0.4, "vsb": 0.9, "vgb": 1.1})
    assert peaks.forward == pytest.approx({"m1": 0.25, "m2": -0.1, "m3": -0.9})


def swinging(node, level, swing_of_index):
    """Idle nodes with one node at a level and a swing that depends on the step."""

    def nodes(index, pin, phase):
        columns = idle_nodes(index, pin, phase)
        columns[node] = level + swing_of_index(index) * np.cos(phase)
        return columns

    return nodes


def test_magnitude_of_a_negative_excursion(tmp_path):
    # G1 rises by up to 1.5 V on positive half cycles only, so VDG1 runs from 0.55 down to
    # -0.95 V at the top step, where a signed peak would read 0.55 V
    def nodes(index, pin, phase):
        columns = idle_nodes(index, pin, phase)
        columns["g1"] = 0.8 + 1.5 * index / 32 * np.clip(np.cos(phase), 0, None)
        return columns

    figures = measure(write_sweep(tmp_path, nodes=nodes))
    assert figures["peak_vdg_v"] == pytest.approx(0.95, abs=2e-3)
    assert figures["peak_vgs_v"] == pytest.approx(2.25, abs=2e-3)
    assert figures["peak_vgb_v"] == pytest.approx(2.30, abs=2e-3)
    assert figures["vdev_max_v"] == pytest.approx(2.25, abs=2e-3)
    assert figures["vdev_max_pin_dbm"] == 2


def test_forward_bias_of_a_source_below_the_body(tmp_path):
    # S2 dips to 0.05 - 0.4 = -0.35 V at the top step
    figures = measure(write_sweep(tmp_path, nodes=swinging("s2", 0.05, lambda index: 0.4 * index / 32)))
    assert figures["vbs_max_v"] == pytest.approx(0.35, abs=2e-3)
    assert figures["peak_vsb_v"] == pytest.approx(0.85, abs=1e-9)


# The worst rated pair on M1 (VDS, rising with the step) or on M3 (VGS, falling with it), so
# both the device and the step that set the figure change between the cases.
WORST_CASES = {
    "M1 at the top step": ("ld1", 1.35, lambda index: 0.02 * index, "peak_vds_v", 1.30 + 0.64, 2),
    "M3 at the lowest step": ("g3", 1.80, lambda index: 0.6 - 0.01 * index, "peak_vgs_v", 0.95 + 0.6, -30),
}


@pytest.mark.parametrize("case", sorted(WORST_CASES))
def test_worst_device_and_step(tmp_path, case):
    node, level, swing, pair, peak, pin = WORST_CASES[case]
    figures = measure(write_sweep(tmp_path, nodes=swinging(node, level, swing)))
    assert figures[pair] == pytest.approx(peak, abs=2e-3)
    assert figures["vdev_max_v"] == pytest.approx(peak, abs=2e-3)
    assert figures["vdev_max_pin_dbm"] == pin


def test_body_worst_step(tmp_path):
    # LD2 swings 0.5 V at step 10 only, so VDB3 peaks at 2.3 V at -20 dBm
    figures = measure(write_sweep(tmp_path, nodes=swinging("ld2", 1.80, lambda index: 0.5 if index == 10 else 0.0)))
    assert figures["vbody_max_v"] == pytest.approx(2.3, abs=2e-3)
    assert figures["vbody_max_pin_dbm"] == -20


def test_largest_input_that_holds(tmp_path):
    # VDS1 peaks at 1.30 + 0.03 i, over 1.95 V from step 22 (-8 dBm) on
    figures = measure(write_sweep(tmp_path, nodes=swinging("ld1", 1.35, lambda index: 0.03 * index)))
    assert figures["vdev_holds_pin_dbm"] == -9
    assert figures["vdev_max_v"] == pytest.approx(1.30 + 0.96, abs=2e-3)
    assert compression.measure(tmp_path, FREQUENCY, MAX_INPUT, 1.6)["vdev_holds_pin_dbm"] == -20


def test_holding_is_broken_by_the_first_step_over(tmp_path):
    # over the rating at step 5 alone: the later steps that hold again do not count
    figures = measure(write_sweep(tmp_path, nodes=swinging("casc", 0.85, lambda index: 1.3 if index == 5 else 0.0)))
    assert figures["vdev_holds_pin_dbm"] == -26


def test_over_the_rating_at_the_lowest_step(tmp_path):
    write_sweep(tmp_path, nodes=swinging("ld1", 2.4, lambda index: 0.0))
    with pytest.raises(MeasurementError, match="M1 VDS reaches 2.350 V at -30 dBm"):
        measure(tmp_path)


def test_step_past_the_largest_input_is_ignored(tmp_path):
    # a 3 V swing at +3 dBm, beyond the +2 dBm allowed
    pins = np.arange(-30.0, 4.0, 1.0)
    nodes = swinging("ld1", 1.35, lambda index: 3.0 if index == 33 else 0.0)
    figures = measure(write_sweep(tmp_path, pins=pins, nodes=nodes))
    assert figures["vdev_max_v"] == pytest.approx(1.30, abs=1e-9)
    assert figures["vdev_holds_pin_dbm"] == 2
    assert measure(tmp_path, max_input=3)["vdev_max_v"] == pytest.approx(4.30, abs=2e-3)


def test_forward_bias_past_the_largest_input_is_ignored(tmp_path):
    # S2 dips to 0.05 - 0.4 = -0.35 V at +3 dBm only, beyond the +2 dBm allowed, so the allowed
    # steps hold VBS at its idle -0.05 V
    pins = np.arange(-30.0, 4.0, 1.0)
    nodes = swinging("s2", 0.05, lambda index: 0.4 if index == 33 else 0.0)
    figures = measure(write_sweep(tmp_path, pins=pins, nodes=nodes))
    assert figures["vbs_max_v"] == pytest.approx(-0.05, abs=1e-9)
    assert measure(tmp_path, max_input=3)["vbs_max_v"] == pytest.approx(0.35, abs=2e-3)


def test_sweep_short_of_the_largest_input(tmp_path):
    write_sweep(tmp_path, pins=np.arange(-30.0, 2.0, 1.0))
    with pytest.raises(MeasurementError, match="stops at 1 dBm, short of the largest allowed input of 2 dBm"):
        measure(tmp_path)


def test_largest_input_below_the_sweep(tmp_path):
    write_sweep(tmp_path)
    with pytest.raises(MeasurementError, match="no step at or below the largest allowed input of -31 dBm"):
        measure(tmp_path, max_input=-31)


def test_early_spike_outside_the_window(tmp_path):
    def nodes(index, pin, phase):
        columns = idle_nodes(index, pin, phase)
        columns["ld2"] = columns["ld2"].copy()
        columns["ld2"][100] = 5.0
        return columns

    figures = measure(write_sweep(tmp_path, nodes=nodes))
    assert figures["vbody_max_v"] == pytest.approx(1.80, abs=1e-9)


def test_table_of_every_device_pair_and_step(tmp_path):
    pins = np.arange(-30.0, 4.0, 1.0)
    measure(write_sweep(tmp_path, pins=pins, nodes=swinging("ld1", 1.35, lambda index: 0.02 * index)))
    lines = (tmp_path / "device_voltages.txt").read_text().splitlines()
    assert lines[0].split() == ["pin_dbm", "device", "vds", "vgs", "vdg", "vdb", "vsb", "vgb", "vbs_forward"]
    assert len(lines) == 1 + 33 * 3
    m1_top = lines[1 + 32 * 3].split()
    assert m1_top[:2] == ["2", "m1"]
    assert float(m1_top[2]) == pytest.approx(1.30 + 0.64, abs=2e-3)
    assert lines[-1].split()[:2] == ["2", "m3"]


@pytest.mark.parametrize(
    "argv, match",
    [
        (["--tone", "3.96e9", "--rating", "1.95"], "--max-input"),
        (["--tone", "3.96e9", "--max-input", "2"], "--rating"),
        (["--tone", "3.96e9", "--max-input", "two", "--rating", "1.95"], "not a number"),
        (["--tone", "3.96e9", "--max-input", "2", "--rating", "nan"], "not a number"),
        (["--tone", "3.96e9", "--max-input", "2", "--rating", "1e999"], "out of range"),
    ],
)
def test_bad_options(argv, match):
    with pytest.raises(MeasurementError, match=match):
        compression.parse_options(argv)


def test_options():
    given = compression.parse_options(["--tone", "3.96e9", "--max-input", "-1.5", "--rating", "1.6"])
    assert (given.tone, given.max_input, given.rating) == (3.96e9, -1.5, 1.6)


def test_rating_must_be_positive(tmp_path):
    write_sweep(tmp_path)
    with pytest.raises(MeasurementError, match="rating -1.95 V must be positive"):
        compression.measure(tmp_path, FREQUENCY, MAX_INPUT, -1.95)


def datasheet_largest_input(tone_ghz):
    text = (Path(__file__).parent.parent / "doc" / "datasheet.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith(f"| Available input power at {tone_ghz} GHz |"))
    return float(row.split("|")[4])


@pytest.mark.parametrize(
    "config, rating, tone_ghz",
    [("signoff/driver.toml", 1.95, "3.96"), ("signoff/driver_bg3.toml", 1.6, "7.128")],
)
def test_configurations_pass_the_largest_input_and_rating(config, rating, tone_ghz):
    data = tomllib.loads((Path(__file__).parent.parent / config).read_text())
    bench = next(bench for bench in data["bench"] if bench["name"] == "compression")
    words = bench["post"].split()
    argv = [data["vars"][word[1:]] if word.startswith("$") else word for word in words[3:]]
    given = compression.parse_options(argv)
    assert (given.max_input, given.rating) == (datasheet_largest_input(tone_ghz), rating)
    assert "vbs_max_v" in bench["as_printed"]


def test_pairs_of_an_isolated_body():
    # M3 in its own p-well tied to casc: its body pairs follow casc, while M1 and M2 stay on vss1
    time = np.arange(4) * 1e-12
    nodes = {"ld1": 1.2, "g1": 2.0, "s1": -0.25, "casc": 0.9, "g2": 0.6, "s2": 0.1, "ld2": -0.4, "g3": 1.1}
    table = Table(Path("known.txt"), ["time", *nodes], np.column_stack([time, *[np.full(4, value) for value in nodes.values()]]))
    peaks = devices.peaks(table, isolated=("m3",))
    assert peaks.pairs["m3"] == pytest.approx({"vds": 1.3, "vgs": 0.2, "vdg": 1.5, "vdb": 1.3, "vsb": 0.0, "vgb": 0.2})
    assert peaks.pairs["m2"] == pytest.approx({"vds": 0.8, "vgs": 0.5, "vdg": 0.3, "vdb": 0.9, "vsb": 0.1, "vgb": 0.6})
    assert peaks.forward == pytest.approx({"m1": 0.25, "m2": -0.1, "m3": 0.0})


def test_isolated_cascode_lowers_only_its_body_pairs(tmp_path):
    # idle M3 has VDB 1.80 V on vss1 and 0.95 V (its VDS) in its own well, and M1's 1.35 V VDB
    # is then the worst body pair
    directory = write_sweep(tmp_path)
    grounded = measure(directory)
    isolated = compression.measure(directory, FREQUENCY, MAX_INPUT, RATING, ("m3",))
    assert grounded["vbody_max_v"] == pytest.approx(1.80, abs=1e-9)
    assert isolated["vbody_max_v"] == pytest.approx(1.35, abs=1e-9)
    assert isolated["peak_vsb_v"] == pytest.approx(0.05, abs=1e-9)
    assert isolated["vdev_max_v"] == grounded["vdev_max_v"]


@pytest.mark.parametrize("names", ["m4", "m3,", ""])
def test_isolated_needs_known_devices(names):
    with pytest.raises(MeasurementError):
        compression.parse_options(["--tone", "3.96e9", "--max-input", "-6", "--rating", "1.95", "--isolated", names])
