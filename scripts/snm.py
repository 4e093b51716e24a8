"""Hold SNM from the bitcell butterfly"""

import math
import os
import sys
from pathlib import Path

QB_OF_Q = "snm_qb_of_q.txt"
Q_OF_QB = "snm_q_of_qb.txt"
MIN_POINTS = 10

# Output steps up by more than this count as a non-monotonic curve. The
# limit sits far above the microvolt wiggle of a real curve at the rails.
RISE_TOLERANCE = 1e-3

# Lobes with a square under this side are slivers where the curves meet
# near the rails, not a stable state of the cell.
SLIVER = 1e-3


class CurveError(Exception):
    pass


def read_curve(path):
    """Return (sweep, response) from a two-column wrdata file"""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: missing")
    sweep, response = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CurveError(f"{path}:{number}: not finite: {line.strip()}")
        sweep.append(x)
        response.append(y)

    if len(sweep) < MIN_POINTS:
        raise CurveError(f"{path}: {len(sweep)} points, need {MIN_POINTS} or more")
    for i in range(1, len(sweep)):
        if sweep[i] <= sweep[i - 1]:
            raise CurveError(f"{path}: sweep does not rise at point {i + 1}")
        if response[i] > response[i - 1] + RISE_TOLERANCE:
            raise CurveError(f"{path}: response rises at point {i + 1}, not an inverter curve")
    return sweep, response


def interpolate(xs, ys, x):
    """Linear interpolation on rising xs, with x inside the range"""
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / span


def lobe_squares(qb_of_q, q_of_qb):
    """Largest square sides (V) of the Q-low and Q-high lobes"""
    root2 = math.sqrt(2.0)

    # rotate both curves into (u, v)
    first = [((q - qb) / root2, (q + qb) / root2) for q, qb in zip(*qb_of_q)]
    second = [((q - qb) / root2, (q + qb) / root2) for qb, q in zip(*q_of_qb)]
    second.reverse()
    for curve, name in ((first, QB_OF_Q), (second, Q_OF_QB)):
        if any(b[0] <= a[0] for a, b in zip(curve, curve[1:])):
            raise CurveError(f"{name}: curve folds back in the rotated frame")

    # sample the gap on every breakpoint of the common range
    u1, v1 = zip(*first)
    u2, v2 = zip(*second)
    start, stop = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if stop <= start:
        raise CurveError("the two curves do not overlap")
    grid = sorted({u for u in u1 + u2 if start <= u <= stop})
    gaps = [interpolate(u1, v1, u) - interpolate(u2, v2, u) for u in grid]

    # take the widest gap of each sign
    q_low = max(gaps) / root2
    q_high = -min(gaps) / root2
    if q_low < SLIVER or q_high < SLIVER:
        raise CurveError("the butterfly has a single lobe, the cell does not hold")
    return q_low, q_high


def hold_snm(folder):
    folder = Path(folder)
    qb_of_q = read_curve(folder / QB_OF_Q)
    print(f"snm: {len(qb_of_q[0])} points of QB against Q")
    q_of_qb = read_curve(folder / Q_OF_QB)
    print(f"snm: {len(q_of_qb[0])} points of Q against QB")
    q_low, q_high = lobe_squares(qb_of_q, q_of_qb)
    print(f"snm: lobe squares {1e3 * q_low:.2f} mV (Q low), {1e3 * q_high:.2f} mV (Q high)")
    return min(q_low, q_high)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("snm: SIGNOFF_DIR is not set")
    try:
        snm = hold_snm(folder)
    except CurveError as error:
        sys.exit(f"snm: {error}")
    print(f"hold_snm_mv = {1e3 * snm:.3f}")


if __name__ == "__main__":
    main()
