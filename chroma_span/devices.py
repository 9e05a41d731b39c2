"""Terminal-pair voltages of M1, M2 and M3 from the node voltages that a bench writes."""

from dataclasses import dataclass

import numpy as np

from . import MeasurementError

# drain, gate and source nodes of each device. Every body is on vss1, the benches' ground,
# unless the device sits in an isolated p-well tied to its own source.
DEVICES = {
    "m1": ("ld1", "g1", "s1"),
    "m2": ("casc", "g2", "s2"),
    "m3": ("ld2", "g3", "casc"),
}
NODES = ("ld1", "g1", "s1", "casc", "g2", "s2", "ld2", "g3")

PAIRS = ("vds", "vgs", "vdg", "vdb", "vsb", "vgb")
# held to the gate-oxide and drain-source rating
RATED = ("vds", "vgs", "vdg", "vsb")
# drain and gate to body
BODY = ("vdb", "vgb")


@dataclass
class Peaks:
    """Largest magnitude of each pair of each device, and the largest forward body bias (VBS)."""

    pairs: dict
    forward: dict

    def worst(self, pairs):
        """(value, device, pair) of the largest magnitude among the given pairs."""
        return max((self.pairs[device][pair], device, pair) for device in DEVICES for pair in pairs)

    def pair_peak(self, pair):
        return max(self.pairs[device][pair] for device in DEVICES)

    @property
    def forward_max(self):
        return max(self.forward.values())


def check_isolated(isolated):
    unknown = sorted(set(isolated) - set(DEVICES))
    if unknown:
        raise MeasurementError(f"isolated body on {', '.join(unknown)}: no such device (have {', '.join(DEVICES)})")
    return tuple(isolated)


def pair_waves(table, rows=slice(None), isolated=()):
    """Signed voltage of every pair, and VBS, of each device over the given rows. A device named in
    isolated has its body on its own source, the others on vss1."""
    isolated = check_isolated(isolated)
    nodes = {name: table.column(name)[rows] for name in NODES}
    waves = {}
    for device, (drain, gate, source) in DEVICES.items():
        d, g, s = nodes[drain], nodes[gate], nodes[source]
        b = s if device in isolated else np.zeros_like(s)
        waves[device] = {
            "vds": d - s,
            "vgs": g - s,
            "vdg": d - g,
            "vdb": d - b,
            "vsb": s - b,
            "vgb": g - b,
            "vbs": b - s,
        }
    return waves


def peaks(table, rows=slice(None), isolated=()):
    waves = pair_waves(table, rows, isolated)
    if not all(wave.size for wave in waves["m1"].values()):
        raise MeasurementError(f"{table.path}: no samples to read device voltages from")
    return Peaks(
        pairs={device: {pair: float(np.max(np.abs(wave[pair]))) for pair in PAIRS} for device, wave in waves.items()},
        forward={device: float(np.max(wave["vbs"])) for device, wave in waves.items()},
    )


def combine(first, second):
    """Peaks of two records taken together."""
    return Peaks(
        pairs={
            device: {pair: max(first.pairs[device][pair], second.pairs[device][pair]) for pair in PAIRS}
            for device in DEVICES
        },
        forward={device: max(first.forward[device], second.forward[device]) for device in DEVICES},
    )
