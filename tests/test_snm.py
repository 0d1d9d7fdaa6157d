import os
import pathlib
import tempfile

import snm

CASES = pathlib.Path(__file__).resolve().parent / "cases"
POINTS = 1001


def step(level, trip):
    """Inverter with a 1 mV transition at trip, from 1 V to 0 V."""
    fraction = min(max((level - trip) / 0.001 + 0.5, 0.0), 1.0)
    return 1.0 - fraction


def sweep():
    return [k / (POINTS - 1) for k in range(POINTS)]


def forward_curve(transfer):
    """QB against a forced Q, as (q, qb)."""
    q = sweep()
    return q, [transfer(x) for x in q]


def backward_curve(transfer):
    """Q against a forced QB, as (q, qb)."""
    qb = sweep()
    return [transfer(y) for y in qb], qb


def write_curve(path, curve):
    q, qb = curve
    with open(path, "w") as handle:
        for x, y in zip(q, qb):
            handle.write(f" {x:.10e}  {x:.10e}  {x:.10e}  {y:.10e}\n")


# KNOWN ANSWERS
# With step inverters tripping at a (QB of Q) and b (Q of QB), the Q-low eye is
# min(a, 1 - b) on a side and the Q-high eye min(1 - a, b).

def test_low_eye_smaller():
    forward = forward_curve(lambda x: step(x, 0.4))
    backward = backward_curve(lambda y: step(y, 0.7))
    assert abs(snm.snm(forward, backward) - 0.3) < 0.003


def test_high_eye_smaller():
    forward = forward_curve(lambda x: step(x, 0.75))
    backward = backward_curve(lambda y: step(y, 0.4))
    assert abs(snm.snm(forward, backward) - 0.25) < 0.003


def test_symmetric_cell():
    forward = forward_curve(lambda x: step(x, 0.5))
    backward = backward_curve(lambda y: step(y, 0.5))
    assert abs(snm.snm(forward, backward) - 0.5) < 0.003


def test_swapped_curves_are_refused():
    forward = forward_curve(lambda x: step(x, 0.4))
    backward = backward_curve(lambda y: step(y, 0.7))
    try:
        snm.snm(backward, forward)
    except ValueError:
        return
    raise AssertionError("a swapped pair of curves gave a margin")


def test_one_stable_point_gives_zero():
    forward = forward_curve(lambda x: 1.0 - 0.3 * x)
    backward = backward_curve(lambda y: step(y, 0.5))
    assert snm.snm(forward, backward) == 0.0


# FILES

def test_files_round_trip():
    with tempfile.TemporaryDirectory() as folder:
        paths = [os.path.join(folder, name) for name in ("q.txt", "qb.txt")]
        write_curve(paths[0], forward_curve(lambda x: step(x, 0.75)))
        write_curve(paths[1], backward_curve(lambda y: step(y, 0.4)))
        forward = snm.read_curve(paths[0])
        backward = snm.read_curve(paths[1])
    assert abs(snm.snm(forward, backward) - 0.25) < 0.003


def test_missing_file_raises():
    try:
        snm.main(["snm.py", str(CASES / "no_such_curve.txt"), str(CASES / "no_such_curve.txt")])
    except OSError:
        return
    raise AssertionError("a missing curve file gave a margin")


def test_garbled_file_raises():
    for name in ("butterfly_short_row.txt", "butterfly_nan.txt", "butterfly_truncated.txt"):
        try:
            snm.read_curve(CASES / name)
        except ValueError:
            continue
        raise AssertionError(f"{name} was read as a curve")


def test_flat_curve_raises():
    forward = forward_curve(lambda x: 0.5)
    forward = ([0.5] * POINTS, forward[1])
    backward = backward_curve(lambda y: step(y, 0.5))
    try:
        snm.snm(forward, backward)
    except ValueError:
        return
    raise AssertionError("a curve whose forced node never moved gave a margin")
