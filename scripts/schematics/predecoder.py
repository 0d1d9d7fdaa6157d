"""Types out cells/predecoder.sch."""
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path("cells")
from sheet_logic import sch
pins = [("in", "A0"), ("in", "A1"), ("out", "Y0"), ("out", "Y1"), ("out", "Y2"), ("out", "Y3"), ("io", "VDD"), ("io", "VSS")]
dev = [
    ("p", "MP1", "A0_n", "A0", "VDD", "VDD", "0.8", "0.13", "drives two NAND inputs"),
    ("n", "MN1", "A0_n", "A0", "VSS", "VSS", "0.4", "0.13", "2:1 beta"),
    ("p", "MP2", "A1_n", "A1", "VDD", "VDD", "0.8", "0.13", "drives two NAND inputs"),
    ("n", "MN2", "A1_n", "A1", "VSS", "VSS", "0.4", "0.13", "2:1 beta"),
]
terms = {0: ("A1_n", "A0_n"), 1: ("A1_n", "A0"), 2: ("A1", "A0_n"), 3: ("A1", "A0")}
k = 3
for y in range(4):
    hi, lo = terms[y]
    nand = "nand%d" % y
    dev += [
        ("p", "MP%d" % k, nand, hi, "VDD", "VDD", "0.6", "0.13", "NAND2 pull-up"),
        ("p", "MP%d" % (k + 1), nand, lo, "VDD", "VDD", "0.6", "0.13", "NAND2 pull-up"),
        ("n", "MN%d" % k, nand, hi, "stack%d" % y, "VSS", "0.8", "0.13", "2-stack at 2x width"),
        ("n", "MN%d" % (k + 1), "stack%d" % y, lo, "VSS", "VSS", "0.8", "0.13", "2-stack at 2x width"),
        ("p", "MP%d" % (k + 2), "Y%d" % y, nand, "VDD", "VDD", "1.6", "0.13", "four wordline driver inputs and wire"),
        ("n", "MN%d" % (k + 2), "Y%d" % y, nand, "VSS", "VSS", "0.8", "0.13", "2:1 beta"),
    ]
    k += 3
sch(pins, dev, OUT / "predecoder.sch")
