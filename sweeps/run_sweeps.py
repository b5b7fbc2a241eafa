#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ebenrow.snm import SnmError, hold_snm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sweeps"
IMAGES = ROOT / "doc" / "img"
NOTE = ROOT / "doc" / "sizing.rst"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech/combined/sky130.lib.spice")

# CONDITIONS
CORNERS = [  # name, kit corner, temperature
    ("tt", "tt", 27),
    ("ss_cold", "ss", 0),
    ("ff_hot", "ff", 70),
    ("sf_cold", "sf", 0),
    ("fs_hot", "fs", 70),
    ("sf_hot", "sf", 70),
    ("fs_cold", "fs", 0),
]
LENGTHS = [0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0]
WIDTHS = [0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0]
BIASES = [0.45, 0.6]
SWEPT = [0.45, 0.5, 0.55, 0.6]
ACTIVE = 0.6
RETENTION = 0.45
CYCLE = 100e-9

# Threshold-flavour comparison at 0.6 V. pfet_01v8_lvt has no model below L = 0.35.
FLAVOURS = [
    ("nfet_01v8", [0.15, 0.2, 0.35]),
    ("nfet_01v8_lvt", [0.15, 0.2, 0.35]),
    ("pfet_01v8", [0.15, 0.2, 0.35]),
    ("pfet_01v8_lvt", [0.35, 0.5]),
]
FLAVOUR_WIDTH = 1.0

# bitcell devices, as netlisted: role, instance, on (|VGS| = |VDS|) or off (VGS = 0)
HOLD_ROLES = [
    ("pull_up_on", "MPUL", True),
    ("pull_down_off", "MPDL", False),
    ("write_access_off", "MAL", False),
]
CELL_ROLES = HOLD_ROLES + [("write_access_on", "MAL", True)]

# nominal hold SNM against the pair length (pull-down W 1.0) and the pull-down width (L 0.2);
# each variant is (pull-up L, pull-down L, pull-down W), None keeping the cell's own value
PAIR_LENGTHS = [0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.5]
PULL_DOWN_WIDTHS = [0.42, 0.6, 0.8, 1.0, 1.5]
PULL_UP_LENGTHS = [0.25, 0.3, 0.31, 0.35, 0.4, 0.5]
PAIR_VARIANTS = [(length, length, 1.0) for length in PAIR_LENGTHS] + [(0.2, 0.2, width) for width in PULL_DOWN_WIDTHS if width != 1.0]
PULL_UP_VARIANTS = [(length, None, None) for length in PULL_UP_LENGTHS]
VARIANTS = PAIR_VARIANTS + PULL_UP_VARIANTS

# read port: lvt stacks against L, and the cell's own stack with a partly restored foot gate
LVT_LENGTHS = [0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0]
STACK_WIDTH = 1.0
FOOT_GATES = [0.45, 0.5, 0.55, 0.6]
FOOT_WIDTHS = [1.0, 1.5, 2.0, 2.5]
WAKE_CORNER = "ss_cold"
WAKE_LEVELS = [0.5, 0.54, 0.57]

# restore transients
SOURCE_RESISTANCE = "5k"
WWL_RISE, WWL_HIGH, EDGE = 10e-9, 20e-9, 1e-9
WWL_FALL_MID = WWL_RISE + EDGE + WWL_HIGH + EDGE / 2
RAMP_START, RAMP_TIME = 100e-9, 20e-9
GIVE_UP = 2e-6
STOP = RAMP_START + RAMP_TIME + GIVE_UP + 20e-9


def tag(model, width, length):
    return f"{model.replace('_01v8', '').replace('fet', '')}_{round(width * 1000)}_{round(length * 1000)}"


def device(name, model, drain, gate, source, bulk, width, length, fingers=1):
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} L={length} W={width} nf={fingers} "
            f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.4g} ps={2 * sources * (finger + 0.29):.4g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0")


def metered(name, model, width, length, on=True, fingers=1):
    """A device drawing its drain current from the swept supply through a meter source."""
    if model.startswith("n"):
        gate = f"d{name}" if on else "0"
        return [f"vm{name} sup d{name} 0", device(name, model, f"d{name}", gate, "0", "0", width, length, fingers)]
    gate = f"d{name}" if on else "sup"
    return [f"vm{name} d{name} 0 0", device(name, model, f"d{name}", gate, "sup", "sup", width, length, fingers)]


def stack(name, access, foot, access_gate="sup", foot_gate="sup"):
    """Read access on a metered bitline at the swept supply, above its foot to ground."""
    return [f"vm{name} sup d{name} 0",
            device(f"{name}_access", access[0], f"d{name}", access_gate, f"n{name}", "0", *access[1:]),
            device(f"{name}_foot", foot[0], f"n{name}", foot_gate, "0", "0", *foot[1:])]


def cell_geometry(cell):
    """Model, W, L and fingers of every device in the netlisted bitcell."""
    text = re.sub(r"\n\+", " ", cell.read_text())
    found = {}
    for match in re.finditer(r"(?im)^x(\w+) .*?sky130_fd_pr__(\w+) (.*)$", text):
        values = dict(re.findall(r"\b(L|W|nf)=([\d.]+)", match[3]))
        found[match[1].upper()] = (match[2], float(values["W"]), float(values["L"]), int(values.get("nf", 1)))
    missing = {"MPUL", "MPDL", "MAL", "MAB", "MNB"} - set(found)
    if missing:
        raise RuntimeError(f"{cell} has no {', '.join(sorted(missing))}")
    return found


# DECKS
def device_deck(kit, temp, geometry):
    # The default gmin of 1e-12 S alone would carry 0.45 pA, as much as an off pull-down
    lines = [f"* device currents at {kit} {temp} C", f".lib {LIBRARY} {kit}", f".temp {temp}", ".option gmin=1e-16", "vsup sup 0 0.45"]
    names = []
    for model in ("nfet_01v8", "pfet_01v8"):
        for width in WIDTHS:
            for length in LENGTHS:
                names.append(tag(model, width, length))
                lines += metered(names[-1], model, width, length)
    for length in PULL_UP_LENGTHS:
        if tag("pfet_01v8", 0.42, length) not in names:
            names.append(tag("pfet_01v8", 0.42, length))
            lines += metered(names[-1], "pfet_01v8", 0.42, length)
    for length in LVT_LENGTHS:
        names.append(tag("nfet_01v8_lvt", 0.42, length))
        lines += metered(names[-1], "nfet_01v8_lvt", 0.42, length)
        names.append(f"stack_{round(length * 1000)}")
        lvt = ("nfet_01v8_lvt", STACK_WIDTH, length, 1)
        lines += stack(names[-1], lvt, lvt)
    for model, lengths in FLAVOURS:
        for length in lengths:
            name = tag(model, FLAVOUR_WIDTH, length)
            if name not in names:
                names.append(name)
                lines += metered(name, model, FLAVOUR_WIDTH, length)
    for role, instance, on in CELL_ROLES:
        model, width, length, fingers = geometry[instance]
        names.append(role)
        lines += metered(role, model, width, length, on, fingers)

    # cell read stack: selected, unselected (RWL low) and with a partly restored foot gate
    access, foot = geometry["MAB"], geometry["MNB"]
    names += ["read_stack", "read_leak"]
    lines += stack("read_stack", access, foot) + stack("read_leak", access, foot, access_gate="0")
    for gate in FOOT_GATES:
        lines.append(f"vfoot{round(gate * 100)} foot{round(gate * 100)} 0 {gate}")
        for width in FOOT_WIDTHS:
            names.append(f"foot_{round(width * 1000)}_{round(gate * 100)}")
            lines += stack(names[-1], access, (foot[0], width, foot[2], foot[3]), foot_gate=f"foot{round(gate * 100)}")

    lines += [f".save i(vm{name})" for name in names]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vsup {SWEPT[0]} {SWEPT[-1] + 0.001} {SWEPT[1] - SWEPT[0]}", "wrdata devices.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def restore_deck(kit, temp, cell):
    fall = WWL_RISE + EDGE + WWL_HIGH
    lines = [
        f"* bitcell restore at {kit} {temp} C", f".lib {LIBRARY} {kit}", f".include {cell}", f".temp {temp}",
        "",
        "* WRITE Q = 1 AT THE ACTIVE SUPPLY",
        f"vactive active 0 {ACTIVE}",
        f"vwwl wwl 0 pwl(0 0 {WWL_RISE} 0 {WWL_RISE + EDGE} {ACTIVE} {fall} {ACTIVE} {fall + EDGE} 0)",
        f"vwbl wbl_drive 0 pwl(0 0 2n 0 3n {ACTIVE})",
        f"vwblb wblb_drive 0 pwl(0 {ACTIVE} 2n {ACTIVE} 3n 0)",
        f"rwbl wbl_drive wbl {SOURCE_RESISTANCE}",
        f"rwblb wblb_drive wblb {SOURCE_RESISTANCE}",
        "xwrite wbl wblb wwl 0 active active active 0 sram_bitcell",
        f".ic v(xwrite.q)=0 v(xwrite.qb)={ACTIVE}",
        "",
        "* WRITE WITH THE WORD LINE HELD HIGH",
        f"vwwlheld wwlheld 0 pwl(0 0 {WWL_RISE} 0 {WWL_RISE + EDGE} {ACTIVE})",
        f"rwblheld wbl_drive wblheld {SOURCE_RESISTANCE}",
        f"rwblbheld wblb_drive wblbheld {SOURCE_RESISTANCE}",
        "xheld wblheld wblbheld wwlheld 0 active active active 0 sram_bitcell",
        f".ic v(xheld.q)=0 v(xheld.qb)={ACTIVE}",
        "",
        "* ARRAY RAIL RAMP FROM RETENTION",
        f"vdda vdda 0 pwl(0 {RETENTION} {RAMP_START} {RETENTION} {RAMP_START + RAMP_TIME} {ACTIVE})",
        "xramp vdda vdda 0 0 vdda vdda vdda 0 sram_bitcell",
        f".ic v(xramp.q)={RETENTION} v(xramp.qb)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {STOP} 0 1n",
        "wrdata restore.txt v(wwl) v(xwrite.q) v(xwrite.qb) v(vdda) v(xramp.q) v(xramp.qb) v(xheld.q) v(xheld.qb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def variant(text, number, pull_up_length, pull_down_length, pull_down_width):
    lines = []
    for line in text.replace(".subckt sram_bitcell ", f".subckt variant{number} ").split("\n"):
        if pull_up_length is not None and re.match(r"(?i)xmpu[lr] ", line):
            line = re.sub(r"\bL=\S+", f"L={pull_up_length}", line)
        if pull_down_length is not None and re.match(r"(?i)xmpd[lr] ", line):
            line = re.sub(r"\bL=\S+", f"L={pull_down_length}", line)
            line = re.sub(r"\bW=\S+", f"W={pull_down_width}", line)
        lines.append(line)
    return "\n".join(lines)


def snm_deck(kit, temp, cell):
    text = cell.read_text()
    lines = [f"* hold SNM of cell variants at {kit} {temp} C", f".lib {LIBRARY} {kit}", f".temp {temp}",
             f"vvdda vdda 0 {RETENTION}", "vwwl wwl 0 0", "vforceq forceq 0 0", "vforceqb forceqb 0 0"]
    for number, key in enumerate(VARIANTS):
        lines += [variant(text, number, *key),
                  f"x{number} vdda vdda wwl wwl vdda vdda vdda 0 variant{number}",
                  f"rq{number} forceq x{number}.q 1", f"rqb{number} forceqb x{number}.qb 1e15"]
    probes = " ".join(f"v(x{number}.q) v(x{number}.qb)" for number in range(len(VARIANTS)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vforceq 0 {RETENTION} 1m", f"wrdata forced_q.txt {probes}"]
    lines += [f"alter rq{number} 1e15\nalter rqb{number} 1" for number in range(len(VARIANTS))]
    lines += [f"dc vforceqb 0 {RETENTION} 1m", f"wrdata forced_qb.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(kit, temp, cell):
    text = cell.read_text()
    lines = [f"* ramp restore against the pull-up length at {kit} {temp} C", f".lib {LIBRARY} {kit}", f".temp {temp}",
             f"vdda vdda 0 pwl(0 {RETENTION} {RAMP_START} {RETENTION} {RAMP_START + RAMP_TIME} {ACTIVE})"]
    for number, length in enumerate(PULL_UP_LENGTHS):
        lines += [variant(text, number, length, None, None),
                  f"x{number} vdda vdda 0 0 vdda vdda vdda 0 variant{number}",
                  f".ic v(x{number}.q)={RETENTION} v(x{number}.qb)=0"]
    probes = " ".join(f"v(x{number}.q)" for number in range(len(PULL_UP_LENGTHS)))
    lines += [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.1n {STOP} 0 1n", f"wrdata ramp.txt v(vdda) {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, deck, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    trouble = re.findall(r"(?im)^.*(?:error|fatal|could not find).*$", done.stdout + done.stderr)
    if done.returncode or trouble:
        raise RuntimeError(f"ngspice failed in {folder}/{name}.sp: {trouble[:2] or done.returncode}")


def read_table(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: rows[:, column] for column, name in enumerate(header)}


def crossing(time, values, level, after):
    """First time at or after 'after' that values reach level rising, or None."""
    late = time >= after
    index = np.nonzero(late & (values >= level))[0]
    if not len(index):
        return None
    first = index[0]
    if first == 0 or time[first - 1] < after:
        return 0.0
    fraction = (level - values[first - 1]) / (values[first] - values[first - 1])
    return time[first - 1] + fraction * (time[first] - time[first - 1]) - after


# MEASUREMENTS
def measure_corner(corner, cell):
    name, kit, temp = corner
    folder = BUILD / name
    deck, names = device_deck(kit, temp, cell_geometry(cell))
    run(folder, deck, "devices")
    table = read_table(folder / "devices.txt")
    currents = {}
    for index, bias in enumerate(table["v-sweep"]):
        for device_name in names:
            currents[device_name, round(bias, 3)] = abs(table[f"vm{device_name}#branch"][index])

    run(folder, snm_deck(kit, temp, cell), "snm")
    forced_q, forced_qb = read_table(folder / "forced_q.txt"), read_table(folder / "forced_qb.txt")
    for number, key in enumerate(VARIANTS):
        q_curve = (forced_q[f"v(x{number}.q)"], forced_q[f"v(x{number}.qb)"])
        qb_curve = (forced_qb[f"v(x{number}.qb)"], forced_qb[f"v(x{number}.q)"])
        try:
            currents["snm", key] = hold_snm(q_curve, qb_curve).snm
        except SnmError:
            currents["snm", key] = 0.0

    run(folder, restore_deck(kit, temp, cell), "restore")
    wave = read_table(folder / "restore.txt")
    time = wave["time"]
    written = wave["v(xwrite.qb)"][-1] < 0.1 * ACTIVE
    write_restore = crossing(time, wave["v(xwrite.q)"], 0.9 * ACTIVE, WWL_FALL_MID) if written else None
    ramp_restore = crossing(time, wave["v(xramp.q)"], 0.9 * ACTIVE, RAMP_START + RAMP_TIME)
    at_fall = float(np.interp(WWL_FALL_MID, time, wave["v(xwrite.q)"]))
    next_sense = float(np.interp(WWL_FALL_MID + CYCLE, time, wave["v(xwrite.q)"]))
    rise_mid = WWL_RISE + EDGE / 2
    flip = crossing(time, wave["v(xheld.q)"] - wave["v(xheld.qb)"], 0.0, rise_mid)
    held_restore = crossing(time, wave["v(xheld.q)"], 0.9 * ACTIVE, rise_mid)
    times = {"written": written, "write_restore": write_restore, "ramp_restore": ramp_restore, "q_at_wwl_fall": at_fall, "q_next_sense": next_sense,
             "flip": flip, "held_restore": held_restore}

    if name == WAKE_CORNER:
        run(folder, ramp_deck(kit, temp, cell), "ramp")
        wave = read_table(folder / "ramp.txt")
        times["ramp"] = wave
        for number, length in enumerate(PULL_UP_LENGTHS):
            times["ramp", length] = [crossing(wave["time"], wave[f"v(x{number}.q)"], level, RAMP_START) for level in WAKE_LEVELS]
    return currents, times


def shown_level(restore):
    return f"{restore['q_next_sense']:.3f}" if restore["written"] else "not written"


def shown_time(value, written=True):
    if not written:
        return "not written"
    if value is None or value > GIVE_UP:
        return "never"
    return f"{value * 1e9:.1f}"


# RESULTS
def write_csv(results):
    with open(BUILD / "device_currents.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "model", "width_um", "length_um", "bias_v", "current_a"])
        for corner, (currents, _) in results.items():
            for model in ("nfet_01v8", "pfet_01v8"):
                for width in WIDTHS:
                    for length in LENGTHS:
                        for bias in BIASES:
                            out.writerow([corner, model, width, length, bias, f"{currents[tag(model, width, length), bias]:.4e}"])
    with open(BUILD / "flavours.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "model", "width_um", "length_um", "bias_v", "current_per_um_a"])
        for corner, (currents, _) in results.items():
            for model, lengths in FLAVOURS:
                for length in lengths:
                    out.writerow([corner, model, FLAVOUR_WIDTH, length, ACTIVE, f"{currents[tag(model, FLAVOUR_WIDTH, length), ACTIVE] / FLAVOUR_WIDTH:.4e}"])
    with open(BUILD / "hold_currents.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "pull_up_on_a", "pull_down_off_a", "write_access_off_a", "on_over_pull_down", "on_over_access"])
        for corner, (currents, _) in results.items():
            on, down, access = (currents[role, RETENTION] for role, *_ in HOLD_ROLES)
            out.writerow([corner, f"{on:.3e}", f"{down:.3e}", f"{access:.3e}", f"{on / down:.3g}", f"{on / access:.3g}"])
    with open(BUILD / "read_stack.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "bias_v", "current_a", "unselected_leakage_a"])
        for corner, (currents, _) in results.items():
            for bias in BIASES:
                out.writerow([corner, bias, f"{currents['read_stack', bias]:.4e}", f"{currents['read_leak', bias]:.4e}"])
    with open(BUILD / "lvt_lengths.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "length_um", "bias_v", "write_access_w042_a", "stack_w1_a"])
        for corner, (currents, _) in results.items():
            for length in LVT_LENGTHS:
                for bias in SWEPT:
                    out.writerow([corner, length, bias, f"{currents[tag('nfet_01v8_lvt', 0.42, length), bias]:.4e}",
                                  f"{currents[f'stack_{round(length * 1000)}', bias]:.4e}"])
    with open(BUILD / "foot_gate.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "foot_width_um", "foot_gate_v", "current_a"])
        for corner, (currents, _) in results.items():
            for width in FOOT_WIDTHS:
                for gate in FOOT_GATES:
                    out.writerow([corner, width, gate, f"{currents[f'foot_{round(width * 1000)}_{round(gate * 100)}', ACTIVE]:.4e}"])
    with open(BUILD / "ramp_restore.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "pull_up_length_um"] + [f"to_{level}_v_ns" for level in WAKE_LEVELS])
        times = results[WAKE_CORNER][1]
        for length in PULL_UP_LENGTHS:
            out.writerow([WAKE_CORNER, length] + [shown_time(value) for value in times["ramp", length]])
    with open(BUILD / "restore.csv", "w", newline="") as file:
        out = csv.writer(file)
        out.writerow(["corner", "q_at_wwl_fall_v", "q_one_cycle_later_v", "write_restore_ns", "ramp_restore_ns", "held_flip_ns", "held_restore_ns"])
        for corner, (_, restore) in results.items():
            out.writerow([corner, f"{restore['q_at_wwl_fall']:.3f}", shown_level(restore), shown_time(restore["write_restore"], restore["written"]),
                          shown_time(restore["ramp_restore"]), shown_time(restore["flip"]), shown_time(restore["held_restore"])])


def ratio(currents, length, bias, pull_down_width=1.0, pull_up_width=0.42):
    return currents[tag("nfet_01v8", pull_down_width, length), bias] / currents[tag("pfet_01v8", pull_up_width, length), bias]


def plot(results):
    IMAGES.mkdir(parents=True, exist_ok=True)
    main = [corner for corner, *_ in CORNERS[:5]]
    style = dict(figsize=(7.0, 3.2), dpi=80)

    figure, axes = plt.subplots(1, 2, sharey=True, **style)
    for axis, bias in zip(axes, BIASES):
        for corner in main:
            currents = results[corner][0]
            axis.plot(LENGTHS, [ratio(currents, length, bias) for length in LENGTHS], marker=".", label=corner)
        axis.axhline(2.5, color="grey", linestyle=":")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xticks([0.15, 0.2, 0.3, 0.5, 1.0], ["0.15", "0.2", "0.3", "0.5", "1.0"])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_xlabel("L (um), pull-down and pull-up alike")
        axis.set_title(f"|VGS| = |VDS| = {bias} V", fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("I(nfet W1.0) / I(pfet W0.42)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "sweep_ratio_vs_length.png")
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, **style)
    currents = results["tt"][0]
    for length in (0.15, 0.18, 0.2, 0.25, 0.35):
        axes[0].plot(WIDTHS, [currents[tag("nfet_01v8", width, length), RETENTION] * 1e9 for width in WIDTHS], marker=".", label=f"L {length}")
    axes[0].set_title(f"nfet_01v8, tt, {RETENTION} V", fontsize=9)
    axes[0].set_ylabel("drain current (nA)")
    for corner in main:
        values = [results[corner][0][tag("nfet_01v8", width, 0.25), RETENTION] for width in WIDTHS]
        axes[1].plot(WIDTHS, np.array(values) / values[0], marker=".", label=corner)
    axes[1].set_title(f"nfet_01v8 L 0.25, {RETENTION} V, relative to W 0.42", fontsize=9)
    for axis in axes:
        axis.set_xlabel("W (um)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "sweep_nfet_width.png")
    plt.close(figure)

    figure, axis = plt.subplots(**style)
    names = [corner for corner, *_ in CORNERS]
    place = np.arange(len(names))
    for offset, (role, *_) in zip((-0.25, 0, 0.25), HOLD_ROLES):
        axis.bar(place + offset, [results[corner][0][role, RETENTION] for corner in names], 0.25, label=role.replace("_", " "))
    axis.set_yscale("log")
    axis.set_axisbelow(True)
    axis.set_xticks(place, names, fontsize=8)
    axis.set_ylabel(f"current at {RETENTION} V (A)")
    axis.grid(True, axis="y", which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "sweep_corners.png")
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, **style)
    for corner in main:
        currents = results[corner][0]
        axes[0].plot(LVT_LENGTHS, [currents[tag("nfet_01v8_lvt", 0.42, length), ACTIVE] * 1e9 for length in LVT_LENGTHS], marker=".", label=corner)
        axes[1].plot(LVT_LENGTHS, [currents[f"stack_{round(length * 1000)}", ACTIVE] * 1e9 for length in LVT_LENGTHS], marker=".", label=corner)
    axes[0].set_title(f"write access, nfet_01v8_lvt W 0.42, {ACTIVE} V", fontsize=9)
    axes[1].set_title(f"read stack, two nfet_01v8_lvt W {STACK_WIDTH}, {ACTIVE} V", fontsize=9)
    axes[0].set_ylabel("drain current (nA)")
    for axis in axes:
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xticks([0.15, 0.2, 0.3, 0.5, 1.0], ["0.15", "0.2", "0.3", "0.5", "1.0"])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_xlabel("L (um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "sweep_lvt_length.png")
    plt.close(figure)

    figure, axis = plt.subplots(**style)
    wave = results[WAKE_CORNER][1]["ramp"]
    shown = wave["time"] >= RAMP_START - 10e-9
    late = (wave["time"][shown] - RAMP_START) * 1e9
    axis.plot(late, wave["v(vdda)"][shown], color="grey", linestyle=":", label="VDDA")
    for number, length in enumerate(PULL_UP_LENGTHS):
        axis.plot(late, wave[f"v(x{number}.q)"][shown], label=f"pull-up L {length}")
    for level in WAKE_LEVELS:
        axis.axhline(level, color="grey", linewidth=0.5)
    axis.set_xlim(-10, 600)
    axis.set_xlabel("time from the start of the VDDA ramp (ns)")
    axis.set_ylabel("high node (V)")
    axis.set_title(f"ramp restore at {WAKE_CORNER}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "sweep_ramp_restore.png")
    plt.close(figure)


# GENERATED TABLES
def grid_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(str(value)) for value in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(value).ljust(width) for value, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def tables(results, geometry):
    main = [corner for corner, *_ in CORNERS[:5]]
    shown = [0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.6, 1.0]
    ratios = []
    for bias in BIASES:
        for corner in main:
            ratios.append([f"{bias}", corner] + [f"{ratio(results[corner][0], length, bias):.2f}" for length in shown])
    made = {"ratio": grid_table(["V", "corner"] + [f"L {length}" for length in shown], ratios)}

    widths = []
    for corner in main:
        for length in (0.2, 0.25):
            values = [results[corner][0][tag("nfet_01v8", width, length), RETENTION] for width in WIDTHS]
            peak = int(np.argmax(values[:WIDTHS.index(1.0)]))
            dip = peak + int(np.argmin(values[peak:]))
            widths.append([corner, f"{length}"] + [f"{value * 1e9:.3g}" for value in values] + [f"{WIDTHS[dip]}" if peak < dip else "none"])
    access = []
    for corner in main:
        currents = results[corner][0]
        for bias in (ACTIVE, 0.5):
            values = [currents[tag("nfet_01v8_lvt", 0.42, length), bias] for length in LVT_LENGTHS]
            access.append([corner, f"{bias}"] + [f"{value * 1e9:.3g}" for value in values] + [f"{LVT_LENGTHS[int(np.argmax(values))]}"])
    made["access"] = grid_table(["corner", "V"] + [f"L {length}" for length in LVT_LENGTHS] + ["peak at L"], access)

    fight = []
    for corner, *_ in CORNERS:
        currents = results[corner][0]
        drive = currents["write_access_on", ACTIVE]
        row = [corner, f"{drive * 1e9:.3g}"]
        for length in PULL_UP_LENGTHS:
            up = currents[tag("pfet_01v8", 0.42, length), ACTIVE]
            row.append(f"{up * 1e9:.3g} ({drive / up:.3g})")
        fight.append(row)
    made["fight"] = grid_table(["corner", f"access L {geometry['MAL'][2]} (nA)"] + [f"pull-up L {length} (nA, ratio)" for length in PULL_UP_LENGTHS], fight)

    margins, pull_up = [], []
    for corner in main:
        currents = results[corner][0]
        margins.append([corner] + [f"{currents['snm', key] * 1e3:.0f}" for key in PAIR_VARIANTS])
        pull_up.append([corner] + [f"{currents['snm', key] * 1e3:.0f}" for key in PULL_UP_VARIANTS])
    made["snm"] = grid_table(["corner"] + [f"L {length} W {width}" for _, length, width in PAIR_VARIANTS], margins)
    made["pull_up"] = grid_table(["corner"] + [f"pull-up L {length}" for length, *_ in PULL_UP_VARIANTS], pull_up)
    made["width"] = grid_table(["corner", "L"] + [f"W {width}" for width in WIDTHS] + ["dip at W"], widths)

    flavours = []
    for corner, *_ in CORNERS:
        for model, lengths in FLAVOURS:
            flavours.append([corner, model] + [f"{results[corner][0][tag(model, FLAVOUR_WIDTH, length), ACTIVE] / FLAVOUR_WIDTH * 1e6:.3g} at L {length}" for length in lengths])
    made["flavour"] = grid_table(["corner", "device", "uA/um", "uA/um", "uA/um"], [row + [""] * (5 - len(row)) for row in flavours])

    hold, restore = [], []
    for corner, *_ in CORNERS:
        currents, times = results[corner]
        on, down, access = (currents[role, RETENTION] for role, *_ in HOLD_ROLES)
        hold.append([corner, f"{on:.3g}", f"{down:.3g}", f"{access:.3g}", f"{on / down:.3g}", f"{on / access:.3g}"])
        restore.append([corner, f"{times['q_at_wwl_fall']:.3f}", shown_level(times), shown_time(times["write_restore"], times["written"]), shown_time(times["ramp_restore"]),
                        shown_time(times["flip"]), shown_time(times["held_restore"])])
    stacks, ports = [], []
    for corner, *_ in CORNERS:
        currents = results[corner][0]
        values = [currents[f"stack_{round(length * 1000)}", ACTIVE] for length in LVT_LENGTHS]
        stacks.append([corner] + [f"{value * 1e9:.3g}" for value in values] + [f"{LVT_LENGTHS[int(np.argmax(values))]}"])
        selected, leak = currents["read_stack", ACTIVE], currents["read_leak", ACTIVE]
        ports.append([corner, f"{selected * 1e9:.3g}", f"{leak * 1e12:.3g}", f"{selected / leak:.3g}"])
    made["read"] = grid_table(["corner"] + [f"L {length}" for length in LVT_LENGTHS] + ["peak at L"], stacks)
    made["port"] = grid_table(["corner", "selected (nA)", "unselected leakage (pA)", "ratio"], ports)
    currents = results[WAKE_CORNER][0]
    made["foot"] = grid_table(["foot W"] + [f"gate {gate} V (nA)" for gate in FOOT_GATES],
                              [[f"{width}"] + [f"{currents[f'foot_{round(width * 1000)}_{round(gate * 100)}', ACTIVE] * 1e9:.3g}" for gate in FOOT_GATES]
                               for width in FOOT_WIDTHS])
    times = results[WAKE_CORNER][1]
    made["ramp"] = grid_table(["pull-up L"] + [f"to {level} V (ns)" for level in WAKE_LEVELS],
                              [[f"{length}"] + [shown_time(value) for value in times["ramp", length]] for length in PULL_UP_LENGTHS])
    made["hold"] = grid_table(["corner", "pull-up on (A)", "pull-down off (A)", "write access off (A)", "on/pull-down", "on/access"], hold)
    made["restore"] = grid_table(["corner", "Q at WWL fall (V)", "Q one cycle later (V)", "write restore (ns)", "ramp restore (ns)", "held flip (ns)", "held restore (ns)"], restore)
    return made


def fill_note(made):
    """Replace each block between '.. generated NAME' and '.. end NAME' in the note; the prose is left alone."""
    if not NOTE.exists():
        print(f"{NOTE} is missing, tables left in {BUILD}", file=sys.stderr)
        return
    text = NOTE.read_text()
    for name, lines in made.items():
        pattern = re.compile(rf"(?ms)^(\.\. generated {name} by sweeps/run_sweeps\.py\n).*?^(\.\. end {name}\n)")
        if not pattern.search(text):
            print(f"{NOTE} has no block for table {name}", file=sys.stderr)
            continue
        text = pattern.sub(lambda match: match[1] + "\n" + "\n".join(lines) + "\n\n" + match[2], text)
    NOTE.write_text(text)


def netlisted_cell():
    cell = ROOT / "build" / "xschem" / "sram_bitcell.spice"
    if not cell.exists():
        Path.home().joinpath(".xschem").mkdir(exist_ok=True)
        cell.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl", "set undo_type memory; set top_is_subckt 1",
                        "-o", "build/xschem", "xschem/sram_bitcell.sch"], cwd=ROOT, check=True)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Device and bitcell sweeps behind doc/sizing.rst.")
    parser.add_argument("--cell", type=Path, help="bitcell netlist (default: build/xschem/sram_bitcell.spice)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    options = parser.parse_args()
    cell = (options.cell or netlisted_cell()).resolve()
    BUILD.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        measured = list(pool.map(lambda corner: measure_corner(corner, cell), CORNERS))
    results = {corner[0]: outcome for corner, outcome in zip(CORNERS, measured)}

    write_csv(results)
    plot(results)
    made = tables(results, cell_geometry(cell))
    fill_note(made)
    for name in ("ratio", "access", "fight", "snm", "pull_up", "width", "read", "port", "foot", "ramp", "hold", "restore"):
        print("\n".join(made[name]))


if __name__ == "__main__":
    main()
