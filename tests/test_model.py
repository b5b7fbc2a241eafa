import math
from dataclasses import replace

import numpy as np
import pytest

from ebenrow import model, model_bench
from ebenrow.model import Blocks, Curve, ModelError, Pattern, Spread, Surface, WordLine

VDD = 0.6
VOLTS = np.linspace(0.0, 0.7, 71)
SENSE = 40e-9
CELL = 1e-15          # F a cell, 16 on the bitline
FIXED = 4e-15         # F of sense and precharge together
TOTAL = 16 * CELL + FIXED + 10e-15


def flat(value):
    return Curve(VOLTS, np.full_like(VOLTS, value))


def synthetic(read=300e-9, partner=0.0, keeper=0.0, idle=0.0, start_charge=0.0, kick=0.0, step_at=None):
    """Blocks with constant currents and capacitances, so that the bitline falls in a straight line."""
    time = np.linspace(-1e-9, SENSE + 1e-9, 201)
    word_line = np.full_like(time, VDD) if step_at is None else np.where(time < step_at, 0.0, VDD)
    stack = Surface(np.array([0.0, VDD]), VOLTS, np.outer([0.0, read], np.ones_like(VOLTS)))
    output = np.clip((0.3 - VOLTS) * 10 + VDD / 2, 0, VDD)  # trips at 0.3 V
    return Blocks(vdd=VDD, stack=stack, foot_gate=Curve(np.array([0.0, 1.0]), np.array([1e-7, 1e-7])),
                  partner=flat(partner), selected_zero=flat(0.0), idle=flat(idle), keeper=flat(keeper),
                  precharge=flat(0.0), sense_output=Curve(VOLTS, output), cell_capacitance=flat(CELL),
                  selected_capacitance=flat(CELL), sense_capacitance=flat(FIXED / 2),
                  precharge_capacitance=flat(FIXED / 2), wire_capacitance=10e-15, kick_capacitance=kick,
                  start_charge=start_charge, vgnd_pull_down=Curve(np.array([0.0, 1.0]), np.array([0.0, 0.0])),
                  word_line=WordLine(time, word_line, np.full_like(time, VDD), SENSE))


# EQUATIONS WITH KNOWN ANSWERS

def test_discharge_is_current_times_time_over_capacitance():
    blocks = synthetic(read=300e-9)
    fallen = model.bitline_at_sense(blocks, True, Pattern())
    assert fallen == pytest.approx(VDD - 300e-9 * SENSE / TOTAL, abs=1e-4)


def test_partner_leakage_lowers_the_kept_bitline():
    blocks = synthetic(read=300e-9, partner=20e-9)
    kept = model.bitline_at_sense(blocks, False, Pattern(partner_leaks=True))
    assert kept == pytest.approx(VDD - 20e-9 * SENSE / TOTAL, abs=1e-4)
    assert model.bitline_at_sense(blocks, False, Pattern(partner_leaks=False)) == pytest.approx(VDD, abs=1e-6)


def test_separation_is_kept_minus_fallen():
    blocks = synthetic(read=300e-9, partner=20e-9)
    assert model.separation(blocks, Pattern()) == pytest.approx((300e-9 - 20e-9) * SENSE / TOTAL, abs=1e-4)


def test_keeper_pushes_up_and_idle_ones_pull_down():
    base = model.bitline_at_sense(synthetic(), True, Pattern())
    kept_up = model.bitline_at_sense(synthetic(keeper=30e-9), True, Pattern())
    assert kept_up - base == pytest.approx(30e-9 * SENSE / TOTAL, abs=1e-4)
    pulled = model.bitline_at_sense(synthetic(idle=2e-9), True, Pattern(column_ones=10))
    assert base - pulled == pytest.approx(10 * 2e-9 * SENSE / TOTAL, abs=1e-4)


def test_precharge_charge_and_word_line_kick_raise_the_bitline():
    charge = 0.5e-15
    raised = model.bitline_at_sense(synthetic(read=0.0, start_charge=charge), False, Pattern(partner_leaks=False))
    assert raised - VDD == pytest.approx(charge / TOTAL, rel=1e-3)
    kicked = model.bitline_at_sense(synthetic(read=0.0, kick=0.4e-15, step_at=10e-9), False, Pattern(partner_leaks=False))
    assert kicked - VDD == pytest.approx(0.4e-15 * VDD / TOTAL, rel=1e-3)


def test_weak_word_line_holds_the_read_back():
    late = model.bitline_at_sense(synthetic(read=300e-9, step_at=20e-9), True, Pattern())
    assert late == pytest.approx(VDD - 300e-9 * (SENSE - 20e-9) / TOTAL, abs=2e-3)


def test_trip_point_of_a_known_inverter():
    assert synthetic().trip == pytest.approx(0.3, abs=1e-6)
    rising = Curve(VOLTS, np.clip((VOLTS - 0.45) * 10 + VDD / 2, 0, VDD))
    assert model.trip_point(rising, VDD) == pytest.approx(0.45, abs=1e-6)


def test_bit_error_of_a_fixed_read_is_the_trip_spread():
    blocks = synthetic(read=300e-9)
    fallen = VDD - 300e-9 * SENSE / TOTAL
    sigma = 0.05
    one, zero = model.read_failures(blocks, Spread(read=0.0, leakage=0.0, trip=sigma), Pattern(partner_leaks=False))
    expected = 0.5 * (1 + math.erf((fallen - 0.3) / sigma / math.sqrt(2)))
    assert one == pytest.approx(expected, rel=0.02)
    assert zero == pytest.approx(0.5 * (1 + math.erf((0.3 - VDD) / sigma / math.sqrt(2))), rel=0.02)


def test_read_spread_raises_the_error():
    blocks = synthetic(read=300e-9)
    narrow = model.read_failures(blocks, Spread(read=0.05, leakage=0.0, trip=0.01), Pattern())[0]
    wide = model.read_failures(blocks, Spread(read=0.3, leakage=0.0, trip=0.01), Pattern())[0]
    assert wide > 10 * narrow


def test_mean_minus_four_sigma():
    assert model.mean_minus_sigmas([0.1, 0.2, 0.3]) == pytest.approx(0.2 - 4 * 0.1)


# WORST PICKS, IN BOTH ORDERS

@pytest.mark.parametrize("values, expected", [([0.3, 0.1, 0.2], "b"), ([0.1, 0.3, 0.2], "a"), ([0.3, 0.2, 0.1], "c")])
def test_worst_is_the_smallest(values, expected):
    assert model.worst(["a", "b", "c"], values) == (expected, min(values))


@pytest.mark.parametrize("partner, leaks", [(20e-9, True), (-20e-9, False)])
def test_worst_pattern_follows_the_partner_current(partner, leaks):
    pattern, value = model.worst_separation(synthetic(read=300e-9, partner=partner))
    assert pattern.partner_leaks is leaks
    assert value == pytest.approx((300e-9 - max(partner, 0.0)) * SENSE / TOTAL, abs=1e-4)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(ModelError):
        model.worst(["a", "b"], [0.1, float("nan")])
    with pytest.raises(ModelError):
        model.worst([], [])


# MISSING, GARBLED AND NAN BLOCK DATA

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        model.read_table(tmp_path / "partner.txt", 2)


def test_garbled_block_file_fails(tmp_path):
    path = write(tmp_path / "partner.txt", [" v-sweep i(vpartner_rbl)", " 0.0 1e-12", " 0.1 1e-1x2", " 0.2 1e-12"])
    with pytest.raises(ModelError, match="garbled"):
        model.read_table(path, 2)


def test_nan_in_block_file_fails(tmp_path):
    path = write(tmp_path / "partner.txt", [" v-sweep i(vpartner_rbl)", " 0.0 1e-12", " 0.1 nan", " 0.2 1e-12"])
    with pytest.raises(ModelError, match="NaN"):
        model.read_table(path, 2)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "sense.txt", [" v-sweep a b", " 0.0 1 2", " 0.1 1", " 0.2 1 2"])
    with pytest.raises(ModelError, match="2 numbers"):
        model.read_table(path, 3)


def test_irregular_stack_grid_fails(tmp_path):
    rows = [f" {v:.2f} {-1e-7} {w:.2f}" for w in (0.0, 0.6) for v in (0.0, 0.3, 0.6)]
    rows[4] = " 0.35 -1e-7 0.6"
    with pytest.raises(ModelError, match="regular grid"):
        model.read_surface(write(tmp_path / "stack.txt", [" v-sweep i v", *rows]), 2)


def test_nan_curve_and_figures_fail():
    with pytest.raises(ModelError):
        Curve(VOLTS, np.where(VOLTS > 0.3, np.nan, 1.0))
    with pytest.raises(ModelError):
        replace(synthetic(), wire_capacitance=float("nan"))
    with pytest.raises(ModelError):
        Spread(read=float("nan"), leakage=0.1, trip=0.01)
    with pytest.raises(ModelError):
        model.mean_minus_sigmas([0.1, float("nan"), 0.2])


def test_sense_curve_without_a_trip_fails():
    with pytest.raises(ModelError, match="crosses"):
        replace(synthetic(), sense_output=flat(0.0)).trip


# NETLIST AND BENCH TEXT

NETLIST = """* extracted
.subckt sram_column D Q RWL3 VSS
X0 rbl RWL3 xcell3_nr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
C1 rbl VSS 10f
Cw2 RWL3 rbl 1.0e-16
Cw3 xcell3_q RWL3 0.1f
Cw4 xcell3_q VSS 0.9f
.ends sram_column
.subckt other rbl
C9 rbl 0 1p
.ends other
"""


def test_wire_capacitance_of_one_net():
    total, neighbours = model.wire_capacitance(NETLIST)
    assert total == pytest.approx(10.1e-15)
    assert neighbours["rwl3"] == pytest.approx(1e-16)


def test_node_wires_and_flat_column():
    coupling, rest = model_bench.node_wires(NETLIST)
    assert coupling == pytest.approx(0.1e-15) and rest == pytest.approx(0.9e-15)
    assert model_bench.column_is_flat(NETLIST)
    assert not model_bench.column_is_flat(".subckt sram_column A\nxcell0 a b c sram_bitcell\n.ends\n")


def test_missing_wires_fail():
    with pytest.raises(ModelError):
        model.wire_capacitance(".subckt sram_column A\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.column_is_flat(".subckt other A\n.ends\n")


@pytest.mark.parametrize("word, value", [("1.5f", 1.5e-15), ("2meg", 2e6), ("3e-16", 3e-16), ("40n", 40e-9)])
def test_spice_numbers(word, value):
    assert model.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["x1", "nan", "1.2.3f"])
def test_garbled_spice_numbers_fail(word):
    with pytest.raises(ModelError):
        model.spice_number(word)


def test_column_bench_timing():
    text, sense, rising = model_bench.column_bench_parts()
    assert sense["rbl_fall"] - model_bench.clock_before(rising, sense["rbl_fall"]) == pytest.approx(40e-9)
    assert sense["rbl_keep"] - model_bench.clock_before(rising, sense["rbl_keep"]) == pytest.approx(40e-9)


def test_printed_vector(tmp_path):
    path = write(tmp_path / "read_spread.txt", ["i(vmeter0) = 1.0e-06", "i(vmeter1) = 9.0e-07"])
    assert list(model_bench.printed_vector(path, 2)) == pytest.approx([1e-6, 9e-7])
    with pytest.raises(model_bench.BenchError):
        model_bench.printed_vector(path, 3)
    with pytest.raises(model.ModelError):
        model_bench.printed_vector(write(tmp_path / "bad.txt", ["i(vmeter0) = 1.0e-0x6", "i(vmeter1) = 1"]), 2)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VRET"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_fit_without_block_files_fails(tmp_path):
    _, sense, rising = model_bench.column_bench_parts()
    with pytest.raises(ModelError, match="cannot be read"):
        model_bench.fit_blocks(tmp_path, VDD, None, sense, rising)
