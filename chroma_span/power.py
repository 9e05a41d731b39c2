"""Supply power after the bias settles, the decay check after an input kick, and the device
voltages of a fast power-up."""

import numpy as np

from . import Figures, MeasurementError, run, signoff_dir
from .options import Parser
from .waves import read_waves, uniform_step, window_mean

DRIFT_LIMIT = 0.01
KICK_RECORD_S = 100e-9
KICK_MAX_STEP_S = 10e-12
KICK_WINDOW_S = 20e-9
SETTLE_WINDOW_S = 10e-9
DECAY_RATIO = 0.1

# Below ngspice's default vntol (1 uV) an excursion is solver noise. Without
# the floor, a node the kick never reaches could fail on rounding alone.
DECAY_FLOOR_V = 1e-6

POWERUP_RISE_S = 10e-9
POWERUP_MAX_STEP_S = 10e-12
POWERUP_START_FRACTION = 0.01
GATE_SETTLE_WINDOW_S = 100e-9
GATE_SETTLE_V = 2e-3
DEVICE_VOLTAGES = ("vds1", "vdg1", "vds2", "vdg2", "vds3", "vdg3")


def parse_options(argv):
    parser = Parser(prog="chroma_span.power")
    parser.add_argument("--window", type=float, default=50e-9, metavar="SECONDS")
    parser.add_argument("--kick", type=float, default=1e-9, metavar="SECONDS")
    parser.add_argument("--drains", action="store_true", help="also read id1 and id2 from ramp.txt")
    parser.add_argument("--power-up", action="store_true", help="also read the fast power-up in powerup.txt")
    options = parser.parse_args(argv)
    if not options.window > 0:
        raise MeasurementError(f"--window {options.window:g} must be positive")
    if not options.kick >= 0:
        raise MeasurementError(f"--kick {options.kick:g} must not be negative")
    return options


def settled_current(table, name, label, window):
    time = table.time
    current = table.column(name)
    end = time[-1]
    last = window_mean(time, current, end - window, end)
    previous = window_mean(time, current, end - 2 * window, end - window)
    if last <= 0:
        raise MeasurementError(f"{table.path}: mean {name} {last:g} A is not positive, expected the current drawn from the supply")
    drift = (last - previous) / last
    if abs(drift) > DRIFT_LIMIT:
        raise MeasurementError(
            f"{table.path}: {label} drifts {drift:+.2%} between the last two {window * 1e9:g} ns windows, "
            f"so the bias has not settled"
        )
    return last


def supply(path, window, drains=False):
    required = ("ivdd", "vdd", "id1", "id2") if drains else ("ivdd", "vdd")
    table = read_waves(path, required=required)
    time = table.time
    current = table.column("ivdd")
    end = time[-1]
    if end - time[0] < 2 * window:
        raise MeasurementError(f"{path}: record of {(end - time[0]) * 1e9:.4g} ns is shorter than two {window * 1e9:g} ns windows")

    last = settled_current(table, "ivdd", "supply current", window)
    power = window_mean(time, table.column("vdd") * current, end - window, end)
    if not drains:
        return power, last, float(np.max(current)), None

    # L1 and L2 carry the whole DC drain current of M1 and M2
    drain_currents = (
        settled_current(table, "id1", "M1 drain current", window),
        settled_current(table, "id2", "M2 drain current", window),
    )
    return power, last, float(np.max(current)), drain_currents


def kick_response(path, kick):
    table = read_waves(path, required=("out",))
    step = uniform_step(table)
    time = table.time
    end = time[-1]
    if step > KICK_MAX_STEP_S * (1 + 1e-3):
        raise MeasurementError(f"{path}: time step {step * 1e12:.4g} ps is over {KICK_MAX_STEP_S * 1e12:g} ps")
    if end - time[0] < KICK_RECORD_S * (1 - 1e-6):
        raise MeasurementError(f"{path}: record of {(end - time[0]) * 1e9:.4g} ns is shorter than {KICK_RECORD_S * 1e9:g} ns")
    if not time[0] <= kick <= end - 2 * KICK_WINDOW_S:
        raise MeasurementError(f"{path}: kick at {kick * 1e9:g} ns leaves no room for the decay windows")

    early = (time >= kick) & (time <= kick + KICK_WINDOW_S)
    late = time >= end - KICK_WINDOW_S
    after = time >= kick
    peaks = {}
    growing = []
    for column, name in enumerate(table.names[1:], start=1):
        values = table.data[:, column]
        excursion = np.abs(values - window_mean(time, values, end - SETTLE_WINDOW_S, end))
        start_peak = np.max(excursion[early])
        end_peak = np.max(excursion[late])
        if end_peak > DECAY_RATIO * start_peak and end_peak > DECAY_FLOOR_V:
            growing.append(
                f"{name} does not decay ({end_peak * 1e3:.3g} mV in the last {KICK_WINDOW_S * 1e9:g} ns "
                f"against {start_peak * 1e3:.3g} mV after the kick)"
            )
        peaks[name] = (float(np.max(excursion[after])), float(end_peak))

    if growing:
        raise MeasurementError(f"{path}: {', '.join(growing)}: possible oscillation")
    return peaks["out"]


def power_up(path):
    table = read_waves(path, required=("ivdd", "vdd", "g1", "g2", *DEVICE_VOLTAGES))
    time = table.time
    vdd = table.column("vdd")
    final = vdd[-1]
    if not final > 0:
        raise MeasurementError(f"{path}: vdd ends at {final:g} V")
    if abs(vdd[0]) > POWERUP_START_FRACTION * final:
        raise MeasurementError(f"{path}: vdd starts at {vdd[0]:.4g} V, not from 0 V")
    reached = time[np.argmax(vdd >= (1 - POWERUP_START_FRACTION) * final)]
    if reached - time[0] > POWERUP_RISE_S * (1 + 1e-3):
        raise MeasurementError(
            f"{path}: vdd takes {(reached - time[0]) * 1e9:.4g} ns to rise, the power-up edge must be "
            f"{POWERUP_RISE_S * 1e9:g} ns or faster"
        )
    step = float(np.max(np.diff(time)))
    if step > POWERUP_MAX_STEP_S * (1 + 1e-3):
        raise MeasurementError(f"{path}: time step {step * 1e12:.4g} ps is over {POWERUP_MAX_STEP_S * 1e12:g} ps")

    # A late peak is missed unless the record runs until the gates stop moving
    end = time[-1]
    if end - reached < GATE_SETTLE_WINDOW_S:
        raise MeasurementError(f"{path}: record ends {(end - reached) * 1e9:.4g} ns after vdd settles, too short to check the gates")
    late = time >= end - GATE_SETTLE_WINDOW_S
    for name in ("g1", "g2"):
        movement = float(np.ptp(table.column(name)[late]))
        if movement > GATE_SETTLE_V:
            raise MeasurementError(
                f"{path}: {name} still moves {movement * 1e3:.3g} mV in the last {GATE_SETTLE_WINDOW_S * 1e9:g} ns, "
                f"so the power-up run ends before the gates settle"
            )

    # The rating holds for either polarity, and G2 overshoots its drain
    peaks = {name: float(np.max(np.abs(table.column(name)))) for name in DEVICE_VOLTAGES}
    return peaks, float(np.max(table.column("ivdd")))


def measure(directory, window=50e-9, kick=1e-9, drains=False, powerup=False):
    power, current, current_peak, drain_currents = supply(directory / "ramp.txt", window, drains)
    kick_peak, ringing = kick_response(directory / "kick.txt", kick)

    figures = Figures()
    figures["pdc_mw"] = power * 1e3
    figures["idd_ma"] = current * 1e3
    figures["ipeak_ma"] = current_peak * 1e3
    figures["ring_out_mv"] = ringing * 1e3
    figures["kick_peak_mv"] = kick_peak * 1e3
    if drains:
        figures["id1_ma"] = drain_currents[0] * 1e3
        figures["id2_ma"] = drain_currents[1] * 1e3
    if powerup:
        peaks, supply_peak = power_up(directory / "powerup.txt")
        for name, peak in peaks.items():
            figures[f"powerup_{name}_v"] = peak
        figures["powerup_vdev_max_v"] = max(peaks.values())
        figures["powerup_ipeak_ma"] = supply_peak * 1e3
    return figures


def main(argv=None):
    def measure_from_options():
        options = parse_options(argv)
        return measure(signoff_dir(), options.window, options.kick, options.drains, options.power_up)

    return run("chroma_span.power", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
