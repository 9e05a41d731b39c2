import math
import re
from pathlib import Path

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span.tone import dbm, fundamental, phasor
from chroma_span.waves import read_waves
from writers import printed_times, wrdata_text, write_wrdata

CASES = Path(__file__).parent / "cases"
FREQUENCY = 3.96e9
TOLERANCE_DB = 1e-3


def tone_file(path, stop=6.1e-9, step=5e-12, frequency=FREQUENCY, amplitude=0.1, offset=0.4):
    time = printed_times(stop, step)
    phase = 2 * np.pi * frequency * time
    out = offset + amplitude * np.cos(phase + 0.7) + 0.3 * amplitude * np.cos(3 * phase + 0.2)
    return write_wrdata(path, {"time": time, "out": out})


def amplitude_db(table, frequency=FREQUENCY, amplitude=0.1):
    return 20 * math.log10(fundamental(table, "out", frequency).amplitude / amplitude)


def test_dbm_of_one_volt_at_50_ohm():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-12)


# 5 ps does not divide the 252.5 ps period, and 6.1 ns holds 24.16 cycles

def test_fundamental_exact_off_the_sample_grid(tmp_path):
    table = read_waves(tone_file(tmp_path / "tone.txt"))
    assert abs(amplitude_db(table)) < TOLERANCE_DB


@pytest.mark.parametrize("amplitude", [0.1, 0.0])
def test_fundamental_rejects_offset_and_harmonics(tmp_path, amplitude):
    # A 1.2 V offset and strong second and third harmonics leak about 6 mV
    # into the nearest bin of a full-record FFT. Whole cycles must leave the
    # fundamental within 1e-5 V, with no tone at all as well.
    time = printed_times(6.1e-9, 5e-12)
    phase = 2 * np.pi * FREQUENCY * time
    out = 1.2 + amplitude * np.cos(phase + 0.7) + 0.5 * np.cos(2 * phase + 1.1) + 0.3 * np.cos(3 * phase + 0.2)
    table = read_waves(write_wrdata(tmp_path / "tone.txt", {"time": time, "out": out}))
    assert fundamental(table, "out", FREQUENCY).amplitude == pytest.approx(amplitude, abs=1e-5)


@pytest.mark.parametrize("stop", [5.0e-9, 5.93e-9, 6.1e-9, 7.77e-9])
def test_fundamental_independent_of_record_length(tmp_path, stop):
    table = read_waves(tone_file(tmp_path / "tone.txt", stop=stop))
    assert abs(amplitude_db(table)) < TOLERANCE_DB


@pytest.mark.parametrize("step", [1e-12, 3.3e-12, 10e-12])
def test_fundamental_at_other_steps(tmp_path, step):
    table = read_waves(tone_file(tmp_path / "tone.txt", step=step))
    assert abs(amplitude_db(table)) < TOLERANCE_DB


def test_window_is_last_seventy_percent(tmp_path):
    # A different tone in the first 30 % of the record must not count
    time = printed_times(10e-9, 5e-12)
    out = 0.1 * np.cos(2 * np.pi * FREQUENCY * time)
    out[time < 2.9e-9] *= 5
    table = read_waves(write_wrdata(tmp_path / "tone.txt", {"time": time, "out": out}))
    tone = fundamental(table, "out", FREQUENCY)
    assert abs(amplitude_db(table)) < TOLERANCE_DB
    assert tone.start >= 3e-9
    assert (tone.stop - tone.start) * FREQUENCY == pytest.approx(27, abs=1e-9)


def test_too_few_cycles(tmp_path):
    table = read_waves(tone_file(tmp_path / "tone.txt", stop=3.5e-9))
    with pytest.raises(MeasurementError, match="need 10"):
        fundamental(table, "out", FREQUENCY)


def test_non_uniform_grid(tmp_path):
    time = printed_times(6e-9, 5e-12)
    time[500:] += 2e-12
    path = write_wrdata(tmp_path / "tone.txt", {"time": time, "out": np.cos(2 * np.pi * FREQUENCY * time)})
    with pytest.raises(MeasurementError, match="not uniform"):
        fundamental(read_waves(path), "out", FREQUENCY)


# Complex fundamental. The time axis starts at zero, so the phase is that of
# cos(2 pi f t + phase) with ngspice's own t. The record is off the cycle grid.

@pytest.mark.parametrize("phase", [0.7, -0.7, 2.9, -2.9])
def test_phasor_of_cosine(tmp_path, phase):
    time = printed_times(6.1e-9, 5e-12)
    out = 0.4 + 0.1 * np.cos(2 * np.pi * FREQUENCY * time + phase)
    table = read_waves(write_wrdata(tmp_path / "tone.txt", {"time": time, "out": out}))
    tone = phasor(table, "out", FREQUENCY)
    assert tone.value == pytest.approx(0.1 * np.exp(1j * phase), abs=1e-6)
    assert tone.phase == pytest.approx(phase, abs=1e-5)


@pytest.mark.parametrize("sign, phase", [(1, -np.pi / 2), (-1, np.pi / 2)])
def test_phasor_of_sine(tmp_path, sign, phase):
    time = printed_times(6.1e-9, 5e-12)
    out = sign * 0.1 * np.sin(2 * np.pi * FREQUENCY * time) + 0.03 * np.cos(6 * np.pi * FREQUENCY * time)
    table = read_waves(write_wrdata(tmp_path / "tone.txt", {"time": time, "out": out}))
    tone = phasor(table, "out", FREQUENCY)
    assert abs(tone.value) == pytest.approx(0.1, abs=1e-6)
    assert tone.phase == pytest.approx(phase, abs=1e-5)


def test_phasor_and_fundamental_share_the_window(tmp_path):
    table = read_waves(tone_file(tmp_path / "tone.txt", stop=7.77e-9))
    tone = phasor(table, "out", FREQUENCY)
    amplitude = fundamental(table, "out", FREQUENCY)
    assert (tone.start, tone.stop) == (amplitude.start, amplitude.stop)
    assert abs(tone.value) == amplitude.amplitude
    assert tone.phase == pytest.approx(0.7, abs=1e-5)


# wrdata reader

def test_writer_matches_ngspice_bytes():
    table = read_waves(CASES / "tone_0.txt")
    text = wrdata_text({"time": table.time, "out": table.column("out")})
    assert text == (CASES / "tone_0.txt").read_text()


def test_ngspice_case_reads():
    table = read_waves(CASES / "tone_0.txt", required=("out",))
    assert table.names == ["time", "out"]
    assert table.data.shape == (1001, 2)
    assert table.time[-1] == pytest.approx(5e-9)


def test_probe_name_is_accepted(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text(" time            v(out)          VDS1           \n 0.0 1.0 2.0 \n 1.0 2.0 3.0 \n")
    assert read_waves(path).names == ["time", "out", "vds1"]


def rows_file(tmp_path, text):
    path = tmp_path / "tone.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "text, match",
    [
        (" 0.0 1.0 \n 1.0 2.0 \n", "wr_vecnames"),
        (" time out \n 0.0 1.0 \n 1.0 \n", "1 fields, header names 2"),
        (" time out \n 0.0 1.0 \n 1.0 2.0 3.0 \n", "3 fields, header names 2"),
        (" time out \n 0.0 1.0 \n 1.0 abc \n", "not a number"),
        (" time out \n 0.0 1.0 \n 1.0 nan \n", "not a number"),
        (" time out \n 0.0 1.0 \n\n 1.0 2.0 \n", "0 fields"),
        (" time out \n 0.0 1.0 \n 1.0 2.", "cut short"),
        (" time out \n 0.0 1.0 \n", "need at least 2"),
        (" time out out \n 0.0 1.0 1.0 \n 1.0 2.0 2.0 \n", "repeated column"),
        (" out time \n 0.0 1.0 \n 1.0 2.0 \n", "expected time"),
        (" time out \n 0.0 1.0 \n 0.0 2.0 \n", "not increasing"),
        (" time vds1 \n 0.0 1.0 \n 1.0 2.0 \n", "no column 'out'"),
        ("", "empty"),
    ],
)
def test_garbled_wrdata(tmp_path, text, match):
    with pytest.raises(MeasurementError, match=match):
        read_waves(rows_file(tmp_path, text), required=("out",))


def test_missing_wrdata(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_waves(tmp_path / "tone.txt")


@pytest.mark.parametrize("field", ["1e999", "-1.5E+400"])
def test_overflowing_wrdata_field(tmp_path, field):
    path = rows_file(tmp_path, f" time out \n 0.0 1.0 \n 1.0 {field} \n")
    with pytest.raises(MeasurementError, match=rf"tone.txt:3: '{re.escape(field)}' is out of range"):
        read_waves(path, required=("out",))
