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

## Results

All figures are from the schematic netlists (xschem leaf cells with estimated wire loads).
Unless the row says otherwise they come from one `make check` run of the whole configuration
(`signoff run signoff/sram32x8.toml`, the CI run of commit ff2dcf1), with the sample count of the row. Nothing here is
extracted: the column is not drawn yet, so the rows that the specification sets on extracted
transistors (access_time, sa_offset) are judged on the schematic for now.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| function_tt | 512 bits | 512 | tt_1p20V_27C |
| checkerboard | 512 bits | 512 at each corner | every corner |
| access_time | at most 6 ns | 3.90 ns worst (tt 2.54 ns) | ss_1p08V_m20C, 85 C |
| access_time_cold (stretch) | at most 4 ns | 3.04 ns | tt, 1.08 V, -20 C |
| standby_leakage | at most 1 uA | 0.215 uA | ff_1p32V_85C |
| leakage_vs_6t (stretch) | at most 0.8 | 0.873 (not met) | tt_1p20V_27C |
| rsnm, mean - 3 sigma, 1.08 V | at least 60 mV | 105.6 mV worst | ff_1p32V_85C, 40 samples |
| wtv, mean - 3 sigma | at least 200 mV | 261.9 mV worst | ss_1p08V_m20C, 40 samples |
| sa_offset, sigma | at most 12 mV | 7.87 mV worst (5.93 mV least) | ff_1p32V_85C, 40 samples |
| active_power | at most 250 uW | 119.4 uW | tt_1p20V_27C |
| power_up, highest wordline | at most 100 mV | 0.014 mV | ff_1p32V_85C, 10 samples |
| sae_split (own) | at least 100 mV | 568 mV worst (tt 806 mV) | sf_1p08V_m20C, 40 samples |
| write_window (own) | 2 of 2 cells | 2 in every sample | every corner, 40 samples |
| write_hold (own) | margin at least 0 | 106 mV (bitline at -6 mV) | sf_1p08V_m20C |
| cell_leakage_ff (own) | at most 3.3 nA | 0.80 nA | ff_1p32V_85C |
| leakage_settled (own) | at most 2 % | 1.15 % (ff 0.002 %), standby bench, hand runs | tt and ff |
| decode_off (own) | at most 100 mV | 10.7 mV worst (tt 7.0 mV) | every corner |
| trim_reads (own) | 8 reads | 8 at every corner; 8 in each of 10 samples at sf and ff | every corner |
| trim_latch_margin (own) | at least 0.2 ns | 0.58 ns worst (sf sample), tt 0.63 ns | every corner, 10 samples at sf and ff |
| power_up_clear (own) | at most 20 ns | 3.86 ns worst (ff 2.37 ns) | ss_1p08V_m20C, ff_1p32V_85C, 10 samples |

The last five rows were added or moved after that CI run, and their figures come from
runs of `signoff sim` on their own bench (doc/design_notes.rst). The delay chain was also
changed after that run, so that END_TAP follows the selected tap. At code 01 SAE_COL now
rises 64 ps later in the window bench at sf_1p08V_m20C, where the smallest split went from
677 to 737 mV (`signoff sim signoff/sram32x8.toml window --corner sf_1p08V_m20C --samples 0`).
The rows that depend on that timing (access_time, sae_split, write_window, active_power
and the checkerboard) need a new CI run.

Standby leakage at ff_1p32V_85C splits into the 16 column peripheries (write drivers,
amplifier inputs and precharge, 9.3 nA or 4.3 %) and the 256 cells with their access stacks
(206 nA, 0.80 nA a cell). The 6T array with the same periphery draws 308 nA there (ratio
0.70), and at tt_1p20V_27C the 8T array draws 4.01 nA against 4.59 nA. The rsnm and wtv rows
were also run with a second seed base (`--seed 1`): rsnm 102.1 mV at ff and wtv 282.1 mV at ss.

The checkerboard took 56 minutes at tt_1p20V_27C in that CI run, and 53 to 59 minutes at the
other corners, with eight runs sharing eight cores. The whole CI run (.ci/run on a clean
clone) took 70 minutes. The checkerboard integrates with gear steps at reltol 5e-4 and the
window bench with gear steps; the other macro benches keep damped trapezoidal steps. The
design notes give the numerical stops that led to these settings.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge samples EN, WE, A and D and starts an access |
| EN | input | access enable; the macro is in standby while it is low |
| WE | input | 1 writes D, 0 reads into Q |
| A[4:0] | input | A[4:1] selects the row, A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read completes |
| TRIM[1:0] | input | sense-enable delay code, 00 to 11 for about 0.75, 1, 1.25 and 1.5 times the delay at 01; 01 for every specification row but the trim rows |
| VDD | supply | periphery |
| VDDA | supply | array cells and bitline precharge |
| VSS | ground | common ground and substrate |

The subcircuit is `sram32x8` in spice/sram32x8.spice, with the ports in the order CLK EN WE
A0..A4 D0..D7 Q0..Q7 TRIM0 TRIM1 VDD VDDA VSS.

## Use

```
make          # builds every netlist and runs the checkerboard at tt_1p20V_27C
make check    # what CI runs: the build, the project's tests and signoff run on every configuration
```

`make check` prints the project's own tests as 'N passed, N failed' and then runs `signoff run`
on signoff/sram32x8.toml. The project needs these tools on the machine: ngspice 45, xschem, the
IHP SG13G2 kit in $PDK_ROOT, Python 3 and `signoff`, the group's sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics |
| spice/ | the levels above: column, decoder, control and the macro |
| benches/ | ngspice benches and the command bench of the amplifier offset |
| scripts/ | measurement code (access time, SNM, offset search), the .ic generator and the schematic scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs in tests/cases |
| doc/ | design review table and design notes |

Seven leaf schematics (wl_driver, predecoder, delay_chain, write_driver, sense_amp, mux_leg
and dout) were typed out by the scripts in scripts/schematics, and a test checks that the
scripts still write the committed files. The bitcells and the precharge were drawn by hand.
The .ic files benches/*_state.inc are written by scripts/array_state.py.
