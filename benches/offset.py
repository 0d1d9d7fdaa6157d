#!/usr/bin/env python3
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from threshold_search import SearchError, decision, find_threshold, parse_answer  # noqa: E402

SPLIT_RANGE = 0.06  # V either side of zero, about 6 sigma of the design target
RESOLUTION = 0.5e-3
MARKER = "@@"

DECK = """Sense amplifier offset through its mux leg
.include {header}
.include {netlist}
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {{vdd}}
VDDA vdda 0 {{vdda}}

* STIMULUS
VBL bl_source 0 {common}
VBLB blb_source 0 {common}
RBL bl_source bl 2k
RBLB blb_source blb 2k
VSAE sae_source 0 pulse(0 {{vdd}} 0.3n 100p 100p 2.8n 10n)
RSAE sae_source sae 1k
RSEL vdd sel 1k
RWDEN wden 0 1k
RDATA data 0 1k
RLE le 0 1k

* CIRCUIT
Xleg sel sae wden sa_out sae_col wden_col dout vdd 0 mux_leg
Xamp bl blb sae_col sa_out vdd 0 sense_amp
Xdriver bl blb data wden_col vdd 0 write_driver
Xlatch dout le q vdd 0 dout
* bitline estimate, 16 cells of wire and junctions
CBL bl 0 20f
CBLB blb 0 20f
* data line estimate, 40 um of wire
CDOUT dout 0 6f
CQ q 0 10f
* The latch starts low in every comparison, because the last result moves the threshold by about 1 mV.
.ic v(sa_out)=0 v(xamp.out_b)={vdd} v(xlatch.hold)={vdd}

* ANALYSIS
* one transient a comparison, sent through the pipe
.end
"""

# Only the sources are altered between comparisons, so the mismatch drawn when the
# deck was read stays the same for the whole search.
COMPARE = """destroy all
alter vbl dc = {bl}
alter vblb dc = {blb}
tran 20p 4n
meas tran outl find v(xamp.out_l) at=3n
meas tran outr find v(xamp.out_r) at=3n
meas tran line find v(dout) at=3.8n
echo {marker} $&outl $&outr $&line {vdd}
"""


class Simulator:
    def __init__(self, deck, log):
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=deck.parent)
        self.send("set num_threads=1\n")

    def send(self, commands):
        """Runs commands and returns the answer line; any error in between raises."""
        self.process.stdin.write(commands + f"echo {MARKER}end\n")
        self.process.stdin.flush()
        answer = None
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SearchError("ngspice stopped")
            self.log.write(line)
            text = line.strip()
            if text == f"{MARKER}end":
                return answer
            lowered = text.lower()
            if "error" in lowered or "too small" in lowered or "failed" in lowered or "aborted" in lowered:
                raise SearchError(f"ngspice: {text}")
            if text.startswith(MARKER + " "):
                answer = text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        try:
            self.process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdda = float(os.environ["SIGNOFF_VDDA"])
    common = vdda - 0.1

    deck = folder / "offset.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                common=f"{common:.6f}", vdd=f"{vdd:.6f}"))

    steps = []
    with open(folder / "ngspice.log", "w") as log:
        simulator = Simulator(deck, log)
        try:
            def compare(split):
                answer = simulator.send(COMPARE.format(bl=f"{common + split / 2:.7f}", blb=f"{common - split / 2:.7f}",
                                                       marker=MARKER, vdd=vdd))
                if answer is None:
                    raise SearchError(f"no answer at {split * 1e3:.3f} mV")
                result = decision(*parse_answer(answer, MARKER))
                steps.append(f"{split * 1e3:9.3f} mV  {int(result)}  {answer}")
                return result

            threshold, count = find_threshold(compare, -SPLIT_RANGE, SPLIT_RANGE, RESOLUTION)
        finally:
            simulator.close()
            (folder / "offset_steps.txt").write_text("\n".join(steps) + "\n")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"comparisons: {count}, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.2f} s")
    print(f"offset_mv = {threshold * 1e3:.3f}")  # BL - BLB at which OUT turns high


if __name__ == "__main__":
    try:
        main()
    except (SearchError, KeyError, OSError, ValueError) as error:
        print(f"offset search failed: {error}", file=sys.stderr)
        sys.exit(1)
