import shutil

import pytest

from chroma_span import MeasurementError, options
from test_entry_points import CASES, OPTIONS, run


def parse(argv):
    return options.parse("probe", argv, options.add_band, options.add_wide, options.add_centres, options.add_tone)


GROUP3 = ["--band", "6.336e9,7.92e9", "--wide", "0.1e9,40e9", "--centres", "6.6e9,7.128e9,7.656e9", "--tone", "7.128e9"]


def test_band_group_3_is_read():
    given = parse(GROUP3)
    assert given.band == (6.336e9, 7.92e9)
    assert given.wide == (0.1e9, 40e9)
    assert given.centres == (6.6e9, 7.128e9, 7.656e9)
    assert given.tone == 7.128e9


def test_spaces_after_commas_are_read():
    assert parse([*GROUP3[:6], "--tone", "7.128e9", "--band", "6.336e9, 7.92e9"]).band == (6.336e9, 7.92e9)


@pytest.mark.parametrize("left_out", ["--band", "--wide", "--centres", "--tone"])
def test_missing_option_fails(left_out):
    argv = list(GROUP3)
    place = argv.index(left_out)
    del argv[place:place + 2]
    with pytest.raises(MeasurementError, match=f"required: {left_out}$"):
        parse(argv)


@pytest.mark.parametrize("option, value, match", [
    ("--band", "6.336e9", "expected 2 comma-separated values in '6.336e9', found 1"),
    ("--band", "6.336e9,7.128e9,7.92e9", "expected 2 comma-separated values"),
    ("--band", "7.92e9,6.336e9", "must rise"),
    ("--band", "6.336e9;7.92e9", "not a list of frequencies"),
    ("--band", "6.336GHz,7.92e9", "not a list of frequencies"),
    ("--band", "6.336e9,", "not a list of frequencies"),
    ("--wide", "0,40e9", "not a positive number"),
    ("--wide", "0.1e9,1e999", "not a positive number"),
    ("--wide", "nan,40e9", "not a list of frequencies"),
    ("--centres", "6.6e9,6.6e9,7.656e9", "must rise"),
    ("--tone", "7.128e9,7.656e9", "expected 1 comma-separated values"),
    ("--tone", "-7.128", "not a positive number"),
])
def test_malformed_option_fails(option, value, match):
    argv = list(GROUP3)
    argv[argv.index(option) + 1] = value
    with pytest.raises(MeasurementError, match=f"argument {option}: .*{match}"):
        parse(argv)


def test_unknown_option_fails():
    with pytest.raises(MeasurementError, match="unrecognized arguments: --group 3"):
        parse([*GROUP3, "--group", "3"])


def test_value_outside_the_band_fails():
    with pytest.raises(MeasurementError, match="--tone gives 3.96 GHz, outside the band from 6.336 to 7.92 GHz"):
        options.check_inside("--tone", [3.96e9], (6.336e9, 7.92e9))


# through the scripts' own entry points

@pytest.mark.parametrize("module", ["sparam", "package", "ground", "function", "compression", "cw", "model_bench"])
def test_script_without_options_fails(tmp_path, module):
    result = run(module, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"chroma_span.{module}: the following arguments are required: --")


def test_malformed_option_is_one_line(tmp_path):
    result = run("sparam", tmp_path, "--band", "3.168e9", "--wide", "0.1e9,20e9", "--centres", "3.96e9")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "chroma_span.sparam: argument --band: expected 2 comma-separated values in '3.168e9', found 1\n"


def test_band_edges_are_used(tmp_path):
    # band group 1's files pass with its own edges and fail with band group 3's
    for name in ("band.s2p", "wide.s2p"):
        shutil.copy(CASES / name, tmp_path)
    assert run("sparam", tmp_path, *OPTIONS["sparam"]).returncode == 0
    result = run("sparam", tmp_path, *GROUP3[:6])
    assert result.returncode == 1
    assert "band.s2p: starts at 3.168 GHz, not at the 6.336 GHz band edge" in result.stderr


def test_centres_outside_the_band_fail(tmp_path):
    for name in ("band.s2p", "wide.s2p"):
        shutil.copy(CASES / name, tmp_path)
    result = run("sparam", tmp_path, "--band", "3.168e9,4.752e9", "--wide", "0.1e9,20e9", "--centres", "6.6e9,7.128e9")
    assert result.returncode == 1
    assert "--centres gives 6.6, 7.128 GHz, outside the band" in result.stderr
