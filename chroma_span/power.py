"""Supply power, kick ring-down and power-up stress of the power bench."""

import numpy as np

from . import Figures, MeasurementError, devices, run, signoff_dir
from .options import Parser, add_isolated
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
POWERUP_START_FRACTION = 0.01
GATE_SETTLE_WINDOW_S = 100e-9
GATE_SETTLE_V = 2e-3

# The edge and the drain ringing after it take a 10 ps record. The slow recovery of the gates
# that follows is read from a second record of the same power-up with a coarser step, which
# must match the first where they meet.
EDGE_MAX_STEP_S = 10e-12
EDGE_AFTER_S = 40e-9
SETTLE_MAX_STEP_S = 100e-12
SEAM_V = 5e-3

def parse_options(argv):
    parser = Parser(prog="chroma_span.power")
    parser.add_argument("--window", type=float, default=50e-9, metavar="SECONDS")
    parser.add_argument("--kick", type=float, default=1e-9, metavar="SECONDS")
    parser.add_argument("--drains", action="store_true", help="also read id1 and id2 from ramp.txt")
    parser.add_argument(
        "--power-up", action="store_true",
        help="also read the fast power-up in powerup.txt and settle.txt, and the device voltages of the ramp",
    )
    add_isolated(parser)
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


def check_step(table, limit):
    step = float(np.max(np.diff(table.time)))
    if step > limit * (1 + 1e-3):
        raise MeasurementError(f"{table.path}: time step {step * 1e12:.4g} ps is over {limit * 1e12:g} ps")


def supply_edge(table):
    """Time at which vdd has risen from 0 V to within 1 % of its final value."""
    time = table.time
    vdd = table.column("vdd")
    final = vdd[-1]
    if not final > 0:
        raise MeasurementError(f"{table.path}: vdd ends at {final:g} V")
    if abs(vdd[0]) > POWERUP_START_FRACTION * final:
        raise MeasurementError(f"{table.path}: vdd starts at {vdd[0]:.4g} V, not from 0 V")
    reached = time[np.argmax(vdd >= (1 - POWERUP_START_FRACTION) * final)]
    if reached - time[0] > POWERUP_RISE_S * (1 + 1e-3):
        raise MeasurementError(
            f"{table.path}: vdd takes {(reached - time[0]) * 1e9:.4g} ns to rise, the power-up edge must be "
            f"{POWERUP_RISE_S * 1e9:g} ns or faster"
        )
    return reached


def check_settled(table, reached):
    # A late peak is missed unless the record runs until the gates stop moving
    end = table.time[-1]
    if end - reached < GATE_SETTLE_WINDOW_S:
        raise MeasurementError(f"{table.path}: record ends {(end - reached) * 1e9:.4g} ns after vdd settles, too short to check the gates")
    late = table.time >= end - GATE_SETTLE_WINDOW_S
    for name in ("g1", "g2"):
        movement = float(np.ptp(table.column(name)[late]))
        if movement > GATE_SETTLE_V:
            raise MeasurementError(
                f"{table.path}: {name} still moves {movement * 1e3:.3g} mV in the last {GATE_SETTLE_WINDOW_S * 1e9:g} ns, "
                f"so the power-up run ends before the gates settle"
            )


def check_seam(edge, settle, time):
    for name in ("vdd", *devices.NODES):
        values = np.interp(time, edge.time, edge.column(name)), np.interp(time, settle.time, settle.column(name))
        if abs(values[0] - values[1]) > SEAM_V:
            raise MeasurementError(
                f"{settle.path}: {name} is {values[1]:.4f} V at {time * 1e9:.4g} ns against {values[0]:.4f} V in "
                f"{edge.path.name}, so the two records do not show the same power-up"
            )


def power_up(edge_path, settle_path, isolated=()):
    columns = ("ivdd", "vdd", *devices.NODES)
    edge = read_waves(edge_path, required=columns)
    settle = read_waves(settle_path, required=columns)
    check_step(edge, EDGE_MAX_STEP_S)
    check_step(settle, SETTLE_MAX_STEP_S)

    reached = supply_edge(edge)
    end = edge.time[-1]
    if end - reached < EDGE_AFTER_S:
        raise MeasurementError(
            f"{edge_path}: record ends {(end - reached) * 1e9:.4g} ns after vdd settles, "
            f"short of the {EDGE_AFTER_S * 1e9:g} ns that the drain ringing takes"
        )
    check_settled(settle, supply_edge(settle))
    if settle.time[-1] <= end:
        raise MeasurementError(f"{settle_path}: ends at {settle.time[-1] * 1e9:.4g} ns, within {edge_path.name}")
    check_seam(edge, settle, end)

    later = settle.time > end
    peaks = devices.combine(devices.peaks(edge, isolated=isolated), devices.peaks(settle, later, isolated))
    current = max(float(np.max(edge.column("ivdd"))), float(np.max(settle.column("ivdd")[later])))
    return peaks, current


def measure(directory, window=50e-9, kick=1e-9, drains=False, powerup=False, isolated=()):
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
        ramp = devices.peaks(read_waves(directory / "ramp.txt", required=devices.NODES), isolated=isolated)
        figures["ramp_vdev_max_v"] = ramp.worst(devices.RATED)[0]
        figures["ramp_vbody_max_v"] = ramp.worst(devices.BODY)[0]
        figures["ramp_vbs_max_v"] = ramp.forward_max

        peaks, supply_peak = power_up(directory / "powerup.txt", directory / "settle.txt", isolated)
        for pair in devices.PAIRS:
            figures[f"powerup_{pair}_v"] = peaks.pair_peak(pair)
        figures["powerup_vdev_max_v"] = peaks.worst(devices.RATED)[0]
        figures["powerup_vbody_max_v"] = peaks.worst(devices.BODY)[0]
        figures["powerup_vbs_max_v"] = peaks.forward_max
        figures["powerup_ipeak_ma"] = supply_peak * 1e3
    return figures


def main(argv=None):
    def measure_from_options():
        options = parse_options(argv)
        return measure(signoff_dir(), options.window, options.kick, options.drains, options.power_up, options.isolated)

    return run("chroma_span.power", measure_from_options)


if __name__ == "__main__":
    raise SystemExit(main())
