# sram32x8

sram32x8 is a 256-bit single-port SRAM macro, 32 words of 8 bits, for the packet buffer of a
low-power radio. It is built at transistor level from IHP SG13G2 sg13_lv devices and runs from
1.08 to 1.32 V over -20 to 85 C. Its main figure is standby leakage: the radio keeps its packet
buffer between bursts, so the retention current sets its sleep budget.

The array is 16 rows by 16 columns of a stacked-access 8T cell. Each access device of a 6T core
has a second NMOS in series, both on the wordline, so a precharged bitline sees two off devices
in hold. A 2:1 column mux maps the 16 columns onto 8 data bits (bit i sits in column 2i + A0).
Every access starts at the rising clock edge and is timed by an inverter delay chain from
there.

```
             RA[4:1]       WL[15:0]
  A,D,WE,EN ---> control ---> decoder ===========> +----------------------------------+
  CLK ----->  input regs       2:4 x2 + 16 drivers | 16 x 16 array, stacked-access 8T |
  TRIM[1:0] ->  timing latch, delay chain          +---- BL/BLB x16 ------------------+
                  |  PRE_N WLEN SAE WDEN LE        | precharge + equalize   (VDDA)    |
                  |  SEL SELB DR[7:0]              | mux leg: SAE_COL, WDEN_COL       |
                  +------------------------------> | write driver x16, StrongARM x16  |
                                                   +---- 8 data lines -> output latches -> Q[7:0]
```

One column (16 cells, precharge, mux leg, write driver and sense amplifier) is drawn as a
slice in Magic, and every macro bench simulates the 16 columns from the slice's extracted
netlist. Control, decoder and output latches are schematic netlists (xschem leaf cells and the kit's
standard cells).

## Results

Unless a row says otherwise, every figure below comes from one run of `make check`
(.ci/run on a clean clone of commit 9c01880), with the sample count of the row. The column
is the extracted netlist of the drawn slice in every macro bench; control, decoder, output
latches and the cell benches (rsnm, wtv, write_hold, cell_leakage) are schematic netlists.
The source column says which.

| Row | Limit | Figure, worst corner | Source |
|---|---|---|---|
| function_tt | 512 bits | 512 at tt_1p20V_27C | extracted column |
| checkerboard | 512 bits | 512 at every corner | extracted column |
| access_time | at most 6 ns | 4.51 ns at ss_1p08V_m20C, 85 C (tt 2.87 ns) | extracted column |
| access_time_cold (stretch) | at most 4 ns | 3.42 ns at tt, 1.08 V, -20 C | extracted column |
| standby_leakage, VDDA only | at most 1 uA | 0.213 uA at ff_1p32V_85C, EN and CLK low | extracted column |
| leakage_vs_6t (stretch) | at most 0.8 | 0.446 at tt_1p20V_27C (0.827 against the same core) | extracted column |
| rsnm, mean - 3 sigma, 1.08 V | at least 60 mV | 105.6 mV at ff_1p32V_85C, 40 samples | schematic cell |
| wtv, mean - 3 sigma | at least 200 mV | 261.9 mV at ss_1p08V_m20C, 40 samples | schematic cell |
| sa_offset, sigma | at most 12 mV | 6.88 mV at ff_1p32V_85C (5.92 mV least), 40 samples | extracted column |
| active_power | at most 250 uW | 144.6 uW at tt_1p20V_27C | extracted column |
| power_up, highest wordline | at most 100 mV | 0.014 mV at ff_1p32V_85C, 10 samples | schematic |
| power_up_clear (own) | at most 20 ns | 4.36 ns at ss_1p08V_m20C (ff 2.71 ns), 10 samples | schematic |
| sae_split (own) | at least 100 mV | 499 mV at sf_1p08V_m20C (tt 702 mV), 40 samples | extracted column |
| write_window (own) | 2 of 2 cells | 2 in every sample, every corner, 40 samples | extracted column |
| write_hold (own) | margin at least 0 | 106.3 mV at sf_1p08V_m20C | schematic |
| cell_leakage_ff (own) | at most 3.3 nA | 0.80 nA at ff_1p32V_85C | schematic cell |
| reference_rsnm (own) | at least 60 mV | 88.7 mV at ff_1p32V_85C, 40 samples | schematic cell |
| leakage_settled (own) | at most 2 % | 0.84 % at tt_1p20V_27C (ff 0.002 %) | extracted column |
| decode_off (own) | at most 100 mV | 7.5 mV at ff_1p32V_85C (tt 4.8 mV) | schematic |
| trim_reads (own) | 8 reads | 8 at every corner | extracted column |
| trim_latch_margin (own) | at least 0.2 ns | 0.613 ns at ss_1p08V_m20C (tt 0.83 ns) | extracted column |
| trim_reads_mismatch (own) | 8 reads | 8 in every sample at sf and ff, 10 samples | extracted column |
| trim_latch_margin_mismatch (own) | at least 0.2 ns | 0.606 ns at sf_1p08V_m20C, 10 samples | extracted column |
| slice_read (own, signoff/column.toml) | at least 100 mV | 563 mV at ss_1p08V_m20C | extracted slice alone |

In that run signoff/sram32x8.toml ended SIGNOFF FAIL for one item only: trim_latch_margin
was still on signoff/pending, and signoff fails a pending row under which nothing fails.
That row is removed in the commit after 9c01880, which has not been through a whole run.
Every row above was met. The model, the self-test and the datasheet are the open items on
signoff/pending.

Standby leakage is the current that the macro draws from VDDA with EN and CLK low. At
ff_1p32V_85C it splits into the VDDA share of the 16 column peripheries (write drivers,
amplifier inputs and precharge, 9.3 nA or 4.4 %) and the 256 cells with their access stacks
(204 nA, 0.80 nA a cell). VDD must stay on in standby, because the wordline drivers and the
PRE_N buffer that hold the wordlines low and the precharge on run from it. The current that
VDD draws in standby (column peripheries, control, decoder and wordline drivers, output
latches) is not in that figure, and no bench of the project measures it.

The stretch row leakage_vs_6t compares the array with a 6T array whose cell meets the read
stability row itself (pull-down 0.45/0.13 um, cell ratio 3, reference_rsnm); against a 6T
array with the same core and one access device the ratio is 0.827 at tt and 0.692 at ff.
Second seed bases (`--seed 1`): rsnm 102.1 mV at ff and wtv 282.1 mV at ss (schematic cell,
before commit 295599c); sa_offset 7.77 mV at ff; sae_split 489.9 mV at sf and write_window 2
in every sample (extracted column, the circuit of commit 295599c, before the third gate in the
latch clear, which acts after the amplifier decides).

The checkerboard took about 75 minutes a corner in that run, and the whole of .ci/run about
123 minutes on eight cores, while the machine also ran two tight-tolerance access runs and
model bench runs for most of that time, so both times read long. The previous whole run, of
commit 295599c, took 88 minutes with the checkerboard at 48 to 53 minutes a corner, and
shared the machine only for its first 15 minutes. The checkerboard is the longest run and
starts first; five of them hold five cores for most of the run, so the 30-minute aim is out
of reach while each of the five corners takes one core for 50 minutes. The checkerboard and
the access bench integrate with gear steps at reltol 5e-4, the window, trim and standby
benches with gear steps, the decode bench with gear steps at reltol 5e-4, the power bench
with damped trapezoidal steps and the leakage bench with trapezoidal steps. The access
bench's settings agree with a tight-tolerance reference run within 1.7 % (design notes).

## Drawn slice

![The column slice: whole, one cell pair, and the sense amplifier](doc/column_slice.png)

The slice is 5.00 um wide and 93.96 um tall (469.8 um^2), written by layout/column.tcl. The
picture is drawn from its GDS by `make plots` (scripts/plot_slice.py), with one cell pair and
the sense amplifier magnified three times.

| Check | Result | Run |
|---|---|---|
| DRC, the kit's KLayout decks | 0 errors | signoff/column.toml |
| LVS, netgen | match, 186 devices (dummies dropped) | signoff/column.toml |
| slice_read (own), split at SAE | 563 mV at ss_1p08V_m20C | signoff/column.toml, tt, ss and ff |
| LU.b, largest distance from N+ to a substrate tie | 5.57 um (at most 20) | scripts/kit_rules.py in `make test` |
| Space beside wide metal | only the Metal4 straps (0.4 um) are wide; 0.50 um from their neighbours (at least 0.24) | scripts/kit_rules.py in `make test` |

The 16 slices of the array take 7,517 um^2. Control, decoder, delay chain and output
latches are not drawn. The control's 54 kit cells take 1,262 um^2 by the areas in the kit's
Liberty, and we estimate the 348 transistors of the decoder, delay chain and output latches
at 2 um^2 each, plus 30 % for wiring, which puts the macro at about 10,000 um^2 (0.01 mm^2).
Area does not gate.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge samples EN, WE, A and D and starts an access |
| EN | input | access enable; the macro is in standby while it is low. The standby figures hold with CLK stopped, and a clock that runs while EN is low adds the switching current of the clock buffer and the input registers on VDD |
| WE | input | 1 writes D, 0 reads into Q |
| A[4:0] | input | A[4:1] selects the row, A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read completes |
| TRIM[1:0] | input | sense-enable delay code, 00 to 11 for about 0.75, 1, 1.25 and 1.5 times the delay at 01; 01 for every specification row but the trim rows |
| VDD | supply | periphery |
| VDDA | supply | array cells and bitline precharge |
| VSS | ground | common ground and substrate |

VDDA must be at the same voltage as VDD (one rail, 1.08 to 1.32 V), and every figure in this
README holds only so. With the two at opposite ends of that range the read margin (VDD at
1.32 V over VDDA at 1.08 V) and the write trip voltage (VDD at 1.08 V under VDDA at 1.32 V)
fall below the specification's limits. No bench of the project runs the two supplies apart.

The subcircuit is `sram32x8` in spice/sram32x8.spice, with the ports in the order CLK EN WE
A0..A4 D0..D7 Q0..Q7 TRIM0 TRIM1 VDD VDDA VSS.

## Use

```
make                   # builds every netlist and the slice, and runs the checkerboard at tt_1p20V_27C
make check             # what CI runs: the build, the project's tests and signoff run on every configuration
make crossings         # outside CI: each block's shortest bench at the supply and temperature crossings
make access-reference  # outside CI: the access bench with tight integration beside the CI settings
make plots             # draws doc/column_slice.png from the slice's GDS
```

`make check` measures the kit's rules on the slice, prints the project's own tests as
'N passed, N failed' and then runs `signoff run` on signoff/column.toml (the drawn slice:
DRC, LVS, extraction, one row on the slice alone and the planted layout fault) and on
signoff/sram32x8.toml (the macro). The project needs these tools on the machine: ngspice 45, xschem, the
IHP SG13G2 kit in $PDK_ROOT, Python 3 and `signoff`, the group's sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on signoff/pending with its reason. Magic, Netgen and KLayout draw, check and extract the
slice.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| layout/ | the Magic script of the column slice |
| spice/ | the levels above: column, decoder, control and the macro |
| benches/ | ngspice benches and the command bench of the amplifier offset |
| scripts/ | measurement code (access time, SNM, offset search, the kit-rule measurements), the .ic and stimulus generators, the schematic scripts and the run scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review table, design notes, crossings and the slice's picture |

Seven leaf schematics (wl_driver, predecoder, delay_chain, write_driver, sense_amp, mux_leg
and dout) were typed out by the scripts in scripts/schematics, and a test checks that the
scripts still write the committed files. The bitcells and the precharge were drawn by hand.
The .ic files benches/*_state.inc are written by scripts/array_state.py.
