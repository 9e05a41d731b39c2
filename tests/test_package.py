import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import package
from chroma_span.touchstone import load
from writers import GROUP1, band_grid, printed_times, wide_grid, write_touchstone, write_wrdata

# Constant two-port: S11 0.3, S21 4, S12 0.01, S22 0.4.
#   delta = 0.3 * 0.4 - 0.01 * 4 = 0.08
#   K = (1 - 0.09 - 0.16 + 0.0064) / (2 * 0.04) = 9.455
ROOT = Path(__file__).parent.parent

S = np.array([[0.3, 0.01], [4.0, 0.4]])
K = (1 - 0.09 - 0.16 + 0.08**2) / (2 * 0.04)


def ring(level, amplitude, tau, kick=1e-9):
    def shape(time):
        since = np.clip(time - kick, 0, None)
        return level + np.where(time >= kick, amplitude * np.exp(-since / tau) * np.sin(2 * np.pi * 4e9 * since), 0)

    return shape


QUIET = {
    "out": ring(0.0, 20e-3, 20e-9),
    "d1": ring(1.4, 50e-3, 10e-9),
    "d2": ring(1.6, 30e-3, 10e-9),
    "g1": ring(0.9, 5e-3, 30e-9),
    "g2": ring(1.05, 5e-3, 30e-9),
    "supply": ring(1.797, 2e-3, 5e-9),
}


def write_kick(directory, columns=QUIET, stop=101e-9, step=10e-12):
    time = printed_times(stop, step)
    write_wrdata(directory / "kick.txt", {"time": time, **{name: shape(time) for name, shape in columns.items()}})


def package_case(directory, band=S, wide=S):
    write_touchstone(directory / "band.s2p", band_grid(), band)
    write_touchstone(directory / "wide.s2p", wide_grid(), wide)
    write_kick(directory)
    return directory


def test_constant_two_port(tmp_path):
    figures = package.measure(package_case(tmp_path), *GROUP1)
    assert list(figures) == [
        "s21_min_db", "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "delta_max", "s21_3960_db",
        "flatness_3432_db", "flatness_3960_db", "flatness_4488_db", "flatness_db", "ring_out_mv", "kick_peak_mv",
    ]
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert figures["k_min"] == pytest.approx(K, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.08, rel=1e-6)


def test_kick_figures(tmp_path):
    figures = package.measure(package_case(tmp_path), *GROUP1)

    # the 10 ps grid lands within 2.5 ps of the sine peaks, as in the power bench
    near_peak = math.sin(2 * math.pi * 0.24)
    assert figures["kick_peak_mv"] == pytest.approx(20 * math.exp(-0.06 / 20) * near_peak, rel=1e-3)
    assert figures["ring_out_mv"] == pytest.approx(20 * math.exp(-80.06 / 20) * near_peak, rel=1e-2)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_band_either_way(tmp_path, rising):
    # S21 from 3 to 5 across the band, S22 from 0.2 to 0.5 the other way
    ramp = np.linspace(0, 1, len(band_grid()))
    ramp = ramp if rising else ramp[::-1]
    band = np.zeros((len(ramp), 2, 2))
    band[:, 0, 0] = 0.3
    band[:, 1, 0] = 3 + 2 * ramp
    band[:, 0, 1] = 0.01
    band[:, 1, 1] = 0.5 - 0.3 * ramp
    figures = package.measure(package_case(tmp_path, band=band), *GROUP1)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


@pytest.mark.parametrize("low_end", [True, False])
def test_stability_dip_at_either_end_of_the_wide_sweep(tmp_path, low_end):
    # With S11 = S22 = 0, K = (1 + x^2) / 2x and delta = x for x = |S12 S21|;
    # x = 1.2 at one end gives K = 1.0167 and delta = 1.2
    wide = np.broadcast_to(S, (len(wide_grid()), 2, 2)).copy()
    row = 0 if low_end else -1
    wide[row] = [[0, 0.3], [4.0, 0]]
    figures = package.measure(package_case(tmp_path, wide=wide), *GROUP1)
    assert figures["k_min"] == pytest.approx((1 + 1.2**2) / 2.4, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(1.2, rel=1e-6)


def test_growing_ring_fails(tmp_path):
    package_case(tmp_path)
    write_kick(tmp_path, {**QUIET, "supply": ring(1.797, 1e-4, -50e-9)})
    with pytest.raises(MeasurementError, match="supply does not decay"):
        package.measure(tmp_path, *GROUP1)


def test_kick_step_too_coarse(tmp_path):
    package_case(tmp_path)
    write_kick(tmp_path, step=20e-12)
    with pytest.raises(MeasurementError, match="over 10 ps"):
        package.measure(tmp_path, *GROUP1)


@pytest.mark.parametrize("file", ["band.s2p", "wide.s2p", "kick.txt"])
def test_missing_file(tmp_path, file):
    package_case(tmp_path)
    (tmp_path / file).unlink()
    with pytest.raises(MeasurementError, match=f"{file}: missing"):
        package.measure(tmp_path, *GROUP1)


def test_cut_kick_file(tmp_path):
    package_case(tmp_path)
    text = (tmp_path / "kick.txt").read_text()
    (tmp_path / "kick.txt").write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="kick.txt"):
        package.measure(tmp_path, *GROUP1)


# RF pin model of each band file, simulated as a two-port from the port (1) to the core's pin (2)

PIN_PROBE = """* rf_pin of band group {group}
.include {root}/benches/band_group{group}.spice
v1 port 0 dc 0 ac 1 portnum 1 z0 50
v2 pin 0 dc 0 ac 1 portnum 2 z0 50
xpin pin port 0 rf_pin
.control
sp lin 159 3.168e9 4.752e9
let Rbase = 50
wrs2p pin.s2p
.endc
.end
"""


def simulate(directory, deck):
    (directory / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=directory, capture_output=True, text=True, timeout=120)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, result.stdout[-2000:]


def pin_s21(frequency, bond_h, bond_ohm, pad_f):
    # series bond, then the pad across the pin: ABCD = [[1 + ZY, Z], [Y, 1]]
    z = bond_ohm + 2j * np.pi * frequency * bond_h
    y = 2j * np.pi * frequency * pad_f
    return 2 / (1 + z * y + z / 50 + y * 50 + 1)


@pytest.mark.parametrize("group, bond_h, bond_ohm, pad_f", [(1, 0.8e-9, 0.1, 150e-15), (3, 0.0, 0.0, 0.0)])
def test_pin_model_of_each_band_file(tmp_path, group, bond_h, bond_ohm, pad_f):
    simulate(tmp_path, PIN_PROBE.format(group=group, root=ROOT))
    network = load(tmp_path / "pin.s2p")
    expected = pin_s21(network.f, bond_h, bond_ohm, pad_f)
    assert np.allclose(network.s[:, 1, 0], expected, atol=1e-5)
    if group == 1:
        # 0.8 nH, 0.1 ohm and 150 fF between 50 ohm ports: 0.042 dB at 3.168 GHz, 0.090 dB at 4.752 GHz
        assert 20 * np.log10(np.abs(expected[[0, -1]])) == pytest.approx([-0.042, -0.090], abs=1e-3)


# the package deck itself, on a stand-in driver of the same ports and probed nodes

STAND_IN = """.subckt stand_in_core a b
r1 a g1 1k
r2 g1 g2 1k
r3 g2 b 1k
.ends stand_in_core
.subckt driver rfin rfout iref vdd vss1 vss2
rin rfin vss1 50
gm rfout vss2 rfin vss1 0.1
rout rfout vss2 50
rld1 ld1 vss1 1k
rld2 ld2 vss1 1k
riref iref vss1 1k
rvdd vdd vss1 1k
xcore ld1 ld2 stand_in_core
.ends driver
"""


def run_package_deck(directory, group):
    deck = (ROOT / "benches/package.spice").read_text()
    assert ".include ../netlist/driver.spice\n" in deck
    deck = deck.replace(".include ../netlist/driver.spice\n", f".include {ROOT}/benches/band_group{group}.spice\n{STAND_IN}")
    simulate(directory, deck.replace("{vdd}", "1.8"))
    return load(directory / "band.s2p")


def test_package_deck_places_the_pins(tmp_path):
    (tmp_path / "group1").mkdir()
    (tmp_path / "group3").mkdir()
    with_pins = run_package_deck(tmp_path / "group1", 1)
    without = run_package_deck(tmp_path / "group3", 3)
    figures = package.measure(tmp_path / "group1", *GROUP1)
    assert figures["ring_out_mv"] >= 0

    # The stand-in's input is 50 ohm, so the input pin's bond and pad add only their own loss
    # to that of the output pin. Both together stay within 0.05 dB of twice the lone pin's.
    loss = 20 * np.log10(np.abs(without.s[:, 1, 0]) / np.abs(with_pins.s[:, 1, 0]))
    lone = -20 * np.log10(np.abs(pin_s21(with_pins.f, 0.8e-9, 0.1, 150e-15)))
    assert loss[-1] > 0.15
    assert loss == pytest.approx(2 * lone, abs=0.05)
