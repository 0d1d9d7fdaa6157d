"""Writes an xschem leaf schematic from a device list."""
import sys

def sch(ports, devices, path):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    y = 0
    for i, (kind, name) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        x = -400 if kind != "out" else -300
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{i+1} lab={name}}}")
        y += 40
    label = 0
    for k, (name, typ, d, g, s, b, w, l, reason) in enumerate(devices):
        col, row = k % 4, k // 4
        x, y = col * 400, row * 250
        sym = "sg13g2_pr/sg13_lv_nmos.sym" if typ == "n" else "sg13g2_pr/sg13_lv_pmos.sym"
        model = "sg13_lv_nmos" if typ == "n" else "sg13_lv_pmos"
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 model={model} spiceprefix=X}}")
        if typ == "n":
            top, bot = d, s
        else:
            top, bot = s, d
        pins = [(x - 20, y, 0, g), (x + 20, y - 30, 1, top), (x + 20, y + 30, 1, bot), (x + 20, y, 1, b)]
        for px, py, flip, net in pins:
            label += 1
            lines.append(f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{w}/{l}, {reason}}} {x + 60} {y + 45} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
