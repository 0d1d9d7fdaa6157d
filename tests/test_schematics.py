"""The leaf schematics typed out by scripts/schematics equal what those scripts write now."""
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = {
    "wl_driver.py": ["wl_driver"],
    "predecoder.py": ["predecoder"],
    "delay_chain.py": ["delay_chain"],
    "column_cells.py": ["write_driver", "sense_amp", "mux_leg", "dout"],
}


def test_generated_schematics_match():
    folder = pathlib.Path(tempfile.mkdtemp())
    stale = []
    for script, cells in SCRIPTS.items():
        subprocess.run([sys.executable, str(ROOT / "scripts/schematics" / script), str(folder)], check=True)
        for cell in cells:
            if (folder / f"{cell}.sch").read_text() != (ROOT / "cells" / f"{cell}.sch").read_text():
                stale.append(cell)
    assert not stale, f"edited by hand since generated: {stale}"
