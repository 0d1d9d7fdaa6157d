"""Types out cells/delay_chain.sch."""
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path("cells")
from sheet_logic import sch
# stage lengths, two stages a trim step (tuned for 0.75, 1, 1.25 and 1.5 times code 01)
# The end branch starts at the selected tap, so END_TAP follows SAE_TAP by the same delay at
# every code and the output latch stays open as long at code 11 as at code 01.
cfg = {"L": ["0.42", "0.42", "0.36", "0.36", "0.3", "0.3", "0.45", "0.45"],
       "Lt": ["0.13", "0.95", "0.7", "0.5"]}
Lh = cfg.get("Lh", "0.5"); Ls = cfg.get("Ls", "0.35")
Wn = cfg.get("Wn", "0.3"); Wp = cfg.get("Wp", "0.6")
pins = [("in", "IN"), ("in", "TRIM0"), ("in", "TRIM1"), ("out", "SAE_TAP"), ("out", "END_TAP"), ("io", "VDD"), ("io", "VSS")]
dev = []
k = 1
def inv(a, y, wp, wn, l, rp, rn):
    global k
    dev.append(("p", "MP%d" % k, y, a, "VDD", "VDD", wp, l, rp))
    dev.append(("n", "MN%d" % k, y, a, "VSS", "VSS", wn, l, rn))
    k += 1
stages = cfg.get("L", [Lh] * 2 + [Ls] * 6)
def why(i):
    if i < 2:
        return "long channel, two stages to the first tap"
    return "half a trim step a stage"
prev = "IN"
for i, l in enumerate(stages):
    node = "stage%d" % (i + 1)
    inv(prev, node, Wp, Wn, l, why(i), "same length as its pull-up")
    prev = node
taps = {0: "stage2", 1: "stage4", 2: "stage6", 3: "stage8"}
# trim select
inv("TRIM0", "TRIM0_n", "0.3", "0.15", "0.13", "static select, min size", "min size")
inv("TRIM1", "TRIM1_n", "0.3", "0.15", "0.13", "static select, min size", "min size")
def tg(a, y, on, off):
    global k
    dev.append(("n", "MN%d" % k, y, on, a, "VSS", "0.3", "0.13", "transmission gate"))
    dev.append(("p", "MP%d" % k, y, off, a, "VDD", "0.3", "0.13", "transmission gate"))
    k += 1
tg(taps[0], "select_low", "TRIM0_n", "TRIM0")
tg(taps[1], "select_low", "TRIM0", "TRIM0_n")
tg(taps[2], "select_high", "TRIM0_n", "TRIM0")
tg(taps[3], "select_high", "TRIM0", "TRIM0_n")
tg("select_low", "select", "TRIM1_n", "TRIM1")
tg("select_high", "select", "TRIM1", "TRIM1_n")
# outputs gated by IN so both taps fall as soon as IN falls
def and2(a, b, y, tag):
    global k
    nd = "%s_n" % tag
    st = "%s_stack" % tag
    dev.append(("p", "MP%d" % k, nd, a, "VDD", "VDD", "0.4", "0.13", "NAND2 with IN, fast fall of the tap"))
    dev.append(("p", "MP%d" % (k + 1), nd, b, "VDD", "VDD", "0.4", "0.13", "NAND2 pull-up"))
    dev.append(("n", "MN%d" % k, nd, a, st, "VSS", "0.6", "0.13", "2-stack at 2x width"))
    dev.append(("n", "MN%d" % (k + 1), st, b, "VSS", "VSS", "0.6", "0.13", "2-stack at 2x width"))
    k += 2
    inv(nd, y, "1.0", "0.5", "0.13", "drives the control gates", "2:1 beta")
# end branch from the selected tap
tail = cfg.get("Lt", ["0.13", "0.6", "0.6", "0.6"])
prev = "select"
for i, l in enumerate(tail):
    node = "tail%d" % (i + 1)
    if i == 0:
        inv(prev, node, Wp, Wn, l, "min length, light load on the select node", "same length as its pull-up")
    else:
        inv(prev, node, Wp, Wn, l, "long channel, tap to end delay", "same length as its pull-up")
    prev = node
and2("select", "IN", "SAE_TAP", "sae")
and2(prev, "IN", "END_TAP", "end")
sch(pins, dev, OUT / "delay_chain.sch")
