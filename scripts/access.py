#!/usr/bin/env python3
"""Read access time of the macro from the access bench's waveform table."""
import os
import pathlib
import sys

PERIOD = 20e-9
EDGE = 10e-9                      # CLK rises this long after each cycle starts
BITS = 8

# cycle: (Q before, Q after) of the reads whose access time is taken
MEASURED = {5: (0, 1), 11: (1, 0)}
# cycle: Q that the read must leave, checked before the next clock edge
CHECKED = {3: 1, 4: 0, 5: 1, 9: 0, 10: 1, 11: 0}


def read_table(path):
    """Columns of an ngspice wrdata file with one time column and a header line."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].lower().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header with a time column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: no data")
    return columns


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] at which values cross level in the given direction."""
    for i in range(1, len(times)):
        if times[i] < start or times[i - 1] > stop:
            continue
        before, after = values[i - 1], values[i]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            t = times[i - 1] + (level - before) * (times[i] - times[i - 1]) / (after - before)
            if start <= t <= stop:
                return t
    return None


def value_at(times, values, when):
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            share = (when - times[i - 1]) / span if span else 1.0
            return values[i - 1] + share * (values[i] - values[i - 1])
    raise ValueError(f"no sample at {when:.3e} s")


def access_time(columns, cycle, rising):
    """CLK at 50 % to the last of the Q bits crossing 50 % in one read cycle."""
    times = columns["time"]
    clock = columns["v(clk)"]
    level = max(clock) / 2
    start = cycle * PERIOD
    stop = start + PERIOD + EDGE
    edge = crossing(times, clock, level, True, start, stop)
    if edge is None:
        raise ValueError(f"cycle {cycle}: no clock edge")
    last = None
    for bit in range(BITS):
        t = crossing(times, columns[f"v(q{bit})"], level, rising, edge, stop)
        if t is None:
            raise ValueError(f"cycle {cycle}: Q{bit} did not {'rise' if rising else 'fall'}")
        last = t if last is None else max(last, t)
    return last - edge


def check_reads(columns):
    times = columns["time"]
    high = max(columns["v(clk)"])
    for cycle, expect in CHECKED.items():
        when = (cycle + 1) * PERIOD + EDGE - 1e-9
        for bit in range(BITS):
            value = value_at(times, columns[f"v(q{bit})"], when)
            if abs(value - expect * high) > 0.2 * high:
                raise ValueError(f"cycle {cycle}: Q{bit} = {value:.3f} V, {expect} expected")


def worst_access(columns):
    check_reads(columns)
    return max(access_time(columns, cycle, after > before) for cycle, (before, after) in MEASURED.items())


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = read_table(folder / "access.txt")
    print(f"t_access_ns = {worst_access(columns) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
