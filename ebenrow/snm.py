import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MINIMUM_POINTS = 10
RISE_TOLERANCE = 1e-3  # volts a transfer curve may rise through solver noise before it is refused


class SnmError(ValueError):
    pass


@dataclass(frozen=True)
class Margins:
    low: float   # volts, lobe around the state Q = 0, QB = 1
    high: float  # volts, lobe around the state Q = 1, QB = 0

    @property
    def snm(self):
        return min(self.low, self.high)


def _checked(curve, name):
    inputs, outputs = (np.asarray(values, dtype=float) for values in curve)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise SnmError(f"{name}: inputs and outputs must be two vectors of one length")
    if len(inputs) < MINIMUM_POINTS:
        raise SnmError(f"{name}: {len(inputs)} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SnmError(f"{name}: holds NaN or infinite values")
    if np.any(np.diff(inputs) <= 0):
        raise SnmError(f"{name}: the swept node does not rise steadily")

    # Flatten solver noise on the rails, so that every line of slope one meets the curve once
    falling = np.minimum.accumulate(outputs)
    rise = np.max(outputs - falling)
    if rise > RISE_TOLERANCE:
        raise SnmError(f"{name}: the output rises by {rise * 1e3:.1f} mV, so it is no inverter transfer curve")
    return inputs, falling


def hold_snm(q_curve, qb_curve):
    """Largest squares in the two lobes of the butterfly.

    q_curve is (Q, QB) with QB driven by the inverter whose input is Q; qb_curve is (QB, Q) the other way.
    In the plane of Q across and QB up, a square in a lobe has one corner on each curve and its diagonal
    on a line of slope one. Each monotone curve meets every such line once and is piecewise linear in
    the line's offset between samples, so the exact maximum lies on the union of the sample offsets.
    """
    q_in, qb_out = _checked(q_curve, "curve of QB against Q")
    qb_in, q_out = _checked(qb_curve, "curve of Q against QB")

    # offsets of the lines of slope one, x - y, rising along each curve
    offset_a = q_in - qb_out
    offset_b = (q_out - qb_in)[::-1]
    x_b = q_out[::-1]
    if np.any(np.diff(offset_a) <= 0) or np.any(np.diff(offset_b) <= 0):
        raise SnmError("two samples of a curve coincide")

    start = max(offset_a[0], offset_b[0])
    stop = min(offset_a[-1], offset_b[-1])
    if stop <= start:
        raise SnmError("the curves do not overlap")
    offsets = np.union1d(offset_a, offset_b)
    offsets = offsets[(offsets >= start) & (offsets <= stop)]

    # positive gap: the lobe around Q = 0, where the square sits below curve A and right of curve B
    gap = np.interp(offsets, offset_a, q_in) - np.interp(offsets, offset_b, x_b)
    widest, narrowest = int(np.argmax(gap)), int(np.argmin(gap))
    if gap[widest] <= 0 or gap[narrowest] >= 0 or widest > narrowest:
        raise SnmError("the curves cross once, so the cell is not bistable")
    return Margins(low=float(gap[widest]), high=float(-gap[narrowest]))


def read_curves(path):
    """Both transfer curves from the bench's wrdata file.

    The file holds two blocks, each a header line of names and then rows of three numbers:
    sweep source, V(Q), V(QB). In the first block Q is forced and QB answers; in the second QB is
    forced and Q answers.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SnmError(f"{path}: cannot be read ({error.strerror or error})") from None

    blocks = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if any(_is_number(word) for word in words):
                raise SnmError(f"{path}:{number}: garbled line '{line.strip()}'") from None
            blocks.append([])
            continue
        if len(row) != 3 or not blocks:
            raise SnmError(f"{path}:{number}: expected a header and then rows of three numbers, found '{line.strip()}'")
        if not all(map(math.isfinite, row)):
            raise SnmError(f"{path}:{number}: NaN or infinite value")
        blocks[-1].append(row)
    if len(blocks) != 2:
        raise SnmError(f"{path}: {len(blocks)} blocks, two expected (Q forced, then QB forced)")

    forced_q, forced_qb = (np.array(block, dtype=float).reshape(-1, 3) for block in blocks)
    return (forced_q[:, 1], forced_q[:, 2]), (forced_qb[:, 2], forced_qb[:, 1])


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebenrow.snm", description="Hold SNM from the curves written by benches/hold_snm.sp.")
    parser.add_argument("file", help="wrdata file of the bench (two blocks of: sweep, V(Q), V(QB))")
    options = parser.parse_args(arguments)
    try:
        margins = hold_snm(*read_curves(options.file))
    except SnmError as error:
        print(f"ebenrow.snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margins.snm * 1e3:.2f}")
    print(f"snm_low_mv = {margins.low * 1e3:.2f}")
    print(f"snm_high_mv = {margins.high * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
