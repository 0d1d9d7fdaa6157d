"""Writes an xschem leaf schematic from a device list."""
import sys
# devices: list of (kind, name, d, g, s, b, w, l, reason); pins: list of (kind, name)
def sch(pins, devices, path):
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
    for i, (kind, name) in enumerate(pins):
        out.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (sym[kind], i * 40, i + 1, name))
    lab = 0
    for j, (kind, name, d, g, s, b, w, l, reason) in enumerate(devices):
        x = (j % 6) * 500
        y = (j // 6) * 300
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=1 m=1 model=%s spiceprefix=X}" % (model, x, y, name, l, w, model))
        if kind == "n":
            top, bot = d, s
        else:
            top, bot = s, d
        for (px, py, net, flip) in ((x - 20, y, g, 0), (x + 20, y - 30, top, 1), (x + 20, y + 30, bot, 1), (x + 20, y, b, 1)):
            lab += 1
            out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (px, py, flip, lab, net))
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 60, y - 20))
    open(path, "w").write("\n".join(out) + "\n")
