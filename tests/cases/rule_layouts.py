#!/usr/bin/env python3
"""Writes the small layouts that the tests of scripts/kit_rules.py measure."""
import pathlib
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def um(*values):
    return [int(round(v * 1000)) for v in values]


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*um(*box)))
    layout.write(str(folder / f"{name}.gds"))


def tie(x, y):
    # p+ active with a contact, outside any well
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def nplus(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1))]


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # TIE DISTANCE
    write(folder, "tie_11um", nplus(0, 0) + tie(11, 0))
    write(folder, "tie_worst_right_last", tie(0, 0) + nplus(-9, 0) + nplus(16, 0))
    write(folder, "tie_worst_right_first", nplus(16, 0) + nplus(-9, 0) + tie(0, 0))
    write(folder, "tie_25um", nplus(0, 0) + tie(25, 0))
    write(folder, "tie_in_well_only", nplus(0, 0) + tie(5, 0) + [(NWELL, (4, -1, 7, 2))])
    write(folder, "tie_none", nplus(0, 0))
    write(folder, "tie_nplus_in_well", tie(0, 0) + nplus(40, 0) + [(NWELL, (39, -1, 42, 2))])

    # WIDE METAL
    base = tie(0, -5)
    write(folder, "m1_wide_0p20", base + [(METAL1, (0, 0, 3, 0.4)), (METAL1, (0, 0.6, 3, 0.76))])
    write(folder, "m1_narrow_first_0p20", base + [(METAL1, (0, 0.6, 3, 0.76)), (METAL1, (0, 0, 3, 0.4))])
    write(folder, "m1_wide_0p25", base + [(METAL1, (0, 0, 3, 0.4)), (METAL1, (0, 0.65, 3, 0.81))])
    write(folder, "m1_short_run_0p20", base + [(METAL1, (0, 0, 3, 0.4)), (METAL1, (2.5, 0.6, 3.3, 0.76))])
    write(folder, "m1_narrow_pair_0p19", base + [(METAL1, (0, 0, 3, 0.2)), (METAL1, (0, 0.39, 3, 0.55))])
    write(folder, "m2_wide_0p23", base + [(METAL2, (0, 0, 0.5, 4)), (METAL2, (0.73, 0, 0.93, 4))])
    write(folder, "m2_very_wide_0p5", base + [(METAL2, (0, 0, 12, 12)), (METAL2, (12.5, 0, 23, 12))])
    write(folder, "tm2_wide_4", base + [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 12, 60))])
    (folder / "garbled.gds").write_text("this is not a GDS stream\n")


if __name__ == "__main__":
    main(sys.argv[1])
