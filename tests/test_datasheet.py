import json
import shutil

import pytest

from chroma_span import MeasurementError
from chroma_span import datasheet
from chroma_span.datasheet import BEGIN, END, Entry

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

CONFIG = '[vars]\nband = "6.336e9,7.92e9"\nwide = "0.1e9,40e9"\ntone = "7.128e9"\n\n' + "".join(f'[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = 1.8\ntemp = 27\n\n' for name in CORNERS) + """
[[spec]]
name = "gain_min"
figure = "sparam.gain_db"
min = 9
unit = "dB"

[[spec]]
name = "loss_max"
figure = "sparam.loss_db"
max = -6
unit = "dB"

[[spec]]
name = "power"
figure = "power.pdc_mw"
max = 45
unit = "mW"
corners = ["tt"]

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_db"
min = 9
unit = "dB"
samples = 3

[[spec]]
name = "loss_mismatch"
figure = "sparam.loss_db"
max = -6
unit = "dB"
samples = 2
corners = ["ff_cold"]
"""

# The lowest gain comes before the highest in corner order, the highest loss
# before the lowest, and tt is neither end, so Min, Typ and Max cannot be read
# off by position.
VALUES = """row,where,value,unit,netlist
gain_min,tt,12.5,dB,configured
gain_min,ss_hot,10.25,dB,configured
gain_min,ss_cold,11,dB,configured
gain_min,ff_cold,15.75,dB,configured
gain_min,ff_hot,13,dB,configured
loss_max,tt,-8.5,dB,configured
loss_max,ss_hot,-6.75,dB,configured
loss_max,ss_cold,-8,dB,configured
loss_max,ff_cold,-9.25,dB,configured
loss_max,ff_hot,-11.5,dB,configured
power,tt,27.35,mW,configured
gain_mismatch,tt sample 1,12.25,dB,configured
gain_mismatch,tt sample 2,12.75,dB,configured
gain_mismatch,tt sample 3,11.5,dB,configured
loss_mismatch,ff_cold sample 1,-9.5,dB,configured
loss_mismatch,ff_cold sample 2,-9,dB,configured
"""

CURRENTS = {"tt": 5.0, "ss_hot": 4.5, "ss_cold": 4.25, "ff_cold": 5.5, "ff_hot": 5.25}
NOISE = {"tt": 4.2, "ss_hot": 5.1, "ss_cold": 3.9, "ff_cold": 3.6, "ff_hot": 4.8}

ENTRIES = (
    Entry("gain_min", "Gain, lowest in band", "dB", "{:.2f}"),
    Entry("gain_mismatch", "Gain, lowest in band, over mismatch", "dB", "{:.2f}", "samples"),
    Entry("loss_mismatch", "Return loss over mismatch, fast corner", "dB", "{:.2f}", "samples", sampled_at="ff_cold"),
    Entry("loss_max", "Return loss, highest in band", "dB", "{:.2f}"),
    Entry("power", "DC power", "mW", "{:.1f}", "tt"),
    Entry("power.id1_ma", "Drain current of M1", "mA", "{:.2f}"),
    Entry("model.nf_db", "Noise figure", "dB", "{:.1f}", source="model"),
)

DOCUMENT = f"""# Driver

The driver amplifies band group 1.

{BEGIN}
stale table
{END}

## Pins

Text after the table.
"""


def write_run(folder, report=True):
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "core.spice").write_text("* core, extracted by Magic\n")
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "driver.toml").write_text(CONFIG)
    for corner in CORNERS:
        power = folder / "spec" / "power" / corner
        power.mkdir(parents=True)
        (power / "post.log").write_text(f"pdc_mw = 27.35\nid1_ma = {CURRENTS[corner]:g}\nid2_ma = 9.4\n")
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        (model / "command.log").write_text(
            f"fitting 12 poles to sparam at {corner}\nnf_db = {NOISE[corner]:g}\nevm_db = -31.5\ndone, 2 s\n"
        )
    if report:
        (folder / "report.json").write_text(json.dumps(
            {"version": "1.6c", "name": "driver", "verdict": "OPEN", "figures": {}, "inputs": {}}
        ))
    return folder / "driver.toml"


def table(folder, config, **options):
    lines = datasheet.electrical_table(folder, config, entries=ENTRIES, **options)
    rows = [line.split(" | ") for line in "\n".join(lines).splitlines() if line.startswith("| ")]
    assert rows[0] == ["| Figure", "Limit", "Min", "Typ", "Max", "Unit", "Source |"]
    return {cells[0][2:]: cells[1:-1] + [cells[-1][:-2]] for cells in rows[1:]}, lines


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_min_typ_max_over_corners(tmp_path):
    rows, _ = table(tmp_path, write_run(tmp_path))
    assert rows["Gain, lowest in band"] == ["at least 9", "10.25", "12.50", "15.75", "dB", "extracted, signoff run"]
    assert rows["Return loss, highest in band"] == ["at most -6", "-11.50", "-8.50", "-6.75", "dB", "extracted, signoff run"]


def test_figures_from_post_and_command_logs(tmp_path):
    rows, _ = table(tmp_path, write_run(tmp_path))
    assert rows["Drain current of M1"] == ["", "4.25", "5.00", "5.50", "mA", "extracted, signoff run"]
    assert rows["Noise figure"] == ["", "3.6", "4.2", "5.1", "dB", "model, signoff run"]


def test_typical_only_and_samples(tmp_path):
    rows, _ = table(tmp_path, write_run(tmp_path))
    assert rows["DC power"] == ["at most 45", "", "27.4", "", "mW", "extracted, signoff run"]
    assert rows["Gain, lowest in band, over mismatch"] == [
        "at least 9", "11.50", "", "12.75", "dB", "extracted, signoff run, 3 samples"
    ]


def test_samples_at_another_corner(tmp_path):
    rows, _ = table(tmp_path, write_run(tmp_path))
    assert rows["Return loss over mismatch, fast corner"] == [
        "at most -6", "-9.50", "", "-9.00", "dB", "extracted, signoff run, 2 samples"
    ]


def test_samples_at_the_wrong_corner_fail(tmp_path):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "values.csv", "loss_mismatch,ff_cold sample 2,", "loss_mismatch,tt sample 2,")
    with pytest.raises(MeasurementError, match="not a sample at ff_cold"):
        table(tmp_path, config)


def test_lines_keep_the_table_order(tmp_path):
    rows, _ = table(tmp_path, write_run(tmp_path))
    assert list(rows) == [entry.words for entry in ENTRIES]


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_missing_corner_in_values_fails(tmp_path, corner):
    config = write_run(tmp_path)
    text = (tmp_path / "spec" / "values.csv").read_text()
    lines = [line for line in text.splitlines(keepends=True) if not line.startswith(f"gain_min,{corner},")]
    (tmp_path / "spec" / "values.csv").write_text("".join(lines))
    with pytest.raises(MeasurementError, match=rf"gain_min: .*values.csv: row gain_min has no value at {corner}"):
        table(tmp_path, config)


def test_missing_typical_value_fails(tmp_path):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "values.csv", "power,tt,27.35,mW,configured\n", "")
    with pytest.raises(MeasurementError, match="row power has no value at tt"):
        table(tmp_path, config)


def test_missing_sample_fails(tmp_path):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "values.csv", "gain_mismatch,tt sample 2,12.75,dB,configured\n", "")
    with pytest.raises(MeasurementError, match="row gain_mismatch has no sample 2"):
        table(tmp_path, config)


def test_missing_log_figure_fails(tmp_path):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "power" / "ss_cold" / "post.log", "id1_ma = 4.25\n", "")
    with pytest.raises(MeasurementError, match=r"power.id1_ma: .*power/ss_cold: no figure id1_ma"):
        table(tmp_path, config)


def test_missing_run_fails(tmp_path):
    config = write_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "model" / "ff_hot")
    with pytest.raises(MeasurementError, match=r"model.nf_db: .*model/ff_hot: no model run at ff_hot"):
        table(tmp_path, config)


def test_every_problem_is_named(tmp_path):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "values.csv", "power,tt,27.35,mW,configured\n", "")
    replace_line(tmp_path / "spec" / "power" / "tt" / "post.log", "id1_ma = 5\n", "")
    with pytest.raises(MeasurementError, match="2 of 7 figures") as failure:
        table(tmp_path, config)
    assert "power: " in str(failure.value) and "power.id1_ma: " in str(failure.value)


@pytest.mark.parametrize(
    "path, old, new",
    [
        ("spec/values.csv", "gain_min,ss_cold,11,", "gain_min,ss_cold,11.0.1,"),
        ("spec/values.csv", "gain_min,ss_cold,11,", "gain_min,ss_cold,,"),
        ("spec/values.csv", "gain_min,ss_cold,11,", "gain_min,ss_cold,nan,"),
        ("spec/values.csv", "power,tt,27.35,", "power,tt,27.35 mW,"),
        ("spec/values.csv", "gain_mismatch,tt sample 3,11.5,", "gain_mismatch,tt sample 3,-,"),
        ("spec/power/ff_hot/post.log", "id1_ma = 5.25", "id1_ma = 5.25mA"),
        ("spec/model/tt/command.log", "nf_db = 4.2", "nf_db = "),
    ],
)
def test_garbled_value_fails(tmp_path, path, old, new):
    config = write_run(tmp_path)
    replace_line(tmp_path / path, old, new)
    with pytest.raises(MeasurementError, match="is not a number"):
        table(tmp_path, config)


def test_figure_printed_twice_fails(tmp_path):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "model" / "ss_hot" / "command.log", "done", "nf_db = 5.2\ndone")
    with pytest.raises(MeasurementError, match="nf_db printed 2 times"):
        table(tmp_path, config)


@pytest.mark.parametrize(
    "old, new, match",
    [
        ("gain_min,tt,12.5,dB,", "gain_min,tt,12.5,dBm,", "unit 'dBm'"),
        ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "header must be"),
        ("power,tt,27.35,mW,configured", "power,tt,27.35,mW", "4 fields"),
        ("gain_min,ff_hot,13,dB,configured", "gain_min,ff_hot,13,dB,configured\ngain_min,ff_hot,13,dB,configured", "listed twice"),
    ],
)
def test_garbled_values_file_fails(tmp_path, old, new, match):
    config = write_run(tmp_path)
    replace_line(tmp_path / "spec" / "values.csv", old, new)
    with pytest.raises(MeasurementError, match=match):
        table(tmp_path, config)


def test_row_missing_from_configuration_fails(tmp_path):
    config = write_run(tmp_path)
    replace_line(config, 'name = "loss_max"', 'name = "loss_highest"')
    with pytest.raises(MeasurementError, match="loss_max: .*driver.toml has no such row"):
        table(tmp_path, config)


def test_sentence_names_run_and_verdict(tmp_path):
    _, lines = table(tmp_path, write_run(tmp_path))
    assert lines[-2].startswith(f"These figures come from the run in `{tmp_path}` (driver, signoff 1.6c, verdict SIGNOFF OPEN), with netlist/ and layout/ at commit ")


def test_sentence_without_report(tmp_path):
    rows, lines = table(tmp_path, write_run(tmp_path, report=False))
    assert lines[-2].startswith(f"These figures come from the run in `{tmp_path}`, with netlist/ and layout/ at commit ")
    assert rows["DC power"][-1] == "extracted, signoff sim"


def test_skip_leaves_out_and_says_so(tmp_path):
    rows, lines = table(tmp_path, write_run(tmp_path), skip=["model", "gain_mismatch"])
    assert list(rows) == [
        "Gain, lowest in band", "Return loss over mismatch, fast corner", "Return loss, highest in band", "DC power",
        "Drain current of M1",
    ]
    assert lines[-2].endswith(", and this table leaves out gain_mismatch and model.nf_db.")


def test_skip_of_unknown_name_fails(tmp_path):
    with pytest.raises(MeasurementError, match="--skip flatness names no figure"):
        table(tmp_path, write_run(tmp_path), skip=["flatness"])


def test_default_table_demands_every_figure(tmp_path, capsys):
    config = write_run(tmp_path)
    document = tmp_path / "datasheet.md"
    document.write_text(DOCUMENT)
    assert datasheet.main([str(tmp_path), str(document), "--config", str(config)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    # the small run holds id1_ma, id2_ma and nf_db of the project's list, and nothing else
    assert error.startswith(f"chroma_span.datasheet: {len(datasheet.ENTRIES) - 3} of {len(datasheet.ENTRIES)} figures")
    assert "s21_min: " in error and "sparam.flatness_db: " in error and "model_evm: " in error
    assert document.read_text() == DOCUMENT


# document

def write_document(tmp_path, text):
    config = write_run(tmp_path / "run")
    document = tmp_path / "datasheet.md"
    document.write_bytes(text)
    return document, ["--config", str(config)]


def test_text_outside_markers_kept_byte_for_byte(tmp_path, monkeypatch):
    above = "# Driver\r\n\r\nAmplifies band group 1 at 3.96 GHz \u00b1 0.8 GHz.  \r\n\r\n".encode()
    below = b"\n\t| Pin | Use |\n\nNo newline at the end"
    document, options = write_document(tmp_path, above + f"{BEGIN}\r\nold\n{END}\n".encode() + below)
    monkeypatch.setattr(datasheet, "ENTRIES", ENTRIES)
    assert datasheet.main([str(tmp_path / "run"), str(document), *options]) == 0
    data = document.read_bytes()
    assert data.startswith(above + BEGIN.encode() + b"\r\n\r\n| Figure |")
    assert data.endswith(b".\r\n\r\n" + END.encode() + b"\n" + below)
    assert b"old" not in data

    # a second run finds nothing to change
    assert datasheet.main([str(tmp_path / "run"), str(document), *options]) == 0
    assert document.read_bytes() == data


def test_table_sits_between_markers(tmp_path, monkeypatch):
    document, options = write_document(tmp_path, DOCUMENT.encode())
    monkeypatch.setattr(datasheet, "ENTRIES", ENTRIES)
    assert datasheet.main([str(tmp_path / "run"), str(document), *options]) == 0
    lines = document.read_text().splitlines()
    start, stop = lines.index(BEGIN), lines.index(END)
    assert lines[:start] == DOCUMENT.splitlines()[:start]
    assert lines[stop:] == DOCUMENT.splitlines()[DOCUMENT.splitlines().index(END):]
    assert lines[start + 1] == "" and lines[start + 2].startswith("| Figure | Limit | Min | Typ | Max | Unit | Source |")
    assert lines[stop - 2].startswith("These figures come from the run in") and lines[stop - 1] == ""


@pytest.mark.parametrize(
    "text, match",
    [
        (DOCUMENT.replace(BEGIN + "\n", ""), "0 lines '<!-- electrical table"),
        (DOCUMENT.replace(END + "\n", ""), "0 lines '<!-- end of electrical table"),
        (DOCUMENT.replace(BEGIN, "<!-- electrical table -->"), "0 lines '<!-- electrical table"),
        (DOCUMENT.replace(END, "text " + END), "0 lines '<!-- end of electrical table"),
        (DOCUMENT + BEGIN + "\n", "2 lines '<!-- electrical table"),
        (DOCUMENT.replace(BEGIN, "@").replace(END, BEGIN).replace("@", END), "comes before"),
    ],
)
def test_markers_missing_or_out_of_order_fail(tmp_path, monkeypatch, capsys, text, match):
    document, options = write_document(tmp_path, text.encode())
    monkeypatch.setattr(datasheet, "ENTRIES", ENTRIES)
    assert datasheet.main([str(tmp_path / "run"), str(document), *options]) == 1
    assert match in capsys.readouterr().err
    assert document.read_bytes() == text.encode()


def test_missing_document_fails(tmp_path, monkeypatch, capsys):
    config = write_run(tmp_path)
    monkeypatch.setattr(datasheet, "ENTRIES", ENTRIES)
    assert datasheet.main([str(tmp_path), str(tmp_path / "datasheet.md"), "--config", str(config)]) == 1
    assert "datasheet.md: missing" in capsys.readouterr().err


def test_words_take_the_configuration_band(tmp_path):
    config = write_run(tmp_path)
    entries = (Entry("gain_min", "Gain, lowest from {band} GHz", "dB", "{:.2f}"),)
    lines = datasheet.electrical_table(tmp_path, config, entries=entries)
    assert "| Gain, lowest from 6.336 to 7.92 GHz |" in "\n".join(lines)


def test_missing_band_fails(tmp_path):
    config = write_run(tmp_path)
    config.write_text(CONFIG.replace('band = "6.336e9,7.92e9"\n', ""))
    with pytest.raises(MeasurementError, match="no band in"):
        table(tmp_path, config)


def test_second_table_has_its_own_markers(tmp_path):
    second_begin, second_end = datasheet.markers("band-group-3 table")
    document = tmp_path / "datasheet.md"
    document.write_text(DOCUMENT + f"{second_begin}\nold\n{second_end}\n")
    datasheet.splice(document, ["new"], "band-group-3 table")
    text = document.read_text()
    assert "stale table" in text
    assert text.split(second_begin)[1] == f"\nnew\n{second_end}\n"


def test_run_named_in_words():
    from chroma_span.datasheet import run_sentence

    sentence = run_sentence("build/x", {"name": "driver"}, [], "`signoff run signoff/driver.toml` in `.ci/run`")
    assert sentence.startswith("These figures come from `signoff run signoff/driver.toml` in `.ci/run` (driver)")
    assert "build/x" not in sentence
