"""Types out cells/wl_driver.sch."""
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path("cells")
from sheet_logic import sch
pins = [("in", "PA"), ("in", "PB"), ("in", "WLEN"), ("out", "WL"), ("io", "VDD"), ("io", "VSS")]
dev = [
    ("p", "MP1", "nand_out", "PA", "VDD", "VDD", "0.6", "0.13", "NAND3 pull-up, one of three in parallel"),
    ("p", "MP2", "nand_out", "PB", "VDD", "VDD", "0.6", "0.13", "NAND3 pull-up"),
    ("p", "MP3", "nand_out", "WLEN", "VDD", "VDD", "0.6", "0.13", "NAND3 pull-up"),
    ("n", "MN1", "nand_out", "WLEN", "stack_upper", "VSS", "1.2", "0.13", "3-stack at 3x width, WLEN on top as the late input"),
    ("n", "MN2", "stack_upper", "PB", "stack_lower", "VSS", "1.2", "0.13", "3-stack at 3x width"),
    ("n", "MN3", "stack_lower", "PA", "VSS", "VSS", "1.2", "0.13", "3-stack at 3x width"),
    ("p", "MP4", "WL", "nand_out", "VDD", "VDD", "3.0", "0.13", "drives 64 access gates and 16 slices of wire, about 0.13 ns rise at tt"),
    ("n", "MN4", "WL", "nand_out", "VSS", "VSS", "1.2", "0.13", "holds WL low against bitline coupling"),
]
sch(pins, dev, OUT / "wl_driver.sch")
