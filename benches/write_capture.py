#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ebenrow import model  # noqa: E402

PERIOD_NS = 100.0
EDGE_NS = 1.0
INPUT_DELAY_NS = 30.0   # D changes this long after each rising CLK, the datasheet's hold
STOP_NS = 430.0
# Three writes, 1, 0 and 1, with CLK rising at 100, 200 and 300 ns. The latch holds 0 from the start, so
# each write takes a new D against the latched one. D changes again 30 ns after each write's rising CLK,
# so the latch also holds its bit against the next D through the strobe.
WRITES = [(100.0, 1), (200.0, 0), (300.0, 1)]
NETS = ("latd", "wde", "pch_n", "sclk", "wwl")

# MACRO TIMING
# Half-swing crossings of the macro's column controls in a write that follows a write, in ns from the
# time its CLK input starts to rise: LATD open and closed, WDE on and off, PCH_N high and low, SCLK high
# and low, the write word line on and off. At ss_cold and sf_cold PCH_N stays high from write to write.
# Taken from whole-macro runs of four writes and a read at each corner, without mismatch (ngspice decks
# made from the read_mismatch deck, 2026-12-29).
TIMING = {
    "tt": {"latd": (-27.2, 14.7), "wde": (17.4, 75.6), "pch_n": (7.6, 82.5), "sclk": (9.3, 61.8),
           "wwl": (23.1, 61.9)},
    "ss_cold": {"latd": (3.1, 31.9), "wde": (41.0, 105.7), "pch_n": (16.9, None), "sclk": (21.6, 75.8),
                "wwl": (53.8, 74.1)},
    "ff_hot": {"latd": (-42.4, 3.0), "wde": (3.7, 57.9), "pch_n": (2.0, 58.9), "sclk": (2.2, 52.4),
               "wwl": (4.7, 54.6)},
    "sf_cold": {"latd": (9.7, 25.1), "wde": (38.0, 100.0), "pch_n": (14.5, None), "sclk": (19.3, 68.3),
                "wwl": (49.6, 72.0)},
    "fs_cold": {"latd": (-18.6, 28.2), "wde": (28.4, 89.9), "pch_n": (12.9, 103.1), "sclk": (15.8, 74.4),
                "wwl": (39.0, 67.6)},
    "fs_hot": {"latd": (-28.9, 17.1), "wde": (17.7, 76.4), "pch_n": (7.5, 86.0), "sclk": (9.2, 65.8),
               "wwl": (23.8, 61.7)},
}

# BENCH DRIVER LEADS
# Each control's PWL starts this much before its target crossing (rise, fall): the bench driver's delay
# into the column and its load at that corner, from runs of this bench without mismatch.
LEADS = {
    "tt": {"latd": (4.7, 4.9), "wde": (5.6, 6.7), "pch_n": (4.9, 5.3),
           "sclk": (4.9, 5.4), "wwl": (0.8, 0.9)},
    "ss_cold": {"latd": (10.1, 10.2), "wde": (12.9, 14.2), "pch_n": (10.8, 0.0),
                "sclk": (11.0, 11.3), "wwl": (0.9, 1.0)},
    "ff_hot": {"latd": (1.4, 1.5), "wde": (1.6, 1.7), "pch_n": (1.4, 1.5),
               "sclk": (1.5, 1.5), "wwl": (0.7, 0.9)},
    "sf_cold": {"latd": (8.1, 8.8), "wde": (12.7, 10.4), "pch_n": (9.1, 0.0),
                "sclk": (9.4, 9.4), "wwl": (0.8, 0.9)},
    "fs_cold": {"latd": (8.1, 8.2), "wde": (9.2, 13.3), "pch_n": (7.7, 9.3),
                "sclk": (8.4, 9.7), "wwl": (0.8, 0.8)},
    "fs_hot": {"latd": (4.6, 5.0), "wde": (5.4, 7.6), "pch_n": (4.8, 5.6),
               "sclk": (4.9, 5.8), "wwl": (0.8, 0.9)},
}

COLUMNS = 16
COX_FF_PER_UM2 = 8.3     # thin-oxide gate, 4.15 nm


def macro_wire(net):
    """The macro's own wire on a column control, from its generated netlist, in fF."""
    for line in (ROOT / "spice" / "ebenrow_sram.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == f"cw_{net.lower()}":
            return float(fields[3].rstrip("f"))
    raise SystemExit(f"no wire cw_{net.lower()} in spice/ebenrow_sram.spice")


def column_load(net):
    """One column's load on a control: its extracted wire and the gates on it, in fF."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().replace("\n+", " ")
    wire, _ = model.wire_capacitance(text, net=net.lower())
    gate_area = 0.0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[2] == net and "fet" in fields[5]:
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            gate_area += model.spice_number(sizes["w"]) * model.spice_number(sizes["l"])
    return wire * 1e15 + gate_area * COX_FF_PER_UM2


def pwl(events, high):
    points = ["0 0"]
    level = "0"
    for time_ns, rising in events:
        new = high if rising else "0"
        points.append(f"{time_ns:g}n {level}")
        points.append(f"{time_ns + EDGE_NS:g}n {new}")
        level = new
    return " ".join(points)


def control_events(corner):
    """PWL edges of each control and the crossing each must give."""
    timing, leads = TIMING[corner], LEADS[corner]
    events, targets = {}, {}
    for net in NETS:
        (on, off), (lead_on, lead_off) = timing[net], leads[net]
        events[net], targets[net] = [], []
        for start, _ in WRITES:
            if off is None:
                events[net] += [(start + on - lead_on, True)] if start == WRITES[0][0] else []
                targets[net] += [(start + on, "rise")] if start == WRITES[0][0] else []
                continue
            events[net] += [(start + on - lead_on, True), (start + off - lead_off, False)]
            targets[net] += [(start + on, "rise"), (start + off, "fall")]
    # The latch starts open, so it holds 0 before the first write
    events["latd"] = [(1.0, True), (20.0, False)] + events["latd"]
    return events, targets


def deck(corner):
    events, targets = control_events(corner)
    data = [(0.0, 0)]
    for start, bit in WRITES:
        data.append((start - PERIOD_NS + INPUT_DELAY_NS, bit))
    data.append((WRITES[-1][0] + INPUT_DELAY_NS, 1 - WRITES[-1][1]))
    data_events = [(time_ns, bool(bit)) for time_ns, bit in data[1:]]

    lines = ["write_capture: write-data latch of the drawn column with the macro's control timing",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/benches/bench_cells.spice",
             "",
             "* SUPPLIES",
             "vsupply vddp 0 {vdd}",
             "varray vdda 0 {vdd}",
             "valways vddao 0 {vdd_ao}",
             "vreference vref 0 {vdd}",
             "",
             "* STIMULUS"]
    for net in NETS:
        high = "{vdd_ao}" if net == "wwl" else "{vdd}"
        lines.append(f"vin_{net} {net}_in 0 PWL({pwl(events[net], high)})")
        rail = "vddao" if net == "wwl" else "vddp"
        lines.append(f"xdrive_{net} {net}_in {net} {rail} 0 bench_buffer")
    lines += [f"vin_d d_in 0 PWL({pwl(data_events, '{vdd}')})",
              "xdrive_d d_in d vddp 0 bench_buffer",
              "xdrive_pch_en vddao pch_en vddao 0 bench_buffer",
              "xdrive_hdr_n 0 hdr_n vddao 0 bench_buffer",
              "xlow0 0 wl_low vddp 0 bench_buffer",
              "xhigh0 vddp vgnd_high vddp 0 bench_buffer",
              "vwwl_low wwl_low 0 0",
              "",
              "* LOADS",
              "* The other fifteen columns on each control: their extracted wire and gates, and the macro's",
              "* wire"]
    lines += [f"c{net} {net} 0 {column_load(net.upper()) * (COLUMNS - 1) + macro_wire(net):.1f}f"
              for net in NETS if net != "wwl"]
    lines += [f"cd d 0 {macro_wire('D0'):g}f",
              "* The written word line carries the other fifteen columns' wire and access gates",
              "cwwl wwl 0 112f",
              "",
              "* COLUMN",
              "xcolumn d q",
              "+ " + " ".join(["wl_low"] * 16),
              "+ wwl_low wwl_low wwl " + " ".join(["wwl_low"] * 13),
              "+ " + " ".join(["vgnd_high"] * 8),
              "+ latd pch_n wde sclk pch_en hdr_n vddp vdda 0 sram_column",
              "* An inv_1 of the receiving logic, about 2 fF, and 7 fF of wire to it (estimated)",
              "cq q 0 9f",
              "",
              "* The written cell starts at 0, as the latch does",
              ".ic v(xcolumn.xcell2_q)=0",
              ".save v(xcolumn.xpw_db) v(xcolumn.xpw_dl) v(xcolumn.xcell2_q) "
              + " ".join(f"v({net})" for net in NETS),
              ".options klu",
              f".tran 0.1n {STOP_NS:g}n 0 0.25n",
              "",
              ".control",
              "set num_threads=1",
              "run",
              "let vth = 0.5*@vreference[dc]",
              "let vwwl = 0.5*@valways[dc]",
              "let capture_errors = 0",
              "let write_errors = 0",
              "let db_close_mv = 0",
              "let timing_error_ns = 0"]
    # Each write is judged while its word line is high, as timed in the run itself. WDE turns the driver on
    # a few ns before the word line rises and outlasts it, and the next LATD window may open before WDE falls.
    for index, (start, bit) in enumerate(WRITES):
        window = f"from={start:g}n to={start + PERIOD_NS:g}n"
        lines += [f"* write {index + 1}: {bit}",
                  f"meas tran wwl_on{index} when v(wwl)=vwwl rise=1 {window}",
                  f"meas tran wwl_off{index} when v(wwl)=vwwl fall=1 {window}",
                  f"meas tran latd_off{index} when v(latd)=vth fall=1 from={start - PERIOD_NS / 2:g}n",
                  f"meas tran dl_min{index} min v(xcolumn.xpw_dl) from=$&wwl_on{index} to=$&wwl_off{index}",
                  f"meas tran dl_max{index} max v(xcolumn.xpw_dl) from=$&wwl_on{index} to=$&wwl_off{index}",
                  f"meas tran db_min{index} min v(xcolumn.xpw_db) from=$&wwl_on{index} to=$&wwl_off{index}",
                  f"meas tran db_max{index} max v(xcolumn.xpw_db) from=$&wwl_on{index} to=$&wwl_off{index}",
                  f"meas tran db_close{index} find v(xcolumn.xpw_db) at=$&latd_off{index}",
                  f"meas tran q{index} find v(xcolumn.xcell2_q) at={start + PERIOD_NS - 5:g}n"]
        # A bit counts as wrong when DB is not within an eighth of VDDP (75 mV at 0.6 V) of the new bit's rail
        # as LATD closes, or once DL or DB is on the old bit's side of half VDDP while the word line is high
        if bit:
            lines += [f"let close_mv = 1000*db_close{index}",
                      "let late = close_mv gt 250*vth",
                      f"let wrong = (dl_min{index} lt vth) or (db_max{index} gt vth) or late",
                      f"let write_errors = write_errors + (q{index} lt vth)"]
        else:
            lines += [f"let close_mv = 1000*(2*vth - db_close{index})",
                      "let late = close_mv gt 250*vth",
                      f"let wrong = (dl_max{index} gt vth) or (db_min{index} lt vth) or late",
                      f"let write_errors = write_errors + (q{index} gt vth)"]
        lines += ["let capture_errors = capture_errors + wrong",
                  "if close_mv gt db_close_mv", "  let db_close_mv = close_mv", "end"]
    # How far the bench's controls land from the macro's crossings
    for net in NETS:
        threshold = "vwwl" if net == "wwl" else "vth"
        for count, (target, edge) in enumerate(targets[net]):
            lines += [f"meas tran t_{net}{count} when v({net})={threshold} {edge}=1 from={target - 10:g}n",
                      f"let miss = abs(1e9*t_{net}{count} - {target:g})",
                      "if miss gt timing_error_ns", "  let timing_error_ns = miss", "end"]
    lines += ["print capture_errors write_errors db_close_mv timing_error_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (work / "write_capture.sp").write_text(deck(corner))
    init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue"]
    (work / ".spiceinit").write_text("\n".join(init) + "\n")
    run = subprocess.run(["ngspice", "-b", "write_capture.sp"], cwd=work, capture_output=True, text=True)
    (work / "write_capture.log").write_text(run.stdout + run.stderr)
    figures = [line for line in run.stdout.splitlines() if " = " in line and line.split(" = ")[0].strip() in
               ("capture_errors", "write_errors", "db_close_mv", "timing_error_ns")]
    if run.returncode or len(figures) != 4 or "error" in run.stderr.lower():
        sys.stdout.write(run.stdout[-2000:] + run.stderr[-2000:])
        sys.exit(1)
    print("\n".join(figures))


if __name__ == "__main__":
    main()
