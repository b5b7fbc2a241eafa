import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ebenrow import model, snm

ROOT = Path(__file__).resolve().parent.parent
COLUMN_BENCH = ROOT / "benches" / "read_column.sp"
COLUMN_CONFIG = ROOT / "signoff" / "column.toml"
BITLINE_STEP = 0.01
WORD_LINE_STEP = 0.025
ABOVE_SUPPLY = 0.1    # tables reach above VDDP, where the word-line kick leaves a kept bitline
FOOT_LOW = 0.3
RAMP_START, RAMP_STOP = 5e-9, 45e-9
VGND_CURRENT = 40e-6
KICK_LOAD = 35e-15    # about the read bitline, so that the precharge device turns off as in the column
SPREAD_CELLS = 40
SPREAD_SENSES = 20
HOLD_CELLS = 40
HOLD_STEP = 0.002


class BenchError(RuntimeError):
    pass


# DECKS

def header_lines(header, netlist, mismatch=False):
    lines = [f".include {header}", f".include {netlist}"]
    if mismatch:
        # The last .param wins; the spare keeps ngspice from losing a redefined name.
        lines += [".param MC_MM_SWITCH=1", ".param model_spare=0"]
    return lines


def cell_nodesets(names_high, names_low, rail):
    lines = []
    for name in names_high:
        lines.append(f".nodeset v({name}.q)={rail} v({name}.qb)=0")
    for name in names_low:
        lines.append(f".nodeset v({name}.q)=0 v({name}.qb)={rail}")
    return lines


def blocks_deck(header, netlist, vdd):
    top = vdd + ABOVE_SUPPLY
    ramp = f"pwl(0 {top} {RAMP_START} {top} {RAMP_STOP} 0)"
    lines = ["read bitline blocks for the model: stack, leakage, keeper, precharge, capacitance",
             *header_lines(header, netlist), ".option gmin=1e-15",
             "vsupply vddp 0 {vdd}", "vlow low 0 0",
             "* READ STACK",
             "vstack_rbl rbl_stack 0 dc {vdd}", "vstack_rwl rwl_stack 0 dc {vdd}",
             "xstack vddp vddp low rwl_stack rbl_stack 0 vddp 0 sram_bitcell",
             "* FOOT GATE",
             "vfoot_rail rail_foot 0 dc {vdd}", "vfoot_rbl rbl_foot 0 dc {vdd}",
             "xfoot rail_foot rail_foot low vddp rbl_foot 0 rail_foot 0 sram_bitcell",
             "* LEAKAGE",
             "vpartner_rbl rbl_partner 0 dc {vdd}",
             "xpartner vddp vddp low low rbl_partner 0 vddp 0 sram_bitcell",
             f"vzero_rbl rbl_zero 0 dc {{vdd}} {ramp}",
             "xzero vddp vddp low vddp rbl_zero 0 vddp 0 sram_bitcell",
             f"vidle_rbl rbl_idle 0 dc {{vdd}} {ramp}",
             "xidle vddp vddp low low rbl_idle vddp vddp 0 sram_bitcell",
             "* SENSE AND KEEPER",
             f"vsense_rbl rbl_sense 0 dc {{vdd}} {ramp}",
             "xsense rbl_sense vddp low q_sense vddp 0 sram_sense",
             "xsense_load q_sense 0 0 vddp vddp q_out sky130_fd_sc_hd__inv_1",
             "* PRECHARGE, OFF",
             f"vpch_rbl rbl_pch 0 dc {{vdd}} {ramp}",
             "xpch rbl_pch vddp vddp low low vddp low vddp vddp vddp 0 sram_precharge_write",
             *cell_nodesets(["xstack", "xfoot", "xpartner", "xidle"], ["xzero"], vdd),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vstack_rbl 0 {top:.4f} {BITLINE_STEP} vstack_rwl 0 {vdd:.4f} {WORD_LINE_STEP}",
             "wrdata stack.txt i(vstack_rbl) v(rwl_stack)",
             f"dc vfoot_rail {FOOT_LOW} {top:.4f} {BITLINE_STEP / 2}",
             "wrdata foot.txt i(vfoot_rbl)"]
    for name in ("partner", "zero", "idle", "pch"):
        lines += [f"dc v{name}_rbl 0 {top:.4f} {BITLINE_STEP / 2}", f"wrdata {name}.txt i(v{name}_rbl)"]
    lines += [f"dc vsense_rbl 0 {top:.4f} {BITLINE_STEP / 10}", "wrdata sense.txt i(vsense_rbl) v(xsense.so)",
              f"tran 0.02n {RAMP_STOP * 1e9 + 5:.0f}n", "wrdata ramp.txt v(rbl_idle) i(vidle_rbl) i(vzero_rbl) i(vsense_rbl) i(vpch_rbl)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_may_fail():
    """Measures that the column bench may fail, as its configuration lists them. The separation uses none."""
    try:
        settings = tomllib.loads(COLUMN_CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{COLUMN_CONFIG}: {error}") from None
    for bench in settings.get("bench", []):
        if bench.get("name") == "read_column":
            allowed = [str(name) for name in bench.get("may_fail", [])]
            if {"rbl_fall", "rbl_keep"} & set(allowed):
                raise BenchError("the column bench may fail a measure of the separation")
            return allowed
    raise BenchError(f"{COLUMN_CONFIG}: no bench read_column")


def column_bench_parts():
    """The column bench's text, with its sense times and its rising CLK edges."""
    try:
        text = COLUMN_BENCH.read_text()
    except OSError as error:
        raise BenchError(f"{COLUMN_BENCH}: {error.strerror or error}") from None
    text = text.replace("$ROOT", str(ROOT))
    sense = {}
    for name in ("rbl_fall", "rbl_keep"):
        found = re.search(rf"(?im)^meas tran {name} find v\(xcolumn\.rbl\) at=(\S+)", text)
        if not found:
            raise BenchError(f"{COLUMN_BENCH}: no measure {name} of the read bitline")
        sense[name] = model.spice_number(found[1])
    clock = re.search(r"(?im)^vin_clk clk_in 0 PWL\((.*)\)", text)
    if not clock:
        raise BenchError(f"{COLUMN_BENCH}: no CLK source vin_clk")
    words = clock[1].split()
    points = [(model.spice_number(t), 0.0 if v == "0" else 1.0) for t, v in zip(words[::2], words[1::2])]
    rising = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == 1.0]
    return text, sense, rising


def clock_before(rising, time):
    earlier = [t for t in rising if t < time]
    if not earlier:
        raise BenchError(f"no rising CLK before the sense time {time * 1e9:g} ns")
    return max(earlier)


def word_line_deck(header, netlist, bench_text, vdd, node_coupling=0.0, node_wire=0.0):
    """The column bench's stimulus and row drivers, loaded by two cells in place of the column.

    node_coupling and node_wire are the drawn capacitances of the read cell's high node to its word line
    and to the rest of the column, where the column is extracted.
    """
    body = bench_text.split("\n", 1)[1]
    start, stop = body.find("* SUPPLIES"), body.find("* COLUMN")
    if start < 0 or stop < start:
        raise BenchError(f"{COLUMN_BENCH}: no SUPPLIES and COLUMN sections")
    includes = re.findall(r"(?im)^\.include .*$", body[:start])
    if not any(line.endswith("bench_cells.spice") for line in includes):
        raise BenchError(f"{COLUMN_BENCH}: no bench cells")
    lines = ["word line of the column bench, its kick on RBL and the VGND pull-down",
             *header_lines(header, netlist), *includes, body[start:stop],
             "* LOADS IN PLACE OF THE COLUMN",
             "vkick rbl_kick 0 {vdd}", "vread rbl_read 0 {vdd}",
             "xkick vdda vdda wwl_low rwl2 rbl_kick vgnd1 vdda 0 sram_bitcell",
             "xread vdda vdda wwl_low rwl3 rbl_read vgnd1 vdda 0 sram_bitcell",
             "* DRAWN WIRES OF THE HIGH NODE",
             f"cnode_word rwl3 xread.q {node_coupling:.6g}", f"cnode_wire xread.q 0 {node_wire:.6g}",
             "* PRECHARGE TURN-OFF ON A FLOATING BITLINE",
             "xpch_kick rbl_pch_kick wbl_kick wblb_kick d latd pch_n wde vddao vddp vdda 0 sram_precharge_write",
             f"cpch_kick rbl_pch_kick 0 {KICK_LOAD}",
             "* VGND PULL-DOWN UNDER A SWEPT CURRENT",
             vgnd_pull_down(bench_text), "ivgnd 0 vgnd_test dc 0",
             *cell_nodesets(["xread"], ["xkick"], vdd),
             ".ic v(xkick.q)=0 v(xkick.qb)={vdd} v(xread.q)={vdd} v(xread.qb)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(rwl2) v(rwl3) i(vkick) v(rbl_pch_kick) v(xread.q) v(vgnd_test)",
             "tran 0.1n 345n 0 0.1n",
             "wrdata word_line.txt v(rwl2) v(rwl3) i(vkick) v(rbl_pch_kick) v(xread.q)",
             f"dc ivgnd 0 {VGND_CURRENT} {VGND_CURRENT / 40}",
             "wrdata vgnd.txt v(vgnd_test)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vgnd_pull_down(bench_text):
    """The VGND pull-down of the included row driver, gate on VDDP, drain on vgnd_test."""
    included = re.search(r"(?im)^\.include (\S*sram_row_driver\.spice)\s*$", bench_text)
    if not included:
        raise BenchError(f"{COLUMN_BENCH}: no .include of the row driver")
    row_driver = Path(included[1])
    try:
        text = row_driver.read_text()
    except OSError as error:
        raise BenchError(f"{row_driver}: {error.strerror or error}") from None
    found = re.search(r"(?im)^XMNVG VGND X VSS VSS (.*(?:\n\+.*)*)", text)
    if not found:
        raise BenchError(f"{row_driver}: no VGND pull-down XMNVG")
    return f"xvgnd_test vgnd_test vddp 0 0 {found[1]}"


def column_is_flat(netlist_text):
    """An extracted column holds its devices flat, a schematic column its cells as instances."""
    body = re.search(r"(?ims)^\.subckt sram_column\b(.*?)^\.ends", netlist_text)
    if not body:
        raise BenchError("the netlist holds no sram_column")
    return not re.search(r"(?im)\bsram_bitcell\s*$", body[1])


def node_wires(netlist_text):
    """Drawn capacitance of the discharging cell's high node to its own word line, and to every other net."""
    total, neighbours = model.wire_capacitance(netlist_text, net="xcell3_q")
    coupling = neighbours.get("rwl3", 0.0)
    if coupling <= 0:
        raise BenchError("no drawn capacitance between RWL3 and the high node of cell 3")
    return coupling, total - coupling


def column_deck(header, netlist, bench_text, flat):
    title, body = bench_text.split("\n", 1)
    if flat:
        # Inner nodes of the extracted column lose their hierarchy: xcolumn.xcell0.q is xcolumn.xcell0_q
        body = re.sub(r"(?i)(?<![\w.])(xcolumn\.)((?:x[\w\[\]]*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), body)
    return "\n".join([title, *header_lines(header, netlist), body])


def spread_cells_deck(header, netlist, vdd, trip):
    cells = [f"xcell{k} vddp vddp low rwl rbl{k} 0 vddp 0 sram_bitcell" for k in range(SPREAD_CELLS)]
    meters = [f"vmeter{k} rbl rbl{k} 0" for k in range(SPREAD_CELLS)]
    currents = " ".join(f"i(vmeter{k})" for k in range(SPREAD_CELLS))
    lines = ["read current and partner leakage of independently drawn cells",
             *header_lines(header, netlist, mismatch=True), ".option gmin=1e-15",
             "vsupply vddp 0 {vdd}", "vlow low 0 0", "vrwl rwl 0 {vdd}", f"vrbl rbl 0 {trip:.5f}",
             *meters, *cells, *cell_nodesets([f"xcell{k}" for k in range(SPREAD_CELLS)], [], vdd),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", f"print {currents} > read_spread.txt",
             "alter vrwl dc=0", f"alter vrbl dc={vdd:.4f}",
             "op", f"print {currents} > leak_spread.txt",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread_sense_deck(header, netlist, vdd):
    senses = [f"xsense{k} rbl{k} vddp low q{k} vddp 0 sram_sense" for k in range(SPREAD_SENSES)]
    meters = [f"vmeter{k} rbl rbl{k} 0" for k in range(SPREAD_SENSES)]
    outputs = " ".join(f"v(xsense{k}.so)" for k in range(SPREAD_SENSES))
    lines = ["sense trip of independently drawn sense inverters",
             *header_lines(header, netlist, mismatch=True),
             "vsupply vddp 0 {vdd}", "vlow low 0 0", "vrbl rbl 0 {vdd}", *meters, *senses,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vrbl 0 {vdd:.4f} {BITLINE_STEP / 5}", f"wrdata sense_spread.txt {outputs}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(header, netlist, retention):
    lines = ["hold transfer curves of independently drawn cells at the retention rail",
             *header_lines(header, netlist, mismatch=True),
             "vvdda vdda 0 {vret}", "vwwl low 0 0", "vforceq forceq 0 0", "vforceqb forceqb 0 0"]
    for k in range(HOLD_CELLS):
        lines += [f"xcell{k} vdda vdda low low vdda vdda vdda 0 sram_bitcell",
                  f"rq{k} forceq xcell{k}.q 1", f"rqb{k} forceqb xcell{k}.qb 1e15"]
    q = " ".join(f"v(xcell{k}.q)" for k in range(HOLD_CELLS))
    qb = " ".join(f"v(xcell{k}.qb)" for k in range(HOLD_CELLS))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vforceq 0 {retention:.4f} {HOLD_STEP}", f"wrdata hold_q.txt {qb}",
              *(f"alter rq{k} 1e15" for k in range(HOLD_CELLS)), *(f"alter rqb{k} 1" for k in range(HOLD_CELLS)),
              f"dc vforceqb 0 {retention:.4f} {HOLD_STEP}", f"wrdata hold_qb.txt {q}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

ERROR_LINES = re.compile(r"(?im)^\s*((?:error|fatal)\b.*|.*simulation\(s\) aborted.*|.*interrupted due to error.*|.*timestep too small.*|"
                         r".*singular matrix.*|.*no such command.*|undefined parameter.*|.*unable to open input file.*|"
                         r"too (?:few|many) parameters for subcircuit.*)$")


def run(folder, name, deck, may_fail=()):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in ERROR_LINES.findall(text)
              if not any(re.match(rf"(?i)error: measure\s+{re.escape(measure)}\b", line) for measure in may_fail)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path}: {errors[0] if errors else f'exit {done.returncode}'}; see {log}")
    return text


def printed_values(text, name):
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return model.spice_number(found[0])


def printed_vector(path, count):
    """Values of 'print a b c > file' at one operating point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    values = re.findall(r"(?im)^\S+\s*=\s*(\S+)\s*$", text)
    if len(values) != count:
        raise BenchError(f"{path}: {len(values)} values, {count} expected")
    return np.array([model.spice_number(value) for value in values])


# FIT

def fit_blocks(folder, vdd, netlist_text, sense_delay, rising):
    word_line_points = int(round(vdd / WORD_LINE_STEP)) + 1
    stack = model.read_surface(folder / "stack.txt", word_line_points)
    if abs(stack.word_line[-1] - vdd) > 1e-6:
        raise BenchError(f"the stack table ends at {stack.word_line[-1]} V, not at the supply {vdd} V")
    foot = model.read_curve(folder / "foot.txt", sign=-1.0)
    partner = model.read_curve(folder / "partner.txt", sign=-1.0)
    zero = model.read_curve(folder / "zero.txt", sign=-1.0)
    idle = model.read_curve(folder / "idle.txt", sign=-1.0)
    precharge = model.read_curve(folder / "pch.txt")
    sense = model.read_table(folder / "sense.txt", 3)
    keeper = model.Curve(sense[:, 0], sense[:, 1])
    sense_output = model.Curve(sense[:, 0], sense[:, 2])

    # Each capacitance is the ramp current less the block's own DC current at the same voltage
    ramp = model.read_table(folder / "ramp.txt", 6)
    window = (ramp[:, 0] > RAMP_START + 1e-9) & (ramp[:, 0] < RAMP_STOP - 1e-9)
    ramp = ramp[window]
    if len(ramp) < 20:
        raise BenchError("the capacitance ramp holds too few points")
    slope = -(vdd + ABOVE_SUPPLY) / (RAMP_STOP - RAMP_START)
    volts = ramp[:, 1]
    cell = model.ramp_capacitance(volts, ramp[:, 2], lambda v: -idle(v), slope)
    selected = model.ramp_capacitance(volts, ramp[:, 3], lambda v: -zero(v), slope)
    sense_capacitance = model.ramp_capacitance(volts, ramp[:, 4], keeper, slope)
    precharge_capacitance = model.ramp_capacitance(volts, ramp[:, 5], precharge, slope)

    # A schematic column has no drawn wire
    wire, neighbours = model.wire_capacitance(netlist_text) if netlist_text else (0.0, {})

    # Word line of the discharging read, timed from its rising CLK
    record = model.read_table(folder / "word_line.txt", 6)
    clock = clock_before(rising, sense_delay["rbl_fall"])
    time = record[:, 0] - clock
    fall = (time >= -2e-9) & (time <= sense_delay["rbl_fall"] - clock + 2e-9)
    word_line = model.WordLine(time[fall], record[fall, 2], record[fall, 5], sense_delay["rbl_fall"] - clock)
    if abs((sense_delay["rbl_keep"] - clock_before(rising, sense_delay["rbl_keep"])) - word_line.sense_time) > 1e-12:
        raise BenchError("the two reads of the column bench are sensed at different times after CLK")

    # Kick: charge into a held RBL while the word line of a cell holding 0 rises
    keep_clock = clock_before(rising, sense_delay["rbl_keep"])
    keep = (record[:, 0] >= keep_clock - 2e-9) & (record[:, 0] <= sense_delay["rbl_keep"])
    kick_time, kick_current, kick_swing = record[keep, 0], record[keep, 3], record[keep, 1]
    swing = float(kick_swing[-1] - kick_swing[0])
    if swing < 0.5 * vdd:
        raise BenchError(f"the word line of the kept read swings only {swing:.3f} V")

    # The cell's own conduction moves from its value before the edge to its value after it with the
    # word line, and is taken off so that only the coupled charge is left
    share = (kick_swing - kick_swing[0]) / swing
    conduction = kick_current[0] + share * (kick_current[-1] - kick_current[0])
    charge = float(np.trapezoid(kick_current - conduction, kick_time))
    kick = charge / swing + neighbours.get("rwl2", 0.0)

    # Precharge turn-off: charge left on a floating bitline by the rising PCH_N, and the wires of PCH_N and
    # SCLK, which rise with CLK
    before = record[np.searchsorted(record[:, 0], clock), 4]
    after = record[(record[:, 0] >= clock) & (record[:, 0] <= sense_delay["rbl_fall"]), 4].max()
    start_charge = (after - before) * (KICK_LOAD + precharge_capacitance(vdd))
    start_charge += vdd * (neighbours.get("pch_n", 0.0) + neighbours.get("sclk", 0.0))

    vgnd = model.read_table(folder / "vgnd.txt", 2)
    pull_down = model.Curve(vgnd[:, 0], vgnd[:, 1])

    return model.Blocks(vdd=vdd, stack=stack, foot_gate=foot, partner=partner, selected_zero=zero, idle=idle,
                        keeper=keeper, precharge=precharge, sense_output=sense_output, cell_capacitance=cell,
                        selected_capacitance=selected, sense_capacitance=sense_capacitance,
                        precharge_capacitance=precharge_capacitance, wire_capacitance=wire,
                        kick_capacitance=kick, start_charge=start_charge, vgnd_pull_down=pull_down, word_line=word_line)


def fit_spread(folder, vdd):
    read = printed_vector(folder / "read_spread.txt", SPREAD_CELLS)
    leak = printed_vector(folder / "leak_spread.txt", SPREAD_CELLS)
    if np.any(read <= 0) or np.any(leak <= 0):
        raise BenchError("a cell of the spread run sources current into RBL")
    outputs = model.read_table(folder / "sense_spread.txt", SPREAD_SENSES + 1)
    trips = [model.trip_point(model.Curve(outputs[:, 0], outputs[:, k + 1]), vdd) for k in range(SPREAD_SENSES)]
    return model.Spread(read=float(np.std(np.log(read), ddof=1)), leakage=float(np.std(np.log(leak), ddof=1)),
                        trip=float(np.std(trips, ddof=1)))


def hold_margins(folder, retention):
    q_forced = model.read_table(folder / "hold_q.txt", HOLD_CELLS + 1)
    qb_forced = model.read_table(folder / "hold_qb.txt", HOLD_CELLS + 1)
    margins = []
    for k in range(HOLD_CELLS):
        try:
            margins.append(snm.hold_snm((q_forced[:, 0], q_forced[:, k + 1]), (qb_forced[:, 0], qb_forced[:, k + 1])).snm)
        except snm.SnmError as error:
            raise BenchError(f"hold cell {k}: {error}") from None
    return np.array(margins)


# MAIN

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VRET")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return (folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VRET"]))


def main():
    try:
        folder, header, netlist, vdd, retention = environment()
        netlist_text = netlist.read_text()
        bench_text, sense, rising = column_bench_parts()
        flat = column_is_flat(netlist_text)

        # MODEL
        run(folder, "blocks", blocks_deck(header, netlist, vdd))
        coupling, wire = node_wires(netlist_text) if flat else (0.0, 0.0)
        run(folder, "word_line", word_line_deck(header, netlist, bench_text, vdd, coupling, wire))
        blocks = fit_blocks(folder, vdd, netlist_text if flat else None, sense, rising)
        pattern, separation = model.worst_separation(blocks)
        print(f"model_separation_mv = {separation * 1000:.2f}")
        print(f"worst_column_ones = {pattern.column_ones}")
        print(f"worst_partner_leaks = {int(pattern.partner_leaks)}")
        print(f"trip_mv = {blocks.trip * 1000:.2f}")

        # TRANSISTORS
        column_log = run(folder, "column", column_deck(header, netlist, bench_text, flat), column_may_fail())
        # The model's cells sit at their rails, so it is held to the read of a settled cell
        measured = printed_values(column_log, "settled_separation_mv") / 1000
        if measured <= 0:
            raise BenchError(f"the column read separates by {measured * 1000:.1f} mV")
        print(f"column_separation_mv = {measured * 1000:.2f}")
        print(f"separation_error_pct = {100 * abs(separation - measured) / measured:.2f}")

        # BIT ERRORS
        run(folder, "spread_cells", spread_cells_deck(header, netlist, vdd, blocks.trip))
        run(folder, "spread_sense", spread_sense_deck(header, netlist, vdd))
        spread = fit_spread(folder, vdd)
        word = model.Pattern(pattern.column_ones, pattern.partner_leaks, model.WORD_BITS)
        one_fails, zero_fails = model.read_failures(blocks, spread, word)
        print(f"read_sigma_ln = {spread.read:.4f}")
        print(f"leakage_sigma_ln = {spread.leakage:.4f}")
        print(f"trip_sigma_mv = {spread.trip * 1000:.2f}")
        print(f"one_error_probability = {one_fails:.3e}")
        print(f"zero_error_probability = {zero_fails:.3e}")

        # HOLD
        run(folder, "hold", hold_deck(header, netlist, retention))
        margins = hold_margins(folder, retention)
        hold_4sigma = model.mean_minus_sigmas(margins)
        print(f"hold_snm_mean_mv = {margins.mean() * 1000:.2f}")
        print(f"hold_snm_sigma_mv = {margins.std(ddof=1) * 1000:.2f}")
        print(f"hold_snm_4sigma_mv = {hold_4sigma * 1000:.2f}")
    except (BenchError, model.ModelError, snm.SnmError, OSError) as error:
        print(f"ebenrow.model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
