"""gm/ID sizing tables for the SKY130 and SG13G2 devices of chroma-span."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from chroma_span import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
TABLE_DIR = ROOT / "build/tables"
WORK_DIR = ROOT / "build/gmid"
PLOT_PATH = ROOT / "doc/plots/gmid_ft.png"

# test device
FINGER_WIDTH = 2.0
FINGERS = 5
WIDTH = FINGER_WIDTH * FINGERS
DIFFUSION_LENGTH = 0.29

VGS_START = 0.2
VGS_STOP = 1.4
VGS_STEP = 0.005
TEMPERATURE = 27

# (name, model, L in um, |VDS| in V)
DEVICES = [
    ("nfet_l0p15_vds0p9", "nfet", 0.15, 0.9),
    ("nfet_l0p15_vds0p3", "nfet", 0.15, 0.3),
    ("nfet_l0p5_vds0p9", "nfet", 0.5, 0.9),
    ("nfet_l1p0_vds0p9", "nfet", 1.0, 0.9),
    ("pfet_l0p5_vds0p9", "pfet", 0.5, 0.9),
    ("pfet_l1p0_vds0p9", "pfet", 1.0, 0.9),
]

QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat", "vth"]

SUMMARY_DEVICE = "nfet_l0p15_vds0p9"
SUMMARY_GM_ID = [6.0, 8.0, 10.0, 12.0, 15.0]

# IHP SG13G2
SG13_MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
SG13_CORNER_LIB = SG13_MODELS / "models/cornerMOSlv.lib"
SG13_OSDI = SG13_MODELS / "osdi/psp103.osdi"
SG13_TABLE_DIR = TABLE_DIR / "sg13"
SG13_WORK_DIR = WORK_DIR / "sg13"
SG13_PLOT_PATH = ROOT / "doc/plots/gmid_ft_sg13.png"

# test device, junction areas left to the kit (as = 0), which sizes them from ng
SG13_FINGER_WIDTH = 1.0
SG13_FINGERS = 10
SG13_WIDTH = SG13_FINGER_WIDTH * SG13_FINGERS

SG13_VGS_START = 0.0
SG13_VGS_STOP = 1.2
SG13_VGS_STEP = 0.005
CGG_FREQUENCY = 100e6

# (name, model, L in um, |VDS| in V, corners)
SG13_DEVICES = [
    ("lv_nmos_l0p13_vds0p6", "nmos", 0.13, 0.6, ("tt", "ss", "ff")),
    ("lv_nmos_l0p13_vds0p3", "nmos", 0.13, 0.3, ("tt", "ss", "ff")),
    ("lv_nmos_l0p5_vds0p6", "nmos", 0.5, 0.6, ("tt",)),
    ("lv_nmos_l1p0_vds0p6", "nmos", 1.0, 0.6, ("tt",)),
    ("lv_pmos_l0p5_vds0p6", "pmos", 0.5, 0.6, ("tt",)),
    ("lv_pmos_l1p0_vds0p6", "pmos", 1.0, 0.6, ("tt",)),
]
SG13_CORNERS = ["tt", "ss", "ff"]

SG13_QUANTITIES = ["ids", "gm", "gds", "vdss", "vth"]

SG13_SUMMARY_DEVICE = "lv_nmos_l0p13_vds0p6"
SG13_BIAS_DEVICES = ["lv_nmos_l0p5_vds0p6", "lv_nmos_l1p0_vds0p6",
                     "lv_pmos_l0p5_vds0p6", "lv_pmos_l1p0_vds0p6"]
SG13_BIAS_GM_ID = 10.0


def diffusion_geometry(finger_width, fingers):
    # drain takes the inner strips, source the outer ones when nf is even
    drain_strips = (fingers + 1) // 2
    source_strips = fingers // 2 + 1
    strip_area = finger_width * DIFFUSION_LENGTH
    strip_perimeter = 2 * (finger_width + DIFFUSION_LENGTH)
    return {
        "ad": drain_strips * strip_area,
        "as": source_strips * strip_area,
        "pd": drain_strips * strip_perimeter,
        "ps": source_strips * strip_perimeter,
    }


def probe(index, model):
    return f"@m.x{index}.msky130_fd_pr__{model}_01v8"


def build_deck(data_path):
    geometry = diffusion_geometry(FINGER_WIDTH, FINGERS)
    sizes = (f"w={WIDTH:g} nf={FINGERS} ad={geometry['ad']:.4g} as={geometry['as']:.4g} "
             f"pd={geometry['pd']:.4g} ps={geometry['ps']:.4g}")

    lines = [
        "* chroma-span gm/ID sweep",
        f".lib {MODEL_LIB} tt",
        f".temp {TEMPERATURE}",
        "",
        f"vg g 0 {VGS_START}",
        "egp gp 0 g 0 -1",
    ]

    # the pfet sees the same |VGS| through egp, with source and bulk at ground
    for index, (_, model, length, vds) in enumerate(DEVICES):
        if model == "nfet":
            lines.append(f"vd{index} d{index} 0 {vds}")
            lines.append(f"x{index} d{index} g 0 0 sky130_fd_pr__nfet_01v8 l={length} {sizes}")
        else:
            lines.append(f"vd{index} d{index} 0 {-vds}")
            lines.append(f"x{index} d{index} gp 0 0 sky130_fd_pr__pfet_01v8 l={length} {sizes}")

    vectors = [f"{probe(index, model)}[{quantity}]"
               for index, (_, model, _, _) in enumerate(DEVICES)
               for quantity in QUANTITIES]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}",
        f"wrdata {data_path} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(work_dir, stem, deck, outputs):
    work_dir.mkdir(parents=True, exist_ok=True)
    deck_path = work_dir / f"{stem}.sp"
    log_path = work_dir / f"{stem}.log"
    for path in outputs:
        if path.exists():
            path.unlink()
    deck_path.write_text(deck)

    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work_dir,
                                    stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        sys.exit("ngspice is not on the PATH")
    if result.returncode != 0 or not all(path.exists() for path in outputs):
        sys.exit(f"ngspice sweep failed, see {log_path}")


def run_sweep():
    if not MODEL_LIB.is_file():
        sys.exit(f"SKY130 models not found at {MODEL_LIB} (check PDK_ROOT)")
    data_path = WORK_DIR / "gmid_sweep.dat"
    run_ngspice(WORK_DIR, "gmid_sweep", build_deck(data_path.name), [data_path])

    raw = np.loadtxt(data_path)
    columns = len(QUANTITIES)
    sweeps = {"vgs": raw[:, 0]}
    for index, (name, _, _, _) in enumerate(DEVICES):
        block = raw[:, 1 + index * columns: 1 + (index + 1) * columns]
        sweeps[name] = {quantity: np.abs(block[:, k]) for k, quantity in enumerate(QUANTITIES)}
    return sweeps


def derive(vgs, values):
    # Instance gm is taken at the inner source and drain nodes, behind the series resistance of
    # the kit model, and reads 1.5 to 3.5 % above the terminal gm from 15 to 60 uA/um.
    # Instance cgg is intrinsic only, so the overlap and fringe terms are added back.
    gate_capacitance = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    return {
        "vgs_v": vgs,
        "id_ua_per_um": values["id"] / WIDTH * 1e6,
        "gm_over_id_s_per_a": values["gm"] / values["id"],
        "ft_ghz": values["gm"] / (2 * np.pi * gate_capacitance) / 1e9,
        "gm_over_gds": values["gm"] / values["gds"],
        "vdsat_v": values["vdsat"],
        "vov_v": vgs - values["vth"],
    }


def write_table(name, table, folder=TABLE_DIR):
    header = list(table)
    rows = np.column_stack([table[key] for key in header])
    np.savetxt(folder / f"{name}.csv", rows, delimiter=",", header=",".join(header),
               comments="", fmt="%.6g")


def read_table(path):
    with open(path) as table_file:
        header = table_file.readline().strip().split(",")
    rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {key: rows[:, k] for k, key in enumerate(header)}


def at_gm_over_id(table, targets, keys=("vgs_v", "id_ua_per_um", "ft_ghz", "gm_over_gds")):
    # only the strong-inversion side of the gm/ID peak is single valued
    peak = int(np.argmax(table["gm_over_id_s_per_a"]))
    gm_over_id = table["gm_over_id_s_per_a"][peak:][::-1]
    return {key: np.interp(targets, gm_over_id, table[key][peak:][::-1]) for key in keys}


def print_summary(table):
    points = at_gm_over_id(table, SUMMARY_GM_ID)
    print(f"{SUMMARY_DEVICE} (W = {WIDTH:g} um, nf = {FINGERS}, tt, {TEMPERATURE} C)")
    print(f"{'gm/ID S/A':>10} {'VGS V':>8} {'ID/W uA/um':>11} {'fT GHz':>8} {'gm/gds':>8}")
    for k, target in enumerate(SUMMARY_GM_ID):
        print(f"{target:10.1f} {points['vgs_v'][k]:8.3f} {points['id_ua_per_um'][k]:11.2f} "
              f"{points['ft_ghz'][k]:8.1f} {points['gm_over_gds'][k]:8.1f}")


def plot(table):
    # doc/plots/gmid_ft.png is generated here; rerun this script rather than editing the PNG
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    peak = int(np.argmax(table["gm_over_id_s_per_a"]))
    gm_over_id = table["gm_over_id_s_per_a"][peak:]
    shown = (gm_over_id >= 3) & (gm_over_id <= 24)
    gm_over_id = gm_over_id[shown]
    ft = table["ft_ghz"][peak:][shown]
    density = table["id_ua_per_um"][peak:][shown]

    figure, ft_axis = plt.subplots(figsize=(8, 5), dpi=100)
    ft_axis.plot(gm_over_id, ft, color="tab:blue")
    ft_axis.set_xlabel("gm/ID (S/A)")
    ft_axis.set_ylabel("fT (GHz)", color="tab:blue")
    ft_axis.set_xlim(3, 24)
    ft_axis.set_ylim(bottom=0)
    ft_axis.grid(True, alpha=0.3)

    density_axis = ft_axis.twinx()
    density_axis.semilogy(gm_over_id, density, color="tab:red")
    density_axis.set_ylabel("ID/W (uA/um)", color="tab:red")

    ft_axis.set_title("nfet_01v8, L = 0.15 um, VDS = 0.9 V, tt, 27 C")
    figure.tight_layout()
    PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT_PATH)
    plt.close(figure)


def sg13_vgs():
    count = int(round((SG13_VGS_STOP - SG13_VGS_START) / SG13_VGS_STEP)) + 1
    return np.round(SG13_VGS_START + SG13_VGS_STEP * np.arange(count), 6)


def sg13_devices(corner):
    return [device for device in SG13_DEVICES if corner in device[4]]


def sg13_device(name):
    return next(device for device in SG13_DEVICES if device[0] == name)


def sg13_probe(index, model):
    return f"@n.x{index}.nsg13_lv_{model}"


def build_sg13_deck(corner, dc_path, ac_path):
    devices = sg13_devices(corner)
    lines = [
        f"* chroma-span gm/ID sweep, SG13G2 {corner}",
        f".lib {SG13_CORNER_LIB} mos_{corner}",
        f".temp {TEMPERATURE}",
        "",
        f"vg g 0 {SG13_VGS_START} ac 1",
        "egp gp 0 g 0 -1",
    ]

    # each gate has its own ammeter for the AC gate current, the pmos sees |VGS| through egp
    for index, (_, model, length, vds, _) in enumerate(devices):
        gate = "g" if model == "nmos" else "gp"
        drain = vds if model == "nmos" else -vds
        lines += [
            f"vd{index} d{index} 0 {drain}",
            f"vm{index} {gate} g{index} 0",
            f"x{index} d{index} g{index} 0 0 sg13_lv_{model} w={SG13_WIDTH:g}u l={length:g}u "
            f"ng={SG13_FINGERS}",
        ]

    vectors = [f"{sg13_probe(index, model)}[{quantity}]"
               for index, (_, model, _, _, _) in enumerate(devices)
               for quantity in SG13_QUANTITIES]
    gate_currents = [f"imag(i(vm{index}))" for index in range(len(devices))]
    steps = " ".join(f"{vgs:g}" for vgs in sg13_vgs())

    # The instance cgg of the PSP model leaves out the overlap charge and reads a third or less
    # of the total at L = 0.13 um, so Cgg is taken from the gate current of an AC run with the
    # drain AC-shorted, one run a VGS step. The loop comes before save, which would also trim
    # the vectors of the AC runs.
    lines += [
        "",
        ".control",
        f"pre_osdi {SG13_OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        f"foreach vgs {steps}",
        "  alter vg dc = $vgs",
        f"  ac lin 1 {CGG_FREQUENCY:g} {CGG_FREQUENCY:g}",
        f"  wrdata {ac_path} " + " ".join(gate_currents),
        "  set appendwrite",
        "  destroy all",
        "end",
        "unset appendwrite",
        "",
        "save " + " ".join(vectors),
        f"dc vg {SG13_VGS_START} {SG13_VGS_STOP} {SG13_VGS_STEP}",
        f"wrdata {dc_path} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sg13_sweep(dc_raw, ac_raw, devices, vgs):
    dc_raw = np.atleast_2d(dc_raw)
    ac_raw = np.atleast_2d(ac_raw)
    columns = len(SG13_QUANTITIES)
    if dc_raw.shape != (len(vgs), 1 + columns * len(devices)):
        raise MeasurementError(f"DC sweep has shape {dc_raw.shape}, expected "
                               f"{(len(vgs), 1 + columns * len(devices))}")
    if ac_raw.shape != (len(vgs), 1 + len(devices)):
        raise MeasurementError(f"AC runs have shape {ac_raw.shape}, expected "
                               f"{(len(vgs), 1 + len(devices))}")
    if not np.allclose(dc_raw[:, 0], vgs, atol=1e-6):
        raise MeasurementError("DC sweep does not follow the VGS steps of the AC runs")
    if not (np.all(np.isfinite(dc_raw)) and np.all(np.isfinite(ac_raw))):
        raise MeasurementError("sweep holds values that are not finite")

    sweeps = {}
    for index, (name, _, _, _, _) in enumerate(devices):
        block = dc_raw[:, 1 + index * columns: 1 + (index + 1) * columns]
        values = {quantity: np.abs(block[:, k]) for k, quantity in enumerate(SG13_QUANTITIES)}
        values["cgg"] = np.abs(ac_raw[:, 1 + index]) / (2 * np.pi * CGG_FREQUENCY)
        if np.any(values["ids"] <= 0) or np.any(values["cgg"] <= 0):
            raise MeasurementError(f"{name}: zero drain current or gate capacitance")
        sweeps[name] = values
    return sweeps


def run_sg13_sweep(corner):
    dc_path = SG13_WORK_DIR / f"sg13_{corner}_dc.dat"
    ac_path = SG13_WORK_DIR / f"sg13_{corner}_ac.dat"
    stem = f"sg13_{corner}"
    run_ngspice(SG13_WORK_DIR, stem, build_sg13_deck(corner, dc_path.name, ac_path.name),
                [dc_path, ac_path])
    try:
        return read_sg13_sweep(np.loadtxt(dc_path), np.loadtxt(ac_path), sg13_devices(corner),
                               sg13_vgs())
    except (MeasurementError, ValueError) as error:
        sys.exit(f"SG13G2 {corner} sweep unusable ({error}), see {SG13_WORK_DIR / stem}.log")


def derive_sg13(vgs, values):
    per_um = 1 / SG13_WIDTH
    return {
        "vgs_v": vgs,
        "id_ua_per_um": values["ids"] * per_um * 1e6,
        "gm_us_per_um": values["gm"] * per_um * 1e6,
        "gds_us_per_um": values["gds"] * per_um * 1e6,
        "cgg_ff_per_um": values["cgg"] * per_um * 1e15,
        "vdsat_v": values["vdss"],
        "vth_v": values["vth"],
        "gm_over_id_s_per_a": values["gm"] / values["ids"],
        "ft_ghz": values["gm"] / (2 * np.pi * values["cgg"]) / 1e9,
        "gm_over_gds": values["gm"] / values["gds"],
    }


def print_sg13_summary(tables):
    name, model, length, vds, corners = sg13_device(SG13_SUMMARY_DEVICE)
    keys = ("vgs_v", "id_ua_per_um", "gm_us_per_um", "ft_ghz", "vdsat_v", "gm_over_gds")
    print()
    print(f"sg13_lv_{model}, L = {length:g} um, VDS = {vds:g} V "
          f"(W = {SG13_WIDTH:g} um, ng = {SG13_FINGERS}, {TEMPERATURE} C)")
    print(f"{'corner':>6} {'gm/ID S/A':>10} {'VGS V':>8} {'ID/W uA/um':>11} {'gm/W uS/um':>11} "
          f"{'fT GHz':>8} {'VDsat V':>8} {'gm/gds':>8}")
    for corner in corners:
        points = at_gm_over_id(tables[name, corner], SUMMARY_GM_ID, keys)
        for k, target in enumerate(SUMMARY_GM_ID):
            print(f"{corner:>6} {target:10.1f} {points['vgs_v'][k]:8.3f} "
                  f"{points['id_ua_per_um'][k]:11.2f} {points['gm_us_per_um'][k]:11.1f} "
                  f"{points['ft_ghz'][k]:8.1f} {points['vdsat_v'][k]:8.3f} "
                  f"{points['gm_over_gds'][k]:8.1f}")

    print()
    print(f"bias devices at gm/ID = {SG13_BIAS_GM_ID:g} S/A (tt, {TEMPERATURE} C)")
    print(f"{'device':>22} {'|VGS| V':>8} {'ID/W uA/um':>11} {'gm/gds':>8}")
    for device in SG13_BIAS_DEVICES:
        points = at_gm_over_id(tables[device, "tt"], [SG13_BIAS_GM_ID],
                               ("vgs_v", "id_ua_per_um", "gm_over_gds"))
        print(f"{device:>22} {points['vgs_v'][0]:8.3f} {points['id_ua_per_um'][0]:11.2f} "
              f"{points['gm_over_gds'][0]:8.1f}")


def strong_inversion(table, low=3, high=24):
    peak = int(np.argmax(table["gm_over_id_s_per_a"]))
    gm_over_id = table["gm_over_id_s_per_a"][peak:]
    shown = (gm_over_id >= low) & (gm_over_id <= high)
    return {key: values[peak:][shown] for key, values in table.items()}


def plot_sg13(tables):
    # doc/plots/gmid_ft_sg13.png is generated here, like gmid_ft.png
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    name, model, length, vds, corners = sg13_device(SG13_SUMMARY_DEVICE)
    styles = {"tt": "-", "ss": "--", "ff": ":"}

    figure, ft_axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    density_axis = ft_axis.twinx()
    ft_lines = []
    density_lines = []
    for corner in corners:
        shown = strong_inversion(tables[name, corner])
        ft_lines += ft_axis.plot(shown["gm_over_id_s_per_a"], shown["ft_ghz"], color="tab:blue",
                                 linestyle=styles[corner], label=f"fT {corner}")
        density_lines += density_axis.semilogy(shown["gm_over_id_s_per_a"], shown["id_ua_per_um"],
                                               color="tab:red", linestyle=styles[corner],
                                               label=f"ID/W {corner}")

    ft_axis.set_xlabel("gm/ID (S/A)")
    ft_axis.set_ylabel("fT (GHz)", color="tab:blue")
    ft_axis.set_xlim(3, 24)
    ft_axis.set_ylim(bottom=0)
    ft_axis.grid(True, alpha=0.3)
    density_axis.set_ylabel("ID/W (uA/um)", color="tab:red")
    lines = ft_lines + density_lines
    ft_axis.legend(lines, [line.get_label() for line in lines], ncol=2, fontsize="small")

    ft_axis.set_title(f"SG13G2 sg13_lv_{model}, L = {length:g} um, VDS = {vds:g} V, {TEMPERATURE} C")
    figure.tight_layout()
    SG13_PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(SG13_PLOT_PATH)
    plt.close(figure)


def sg13_main():
    # clear the old tables first so that a failed run leaves none behind
    SG13_TABLE_DIR.mkdir(parents=True, exist_ok=True)
    for path in SG13_TABLE_DIR.glob("*.csv"):
        path.unlink()

    for path in (SG13_CORNER_LIB, SG13_OSDI):
        if not path.is_file():
            sys.exit(f"IHP SG13G2 kit not found: {path} is missing (check PDK_ROOT)")

    vgs = sg13_vgs()
    sweeps = {corner: run_sg13_sweep(corner) for corner in SG13_CORNERS}

    tables = {}
    for corner in SG13_CORNERS:
        for name, values in sweeps[corner].items():
            tables[name, corner] = derive_sg13(vgs, values)
    for (name, corner), table in tables.items():
        write_table(f"{name}_{corner}", table, SG13_TABLE_DIR)

    print_sg13_summary(tables)
    plot_sg13(tables)


def main():
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    sweeps = run_sweep()

    tables = {}
    for name, _, _, _ in DEVICES:
        tables[name] = derive(sweeps["vgs"], sweeps[name])
        write_table(name, tables[name])

    print_summary(tables[SUMMARY_DEVICE])
    plot(tables[SUMMARY_DEVICE])

    sg13_main()


if __name__ == "__main__":
    main()
