import math
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

import test_compression
import test_evm
import test_function
import test_ofdm
import test_package
from chroma_span import MeasurementError, compression, evm, function, ground, model_bench, ofdm, package, sparam
from chroma_span import model as behavioural
from test_sparam import nodal_s21, sweep
from writers import BAND1_HZ, CENTRES1_HZ, GROUP1, TONE1_HZ, WIDE1_HZ, band_grid, wide_grid, write_runs, write_touchstone

ROOT = Path(__file__).parent.parent

BAND3_HZ = (6.336e9, 7.92e9)
WIDE3_HZ = (0.1e9, 40e9)
CENTRES3_HZ = (6.6e9, 7.128e9, 7.656e9)
TONE3_HZ = 7.128e9
GROUP3 = (BAND3_HZ, WIDE3_HZ, CENTRES3_HZ)


def write_group3(directory, band=None, wide=None):
    write_touchstone(directory / "band.s2p", band_grid(BAND3_HZ), sweep(band_grid(BAND3_HZ)) if band is None else band)
    write_touchstone(directory / "wide.s2p", wide_grid(WIDE3_HZ), sweep(wide_grid(WIDE3_HZ)) if wide is None else wide)
    return directory


# small-signal figures on synthetic band-group-3 files

def test_band_group_3_figures(tmp_path):
    # test_sparam's hand-worked two-port, with a 0.5 dB step inside band 8 and S12 = 0.2j (K = 0.988)
    # at the last point of the wide sweep
    grid = band_grid(BAND3_HZ)
    band = sweep(grid)
    band[np.abs(grid - 7.128e9) < 100e6, 1, 0] *= 10 ** (0.5 / 20)
    wide = sweep(wide_grid(WIDE3_HZ))
    wide[-1, 0, 1] = 0.2j
    figures = sparam.measure(write_group3(tmp_path, band=band, wide=wide), *GROUP3)

    assert list(figures) == [
        "s21_min_db", "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "delta_max", "s21_7128_db",
        "flatness_6600_db", "flatness_7128_db", "flatness_7656_db", "flatness_db",
    ]
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-6)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert figures["s21_7128_db"] == pytest.approx(20 * math.log10(3) + 0.5, abs=1e-6)
    assert figures["flatness_7128_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["flatness_6600_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["flatness_7656_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["flatness_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["k_min"] == pytest.approx(0.988, abs=1e-6)


def test_band_group_3_files_fail_band_group_1_options(tmp_path):
    write_group3(tmp_path)
    with pytest.raises(MeasurementError, match="band.s2p: starts at 6.336 GHz, not at the 3.168 GHz band edge"):
        sparam.measure(tmp_path, *GROUP1)


def test_stability_sweep_must_reach_40_ghz(tmp_path):
    write_group3(tmp_path)
    write_touchstone(tmp_path / "wide.s2p", wide_grid(WIDE1_HZ), sweep(wide_grid(WIDE1_HZ)))
    with pytest.raises(MeasurementError, match="wide.s2p: ends at 19.9526 GHz, short of 40 GHz"):
        sparam.measure(tmp_path, *GROUP3)


def test_package_in_band_group_3(tmp_path):
    write_group3(tmp_path)
    test_package.write_kick(tmp_path)
    figures = package.measure(tmp_path, *GROUP3)
    assert "s21_7128_db" in figures and "ring_out_mv" in figures


def test_ground_sweep_to_40_ghz(tmp_path):
    # K falls below 1 only above 20 GHz, which band group 3's sweep reaches
    grid = wide_grid(WIDE3_HZ)
    write_runs(tmp_path / "ground.txt", ("index", "inductance_h"), [(0, 5e-12), (1, 10e-12)])
    for index in range(2):
        s = sweep(grid)
        if index == 1:
            s[grid > 30e9, 0, 1] = 0.2j
        write_touchstone(tmp_path / f"ground_{index}.s2p", grid, s)
    figures = ground.measure(tmp_path, WIDE3_HZ)
    assert figures["ground_tolerance_ph"] == pytest.approx(5, abs=1e-9)
    assert figures["ground_fail_ghz"] > 30

    for index in range(2):
        write_touchstone(tmp_path / f"ground_{index}.s2p", wide_grid(WIDE1_HZ), sweep(wide_grid(WIDE1_HZ)))
    with pytest.raises(MeasurementError, match="short of 40 GHz"):
        ground.measure(tmp_path, WIDE3_HZ)


# tones

def test_function_at_band_group_3_centres(tmp_path):
    test_function.write_tones(tmp_path, [12.0, 11.0, 10.5], frequencies=CENTRES3_HZ)
    figures = function.measure(tmp_path, CENTRES3_HZ)
    assert list(figures) == ["gain_6600_db", "gain_7128_db", "gain_7656_db", "gain_min_db"]
    assert figures["gain_min_db"] == pytest.approx(10.5, abs=0.01)
    with pytest.raises(MeasurementError, match="expected 3.432, 3.96 and 4.488 GHz"):
        function.measure(tmp_path, CENTRES1_HZ)


def test_compression_checks_the_tone(tmp_path):
    test_compression.write_sweep(tmp_path)
    figures = compression.measure(tmp_path, TONE1_HZ, 2, 1.6)
    assert figures["op1db_dbm"] == pytest.approx(test_compression.OP1DB, abs=0.01)
    with pytest.raises(MeasurementError, match="steps.txt: tone at 3.96e\\+09 Hz, not 7.128e\\+09 Hz"):
        compression.measure(tmp_path, TONE3_HZ, 2, 1.6)


# model bench

def test_fit_range_is_an_octave_either_side():
    assert model_bench.fit_range(BAND1_HZ) == (1.584e9, 9.504e9)
    assert model_bench.fit_range(BAND3_HZ) == (3.168e9, 15.84e9)


def write_noise(directory, frequency):
    lines = [" frequency       onoise          inoise"] + [f" {value:.9e} 1e-9 1e-9" for value in frequency]
    (directory / "noise.txt").write_text("\n".join(lines) + "\n")


def test_noise_grid_holds_both_band_edges(tmp_path):
    fit = model_bench.fit_range(BAND3_HZ)
    write_noise(tmp_path, np.linspace(*fit, 161))
    frequency, _, _ = model_bench.read_noise(tmp_path, fit, BAND3_HZ)
    assert len(frequency) == 161

    # band group 1's 101 points stretched over band group 3's range miss the 7.92 GHz edge
    write_noise(tmp_path, np.linspace(*fit, 101))
    with pytest.raises(MeasurementError, match="no point at the 7.92 GHz band edge"):
        model_bench.read_noise(tmp_path, fit, BAND3_HZ)


def test_model_bench_refuses_a_tone_outside_the_band(tmp_path):
    with pytest.raises(MeasurementError, match="--tone gives 3.96 GHz, outside the band"):
        model_bench.measure(tmp_path, BAND3_HZ, TONE1_HZ)


# OFDM and EVM

def test_band_group_table():
    group = ofdm.band_group(3)
    assert group.bands == (7, 8, 9)
    assert group.centres_hz == CENTRES3_HZ
    assert group.carrier_hz == TONE3_HZ
    assert group.edges_hz == BAND3_HZ
    assert group.lower_neighbour_hz == (5.808e9, 6.336e9)
    assert group.upper_neighbour_hz == (7.920e9, 8.448e9)
    assert ofdm.group_spanning(BAND3_HZ) is group
    assert ofdm.group_spanning(BAND1_HZ) is ofdm.band_group(1)


@pytest.mark.parametrize("number", [2, 0, "3", 3.0, True])
def test_unknown_band_group(number):
    with pytest.raises(MeasurementError, match="is not modelled, only 1 and 3"):
        ofdm.band_group(number)


def test_no_group_spans_other_edges():
    with pytest.raises(MeasurementError, match="no band group spans 3.1 to 4.8 GHz"):
        ofdm.group_spanning((3.1e9, 4.8e9))


@pytest.fixture(scope="module")
def signal3():
    return ofdm.hopping_signal(48, 368, -40.0, ofdm.band_group(3))


def test_band_group_3_signal(signal3):
    assert signal3.carrier == TONE3_HZ
    assert np.max(np.abs(ofdm.demodulate(signal3, signal3.envelope) - signal3.tones)) < 1e-12
    assert ofdm.evm(signal3, 0.3 * signal3.envelope).evm_db < -200


def test_band_group_3_neighbours(signal3):
    # CW tones at 6.068 and 8.168 GHz, both under the -41.25 dBm/MHz step of the mask
    output = signal3.envelope + test_ofdm.tone(signal3.envelope, -1.06e9, -45.0) + test_ofdm.tone(signal3.envelope, 1.04e9, -49.0)
    spectrum = ofdm.spectrum_margins(signal3, output).output
    assert (spectrum.lower.margin_hz, spectrum.upper.margin_hz) == (6.068e9, 8.168e9)
    assert spectrum.lower.margin_db == pytest.approx(-41.25 + 45.0, abs=0.02)
    assert spectrum.upper.margin_db == pytest.approx(-41.25 + 49.0, abs=0.02)
    assert spectrum.neighbour.name == "lower"


def flat_model(tone_hz, fit_hz, gain=3.0):
    # one far pole with no residue, since a parameter file needs a pole
    am_am = np.zeros(behavioural.ORDER + 1)
    am_am[0] = gain
    return behavioural.Model(
        "tt", tone_hz, *fit_hz, np.array([-1e13 + 0j]), np.array([0j]), complex(gain), 1.0,
        am_am, np.zeros(behavioural.ORDER), np.array(fit_hz), np.full(2, 1e-40),
    )


def test_evm_through_a_band_group_3_model():
    model = flat_model(TONE3_HZ, model_bench.fit_range(BAND3_HZ))
    operating = evm.evm_at_output(model, -14.0, ofdm.band_group(3), symbols=30)
    assert operating.evm.evm_db < -150
    assert operating.sent.carrier == TONE3_HZ


def test_evm_refuses_a_model_of_another_group():
    with pytest.raises(MeasurementError, match="fitted at 3.96 GHz, not at band group 3's carrier of 7.128 GHz"):
        evm.evm_at_output(test_evm.flat_model(), -14.0, ofdm.band_group(3), symbols=30)


def test_evm_document_of_band_group_3(tmp_path, monkeypatch):
    monkeypatch.setattr(evm, "CORNERS", ("tt",))
    monkeypatch.setattr(evm, "SWEEP_DBM", np.array([-14.0]))
    monkeypatch.setattr(evm, "SPECTRUM_SYMBOLS", 400)
    behavioural.save(flat_model(TONE3_HZ, model_bench.fit_range(BAND3_HZ)), tmp_path / "tt.txt", (
        "Fitted by the model bench of `signoff sim signoff/driver_bg3.toml` on the schematic netlist of core,",
        "with netlist/ and layout/ at commit 0000000, in build/model_bg3/spec/model/tt.",
    ))
    assert evm.main([str(tmp_path / "evm.md"), str(tmp_path), "--group", "3", str(tmp_path)]) == 0
    text = (tmp_path / "evm.md").read_text()
    assert "## Band group 3" in text and "## Band group 1" not in text
    assert "hops over bands 7, 8 and 9" in text
    assert "-41.25 dBm/MHz from 3.1 to 10.6 GHz. The neighbouring bands" in text
    assert "are 5.808 to 6.336 GHz and 7.920 to 8.448 GHz" in text
    assert "1.99 to 3.1 GHz" not in text
    assert (tmp_path / "spectrum_worst_bg3.png").stat().st_size > 0
    assert not (tmp_path / "spectrum_worst.png").exists()


def test_evm_needs_its_group(tmp_path, capsys):
    with pytest.raises(SystemExit):
        evm.main([str(tmp_path / "evm.md"), str(tmp_path)])
    assert "required: --group" in capsys.readouterr().err


# the decks' own control lines with benches/band_group3.spice

# the ideal stage of tests/cases/formats.sp
TWO_PORT = """v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
rin rfin 0 50
g1 rfout 0 rfin 0 0.1
rout rfout 0 50
cload rfout 0 0.5p
cf rfout rfin 10f
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50
"""

TONE_STAGE = """.param amp=35.566e-3 ftone=centre1
vsrc src 0 dc 0 sin(0 {amp} {ftone})
rsrc src rfin 50
rin rfin 0 50
g1 rfout 0 rfin 0 0.1
rload rfout 0 50
"""

NOISE_STAGE = """vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
r1 rfin rfout 100
rload rfout 0 50 noisy=0
"""


def run_control(directory, deck, circuit, group=3):
    text = (ROOT / deck).read_text()
    control = text[text.index("\n.control") + 1:text.index("\n.endc") + 6]
    (directory / "probe.sp").write_text(
        f"* {deck} with band group {group}\n.include {ROOT}/benches/band_group{group}.spice\n{circuit}{control}\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=directory, capture_output=True, text=True, timeout=60)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, result.stdout[-2000:]


def test_sparam_deck_sweeps_band_group_3(tmp_path):
    run_control(tmp_path, "benches/sparam.spice", TWO_PORT)
    figures = sparam.measure(tmp_path, *GROUP3)
    assert figures["s21_7128_db"] == pytest.approx(20 * math.log10(abs(nodal_s21(7.128e9))), abs=1e-3)
    assert len(band_grid(BAND3_HZ)) == len(np.loadtxt(tmp_path / "band.s2p", comments=("!", "#")))


def test_function_deck_plays_band_group_3_centres(tmp_path):
    run_control(tmp_path, "benches/function.spice", TONE_STAGE)
    figures = function.measure(tmp_path, CENTRES3_HZ)
    # the input sees half the source EMF and the output 0.1 S x 50 ohm of that: 20 log10 5 = 13.98 dB
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(5), abs=0.05)


def test_model_decks_sweep_band_group_3(tmp_path):
    fit = model_bench.fit_range(BAND3_HZ)
    run_control(tmp_path, "benches/model/sparam.spice", TWO_PORT)
    frequency, _ = model_bench.read_sparam(tmp_path, fit)
    assert len(frequency) == 1268

    run_control(tmp_path, "benches/model/noise.spice", NOISE_STAGE)
    frequency, _, _ = model_bench.read_noise(tmp_path, fit, BAND3_HZ)
    assert np.allclose(np.diff(frequency), 79.2e6, rtol=1e-6)

    run_control(tmp_path, "benches/model/tones.spice", TONE_STAGE.replace("{ftone}", "{tone}"))
    pins, _, _ = model_bench.read_tones(tmp_path, "steps.txt", "tone_{index}.txt", TONE3_HZ)
    assert len(pins) == 33


def test_model_noise_grid_of_band_group_1_is_unchanged(tmp_path):
    run_control(tmp_path, "benches/model/noise.spice", NOISE_STAGE, group=1)
    frequency, _, _ = model_bench.read_noise(tmp_path, model_bench.fit_range(BAND1_HZ), BAND1_HZ)
    assert len(frequency) == 101


# the band-group files against the scripts' options and the OFDM table

def band_file(group):
    text = (ROOT / f"benches/band_group{group}.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=([0-9.e+]+)(?=\s|$)", "\n".join(
        line for line in text.splitlines() if line.startswith(".param")))}


@pytest.mark.parametrize("group", [1, 3])
def test_band_files_match_the_band_groups(group):
    values, table = band_file(group), ofdm.band_group(group)
    assert (values["band_low"], values["band_high"]) == table.edges_hz
    assert (values["centre1"], values["centre2"], values["centre3"]) == table.centres_hz
    assert values["tone"] == table.carrier_hz
    assert values["band_points"] == 159
    assert (values["wide_low"], values["wide_high"]) == (0.1e9, 20e9 if group == 1 else 40e9)


@pytest.mark.parametrize("config", ["signoff/driver.toml", "signoff/core.toml"])
def test_band_group_1_configurations_agree_with_their_band_file(config):
    data = tomllib.loads((ROOT / config).read_text())
    assert data["spice"]["include"][0] == "benches/band_group1.spice"
    values = band_file(1)
    given = {name: tuple(float(field) for field in text.split(",")) for name, text in data["vars"].items()}
    assert given["band"] == (values["band_low"], values["band_high"])
    assert given["wide"] == (values["wide_low"], values["wide_high"])
    assert given["centres"] == (values["centre1"], values["centre2"], values["centre3"])
    assert given.get("tone", (values["tone"],)) == (values["tone"],)


def test_decks_hold_no_band_group_1_frequency():
    literal = re.compile(r"(?<![\w.])(3\.168|4\.752|3\.96|3\.432|4\.488|1\.584|9\.504|20)e9\b")
    for deck in sorted((ROOT / "benches").rglob("*.spice")):
        if deck.name.startswith("band_group"):
            continue
        lines = [line for line in deck.read_text().splitlines() if not line.startswith("*")]
        assert not any(literal.search(line) for line in lines), deck
