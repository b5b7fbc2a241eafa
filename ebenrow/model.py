import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMN_ROWS = 16
WORD_BITS = 16
IDLE_ROWS = COLUMN_ROWS - 2  # every row but the selected one and its partner
TIME_STEP = 10e-12
SCALE_SPAN = 7.0  # sigmas of the mismatch integrals
SCALE_POINTS = 57


class ModelError(ValueError):
    pass


# BLOCK DATA

@dataclass(frozen=True)
class Curve:
    """One sampled figure of a block run against one voltage or current, interpolated linearly."""
    volts: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        volts, values = np.asarray(self.volts, dtype=float), np.asarray(self.values, dtype=float)
        if volts.ndim != 1 or volts.shape != values.shape or len(volts) < 2:
            raise ModelError("a curve needs two vectors of one length, at least two points")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
            raise ModelError("a curve holds NaN or infinite values")
        if np.any(np.diff(volts) <= 0):
            raise ModelError("the voltages of a curve must rise")
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "values", values)

    def __call__(self, volts):
        return np.interp(volts, self.volts, self.values)


@dataclass(frozen=True)
class Surface:
    """Read stack current against word-line voltage (rows) and bitline voltage (columns)."""
    word_line: np.ndarray
    bitline: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        word_line, bitline, current = (np.asarray(v, dtype=float) for v in (self.word_line, self.bitline, self.current))
        if current.shape != (len(word_line), len(bitline)) or len(word_line) < 2 or len(bitline) < 2:
            raise ModelError("the stack table does not match its axes")
        if not all(np.all(np.isfinite(v)) for v in (word_line, bitline, current)):
            raise ModelError("the stack table holds NaN or infinite values")
        if np.any(np.diff(word_line) <= 0) or np.any(np.diff(bitline) <= 0):
            raise ModelError("the axes of the stack table must rise")
        object.__setattr__(self, "word_line", word_line)
        object.__setattr__(self, "bitline", bitline)
        object.__setattr__(self, "current", current)

    def __call__(self, word_line, bitline):
        word_line, bitline = np.broadcast_arrays(np.asarray(word_line, dtype=float), np.asarray(bitline, dtype=float))
        row = np.clip(np.interp(word_line, self.word_line, np.arange(len(self.word_line))), 0, len(self.word_line) - 1.000001)
        column = np.clip(np.interp(bitline, self.bitline, np.arange(len(self.bitline))), 0, len(self.bitline) - 1.000001)
        i, j = row.astype(int), column.astype(int)
        u, v = row - i, column - j
        table = self.current
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


@dataclass(frozen=True)
class WordLine:
    """Read word line and the read cell's high node against time from the rising CLK, and the sense time."""
    time: np.ndarray
    volts: np.ndarray
    node: np.ndarray
    sense_time: float

    def __post_init__(self):
        Curve(self.time, self.volts)
        Curve(self.time, self.node)
        if not (math.isfinite(self.sense_time) and self.time[0] <= 0 < self.sense_time <= self.time[-1]):
            raise ModelError("the sense time must fall inside the word-line record, after the rising CLK")

    def __call__(self, time):
        return np.interp(time, self.time, self.volts)

    def high_node(self, time):
        return np.interp(time, self.time, self.node)


@dataclass(frozen=True)
class Blocks:
    """Every block figure of one corner, at one supply and temperature."""
    vdd: float
    stack: Surface             # A drawn from RBL by a selected cell holding 1, VGND at 0
    foot_gate: Curve           # A of that stack against its high node, RWL and RBL at VDD
    partner: Curve             # A drawn by the partner cell holding 1, RWL low, VGND at 0
    selected_zero: Curve       # A drawn by a selected cell holding 0
    idle: Curve                # A drawn by an unselected cell holding 1 with its VGND at VDD
    keeper: Curve              # A pushed into RBL by the half-keeper
    precharge: Curve           # A pushed into RBL by the precharge device, off
    sense_output: Curve        # V of the sense inverter output
    cell_capacitance: Curve    # F of one unselected cell on RBL
    selected_capacitance: Curve  # F of the selected cell on RBL
    sense_capacitance: Curve   # F of the sense input and keeper
    precharge_capacitance: Curve  # F of the precharge device
    wire_capacitance: float    # F of the drawn RBL wire, from the extracted netlist
    kick_capacitance: float    # F from the selected word line to RBL
    start_charge: float        # C put on RBL by the precharge turning off at the rising CLK
    vgnd_pull_down: Curve      # V of the selected VGND against its current (A on the volts axis)
    word_line: WordLine

    def __post_init__(self):
        # The kick may be negative: a selected cell holding 0 takes charge from RBL into its inner node
        for name in ("vdd", "wire_capacitance", "kick_capacitance", "start_charge"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"{name} must be a finite number, not {value!r}")
        if self.wire_capacitance < 0:
            raise ModelError("the wire capacitance must not be negative")
        if not 0.3 <= self.vdd <= 2.0:
            raise ModelError(f"a supply of {self.vdd} V is outside the model's range")

    @property
    def trip(self):
        return trip_point(self.sense_output, self.vdd)


def trip_point(sense_output, vdd):
    """Sense trip: RBL where the inverter output crosses half the supply."""
    volts, output = sense_output.volts, sense_output.values
    above = output - vdd / 2
    crossing = np.nonzero(np.diff(above >= 0))[0]
    if len(crossing) != 1:
        raise ModelError(f"the sense output crosses half the supply {len(crossing)} times")
    k = crossing[0]
    return float(volts[k] + (volts[k + 1] - volts[k]) * above[k] / (above[k] - above[k + 1]))


@dataclass(frozen=True)
class Spread:
    """Mismatch sigmas: of the log of the read current and of the leakage, and of the trip in volts."""
    read: float
    leakage: float
    trip: float

    def __post_init__(self):
        for name in ("read", "leakage", "trip"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"the {name} sigma must be finite and not negative, not {value!r}")


# DATA PATTERN

@dataclass(frozen=True, order=True)
class Pattern:
    """Stored data around the two reads of one column: a discharge and a keep of the partner rows."""
    column_ones: int = IDLE_ROWS   # unselected rows holding 1, their VGND at VDD
    partner_leaks: bool = True     # the discharging row is the kept row's partner and holds 1
    word_ones: int = 1             # cells of the selected word discharging into the same VGND

    def __post_init__(self):
        if not 0 <= self.column_ones <= IDLE_ROWS:
            raise ModelError(f"{self.column_ones} unselected ones in a column of {COLUMN_ROWS} rows")
        if not 1 <= self.word_ones <= WORD_BITS:
            raise ModelError(f"{self.word_ones} discharging cells in a word of {WORD_BITS}")


def patterns(word_bits=1):
    return [Pattern(ones, leaks, word) for ones in range(IDLE_ROWS + 1) for leaks in (False, True) for word in range(1, word_bits + 1)]


# READ BITLINE

def capacitance(blocks, volts, discharging=False):
    """RBL capacitance: wire, unselected and partner cells, the selected cell, sense and precharge.

    A selected cell holding 0 gives up the charge of its inner node once RBL falls below about one
    threshold, so its own curve serves the kept read only. The discharging cell is counted as an idle one.
    """
    selected = np.where(discharging, blocks.cell_capacitance(volts), blocks.selected_capacitance(volts))
    return (blocks.wire_capacitance + (IDLE_ROWS + 1) * blocks.cell_capacitance(volts) + selected
            + blocks.sense_capacitance(volts) + blocks.precharge_capacitance(volts))


def vgnd_rise(blocks, word_ones):
    """Rise of the selected VGND while word_ones cells draw their full read current."""
    current = np.asarray(word_ones) * float(blocks.stack(blocks.vdd, blocks.vdd))
    return np.interp(current, blocks.vgnd_pull_down.volts, blocks.vgnd_pull_down.values)


def bitline_at_sense(blocks, discharging, pattern, read_scale=1.0, leakage_scale=1.0):
    return bitline_waveform(blocks, discharging, pattern, read_scale, leakage_scale)[1][-1]


def bitline_waveform(blocks, discharging, pattern, read_scale=1.0, leakage_scale=1.0):
    """RBL from the rising CLK to sense time, integrating C(V) dV/dt = sum of the currents into RBL from the rising CLK.

    pattern is one Pattern or a list of them. Every argument broadcasts, so that one call integrates
    many reads at once.
    """
    listed = [pattern] if isinstance(pattern, Pattern) else list(pattern)
    column_ones = np.array([item.column_ones for item in listed], dtype=float)
    partner_leaks = np.array([item.partner_leaks for item in listed], dtype=bool)
    word_ones = np.array([item.word_ones for item in listed], dtype=float)
    if isinstance(pattern, Pattern):
        column_ones, partner_leaks, word_ones = column_ones[0], partner_leaks[0], word_ones[0]
    discharging, read_scale, leakage_scale, column_ones, partner_leaks, word_ones = np.broadcast_arrays(
        np.asarray(discharging, dtype=bool), np.asarray(read_scale, dtype=float), np.asarray(leakage_scale, dtype=float),
        column_ones, partner_leaks, word_ones)
    vdd, word_line = blocks.vdd, blocks.word_line

    # The foot's gate is the high node, which the rising word line kicks up and the pull-up restores.
    # The foot loses that much gate drive and its drain voltage to the VGND rise.
    rise = vgnd_rise(blocks, word_ones)
    partner_on = (~discharging) & partner_leaks
    kick = blocks.kick_capacitance

    def current(time, volts):
        foot = blocks.foot_gate(word_line.high_node(time) - rise) / blocks.foot_gate(vdd)
        into = blocks.keeper(volts) + blocks.precharge(volts) - column_ones * blocks.idle(volts)
        selected = np.where(discharging, read_scale * foot * blocks.stack(word_line(time), volts - rise),
                            blocks.selected_zero(volts))
        return into - selected - np.where(partner_on, leakage_scale * blocks.partner(volts), 0.0)

    def load(volts):
        return capacitance(blocks, volts, discharging)

    times = np.arange(0.0, word_line.sense_time + TIME_STEP / 2, TIME_STEP)
    volts = np.full(discharging.shape, float(vdd))
    volts = volts + blocks.start_charge / load(volts)
    history = [volts]
    for start, stop in zip(times[:-1], times[1:]):
        step = stop - start
        slope = current(start, volts) / load(volts)
        guess = volts + step * slope
        volts = volts + step * (slope + current(stop, guess) / load(guess)) / 2
        volts = volts + kick * (word_line(stop) - word_line(start)) / load(volts)
        history.append(volts)
    history = np.array(history)
    if not np.all(np.isfinite(history)):
        raise ModelError("the bitline integration diverged")
    return times, history


def separations(blocks, candidates):
    """Kept RBL minus discharged RBL at sense time for each pattern, both reads in the same pattern, in volts."""
    candidates = list(candidates)
    count = len(candidates)
    volts = bitline_at_sense(blocks, [False] * count + [True] * count, candidates + candidates)
    return volts[:count] - volts[count:]


def separation(blocks, pattern):
    return float(separations(blocks, [pattern])[0])


def worst(candidates, values):
    """The candidate with the smallest value, and that value."""
    candidates, values = list(candidates), [float(value) for value in values]
    if not candidates or len(candidates) != len(values):
        raise ModelError("a worst needs one value for each of one or more candidates")
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a candidate's value is NaN")
    k = int(np.argmin(values))
    return candidates[k], values[k]


def worst_separation(blocks, word_bits=1):
    candidates = patterns(word_bits)
    return worst(candidates, separations(blocks, candidates))


# BIT-ERROR PROBABILITY

def _normal_cdf(x):
    # erfc keeps the far tail, where a bit-error probability lives
    return 0.5 * np.vectorize(math.erfc)(-np.asarray(x, dtype=float) / math.sqrt(2.0))


def read_failures(blocks, spread, pattern):
    """Probabilities that a discharging read stays above the trip and that a kept read falls below it.

    The read current and the partner's leakage are lognormal, the trip normal. Each integral runs over
    the lognormal factor, and the trip's own spread enters through its normal distribution.
    """
    z = np.linspace(-SCALE_SPAN, SCALE_SPAN, SCALE_POINTS)
    weight = np.exp(-z * z / 2)
    weight /= weight.sum()
    trip = blocks.trip
    sigma = max(spread.trip, 1e-6)

    fallen = bitline_at_sense(blocks, True, pattern, read_scale=np.exp(spread.read * z))
    kept = bitline_at_sense(blocks, False, pattern, leakage_scale=np.exp(spread.leakage * z))
    one_fails = float(np.sum(weight * _normal_cdf((fallen - trip) / sigma)))
    zero_fails = float(np.sum(weight * _normal_cdf((trip - kept) / sigma)))
    return one_fails, zero_fails


def bit_error_probability(blocks, spread, pattern):
    """Worse of the two read failures, for a bit of either value in the pattern."""
    return max(read_failures(blocks, spread, pattern))


# HOLD MARGIN

def mean_minus_sigmas(values, sigmas=4):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("the hold margins must be two or more finite numbers")
    return float(values.mean() - sigmas * values.std(ddof=1))


# BLOCK RUN FILES

def read_table(path, columns):
    """Rows of numbers from an ngspice wrdata file with one header line of names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror or error})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: no data")
    names = lines[0].split()
    if len(names) != columns:
        raise ModelError(f"{path}: {len(names)} columns named, {columns} expected")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled line '{line.strip()}'") from None
        if len(row) != columns:
            raise ModelError(f"{path}:{number}: {len(row)} numbers, {columns} expected")
        if not all(map(math.isfinite, row)):
            raise ModelError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    return np.array(rows)


def read_curve(path, column=1, sign=1.0):
    table = read_table(path, _width(path))
    return Curve(table[:, 0], sign * table[:, column])


def _width(path):
    try:
        first = Path(path).read_text().split("\n", 1)[0]
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror or error})") from None
    return len(first.split())


def read_surface(path, word_line_points):
    """The nested sweep of the stack: bitline inner, word line outer; columns sweep, current, word line."""
    table = read_table(path, 3)
    if len(table) % word_line_points:
        raise ModelError(f"{path}: {len(table)} rows do not split into {word_line_points} word-line steps")
    blocks = table.reshape(word_line_points, -1, 3)
    bitline = blocks[0, :, 0]
    if not np.allclose(blocks[:, :, 0], bitline) or not np.allclose(blocks[:, :, 2], blocks[:, :1, 2]):
        raise ModelError(f"{path}: the sweep is not a regular grid")
    return Surface(blocks[:, 0, 2], bitline, -blocks[:, :, 1])


def ramp_capacitance(volts, current, dc_current, slope):
    """Capacitance from a falling ramp: the source absorbs the DC current plus C times the fall rate."""
    if slope >= 0:
        raise ModelError("the capacitance ramp must fall")
    values = (np.asarray(current) - dc_current(volts)) / -slope
    order = np.argsort(volts)
    volts, values = np.asarray(volts)[order], values[order]
    keep = np.concatenate(([True], np.diff(volts) > 1e-6))
    return Curve(volts[keep], values[keep])


def wire_capacitance(netlist_text, net="rbl", subcircuit="sram_column"):
    """Total and per-neighbour capacitance of one net of a subcircuit, from its capacitor lines."""
    inside, total, neighbours = False, 0.0, {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not words[0].lower().startswith("c") or len(words) < 4:
            continue
        nodes = [word.lower() for word in words[1:3]]
        if net not in nodes:
            continue
        value = spice_number(words[3])
        total += value
        other = nodes[1] if nodes[0] == net else nodes[0]
        neighbours[other] = neighbours.get(other, 0.0) + value
    if total <= 0:
        raise ModelError(f"no capacitor on {net} in {subcircuit}")
    return total, neighbours


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    text = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"'{word}' is no number") from None
    if not math.isfinite(value):
        raise ModelError(f"'{word}' is not finite")
    return value
