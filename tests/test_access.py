import pathlib
import tempfile

import access

VDD = 1.2
STOP = 250e-9


def waveform(edges, start_high):
    """Piecewise-linear 0/VDD signal with 50 ps edges at the given times."""
    points = [(0.0, VDD if start_high else 0.0)]
    level = start_high
    for t in edges:
        points.append((t, VDD if level else 0.0))
        level = not level
        points.append((t + 50e-12, VDD if level else 0.0))
    points.append((STOP, VDD if level else 0.0))
    return points


def sample(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (t - t0) * (v1 - v0) / (t1 - t0)
    return points[-1][1]


def table(rise_delays, fall_delays, early_bit=None):
    """Clock and Q bits of the access bench; Q of every bit follows the reads of cycles 3, 4, 5, 9, 10 and 11."""
    clock_edges = []
    for k in range(12):
        clock_edges += [k * 20e-9 + 10e-9, k * 20e-9 + 20e-9]
    clock = waveform(clock_edges, False)
    bits = []
    for bit in range(8):
        # Q starts at 0, rises after read 3, falls after read 4, rises in 5, falls in 9, rises in 10, falls in 11
        edge = lambda k: k * 20e-9 + 10e-9
        rise5 = edge(5) + rise_delays[bit]
        fall11 = edge(11) + fall_delays[bit]
        if early_bit == bit:
            rise5 = edge(5) - 2e-9
        edges = [edge(3) + 1e-9, edge(4) + 1e-9, rise5, edge(9) + 1e-9, edge(10) + 1e-9, fall11]
        bits.append(waveform(edges, False))
    times = sorted({round(t * 1e13) / 1e13 for t in [i * 10e-12 for i in range(int(STOP / 10e-12) + 1)]})
    lines = ["time v(clk) " + " ".join(f"v(q{b})" for b in range(8))]
    for t in times[::5]:
        lines.append(" ".join(f"{x:.6e}" for x in [t, sample(clock, t)] + [sample(b, t) for b in bits]))
    return "\n".join(lines) + "\n"


def write(text):
    path = pathlib.Path(tempfile.mkdtemp()) / "access.txt"
    path.write_text(text)
    return path


def test_known_answer_rising_worst():
    rise = [1.0e-9, 1.2e-9, 2.3e-9, 1.1e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9]
    fall = [1.7e-9] * 8
    t = access.worst_access(access.read_table(write(table(rise, fall))))
    assert abs(t - 2.3e-9) < 5e-12, t


def test_known_answer_falling_worst():
    rise = [1.7e-9] * 8
    fall = [1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 2.3e-9]
    t = access.worst_access(access.read_table(write(table(rise, fall))))
    assert abs(t - 2.3e-9) < 5e-12, t


def test_bit_that_moves_before_the_clock_fails():
    rise = [1.0e-9] * 8
    text = table(rise, rise, early_bit=3)
    try:
        access.worst_access(access.read_table(write(text)))
    except ValueError:
        return
    raise AssertionError("a Q bit moving before the clock edge was accepted")


def test_crossing_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert access.crossing(times, values, 0.5, True, 0.0, 3.0) == 0.5
    assert access.crossing(times, values, 0.5, False, 0.0, 3.0) == 2.5


def test_missing_file_fails():
    try:
        access.read_table(pathlib.Path(tempfile.mkdtemp()) / "access.txt")
    except OSError:
        return
    raise AssertionError("a missing file was accepted")


def test_garbled_table_fails():
    text = table([1e-9] * 8, [1e-9] * 8).split("\n")
    text[100] = text[100].rsplit(" ", 1)[0]
    try:
        access.read_table(write("\n".join(text)))
    except ValueError:
        return
    raise AssertionError("a short line was accepted")


def test_no_header_fails():
    text = table([1e-9] * 8, [1e-9] * 8).split("\n", 1)[1]
    try:
        access.read_table(write(text))
    except ValueError:
        return
    raise AssertionError("a table without its header was accepted")
