import math

import numpy as np
import pytest

from chroma_span import MeasurementError
from chroma_span import power
from writers import printed_times, write_wrdata

CURRENT = 4e-3
RAMP = 1e-6
WINDOW = 50e-9
TAU = 65e-9


def ramp_times(stop, seed=7):
    # Uneven steps, as the simulator's own would be
    steps = np.random.default_rng(seed).uniform(0.2e-9, 3e-9, int(stop / 0.5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.array([float(f"{value:.8e}") for value in np.append(time, stop)])


def settling_current(time, excess):
    after = np.clip(time - RAMP, 0, None)
    return np.where(time < RAMP, CURRENT * time / RAMP, CURRENT * (1 + excess * np.exp(-after / TAU)))


def write_ramp(directory, time, current, inrush=3 * CURRENT):
    current = np.array(current)
    if time[-1] > RAMP:
        current[np.searchsorted(time, RAMP / 2)] = inrush
    vdd = 1.8 * np.minimum(time / RAMP, 1)
    write_wrdata(directory / "ramp.txt", {"time": time, "ivdd": current, "vdd": vdd, "out": 0 * time})


def write_kick(directory, columns, stop=110e-9, step=10e-12):
    time = printed_times(stop, step)
    write_wrdata(directory / "kick.txt", {"time": time, **{name: shape(time) for name, shape in columns.items()}})


def ring(level, amplitude, tau, kick=1e-9):
    def shape(time):
        since = np.clip(time - kick, 0, None)
        return level + np.where(time >= kick, amplitude * np.exp(-since / tau) * np.sin(2 * np.pi * 4e9 * since), 0)

    return shape


DECAYING = {"out": ring(0.3, 20e-3, 20e-9), "d1": ring(1.2, 50e-3, 10e-9), "d2": lambda time: 0.9 + 0 * time}


def settled_case(directory):
    time = ramp_times(2e-6)
    write_ramp(directory, time, settling_current(time, 0.2))
    write_kick(directory, DECAYING)
    return directory


def test_settled_supply(tmp_path):
    figures = power.measure(settled_case(tmp_path))
    assert list(figures) == ["pdc_mw", "idd_ma", "ipeak_ma", "ring_out_mv", "kick_peak_mv"]
    assert figures["idd_ma"] == pytest.approx(CURRENT * 1e3, rel=1e-6)
    assert figures["pdc_mw"] == pytest.approx(1.8 * CURRENT * 1e3, rel=1e-6)
    assert figures["ipeak_ma"] == pytest.approx(3 * CURRENT * 1e3, rel=1e-6)


def test_drifting_supply_fails(tmp_path):
    # 3 % high where the last window starts, 1.17 us into the record
    stop = RAMP + WINDOW + TAU * math.log(0.2 / 0.03)
    time = ramp_times(stop)
    write_ramp(tmp_path, time, settling_current(time, 0.2))
    write_kick(tmp_path, DECAYING)
    with pytest.raises(MeasurementError, match="drifts -2.[0-9]+% between the last two 50 ns windows"):
        power.measure(tmp_path)


def test_longer_window_sees_the_drift(tmp_path):
    time = ramp_times(1.6e-6)
    write_ramp(tmp_path, time, settling_current(time, 0.2))
    write_kick(tmp_path, DECAYING)
    power.measure(tmp_path, window=50e-9)
    with pytest.raises(MeasurementError, match="drifts"):
        power.measure(tmp_path, window=250e-9)


def test_mean_weights_uneven_steps(tmp_path):
    # Dense samples in the first half of the last window, where the current is
    # lower. The sample mean reads low and the time mean must not.
    time = np.concatenate((np.linspace(0, 1.9e-6, 400), np.linspace(1.95e-6, 1.975e-6, 500)[:-1], np.linspace(1.975e-6, 2e-6, 6)))
    current = CURRENT * (1 + 0.05 * (time - 1.975e-6) / 1e-6)
    write_ramp(tmp_path, time, current)
    write_kick(tmp_path, DECAYING)
    figures = power.measure(tmp_path)
    assert figures["idd_ma"] == pytest.approx(CURRENT * 1e3, rel=1e-7)
    sample_mean = np.mean(current[time >= 1.95e-6])
    assert abs(sample_mean / CURRENT - 1) > 1e-5


def test_power_is_the_mean_of_the_product_under_supply_ripple(tmp_path):
    # vdd = 1.8 + 0.1 cos(wt) and ivdd = I (1 + 0.5 cos(wt)) at 100 MHz, five whole periods to a
    # window on a uniform grid, average 1.8 I + 0.1 x 0.5 I / 2 = 1.825 I. The record ends on a
    # crest, where vdd reads 1.9 V.
    time = printed_times(2e-6, 0.5e-9)
    ripple = np.cos(2 * np.pi * 100e6 * time)
    write_wrdata(tmp_path / "ramp.txt", {"time": time, "ivdd": CURRENT * (1 + 0.5 * ripple), "vdd": 1.8 + 0.1 * ripple})
    write_kick(tmp_path, DECAYING)
    figures = power.measure(tmp_path)
    assert figures["idd_ma"] == pytest.approx(CURRENT * 1e3, rel=1e-6)
    assert figures["pdc_mw"] == pytest.approx(1.825 * CURRENT * 1e3, rel=1e-6)


def test_reversed_current_sign(tmp_path):
    time = ramp_times(2e-6)
    write_ramp(tmp_path, time, -settling_current(time, 0.2))
    write_kick(tmp_path, DECAYING)
    with pytest.raises(MeasurementError, match="not positive"):
        power.measure(tmp_path)


def test_ramp_shorter_than_two_windows(tmp_path):
    time = ramp_times(80e-9)
    write_ramp(tmp_path, time, CURRENT + 0 * time)
    write_kick(tmp_path, DECAYING)
    with pytest.raises(MeasurementError, match="shorter than two"):
        power.measure(tmp_path)


def test_decaying_kick(tmp_path):
    figures = power.measure(settled_case(tmp_path))

    # Sine peaks fall 62.5 ps after each zero, and the 10 ps grid lands
    # within 2.5 ps of them
    near_peak = math.sin(2 * math.pi * 0.24)
    assert figures["kick_peak_mv"] == pytest.approx(20 * math.exp(-0.06 / 20) * near_peak, rel=1e-3)
    assert figures["ring_out_mv"] == pytest.approx(20 * math.exp(-89.06 / 20) * near_peak, rel=1e-2)


SLOW_RAD_S = 2 * math.pi * 200e6


def slow_ring(tau):
    # 200 MHz from a kick at 0 s, cut off at the zero crossing at 100 ns, so that the last 10 ns
    # sit at 0.3 V exactly and the final 20 ns open on a zero crossing at 90 ns
    def shape(time):
        ringing = 20e-3 * np.exp(-time / tau) * np.sin(SLOW_RAD_S * time)
        return 0.3 + np.where(time < 100e-9, ringing, 0)

    return shape


def crest_mv(tau, number):
    # the crests of exp(-t / tau) sin(w t) fall atan(w tau) / w after each zero crossing
    phase = math.atan(SLOW_RAD_S * tau)
    return 20 * math.exp(-(phase + number * math.pi) / SLOW_RAD_S / tau) * math.sin(phase)


def test_slow_ring_measured_over_its_windows(tmp_path):
    # The first crest is 1.23 ns after the kick. The last 20 ns hold crests 36 (at 91.23 ns,
    # under a tenth of the first) to 39.
    settled_case(tmp_path)
    write_kick(tmp_path, {"out": slow_ring(30e-9)})
    figures = power.measure(tmp_path, kick=0.0)
    assert figures["kick_peak_mv"] == pytest.approx(crest_mv(30e-9, 0), rel=1e-6)
    assert figures["ring_out_mv"] == pytest.approx(crest_mv(30e-9, 36), rel=1e-6)


def test_slow_ring_that_decays_too_little_fails(tmp_path):
    # with 100 ns, 8.03 mV at crest 36 against 19.75 mV at the first
    settled_case(tmp_path)
    write_kick(tmp_path, {"out": slow_ring(100e-9)})
    with pytest.raises(MeasurementError, match=r"out does not decay \(8.03 mV in the last 20 ns against 19.8 mV after the kick\)"):
        power.measure(tmp_path, kick=0.0)


def test_growing_oscillation_fails(tmp_path):
    settled_case(tmp_path)
    write_kick(tmp_path, {**DECAYING, "out": ring(0.3, 1e-3, -200e-9)})
    with pytest.raises(MeasurementError, match="out does not decay .*: possible oscillation"):
        power.measure(tmp_path)


def test_growing_internal_mode_fails(tmp_path):
    # Seeded far below the kick, still only 0.4 mV at the end
    settled_case(tmp_path)
    write_kick(tmp_path, {**DECAYING, "d2": ring(0.9, 1e-5, -30e-9)})
    with pytest.raises(MeasurementError, match="d2 does not decay") as failure:
        power.measure(tmp_path)
    assert "out does not" not in str(failure.value)


def test_slowly_decaying_ring_fails(tmp_path):
    settled_case(tmp_path)
    write_kick(tmp_path, {**DECAYING, "d1": ring(1.2, 50e-3, 60e-9)})
    with pytest.raises(MeasurementError, match="d1 does not decay"):
        power.measure(tmp_path)


def test_kick_time_option(tmp_path):
    settled_case(tmp_path)
    write_kick(tmp_path, {"out": ring(0.3, 20e-3, 5e-9, kick=30e-9)})
    figures = power.measure(tmp_path, kick=30e-9)
    assert figures["kick_peak_mv"] == pytest.approx(20 * math.exp(-0.06 / 5) * math.sin(2 * math.pi * 0.24), rel=1e-3)
    with pytest.raises(MeasurementError, match="no room"):
        power.measure(tmp_path, kick=80e-9)


def test_kick_record_too_short(tmp_path):
    settled_case(tmp_path)
    write_kick(tmp_path, DECAYING, stop=80e-9)
    with pytest.raises(MeasurementError, match="shorter than 100 ns"):
        power.measure(tmp_path)


def test_kick_step_too_coarse(tmp_path):
    settled_case(tmp_path)
    write_kick(tmp_path, DECAYING, step=20e-12)
    with pytest.raises(MeasurementError, match="over 10 ps"):
        power.measure(tmp_path)


def test_kick_grid_not_uniform(tmp_path):
    settled_case(tmp_path)
    time = ramp_times(110e-9)
    write_wrdata(tmp_path / "kick.txt", {"time": time, "out": 0.3 + 0 * time})
    with pytest.raises(MeasurementError, match="not uniform"):
        power.measure(tmp_path)


@pytest.mark.parametrize("file", ["ramp.txt", "kick.txt"])
def test_missing_file(tmp_path, file):
    settled_case(tmp_path)
    (tmp_path / file).unlink()
    with pytest.raises(MeasurementError, match=f"{file}: missing"):
        power.measure(tmp_path)


@pytest.mark.parametrize("argv", [["--window", "abc"], ["--window", "-1e-9"], ["--kick", "nan"], ["--colour"]])
def test_bad_options(argv):
    with pytest.raises(MeasurementError):
        power.parse_options(argv)


def test_options():
    options = power.parse_options(["--window", "20e-9", "--kick", "2e-9"])
    assert (options.window, options.kick) == (20e-9, 2e-9)
    options = power.parse_options([])
    assert (options.window, options.kick) == (50e-9, 1e-9)


# Supply current moving at a steady rate. The window means sit at the window
# centres, 25 ns and 75 ns before the end, so
#   drift = 50 ns rate / (1 - 25 ns rate)
# which is +1.51 % at 3e5 /s and -1.49 % at -3e5 /s, both over the 1 % limit,
# and about 0.6 % either way at 1.2e5 /s.
def steady_rate_case(directory, rate):
    settled_case(directory)
    time = ramp_times(2e-6)
    write_ramp(directory, time, CURRENT * (1 + rate * (time - 2e-6)))
    return directory


@pytest.mark.parametrize("rate, drift", [(3e5, r"\+1\.51%"), (-3e5, r"-1\.49%")])
def test_drift_of_either_sign_fails(tmp_path, rate, drift):
    steady_rate_case(tmp_path, rate)
    with pytest.raises(MeasurementError, match=f"ramp.txt: supply current drifts {drift} between"):
        power.measure(tmp_path)


@pytest.mark.parametrize("rate", [1.2e5, -1.2e5])
def test_small_drift_of_either_sign_passes(tmp_path, rate):
    figures = power.measure(steady_rate_case(tmp_path, rate))
    assert figures["idd_ma"] == pytest.approx(CURRENT * 1e3 * (1 - 25e-9 * rate), rel=1e-6)
    assert figures["pdc_mw"] == pytest.approx(1.8 * CURRENT * 1e3 * (1 - 25e-9 * rate), rel=1e-6)


def test_ring_from_settled_level_when_kicked_at_start(tmp_path):
    # Kicked at 0 s, the record opens on the first 20 mV crest of a 5 GHz
    # cosine ring around 0.3 V. Counted from 0.3 V, the kick peak is 20 mV and
    # the ring is 20 exp(-90.1 / 20) = 0.221 mV. The 90 ns crest rounds to just
    # outside the last 20 ns, so the next one at 90.1 ns is the largest.
    def shape(time):
        return 0.3 + 20e-3 * np.exp(-time / 20e-9) * np.cos(2 * np.pi * 5e9 * time)

    settled_case(tmp_path)
    write_kick(tmp_path, {"out": shape})
    figures = power.measure(tmp_path, kick=0.0)
    assert figures["kick_peak_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["ring_out_mv"] == pytest.approx(20 * math.exp(-90.1 / 20), rel=1e-3)


def test_ring_from_settled_level_after_start_transient(tmp_path):
    # The output opens 10 mV high and settles with a 0.1 ns time constant
    # before the 1 ns kick, so the figures are those of test_decaying_kick
    def shape(time):
        return ring(0.3, 20e-3, 20e-9)(time) + 10e-3 * np.exp(-time / 0.1e-9)

    settled_case(tmp_path)
    write_kick(tmp_path, {**DECAYING, "out": shape})
    figures = power.measure(tmp_path)
    near_peak = math.sin(2 * math.pi * 0.24)
    assert figures["kick_peak_mv"] == pytest.approx(20 * math.exp(-0.06 / 20) * near_peak, rel=1e-3)
    assert figures["ring_out_mv"] == pytest.approx(20 * math.exp(-89.06 / 20) * near_peak, rel=1e-2)
