#!/usr/bin/env python3
"""Types out the PWL of the checkerboard bench's data source."""
PERIOD_NS = 20
CYCLES = 128
EDGE_NS = 0.05


def level(cycle):
    # word k holds A1 xor A0 in the first pass and its inverse in the second
    address = cycle % 32
    return ((address & 1) ^ ((address >> 1) & 1)) ^ (cycle >= 64)


def points():
    values = [level(k) for k in range(CYCLES)]
    out = [f"0 {{{values[0]}*vdd}}"]
    for k in range(1, CYCLES):
        if values[k] != values[k - 1]:
            t = k * PERIOD_NS
            out.append(f"{t}n {{{values[k - 1]}*vdd}} {t + EDGE_NS:g}n {{{values[k]}*vdd}}")
    return out


def main():
    pts = points()
    lines = ["vd d_s 0 PWL(" + pts[0]]
    for i in range(1, len(pts), 4):
        lines.append("+ " + " ".join(pts[i:i + 4]))
    lines[-1] += ")"
    print("\n".join(lines))


if __name__ == "__main__":
    main()
