#!/usr/bin/env python3
import math
import os
import sys

MIN_POINTS = 20
NOISE_V = 1e-3  # a lobe lower than this is where the curves run together along a rail


def read_curve(path):
    """Reads wrdata columns (scale, v(q), scale, v(qb)) and returns (q, qb) lists."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    q, qb = [], []
    for number, row in enumerate(rows, 1):
        if len(row) != 4:
            raise ValueError(f"{path}: line {number} has {len(row)} columns, not 4")
        values = [float(item) for item in row]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} is not finite")
        q.append(values[1])
        qb.append(values[3])
    if len(q) < MIN_POINTS:
        raise ValueError(f"{path}: {len(q)} points, at least {MIN_POINTS} needed")
    return q, qb


def crossing(keys, values, target):
    """Interpolated value where keys (increasing on the whole) first pass target, or None."""
    for i in range(len(keys) - 1):
        low, high = keys[i], keys[i + 1]
        if low == high:
            continue
        if (low - target) * (high - target) <= 0:
            fraction = (target - low) / (high - low)
            return values[i] + fraction * (values[i + 1] - values[i])
    return None


def diagonal_gaps(forward, backward, step):
    """Side of the square on each diagonal line qb = q + c between the two curves.

    forward is QB against a forced Q, backward is Q against a forced QB, both as (q, qb).
    The gap is q on the forward curve minus q on the backward curve, so it is positive in
    the eye where Q is low and negative in the eye where Q is high.
    """
    q_f, qb_f = forward
    q_b, qb_b = backward
    offset_f = [y - x for x, y in zip(q_f, qb_f)]  # falls as the forced Q rises
    offset_b = [y - x for x, y in zip(q_b, qb_b)]  # rises as the forced QB rises
    top = max(max(qb_f), max(q_b))
    if max(q_f) - min(q_f) < 0.9 * top or max(qb_b) - min(qb_b) < 0.9 * top:
        raise ValueError("a forced node does not sweep the supply")
    if offset_f[0] < offset_f[-1]:
        raise ValueError("forward curve does not run from low Q to high Q")
    if offset_b[0] > offset_b[-1]:
        raise ValueError("backward curve does not run from low QB to high QB")
    rising_f = offset_f[::-1]
    q_f_rev = q_f[::-1]
    low = max(rising_f[0], offset_b[0])
    high = min(rising_f[-1], offset_b[-1])
    gaps = []
    count = int((high - low) / step)
    for k in range(count + 1):
        c = low + k * step
        x_f = crossing(rising_f, q_f_rev, c)
        x_b = crossing(offset_b, q_b, c)
        if x_f is not None and x_b is not None:
            gaps.append((c, x_f - x_b))
    return gaps


def lobes(gaps):
    """Runs of one sign along c, each as (sign, peak |gap|), from low c to high c."""
    runs = []
    for _, gap in gaps:
        sign = 1 if gap > 0 else -1
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(gap))
        else:
            runs.append([sign, abs(gap)])
    merged = []
    for sign, peak in runs:
        if peak < NOISE_V:
            continue
        if merged and merged[-1][0] == sign:
            merged[-1][1] = max(merged[-1][1], peak)
        else:
            merged.append([sign, peak])
    return merged


def snm(forward, backward, step=2e-4):
    """Side of the largest square in the smaller eye, in volts; 0 when an eye is shut.

    Beyond each stable point the curves cross over again, which gives a thin lobe of the
    opposite sign at each end of the c range. The eyes are the two lobes around the
    metastable crossing: a positive lobe (Q low) above a negative one (Q high).
    """
    runs = lobes(diagonal_gaps(forward, backward, step))
    if not runs:
        raise ValueError("the curves never separate")
    eyes = [(runs[i][1], runs[i + 1][1]) for i in range(len(runs) - 1)
            if runs[i][0] < 0 and runs[i + 1][0] > 0]
    # Ordered by c, the Q-high eye (negative) sits below the Q-low eye (positive).
    if len(eyes) != 1:
        return 0.0
    return min(eyes[0])


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = argv[1:3] if len(argv) >= 3 else [os.path.join(folder, "butterfly_q.txt"),
                                               os.path.join(folder, "butterfly_qb.txt")]
    forward = read_curve(paths[0])
    backward = read_curve(paths[1])
    print(f"rsnm_mv = {snm(forward, backward) * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
