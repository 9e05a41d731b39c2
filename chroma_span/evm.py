"""EVM and spectrum of OFDM through the behavioural model."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError
from . import ofdm
from . import model as behavioural
from .records import markdown_table

# the error budget's operating point: the mask's -41.25 dBm/MHz over 528 MHz
OPERATING_DBM = -14.0
EVM_LIMIT_DB = -27.0
SYMBOLS = 200
# The spectrum's 1 MHz bins are noisy, so it takes a longer record than the EVM
SPECTRUM_SYMBOLS = 2000
SIGNAL_SEED = 1
NOISE_SEED = 2
LEVEL_TOLERANCE_DB = 0.005
LEVEL_ITERATIONS = 12
CARRIER_TOLERANCE_HZ = 1.0

# the spectrum plot shows the neighbouring bands, rounded out to 0.4 GHz
PLOT_GRID_HZ = 0.4e9

SWEEP_DBM = np.arange(-20.0, -3.5, 1.0)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

# Band group 1 keeps the plot names that it had before band group 3 was added.
PLOT_SUFFIX = {1: "", 3: "_bg3"}

# the provenance lines that chroma_span.model_files writes into each header
FITTED_LINE = re.compile(r"Fitted by the model bench of `signoff sim (\S+)` on the (.+?) netlist of (.+),")
STATE_LINE = re.compile(r"with .+, in \S+\.")


@dataclass
class Operating:
    input_dbm: float
    output_dbm: float
    evm: ofdm.Evm
    sent: ofdm.Hopping
    output: np.ndarray


def evm_at_output(model, output_dbm, group, symbols=SYMBOLS, seed=SIGNAL_SEED, code=ofdm.HOPPING_CODE):
    """EVM of the group's signal under a time-frequency code, with the input set so that the model's
    average output is output_dbm."""
    if not isinstance(group, ofdm.BandGroup):
        raise MeasurementError(f"group must be a BandGroup, not {type(group).__name__}")
    if abs(model.tone_hz - group.carrier_hz) > CARRIER_TOLERANCE_HZ:
        raise MeasurementError(
            f"model of {model.corner} was fitted at {model.tone_hz / 1e9:g} GHz, "
            f"not at band group {group.number}'s carrier of {group.carrier_hz / 1e9:g} GHz"
        )
    signal = ofdm.hopping_signal(symbols, seed, output_dbm, group, code)
    input_dbm = output_dbm - 20 * math.log10(abs(model.s21(model.tone_hz)))

    # The compression makes the gain depend on the level, so the input is
    # corrected until the output lands. The noise is drawn afresh from the same
    # seed each time, so the result does not depend on the number of steps.
    for _ in range(LEVEL_ITERATIONS):
        sent = ofdm.scaled(signal, input_dbm)
        output = model.forward(sent.envelope, sent.sample_rate, sent.carrier, rng=np.random.default_rng(NOISE_SEED))
        level = ofdm.watt_to_dbm(ofdm.average_power(output))
        if abs(level - output_dbm) < LEVEL_TOLERANCE_DB:
            return Operating(input_dbm, level, ofdm.evm(sent, output), sent, output)
        input_dbm += output_dbm - level
    raise MeasurementError(f"average output did not settle at {output_dbm:g} dBm (last {level:.3f} dBm)")


# make evm

@dataclass
class CornerResult:
    corner: str
    header: list
    sweep: list
    operating: Operating
    margins: ofdm.Margins


@dataclass
class Source:
    config: str
    kind: str


@dataclass
class GroupResult:
    group: ofdm.BandGroup
    model_dir: str
    results: list
    source: Source
    plots: tuple


def model_header(path):
    lines = Path(path).read_text().splitlines()
    return [line[2:] for line in lines if line.startswith("# ")]


def provenance(result):
    """The header's two lines that name the run, and the configuration and netlist kind in them."""
    fitted = [line for line in result.header if line.startswith("Fitted by")]
    state = [line for line in result.header if line.startswith("with ")]
    if len(fitted) != 1 or len(state) != 1:
        raise MeasurementError(f"model of {result.corner}: its header does not name the run it was fitted from")
    match = FITTED_LINE.fullmatch(fitted[0])
    if not match or not STATE_LINE.fullmatch(state[0]):
        raise MeasurementError(f"model of {result.corner}: unreadable run in its header ('{fitted[0]} {state[0]}')")
    return fitted[0], state[0], Source(match.group(1), match.group(2))


def group_source(results, model_dir):
    # every corner of a folder must come from one configuration and one kind of netlist
    sources = {result.corner: provenance(result)[2] for result in results}
    first = sources[results[0].corner]
    for corner, source in sources.items():
        if source != first:
            raise MeasurementError(
                f"{model_dir}: {corner} was fitted by {source.config} on the {source.kind} netlist, "
                f"{results[0].corner} by {first.config} on the {first.kind} netlist"
            )
    return first


def sweep_corner(model, group):
    points = []
    for level in SWEEP_DBM:
        try:
            points.append((level, evm_at_output(model, float(level), group).evm.evm_db, ""))
        except behavioural.RangeError as error:
            points.append((level, math.nan, str(error)))
    return points


def run_corner(path, group):
    model = behavioural.load(path)
    if model.corner != Path(path).stem:
        raise MeasurementError(f"{path}: holds the model of corner {model.corner}")
    operating = evm_at_output(model, OPERATING_DBM, group)
    long_record = evm_at_output(model, OPERATING_DBM, group, symbols=SPECTRUM_SYMBOLS)
    margins = ofdm.spectrum_margins(long_record.sent, long_record.output)
    return CornerResult(model.corner, model_header(path), sweep_corner(model, group), operating, margins)


def evm_plot(results, output, group, kind):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for result in results:
        levels = [level for level, value, _ in result.sweep if math.isfinite(value)]
        values = [value for _, value, _ in result.sweep if math.isfinite(value)]
        axis.plot(levels, values, "o-", markersize=3, label=result.corner)
    axis.axhline(EVM_LIMIT_DB, color="k", linestyle="--", linewidth=1, label="driver share, -27 dB")
    axis.axvline(OPERATING_DBM, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("average output power (dBm)")
    axis.set_ylabel("EVM (dB)")
    axis.set_title(f"128-tone TFC-1 OFDM in band group {group.number} through the model of the {kind} core")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def spectrum_plot(result, output, group):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectrum = result.margins.output
    frequency = spectrum.frequency_hz
    low = math.floor(group.lower_neighbour_hz[0] / PLOT_GRID_HZ) * PLOT_GRID_HZ
    high = math.ceil(group.upper_neighbour_hz[1] / PLOT_GRID_HZ) * PLOT_GRID_HZ
    shown = (frequency >= low) & (frequency <= high)
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    axis.plot(frequency[shown] / 1e9, result.margins.input.in_slot_dbm_per_mhz[shown], color="0.6", linewidth=0.8, label="signal at the input, scaled")
    axis.plot(frequency[shown] / 1e9, spectrum.in_slot_dbm_per_mhz[shown], linewidth=0.8, label="output")
    axis.plot(frequency[shown] / 1e9, ofdm.fcc_indoor_mask_dbm_per_mhz(frequency[shown]), "k", linewidth=1.2, label="indoor mask")
    axis.set_ylim(-110, -30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("in-slot PSD (dBm/MHz)")
    axis.set_title(f"Output spectrum at {OPERATING_DBM:g} dBm, band group {group.number}, {result.corner} (1 MHz resolution)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def signed(value, digits=1):
    return f"{value:+.{digits}f}"


def mask_steps(low_hz, high_hz):
    """(limit in dBm/MHz, from, to) of each step of the indoor mask that reaches into low to high, highest first."""
    edges = [*ofdm.MASK_EDGES_HZ, math.inf]
    steps = [
        (float(limit), float(start), stop)
        for limit, start, stop in zip(ofdm.MASK_DBM_PER_MHZ, edges, edges[1:])
        if start < high_hz and stop > low_hz
    ]
    return steps[::-1]


def step_words(step):
    limit, start, stop = step
    where = f"above {start / 1e9:g} GHz" if math.isinf(stop) else f"from {start / 1e9:g} to {stop / 1e9:g} GHz"
    return f"{limit:g} dBm/MHz {where}"


def run_group(number, model_dir, plot_dir):
    group = ofdm.band_group(number)
    results = [run_corner(Path(model_dir) / f"{corner}.txt", group) for corner in CORNERS]
    source = group_source(results, model_dir)
    suffix = PLOT_SUFFIX[group.number]
    plots = (Path(plot_dir) / f"evm_corners{suffix}.png", Path(plot_dir) / f"spectrum_worst{suffix}.png")
    evm_plot(results, plots[0], group, source.kind)
    worst = min(results, key=lambda result: result.margins.output.neighbour.margin_db)
    spectrum_plot(worst, plots[1], group)
    return GroupResult(group, model_dir, results, source, plots)


def introduction():
    return [
        "# EVM and spectrum of the hopping OFDM signal",
        "",
        "Generated by chroma_span.evm through `make evm`. Edit the generator, not this file.",
        "",
        "The signal is MB-OFDM with QPSK on all 128 tones, hopping over the three bands of a group in the order of",
        f"time-frequency code 1, {SYMBOLS} symbols from seed {SIGNAL_SEED}, with the model's noise drawn from seed {NOISE_SEED}.",
        "The receiver overlap-adds each symbol's zero suffix, removes one delay for the whole record and fits",
        "one complex gain per band, so the gain ripple and its phase within a band count as error.",
        "",
        f"At the operating point of {OPERATING_DBM:g} dBm the EVM row of the model bench holds each corner to {EVM_LIMIT_DB:g} dB. The spectrum",
        f"is the Welch PSD of a record of {SPECTRUM_SYMBOLS} symbols from the same seeds, with a 1 MHz resolution, raised by 10 log10 3 to",
        "refer it to one band's own slot, because no credit is taken for hopping. The mask is the indoor mask",
        "of 47 CFR 15.517(c), and a margin is the mask less the PSD where that is least. The input column gives",
        "the same figure for the clean signal at the output's power, so the difference is regrowth in the driver.",
        "",
        f"{OPERATING_DBM:g} dBm is the mask's own level spread evenly over one band, so the margin in the group",
        "can only be near zero. A negative margin means that some 1 MHz bins rise above the mask. The input",
        "column shows the part that is the estimate's own scatter, and the rest is the driver's gain ripple and",
        "tilt, which lift some bands and tones above the average.",
    ]


def section(found):
    group, results = found.group, found.results
    first, second, third = group.bands
    lines = [
        f"## Band group {group.number}",
        "",
        f"The signal hops over bands {first}, {second} and {third}. Every figure in this section comes from the behavioural model",
        f"in {found.model_dir}/, one file a corner, which `make model` fitted to the model bench's runs on the {found.source.kind}",
        "netlist. The runs are named in each file's header:",
        "",
    ]
    for result in results:
        fitted, state, _ = provenance(result)
        lines.append(f"- {result.corner}: {fitted} {state}")
    lines += [
        "",
        "### EVM against average output power",
        "",
    ]
    header = ["Output (dBm)"] + [result.corner for result in results]
    rows = []
    notes = []
    for index, level in enumerate(SWEEP_DBM):
        cells = [f"{level:+.0f}"]
        for result in results:
            _, value, reason = result.sweep[index]
            if math.isfinite(value):
                cells.append(f"{value:.1f}")
            else:
                cells.append("not modelled")
                notes.append(f"{result.corner} at {level:+.0f} dBm: {reason}")
        rows.append(cells)
    lines.append(markdown_table(header, rows))
    lines.append("")
    if notes:
        lines.append("Where a cell reads not modelled, the signal's peaks drive the model past the largest tone step")
        lines.append("that was fitted, and the model refuses to extrapolate:")
        lines.append("")
        lines += [f"- {note}" for note in notes]
        lines.append("")

    lower, upper = group.lower_neighbour_hz, group.upper_neighbour_hz
    steps = mask_steps(lower[0], upper[1])
    lines += [
        f"### At the operating point, {OPERATING_DBM:g} dBm",
        "",
        f"The mask over the group and its neighbours is {' and '.join(step_words(step) for step in steps)}. The neighbouring bands",
        f"are {lower[0] / 1e9:.3f} to {lower[1] / 1e9:.3f} GHz and {upper[0] / 1e9:.3f} to {upper[1] / 1e9:.3f} GHz.",
        "",
    ]
    header = [
        "Corner", "Input (dBm)", "EVM (dB)", f"Band {first} / {second} / {third} (dB)", "Peak PSD in group (dBm/MHz)",
        "Margin in group, output / input (dB)", "Lower neighbour margin, output / input (dB)",
        "Upper neighbour margin, output / input (dB)",
    ]
    rows = []
    for result in results:
        operating, output, clean = result.operating, result.margins.output, result.margins.input
        rows.append([
            result.corner,
            f"{operating.input_dbm:.2f}",
            f"{operating.evm.evm_db:.1f}",
            " / ".join(f"{value:.1f}" for value in operating.evm.band_evm_db),
            f"{output.group.peak_dbm_per_mhz:.2f}",
            f"{signed(output.group.margin_db, 2)} / {signed(clean.group.margin_db, 2)}",
            f"{signed(output.lower.margin_db)} / {signed(clean.lower.margin_db)}",
            f"{signed(output.upper.margin_db)} / {signed(clean.upper.margin_db)}",
        ])
    lines.append(markdown_table(header, rows))
    lines.append("")

    # a lower neighbour that reaches a tighter step of the mask than the group's
    tightest = min(mask_steps(*lower))
    if tightest[0] < min(mask_steps(*group.edges_hz))[0]:
        lines.append(
            f"In the lower neighbouring band the margin is set by the signal's own sidelobes against the "
            f"{tightest[1] / 1e9:g} to {tightest[2] / 1e9:g} GHz limit, with or without the driver."
        )
        lines.append("")
    evm_file, spectrum_file = found.plots
    lines += [
        f"The plots are {evm_file} and {spectrum_file}, the latter at the corner with",
        "the least neighbouring-band margin.",
    ]
    return lines


def document(groups):
    lines = introduction()
    for found in groups:
        lines += [""] + section(found)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chroma_span.evm")
    parser.add_argument("document")
    parser.add_argument("plot_dir")
    parser.add_argument("--group", nargs=2, action="append", required=True, metavar=("NUMBER", "MODEL_DIR"),
                        help="a band group (1 or 3) and the folder of its parameter files, one CORNER.txt a corner")
    options = parser.parse_args(argv)
    try:
        numbers = []
        for number, _ in options.group:
            if not re.fullmatch(r"[0-9]+", number):
                raise MeasurementError(f"band group '{number}' is not a number")
            numbers.append(int(number))
        if len(set(numbers)) != len(numbers):
            raise MeasurementError("a band group is given twice")
        groups = [run_group(number, model_dir, options.plot_dir) for number, (_, model_dir) in zip(numbers, options.group)]
        Path(options.document).write_text("\n".join(document(groups)) + "\n")
    except MeasurementError as error:
        print(f"chroma_span.evm: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
