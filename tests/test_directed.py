"""Write 0 and 1, read both, write 1 again: Q must hold until the next read (DR1)."""
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["bitcell", "precharge", "write_driver", "sense_amp", "mux_leg", "dout",
         "wl_driver", "predecoder", "delay_chain"]
LEVELS = ["sram32x8", "control", "decoder", "column"]

# cycle: word expected on Q just before the next clock edge
EXPECTED = {2: 0x55, 3: 0xAA, 4: 0xAA, 5: 0x33, 6: 0x55}


def deck():
    lines = ["* DR1 directed sequence at tt_1p20V_27C",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             ".temp 27",
             ".param vdd=1.2 vdda=1.2",
             f".include {STDCELLS}"]
    for cell in CELLS:
        netlist = ROOT / "build/xschem" / f"{cell}.spice"
        if not netlist.exists():
            raise FileNotFoundError(f"{netlist}: run make netlists first")
        lines.append(f".include {netlist}")
    lines += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]
    lines.append(f".include {ROOT}/benches/pin_drivers.inc")
    lines.append(f".include {ROOT}/benches/array_state.inc")
    lines.append((ROOT / "tests/cases/dr1.sp").read_text())
    return "\n".join(lines) + "\n"


def q_levels(log):
    levels = {}
    for cycle, bit, value in re.findall(r"^Q cycle (\d+) bit (\d+) = (\S+)", log, re.M):
        levels[int(cycle), int(bit)] = float(value)
    return levels


def test_partner_column_sequence():
    folder = pathlib.Path(tempfile.mkdtemp())
    (folder / "dr1.sp").write_text(deck())
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", "dr1.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=1800)
    levels = q_levels(run.stdout)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert len(levels) == 8 * len(EXPECTED), f"{len(levels)} Q levels printed"
    wrong = []
    for cycle, word in EXPECTED.items():
        for bit in range(8):
            expect = 1.2 * ((word >> bit) & 1)
            if abs(levels[cycle, bit] - expect) > 0.24:
                wrong.append(f"cycle {cycle} bit {bit}: {levels[cycle, bit]:.3f} V")
    assert not wrong, "; ".join(wrong)


def test_level_parser_reads_every_line():
    log = "Q cycle 2 bit 0 = 1.19e+00\nQ cycle 2 bit 1 = 3.0e-03\nnoise\n"
    assert q_levels(log) == {(2, 0): 1.19, (2, 1): 0.003}
