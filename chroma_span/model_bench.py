"""Model bench at one corner."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np

from . import Figures, MeasurementError, ofdm, options, run, signoff_dir
from . import model as behavioural
from .compression import Step, compression_point
from .evm import OPERATING_DBM, evm_at_output
from .tone import check_tone, phasor, read_runs
from .touchstone import load
from .waves import read_table, read_waves

DECK_DIR = Path("benches/model")
DECKS = ("sparam", "gain", "noise", "tones")
GRID_TOLERANCE_HZ = 1e6
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


def environment():
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set")
        if not Path(value).is_file():
            raise MeasurementError(f"{name} {value} is not a file")
        paths[name] = Path(value).resolve()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasurementError("SIGNOFF_CORNER is not set")

    # Our own ngspice runs read signoff's start-up file from here: one thread, the kit's OSDI
    # models and the project's root on the source path.
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if not startup or not (Path(startup) / ".spiceinit").is_file():
        raise MeasurementError("SPICE_USERINIT_DIR does not hold signoff's .spiceinit")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], corner


def write_decks(directory, header, netlist):
    for name in DECKS:
        source = DECK_DIR / f"{name}.spice"
        lines = source.read_text().splitlines()
        wanted = {".include header.spice": header, ".include cells.spice": netlist}
        for index, line in enumerate(lines):
            if line.strip() in wanted:
                lines[index] = f".include {wanted.pop(line.strip())}"
        if wanted:
            raise MeasurementError(f"{source}: no line '{next(iter(wanted))}'")
        (directory / f"{name}.spice").write_text("\n".join(lines) + "\n")


def simulate(directory, name):
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"{log}: ngspice failed ({first})")


def fit_range(band_hz):
    """Half the low band edge to twice the high one, where S21 is fitted and the noise is simulated."""
    return band_hz[0] / 2, band_hz[1] * 2


# readers

def read_sparam(directory, fit_hz):
    path = directory / "fit.s2p"
    network = load(path)
    frequency = network.f
    if abs(frequency[0] - fit_hz[0]) > GRID_TOLERANCE_HZ or abs(frequency[-1] - fit_hz[1]) > GRID_TOLERANCE_HZ:
        raise MeasurementError(
            f"{path}: runs from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz, "
            f"not {fit_hz[0] / 1e9:g} to {fit_hz[1] / 1e9:g} GHz"
        )
    return frequency, network.s[:, 1, 0]


def source_amplitude(pin_dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (pin_dbm / 10))


def read_tones(directory, steps_name, wave_name, tone_hz):
    """Input amplitude (sqrt W) and output phasor (sqrt W, phase against the source) of each step."""
    rows = read_runs(directory / steps_name, ("index", "pin_dbm", "freq_hz"))
    check_tone(directory / steps_name, rows, tone_hz)
    amplitudes, outputs = [], []
    for row in rows:
        path = directory / wave_name.format(index=int(row["index"]))
        output = phasor(read_waves(path, required=("out",)), "out", row["freq_hz"]).value

        # the source is sin(), a phasor of -90 degrees
        source = source_amplitude(row["pin_dbm"]) * np.exp(-0.5j * np.pi)
        amplitudes.append(behavioural.dbm_amplitude(row["pin_dbm"]))
        outputs.append(output / math.sqrt(2 * SOURCE_OHM) * abs(source) / source)
    pins = np.array([row["pin_dbm"] for row in rows])
    return pins, np.array(amplitudes), np.array(outputs)


def read_noise(directory, fit_hz, band_hz):
    path = directory / "noise.txt"
    table = read_table(path, required=("frequency", "onoise", "inoise"), min_rows=2)
    frequency = table.column("frequency")
    if abs(frequency[0] - fit_hz[0]) > GRID_TOLERANCE_HZ or abs(frequency[-1] - fit_hz[1]) > GRID_TOLERANCE_HZ:
        raise MeasurementError(f"{path}: does not span {fit_hz[0] / 1e9:g} to {fit_hz[1] / 1e9:g} GHz")
    for edge in band_hz:
        if np.min(np.abs(frequency - edge)) > GRID_TOLERANCE_HZ:
            raise MeasurementError(f"{path}: no point at the {edge / 1e9:g} GHz band edge")
    if np.any(table.column("onoise") <= 0) or np.any(table.column("inoise") <= 0):
        raise MeasurementError(f"{path}: noise density not positive")
    return frequency, table.column("onoise"), table.column("inoise")


# figures

def transistor_op1db(pins, amplitudes, outputs):
    steps = [
        Step(float(pin), float(20 * np.log10(abs(output) / amplitude)), {})
        for pin, amplitude, output in zip(pins, amplitudes, outputs)
    ]
    op1db, _, _ = compression_point(steps)
    return op1db


def noise_figures(frequency, onoise, inoise, band_hz):
    inside = (frequency >= band_hz[0] - GRID_TOLERANCE_HZ) & (frequency <= band_hz[1] + GRID_TOLERANCE_HZ)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than 2 noise points from {band_hz[0] / 1e9:g} to {band_hz[1] / 1e9:g} GHz")
    density_dbm_hz = 10 * np.log10(onoise[inside] ** 2 / SOURCE_OHM / 1e-3)
    factor = 1 + inoise[inside] ** 2 / (4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM)
    return float(np.max(density_dbm_hz)), float(np.max(10 * np.log10(factor)))


def evm_figures(model, group):
    """EVM of the hopping signal (TFC 1) and of each band alone (TFC 5 to 7) at the operating level."""
    figures = {"evm_db": evm_at_output(model, OPERATING_DBM, group).evm.evm_db}
    for code in ofdm.FIXED_CODES:
        figures[f"evm_tfc{code}_db"] = evm_at_output(model, OPERATING_DBM, group, code=code).evm.evm_db
    return figures


def measure(directory, band_hz, tone_hz):
    options.check_inside("--tone", [tone_hz], band_hz)
    group = ofdm.group_spanning(band_hz)
    fit_hz = fit_range(band_hz)
    header, netlist, corner = environment()
    write_decks(directory, header, netlist)
    for name in DECKS:
        simulate(directory, name)

    sparam = read_sparam(directory, fit_hz)
    pins, amplitudes, outputs = read_tones(directory, "steps.txt", "tone_{index}.txt", tone_hz)
    _, gain_amplitude, gain_output = read_tones(directory, "gain_steps.txt", "gain.txt", tone_hz)
    noise_hz, onoise, inoise = read_noise(directory, fit_hz, band_hz)

    model = behavioural.fit(
        corner, tone_hz, sparam, (amplitudes, outputs), (noise_hz, onoise**2 / SOURCE_OHM)
    )
    behavioural.save(model, directory / "model.txt", (
        f"chroma-span behavioural model at corner {corner}",
        f"generated by chroma_span.model_bench from the decks of benches/model run in {directory}",
    ))

    model_s21_db = float(20 * np.log10(abs(model.s21(tone_hz))))
    tone_gain_db = float(20 * np.log10(abs(gain_output[0]) / gain_amplitude[0]))
    model_op1db = model.op1db_dbm()
    s21_error, am_am_error, am_pm_error = behavioural.fit_errors(model, sparam, (amplitudes, outputs), band_hz)
    noise_dbm_hz, nf_db = noise_figures(noise_hz, onoise, inoise, band_hz)

    figures = Figures()
    figures["s21_error_db"] = abs(model_s21_db - tone_gain_db)
    figures["s21_model_db"] = model_s21_db
    figures["tone_gain_db"] = tone_gain_db
    figures["op1db_dbm"] = model_op1db
    figures["op1db_error_db"] = model_op1db - transistor_op1db(pins, amplitudes, outputs)
    for name, value in evm_figures(model, group).items():
        figures[name] = value
    figures["fit_s21_error_db"] = s21_error
    figures["fit_amam_error_db"] = am_am_error
    figures["fit_ampm_error_deg"] = am_pm_error
    figures["noise_dbm_hz"] = noise_dbm_hz
    figures["nf_db"] = nf_db
    return figures


def main(argv=None):
    def measure_from_options():
        given = options.parse("chroma_span.model_bench", argv, options.add_band, options.add_tone)
        return measure(signoff_dir(), given.band, given.tone)

    return run("chroma_span.model_bench", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
