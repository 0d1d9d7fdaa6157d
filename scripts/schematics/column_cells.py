"""Types out cells/write_driver.sch, sense_amp.sch, mux_leg.sch and dout.sch."""
import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path("cells")
from sheet_column import sch

STACK_W = 0.6
E = lambda key, default: default
IN_W, IN_L = E("IN_W", 8.0), E("IN_L", 0.15)
TAIL_W = E("TAIL_W", 0.3)
TAIL_L = E("TAIL_L", 0.3)
XN_W, XN_L = E("XN_W", 2.0), E("XN_L", 0.4)
XP_W, XP_L = E("XP_W", 0.6), E("XP_L", 0.2)
SRP_W, SRN_W = E("SRP_W", 0.3), E("SRN_W", 0.15)
C = str(OUT) + "/"

def inv(tag, a, y, wp, wn, reason, vdd="VDD", vss="VSS"):
    return [(f"MP{tag}", "p", y, a, vdd, vdd, wp, 0.13, reason),
            (f"MN{tag}", "n", y, a, vss, vss, wn, 0.13, reason)]

def nand2(tag, a, b, y, wp, wn, reason):
    return [(f"MP{tag}A", "p", y, a, "VDD", "VDD", wp, 0.13, reason),
            (f"MP{tag}B", "p", y, b, "VDD", "VDD", wp, 0.13, reason),
            (f"MN{tag}A", "n", y, a, f"{y.lower()}_mid", "VSS", wn, 0.13, reason),
            (f"MN{tag}B", "n", f"{y.lower()}_mid", b, "VSS", "VSS", wn, 0.13, reason)]

def nor2(tag, a, b, y, wp, wn, reason):
    return [(f"MP{tag}A", "p", f"{y.lower()}_mid", a, "VDD", "VDD", wp, 0.13, reason),
            (f"MP{tag}B", "p", y, b, f"{y.lower()}_mid", "VDD", wp, 0.13, reason),
            (f"MN{tag}A", "n", y, a, "VSS", "VSS", wn, 0.13, reason),
            (f"MN{tag}B", "n", y, b, "VSS", "VSS", wn, 0.13, reason)]

# write driver
w = STACK_W
dev = []
dev += inv("EN", "WDEN_COL", "enable_b", 0.3, 0.15, "min size, local enable")
dev += inv("D", "D", "data_b", 0.3, 0.15, "min size, local data")
dev += nor2("BL", "enable_b", "D", "pull_bl", 0.6, 0.15, "min size, drives one gate")
dev += nor2("BLB", "enable_b", "data_b", "pull_blb", 0.6, 0.15, "min size, drives one gate")
dev += [("MN1", "n", "BL", "WDEN_COL", "mid_bl", "VSS", w, 0.13, "write stack, min L leaks least"),
        ("MN2", "n", "mid_bl", "pull_bl", "VSS", "VSS", w, 0.13, "write stack, min L leaks least"),
        ("MN3", "n", "BLB", "WDEN_COL", "mid_blb", "VSS", w, 0.13, "write stack, min L leaks least"),
        ("MN4", "n", "mid_blb", "pull_blb", "VSS", "VSS", w, 0.13, "write stack, min L leaks least")]
sch([("io", "BL"), ("io", "BLB"), ("in", "D"), ("in", "WDEN_COL"), ("io", "VDD"), ("io", "VSS")], dev, C + "write_driver.sch")

# sense amplifier
dev = [("MTAIL", "n", "tail", "SAE_COL", "VSS", "VSS", TAIL_W, TAIL_L, "weak tail, inputs integrate at low overdrive"),
       ("MIN1", "n", "drain_l", "BL", "tail", "VSS", IN_W, IN_L, "wide input pair, gain and area for offset"),
       ("MIN2", "n", "drain_r", "BLB", "tail", "VSS", IN_W, IN_L, "wide input pair, gain and area for offset"),
       ("MX1", "n", "out_l", "out_r", "drain_l", "VSS", XN_W, XN_L, "latch, area for offset"),
       ("MX2", "n", "out_r", "out_l", "drain_r", "VSS", XN_W, XN_L, "latch, area for offset"),
       ("MPX1", "p", "out_l", "out_r", "VDD", "VDD", XP_W, XP_L, "small, larger raised offset"),
       ("MPX2", "p", "out_r", "out_l", "VDD", "VDD", XP_W, XP_L, "small, larger raised offset"),
       ("MR1", "p", "out_l", "SAE_COL", "VDD", "VDD", 0.3, 0.13, "reset, min L"),
       ("MR2", "p", "out_r", "SAE_COL", "VDD", "VDD", 0.3, 0.13, "reset, min L"),
       ("MR3", "p", "drain_l", "SAE_COL", "VDD", "VDD", 0.3, 0.13, "reset, min L"),
       ("MR4", "p", "drain_r", "SAE_COL", "VDD", "VDD", 0.3, 0.13, "reset, min L")]
dev += [("MPSET", "p", "OUT", "out_l", "VDD", "VDD", SRP_W, 0.13, "min load on latch node"),
        ("MPSETF", "p", "OUT", "out_b", "VDD", "VDD", 0.3, 0.13, "set-reset feedback"),
        ("MNSETF", "n", "OUT", "out_b", "set_mid", "VSS", 0.3, 0.13, "set-reset feedback"),
        ("MNSET", "n", "set_mid", "out_l", "VSS", "VSS", SRN_W, 0.13, "min load, next to ground"),
        ("MPRST", "p", "out_b", "out_r", "VDD", "VDD", SRP_W, 0.13, "min load on latch node"),
        ("MPRSTF", "p", "out_b", "OUT", "VDD", "VDD", 0.3, 0.13, "set-reset feedback"),
        ("MNRSTF", "n", "out_b", "OUT", "rst_mid", "VSS", 0.3, 0.13, "set-reset feedback"),
        ("MNRST", "n", "rst_mid", "out_r", "VSS", "VSS", SRN_W, 0.13, "min load, next to ground")]
sch([("io", "BL"), ("io", "BLB"), ("in", "SAE_COL"), ("out", "OUT"), ("io", "VDD"), ("io", "VSS")], dev, C + "sense_amp.sch")

# mux leg
dev = []
dev += nand2("SAE", "SAE", "SEL", "sae_b", 0.4, 0.4, "gate for column enable")
dev += inv("SAE", "sae_b", "SAE_COL", 1.0, 0.5, "drives tail and four resets")
dev += nand2("WR", "WDEN", "SEL", "wden_b", 0.3, 0.3, "gate for column enable")
dev += inv("WR", "wden_b", "WDEN_COL", 0.6, 0.3, "drives driver stack gates")
dev += inv("SEL", "SEL", "sel_b", 0.3, 0.15, "min size")
dev += inv("OUT", "SA_OUT", "out_b", 0.3, 0.15, "min size")
dev += [("MPT1", "p", "tri_p", "out_b", "VDD", "VDD", 1.0, 0.13, "data line pull-up"),
        ("MPT2", "p", "DOUT", "sel_b", "tri_p", "VDD", 1.0, 0.13, "data line pull-up"),
        ("MNT2", "n", "DOUT", "SEL", "tri_n", "VSS", 0.5, 0.13, "data line pull-down"),
        ("MNT1", "n", "tri_n", "out_b", "VSS", "VSS", 0.5, 0.13, "data line pull-down")]
sch([("in", "SEL"), ("in", "SAE"), ("in", "WDEN"), ("in", "SA_OUT"), ("out", "SAE_COL"), ("out", "WDEN_COL"),
     ("out", "DOUT"), ("io", "VDD"), ("io", "VSS")], dev, C + "mux_leg.sch")

# output latch
dev = []
dev += inv("LE", "LE", "le_b", 0.3, 0.15, "min size")
dev += [("MPI1", "p", "in_p", "DIN", "VDD", "VDD", 0.3, 0.13, "input gate, min L"),
        ("MPI2", "p", "hold", "le_b", "in_p", "VDD", 0.3, 0.13, "input gate, min L"),
        ("MNI2", "n", "hold", "LE", "in_n", "VSS", 0.3, 0.13, "input gate, min L"),
        ("MNI1", "n", "in_n", "DIN", "VSS", "VSS", 0.3, 0.13, "input gate, min L")]
dev += inv("FB", "hold", "keep", 0.3, 0.15, "min size keeper")
dev += [("MPF1", "p", "fb_p", "keep", "VDD", "VDD", 0.15, 0.13, "keeper, weaker than input"),
        ("MPF2", "p", "hold", "LE", "fb_p", "VDD", 0.15, 0.13, "keeper, weaker than input"),
        ("MNF2", "n", "hold", "le_b", "fb_n", "VSS", 0.15, 0.13, "keeper, weaker than input"),
        ("MNF1", "n", "fb_n", "keep", "VSS", "VSS", 0.15, 0.13, "keeper, weaker than input")]
dev += inv("Q", "hold", "Q", 1.0, 0.5, "drives 10 fF")
sch([("in", "DIN"), ("in", "LE"), ("out", "Q"), ("io", "VDD"), ("io", "VSS")], dev, C + "dout.sch")
