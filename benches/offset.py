#!/usr/bin/env python3
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from threshold_search import BALANCED, SearchError, Unresolved, decision, find_threshold, parse_answer, split_at  # noqa: E402

SPLIT_RANGE = 0.06  # V either side of zero, about 6 sigma of the design target
RESOLUTION = 0.5e-3
COMMON_DROP = 0.1  # V below VDDA, about the bitline common mode at SAE in a read
COUPLING = 0.5e-15  # F from each step source onto its bitline
GAIN = 60.0  # step volts per bitline volt, about (coupling + bitline) / coupling
MARKER = "@@"

DECK = """Sense amplifier offset on the column, bitlines floating on their own capacitance
.include {header}
.include {netlist}
{levels}
.options method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {{vdd}}
VDDA vdda 0 {{vdda}}

* CONTROL
* PRE_N releases the precharge at 0.5 ns, the split is coupled on at 0.7 ns and SAE rises at 1.0 ns.
* The decision is read 3 ns after SAE: near zero split at ss, 1.08 V and 85 C the latch takes
* over 1.5 ns to resolve.
VPRE pre_source 0 pulse(0 {{vdd}} 0.5n 100p 100p 10n 20n)
RPRE pre_source pre_n 1k
VSAE sae_source 0 pulse(0 {{vdd}} 1.0n 100p 100p 10n 20n)
RSAE sae_source sae 1k
RSEL vdd sel 1k
RWDEN wden 0 1k
RDATA data 0 1k
RWL wl 0 1k

* SPLIT
* Each bitline floats once the precharge is off. A step source couples the split on through a
* small capacitor, so no source holds the bitline when the amplifier kicks it back.
VSTEP step 0 pulse(0 1 0.7n 100p 100p 10n 20n)
VLEVEL_BL level_bl 0 0
VLEVEL_BLB level_blb 0 0
BCOUPLE_BL couple_bl 0 V = v(step) * v(level_bl)
BCOUPLE_BLB couple_blb 0 V = v(step) * v(level_blb)
CCOUPLE_BL couple_bl bl {coupling}
CCOUPLE_BLB couple_blb blb {coupling}

* CIRCUIT
Xcolumn bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n sae wden sel data dout
+ vdd vdda 0 0 column
* data line estimate, 40 um of wire, and the output latch's input
CDOUT dout 0 8f

* START STATE
* The set-reset latch starts low in every comparison, because the last result moves the
* threshold by about 1 mV.
.ic v(Xcolumn.{sa_out})=0 v(Xcolumn.{out_b})={{vdd}}
{cells}

* ANALYSIS
* one transient a comparison, sent through the pipe
.end
"""

# Only the level sources are altered between comparisons, so the mismatch drawn when the
# deck was read stays the same for the whole search.
COMPARE = """destroy all
alter vlevel_bl dc = {bl}
alter vlevel_blb dc = {blb}
tran 10p 4.7n
let diff = v(bl) - v(blb)
meas tran split find diff when v(sae)={half} rise=1
meas tran outl find v(Xcolumn.{out_l}) at=4.0n
meas tran outr find v(Xcolumn.{out_r}) at=4.0n
meas tran line find v(dout) at=4.6n
echo {marker} $&outl $&outr $&line {vdd} $&split
"""


def probe_names(netlist_text):
    """Inner nets of the amplifier, as the schematic or the flat extracted column names them."""
    flat = "xperiphery_xsense_out_l" in netlist_text.lower()
    join = "_" if flat else "."
    return {name: join.join(path) for name, path in {
        "out_l": ("xperiphery", "xsense", "out_l"), "out_r": ("xperiphery", "xsense", "out_r"),
        "out_b": ("xperiphery", "xsense", "out_b"), "sa_out": ("xperiphery", "sa_out")}.items()}


def cell_state():
    # alternating data down the column, as a checkerboard leaves it
    lines = []
    for row in range(16):
        one = row % 2
        lines.append(f".ic v(Xcolumn.q{row})={{vdda*{one}}} v(Xcolumn.qb{row})={{vdda*{1 - one}}}")
    return "\n".join(lines)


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
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    netlist_text = netlist.read_text()
    names = probe_names(netlist_text)

    # The schematic column is a hand-written level; the drawn one comes flat in the netlist.
    levels = "" if ".subckt column " in netlist_text.lower() else f".include {ROOT}/spice/column.spice"
    deck = folder / "offset.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, levels=levels,
                                coupling=f"{COUPLING:.3e}", cells=cell_state(), **names))

    measured = {}
    steps = []
    with open(folder / "ngspice.log", "w") as log:
        simulator = Simulator(deck, log)
        try:
            def compare(split):
                bl = -GAIN * (COMMON_DROP - split / 2)
                blb = -GAIN * (COMMON_DROP + split / 2)
                answer = simulator.send(COMPARE.format(bl=f"{bl:.6f}", blb=f"{blb:.6f}", half=f"{vdd / 2:.6f}",
                                                       marker=MARKER, vdd=vdd, **names))
                if answer is None:
                    raise SearchError(f"no answer at {split * 1e3:.3f} mV")
                values = parse_answer(answer, MARKER)
                if len(values) != 5:
                    raise SearchError(f"expected 5 numbers, got {answer!r}")
                measured[split] = values[4]
                try:
                    result = decision(*values[:4])
                except Unresolved:
                    result = BALANCED
                steps.append(f"{split * 1e3:9.3f} mV  {result if result == BALANCED else int(result)}  {answer}")
                return result

            threshold, count = find_threshold(compare, -SPLIT_RANGE, SPLIT_RANGE, RESOLUTION)
        finally:
            simulator.close()
            (folder / "offset_steps.txt").write_text("\n".join(steps) + "\n")

    offset = split_at(measured, threshold)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"comparisons: {count}, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.2f} s")
    print(f"offset_mv = {offset * 1e3:.3f}")  # BL - BLB at SAE at which OUT turns high


if __name__ == "__main__":
    try:
        main()
    except (SearchError, KeyError, OSError, ValueError) as error:
        print(f"offset search failed: {error}", file=sys.stderr)
        sys.exit(1)
