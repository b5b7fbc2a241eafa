import numpy as np
import pytest

from ebenrow.snm import SnmError, hold_snm, main, read_curves

RAIL = 0.45
GRID = np.linspace(0.0, RAIL, 451)  # 1 mV steps


def step(trip, low=0.0, high=RAIL):
    return np.where(GRID < trip, high, low)


def ramp(start, stop):
    return np.interp(GRID, [start, stop], [RAIL, 0.0])


def write_bench_file(path, q_curve, qb_curve):
    lines = [" v-sweep         v(xdut.q)       v(xdut.qb)"]
    lines += [f" {q:.8e}  {q:.8e}  {qb:.8e}" for q, qb in zip(*q_curve)]
    lines += [" v-sweep         v(xdut.q)       v(xdut.qb)"]
    lines += [f" {qb:.8e}  {q:.8e}  {qb:.8e}" for qb, q in zip(*qb_curve)]
    path.write_text("\n".join(lines) + "\n")
    return path


def largest_square_by_pixels(curve_a, curve_b, pitch=0.25e-3):
    """Independent check: rasterise each lobe and search the largest all-inside square with a summed-area table."""
    axis = np.arange(0.0, RAIL + pitch, pitch)
    x, y = np.meshgrid(axis, axis, indexing="xy")
    below_a = y < np.interp(x, *curve_a)
    right_of_b = x > np.interp(y, *curve_b)
    sides = []
    for lobe in (below_a & right_of_b, ~below_a & ~right_of_b):
        table = np.pad(lobe.astype(np.int64).cumsum(0).cumsum(1), ((1, 0), (1, 0)))
        low, high = 0, len(axis)
        while low < high:
            size = (low + high + 1) // 2
            window = table[size:, size:] - table[:-size, size:] - table[size:, :-size] + table[:-size, :-size]
            low, high = (size, high) if np.any(window == size * size) else (low, size - 1)
        sides.append(low * pitch)
    return sides


# ANALYTIC CASES
def test_ideal_symmetric_inverters_give_half_the_rail():
    margins = hold_snm((GRID, step(RAIL / 2)), (GRID, step(RAIL / 2)))
    assert margins.snm == pytest.approx(RAIL / 2, abs=1e-3)


def test_step_inverters_with_skewed_trips_and_levels():
    # Q = 0 lobe spans Q from 0.01 to 0.2005 and QB from 0.3005 to 0.44
    q_curve = (GRID, step(0.2, low=0.02, high=0.44))
    qb_curve = (GRID, step(0.3, low=0.01, high=0.43))
    margins = hold_snm(q_curve, qb_curve)
    assert margins.low == pytest.approx(min(0.2 - 0.01, 0.44 - 0.3), abs=1e-3)
    assert margins.high == pytest.approx(min(0.43 - 0.2, 0.3 - 0.02), abs=1e-3)
    assert margins.snm == pytest.approx(0.14, abs=1e-3)


@pytest.mark.parametrize("trips, low, high", [((0.2, 0.3), 0.15, 0.25), ((0.3, 0.2), 0.25, 0.15)])
def test_smaller_lobe_is_taken_whichever_curve_holds_it(trips, low, high):
    margins = hold_snm((GRID, step(trips[0])), (GRID, step(trips[1])))
    assert (margins.low, margins.high) == pytest.approx((low, high), abs=1e-3)
    assert margins.snm == pytest.approx(0.15, abs=1e-3)


def test_swapping_the_curves_swaps_the_lobes():
    ahead = hold_snm((GRID, step(0.12)), (GRID, step(0.25)))
    behind = hold_snm((GRID, step(0.25)), (GRID, step(0.12)))
    assert ahead.low == pytest.approx(0.12, abs=1e-3)
    assert (behind.low, behind.high) == pytest.approx((ahead.high, ahead.low), abs=1e-6)


# PIECEWISE-LINEAR CASES
@pytest.mark.parametrize("ramp_a, ramp_b", [((0.10, 0.40), (0.10, 0.40)), ((0.05, 0.25), (0.15, 0.35)), ((0.18, 0.24), (0.08, 0.40))])
def test_piecewise_linear_curves_match_a_pixel_search(ramp_a, ramp_b):
    curve_a, curve_b = (GRID, ramp(*ramp_a)), (GRID, ramp(*ramp_b))
    margins = hold_snm(curve_a, curve_b)
    low, high = largest_square_by_pixels(curve_a, curve_b)
    assert margins.low == pytest.approx(low, abs=1e-3)
    assert margins.high == pytest.approx(high, abs=1e-3)


def test_gentle_symmetric_ramp_has_known_side():
    # Output falls from the rail at 0.1 V to zero at 0.4 V. The square spans Q 0.03 to 0.10 and QB 0.38
    # to 0.45, with its upper corner on the knee of the ramp.
    margins = hold_snm((GRID, ramp(0.10, 0.40)), (GRID, ramp(0.10, 0.40)))
    assert (margins.low, margins.high) == pytest.approx((0.07, 0.07), abs=1e-3)


def test_unequal_grids():
    fine = np.linspace(0.0, RAIL, 901)
    coarse = np.linspace(0.0, RAIL, 181)
    margins = hold_snm((fine, np.interp(fine, [0.2, 0.21], [RAIL, 0.0])), (coarse, np.interp(coarse, [0.3, 0.31], [RAIL, 0.0])))
    assert margins.snm == pytest.approx(0.14, abs=3e-3)


# REFUSED CURVES
def test_a_single_crossing_is_not_bistable():
    with pytest.raises(SnmError, match="not bistable"):
        hold_snm((GRID, RAIL - 0.5 * GRID), (GRID, RAIL - 0.5 * GRID))


def test_rising_output_is_refused():
    with pytest.raises(SnmError, match="rises"):
        hold_snm((GRID, GRID), (GRID, step(0.2)))


def test_short_curve_is_refused():
    with pytest.raises(SnmError, match="points"):
        hold_snm((GRID[:5], step(0.2)[:5]), (GRID, step(0.2)))


# BENCH FILE
def test_bench_file_round_trip(tmp_path, capsys):
    path = write_bench_file(tmp_path / "hold_snm.txt", (GRID, step(0.2)), (GRID, step(0.3)))
    q_curve, qb_curve = read_curves(path)
    assert hold_snm(q_curve, qb_curve).snm == pytest.approx(0.15, abs=1e-3)
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[0].startswith("snm_mv = 15")
    assert printed[1].startswith("snm_low_mv = 15")
    assert printed[2].startswith("snm_high_mv = 25")


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.insert(40, " 4.0e-02  4.0e-02 garbage"), "garbled"),
    (lambda lines: lines.__setitem__(40, " 4.0e-02  4.0e-02  nan"), "NaN"),
    (lambda lines: lines.__setitem__(40, " 4.0e-02  4.0e-02"), "three numbers"),
    (lambda lines: lines.__delitem__(slice(452, None)), "two expected"),
])
def test_damaged_file_fails(tmp_path, capsys, damage, message):
    path = write_bench_file(tmp_path / "hold_snm.txt", (GRID, step(0.2)), (GRID, step(0.3)))
    lines = path.read_text().split("\n")
    damage(lines)
    path.write_text("\n".join(lines))
    assert main([str(path)]) == 1
    assert message in capsys.readouterr().err
