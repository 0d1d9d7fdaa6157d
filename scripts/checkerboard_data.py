#!/usr/bin/env python3
"""Types out the PWLs of the checkerboard bench's address and data sources."""
PERIOD_NS = 20
CYCLES = 128
EDGE_NS = 0.05


def address(cycle):
    # the reads of the inverse pass run from word 31 down to word 0, so that each word is read
    # after the other word of its row has half-selected it
    word = cycle % 32
    if cycle >= 96:
        word = 31 - word
    return word


def level(cycle):
    # word k holds A1 xor A0 in the first pass and its inverse in the second
    word = address(cycle)
    return ((word & 1) ^ ((word >> 1) & 1)) ^ (cycle >= 64)


def points(values):
    out = [f"0 {{{values[0]}*vdd}}"]
    for k in range(1, CYCLES):
        if values[k] != values[k - 1]:
            t = k * PERIOD_NS
            out.append(f"{t}n {{{values[k - 1]}*vdd}} {t + EDGE_NS:g}n {{{values[k]}*vdd}}")
    return out


def source(name, node, values):
    pts = points(values)
    lines = [f"{name} {node} 0 PWL(" + pts[0]]
    for i in range(1, len(pts), 4):
        lines.append("+ " + " ".join(pts[i:i + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def main():
    blocks = []
    for bit in range(5):
        values = [(address(k) >> bit) & 1 for k in range(CYCLES)]
        blocks.append(source(f"va{bit}", f"a{bit}_s", values))
    blocks.append(source("vd", "d_s", [level(k) for k in range(CYCLES)]))
    print("\n".join(blocks))


if __name__ == "__main__":
    main()
