Design notes
============

Each entry records a design failure met while building the macro: what failed, its cause
and the fix. Each figure comes from the run named beside it. Entries written before the
column was drawn come from schematic netlists with estimated wire loads; later ones say
whether the column was extracted.

Device sweep and the choice of lengths
--------------------------------------

The off-current of single sg13_lv devices was swept against length and width before the
cell was sized (device_sweep bench, Vgs = 0, magnitude of Vds = VDD).

.. list-table:: Off-current at ff_1p32V_85C
   :header-rows: 1

   * - Device
     - W/L (um)
     - Ioff (nA)
   * - NMOS
     - 0.15/0.13
     - 0.52
   * - NMOS
     - 0.15/0.25
     - 2.56
   * - NMOS
     - 0.15/0.5
     - 5.5
   * - NMOS
     - 0.15/1
     - 6.0
   * - NMOS
     - 0.15/2
     - 4.7
   * - NMOS
     - 0.3/0.13
     - 0.52
   * - NMOS
     - 1/0.13
     - 1.87
   * - PMOS
     - 0.15/0.13
     - 0.71
   * - PMOS
     - 0.15/0.5
     - 0.12
   * - PMOS
     - 0.15/1
     - 0.056

The NMOS leaks more as it gets longer, up to about 1 um, because the halo implants lower
its threshold with length. Narrow NMOS leak no more at 0.3 um than at 0.15 um. We therefore
keep every NMOS of the cell at L = 0.13 um and make the pull-up a long, narrow PMOS. At
tt_1p20V_27C gate tunnelling is a large part of the cell current, so the pull-down stays
at 0.15 um (0.3 um leaks 5.7 pA against 3.5 pA at tt and doubles the gate leakage).

With these sizes one cell leaks 0.80 nA at ff_1p32V_85C (cell_leakage bench), against
3.3 nA budgeted. No standby source bias is needed, and VSSA is tied to VSS in the macro.

Cell sizing
-----------

- A first cell with a 0.3/0.13 um pull-down and a 0.15/1.0 um pull-up drew 22 pA at
  tt_1p20V_27C, a ratio to the 6T cell of 0.91. Gate tunnelling of the long pull-up and the
  wide pull-down dominated. The pull-down went to 0.15 um and the pull-up was shortened.
- A 0.15/0.7 um pull-up left wtv at ss_1p08V_m20C at 249 mV (mean minus 3 sigma), only
  14 mV over the 235 mV design target, and a 0.15/1.0 um pull-up dropped rsnm at
  ff_1p32V_85C to 100 mV. The pull-up is 0.15/0.85 um, which leaves about 27 mV on wtv and
  21 mV on rsnm above the design targets.
- The worst read margin is at ff_1p32V_85C (rsnm at 1.08 V: 106 mV), not at fs_1p08V_85C
  (123 mV) as the plan expected.
- The 8T/6T cell ratio at tt_1p20V_27C is 0.86. The stack removes only the leakage of one
  access device (about 2.3 pA) from a cell current of about 14 pA, most of which is gate
  and off leakage of the cross-coupled pair. Twelve sizings gave at best 0.83, so the
  stretch row leakage_vs_6t (0.8) is not met.

6T reference of the leakage comparison
--------------------------------------

The stretch row leakage_vs_6t divides the standby current of the array by that of a 6T
array with the same precharge, write drivers and amplifiers (ratio_6t of the leakage
bench). That array was first built from bitcell6t, the 8T core with one 0.15/0.13 um access
device a side. Its cell ratio is 1 and it is not read-stable: in the rsnm bench at 1.08 V
and ff_1p32V_85C it gives 14 mV mean minus 3 sigma over 40 samples, even with the 5 samples
that read 0 mV left out. No one would build that array, so it is no fair basis for the
comparison.

The reference array is now built from bitcell6t_stable, a 6T cell sized to meet the rsnm row
with the margin we keep on the 8T cell (85 mV at the worst corner) and to stay writable.

.. list-table:: bitcell6t_stable
   :header-rows: 1

   * - Device
     - W/L (um)
     - Reason
   * - Pull-up
     - 0.15/0.85
     - as in the 8T core
   * - Pull-down
     - 0.45/0.13
     - cell ratio 3, 88.7 mV at ff_1p32V_85C (0.42 um gave 82.5 mV)
   * - Access
     - 0.15/0.13
     - least off-current at ff_1p32V_85C

- The cell ratio comes from the pull-down width, not from a longer access device. At
  ff_1p32V_85C the halo implants make a longer access device leak much more: a cell with a
  0.4/0.13 um pull-down and a 0.15/0.18 um access device gives 96 mV but leaks 2.07 nA,
  against 1.51 nA for the chosen sizes. This follows the rule of the 8T cell, every NMOS at
  0.13 um.
- At tt_1p20V_27C, where gate tunnelling dominates, the longer access device costs less. A
  cell with a 0.35/0.13 um pull-down and a 0.15/0.2 um access device gives 90.9 mV at
  ff_1p32V_85C and leaks 30.6 pA at tt (2.35 nA at ff), 3.5 % below the chosen cell. A
  reference sized for tt alone would therefore raise ratio_6t from 0.47 to about 0.49
  (estimated from the cell currents, not run in the array).
- These trade-offs come from a sweep of a parameterized copy of the cell (rsnm with 40
  samples at ff_1p32V_85C, cell leakage at tt and ff), which was not kept. The sized cell
  itself was then run through the benches below.
- With the same-core cell, snm.py read 0 mV in 5 of 40 samples at ff_1p32V_85C and in 7 at
  fs_1p08V_85C. In each of these samples the two curves run close together around the
  metastable point and cross there three times, and the script takes the small extra lobes
  (1 to 13 mV) for a shut eye, although both main eyes were 67 mV or more. No sample of
  bitcell6t_stable showed this, nor any sample of the 8T cell at ff_1p32V_85C.

The figures below are from the schematic netlists. The rsnm6t bench is the rsnm bench with
the new cell, judged by the row reference_rsnm (at least 60 mV), and wtv6t is the wtv bench
with the new cell, which has no row of its own.

.. list-table:: bitcell6t_stable, 40 samples, mean minus 3 sigma
   :header-rows: 1

   * - Corner
     - rsnm6t at 1.08 V (mV)
     - wtv6t (mV)
   * - tt_1p20V_27C
     - 154.0
     - 474.0
   * - ss_1p08V_m20C
     - 202.0
     - 307.3
   * - ff_1p32V_85C
     - 88.7
     - 638.3
   * - sf_1p08V_m20C
     - 191.8
     - 322.9
   * - fs_1p08V_85C
     - 105.3
     - 465.4

.. list-table:: Leakage against the two 6T references
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ff_1p32V_85C
   * - One 8T cell (i_cell_na)
     - 14.1 pA
     - 0.803 nA
   * - One bitcell6t_stable (i_cell6t_na)
     - 31.7 pA
     - 1.51 nA
   * - One bitcell6t (i_cell_same_core_na)
     - 16.4 pA
     - 1.17 nA
   * - cell_ratio_6t, against bitcell6t_stable
     - 0.446
     - 0.533
   * - cell_ratio_same_core, against bitcell6t
     - 0.861
     - 0.688
   * - 8T array, 256 cells and periphery
     - 4.01 nA
     - 215 nA
   * - bitcell6t_stable array with the same periphery
     - 8.51 nA
     - 395 nA
   * - bitcell6t array with the same periphery
     - 4.59 nA
     - 308 nA
   * - ratio_6t, against bitcell6t_stable
     - 0.471
     - 0.544
   * - ratio_same_core, against bitcell6t
     - 0.873
     - 0.697

The commands were::

    signoff sim signoff/sram32x8.toml rsnm6t --samples 40
    signoff sim signoff/sram32x8.toml wtv6t --samples 40
    signoff sim signoff/sram32x8.toml wtv6t --samples 40 --corner ss_1p08V_m20C,ff_1p32V_85C,sf_1p08V_m20C,fs_1p08V_85C
    signoff sim signoff/sram32x8.toml cell_leakage --corner tt_1p20V_27C
    signoff sim signoff/sram32x8.toml cell_leakage --corner ff_1p32V_85C
    signoff sim signoff/sram32x8.toml leakage --corner tt_1p20V_27C,ff_1p32V_85C

Against the read-stable reference the array meets leakage_vs_6t (at most 0.8) with 0.471.
Against the same-core cell it reads 0.873, as before. With both reference arrays the leakage
bench took about 15 minutes a corner (two corners at once on two cores), so its time limit
was raised from 20 to 30 minutes.

Row decoder and delay chain
---------------------------

- With equal stage lengths the first trim step (00 to 01) was 117 ps against about 200 ps
  for the others, because the long head stages slow the first tap's edge and the tail loads
  the last tap. Each stage pair now has its own length (0.42, 0.36, 0.30 and 0.27 um),
  which gives 0.75, 1, 1.24 and 1.53 times the code-01 delay at tt.
- A 2.4 um output PMOS gave a wordline rise of 113 ps against 100 ps. It is 3.0 um now
  (99 ps).
  Those figures had the 9.6 fF wire estimate on each wordline. With the extracted wire of
  16 drawn slices (25.6 fF) the 10 to 90 % rise of a read wordline is 126 ps at tt_1p20V_27C
  (control_timing bench, read_wl_rise), so the 100 ps aim is no longer met. The split rows
  (sae_split, slice_read) hold with it, and the driver was not resized. The same bench stops
  at its operating point at ss_1p08V_m20C ("timestep too small" at node clk), also without
  this measure; it has no row and is not run in CI.
- The taps fall with IN, so END_TAP stays high for only about 0.4 ns, long enough to reset
  the timing latch in every run so far. The pulse width is not printed as a figure.
- The plan resets the timing latch a short delay after SAE on reads. Here END_TAP ends
  every access, reads and writes alike, so one path resets the latch and also clears it at
  power-up.

Read timing
-----------

- The first control opened LE about 0.26 ns after SAE and closed it when END_TAP cleared the
  timing latch, about 0.8 ns after SAE at tt. The amplifier takes about 0.6 ns from SAE_COL to
  its output at tt, then the mux leg and the data line follow, so LE closed before the new
  data reached the output latch. The access bench at tt_1p20V_27C and -20 C read no zero at
  all, and the checkerboard at tt_1p20V_27C passed 504 of 512 bits. The amplifier is slow on
  purpose, because its weak tail gives the low offset. LE now waits about 1 ns after SAE
  (two dlygate4sd3 and one dlygate4sd1), and the clear of the timing latch is held back by
  two dlygate4sd3 (about 0.7 ns at tt), so LE stays open for about 0.5 ns after the data has
  arrived. The write window still ends at END_TAP.
- END_TAP was then taken from stage 10 of the chain at every trim code, while LE opens a
  fixed delay after SAE, so each later code shortened the time LE was open. The trim bench
  writes and reads both data values through bit 0 at each code in turn. On that chain it
  read all 8 words, but at sf_1p08V_m20C LE was open only 0.40 ns at code 11 against
  0.81 ns at code 01, and Q crossed 50 % only 98 ps before LE fell (249 ps at
  tt_1p20V_27C). Runs: `signoff sim signoff/sram32x8.toml trim --corner CORNER --samples 0`
  on the chain of commit d3d122e.
- The end branch of the chain now starts at the selected tap, so END_TAP follows SAE_TAP by
  the same delay at every code. The branch is one inverter at 0.13 um, which keeps the
  load on the select node small, and three at 0.95, 0.7 and 0.5 um. A branch that began
  with a 0.95 um stage slowed every tap in a hand run of the chain alone. Without the old
  end stages as its load the last trim pair was too fast (code 11 at about 1.3 times code
  01 in that hand run), so that pair went from 0.27 to 0.45 um. The write window now ends
  a fixed delay after the selected tap, so it is shortest at code 00, where it ends about
  where the fixed window ended.
- With the new branch SAE_TAP follows GO by 0.59, 0.75, 0.95 and 1.17 ns at codes 00 to 11
  at tt_1p20V_27C (0.78, 1, 1.27 and 1.55 times code 01), and the trim bench gives the
  figures below (same command, with `--samples 10` for the sampled rows). LE open is the
  shortest time LE was open over the 8 reads, and the margin is the smallest time from Q
  crossing 50 % to LE falling.

  .. list-table:: Trim bench, chain with the end branch at the selected tap
     :header-rows: 1

     * - Corner
       - Samples
       - Reads right
       - LE open (ns)
       - Margin (ns)
     * - tt_1p20V_27C
       - none
       - 8
       - 0.86
       - 0.63
     * - ss_1p08V_m20C
       - none
       - 8
       - 1.04
       - 0.61
     * - ff_1p32V_85C
       - none
       - 8
       - 0.78
       - 0.61
     * - ff_1p32V_85C
       - 10
       - 8 in each
       - 0.77
       - 0.62
     * - sf_1p08V_m20C
       - none
       - 8
       - 0.90
       - 0.59
     * - sf_1p08V_m20C
       - 10
       - 8 in each
       - 0.87
       - 0.58
     * - fs_1p08V_85C
       - none
       - 8
       - 1.18
       - 0.88

- Those figures were taken on the schematic column. In the CI run of commit 295599c, with
  the extracted column and the extracted wire of the other 14 columns as load, the margin
  fell to 0.156 ns at ss_1p08V_m20C (0.48 ns at tt, 0.28 ns at sf, 0.222 ns in the worst
  of 10 samples at sf), with all 8 reads right. The amplifier, the mux leg and the data line
  are slower with the slice's bitline wire (15.4 fF against the 8 fF estimate) and the
  select line's 8 fF a slice, while the point where LE closes did not move.
- The fix is one more dlygate4sd3 in the latch clear (three in all), which holds LE open
  longer (1.20 against 0.84 ns at tt, 1.44 against 0.98 ns at ss_1p08V_m20C, trim bench in
  the CI runs of 9c01880 and 295599c) and delays PRE_N and the end of every access by as
  much. In the CI
  run of commit 9c01880 the margin is 0.613 ns at ss_1p08V_m20C and 0.83 ns at tt (0.66 to
  1.09 ns at the other corners), and at least 0.606 ns in the 10 samples at sf_1p08V_m20C
  and ff_1p32V_85C, with all reads right (extracted column). power_up_clear grew from 3.90
  to 4.36 ns at ss_1p08V_m20C, against 20 ns.

Column slice
------------

The slice is drawn by layout/column.tcl, one Magic script, under the kit's ordinary logic
rules. It is 5.0 um wide and 94 um tall: 16 cells in 8 mirrored pairs (6.0 um a pair) with
the precharge below them, then the sense amplifier, the mux leg and the write driver. BL and
BLB run on Metal2, the wordlines and the control lines across the slice on Metal3, and the
supplies on Metal4 straps (VDDA, VSSA and VSS over the cells, VDD and VSS over the periphery).
Two neighbouring cell pairs share their bitline contacts and a substrate tie row at their
boundary. The amplifier's input pair is drawn common-centroid with a dummy at each end, and
the amplifier is mirrored about the slice centre.

- Magic's own DRC gave no error where the kit's KLayout deck flagged pSD.k (minimum pSD area,
  0.25 um^2) on the first substrate ties of the cells. The ties are now 1.0 x 0.3 um. Magic
  also wants 0.005 um of Metal1 around each Via1, which KLayout did not flag.
- A single VDD strap beside BLB had nothing mirrored beside BL. The periphery now has two VDD
  straps, at x 0.2 to 0.6 and 4.4 to 4.8 um.
- The first drawn amplifier had a large systematic offset (section above).

Extracted wire of the slice (Magic, from `signoff run signoff/column.toml`): BL 15.4 fF and
BLB 15.7 fF, 1.6 fF on each wordline, 1.5 fF on PRE_N, 1.2 fF on SAE, 1.5 fF on WDEN and
8.0 fF on the select line, which runs over BL on Metal3. Before the slice was drawn the
bitlines carried an estimate of 8 fF and each wordline 9.6 fF for 16 cells, against 25.6 fF
for 16 slices now. Those estimates are gone, and the benches that have no columns (power_up,
control_timing, decode and the other 14 columns of the bit-0 slice) add the extracted wire
of the slices that they leave out.

Sense amplifier offset on the column
------------------------------------

- The first offset bench held both bitlines from sources through 2 kohm, which undid the
  kickback of the input pair. The bench now senses on the column as it reads: the precharge
  releases the bitlines at 0.5 ns, a bench step couples the split onto each bitline through
  0.5 fF at 0.7 ns, and SAE rises at 1.0 ns. Nothing holds the bitlines while the amplifier
  fires. The split is read at SAE, the decision from out_l, out_r and the data line, and the
  search bisects the step. On the schematic column at ff_1p32V_85C the sigma was 9.1 mV over
  10 samples with floating bitlines
  (`signoff sim signoff/sram32x8.toml offset --corner ff_1p32V_85C --samples 10`), against
  7.9 mV over 40 samples with the held bitlines in the CI run of commit ff2dcf1.
- At ss, 1.08 V and 85 C (a crossing) every sample failed with the latch still between the
  rails 1.5 ns after SAE. Near zero split the latch resolves slowly there. The decision is now
  read 3 ns after SAE, and a comparison whose latch is still unresolved at that time ends the
  search at its split, since only a split within a fraction of a millivolt of the threshold
  leaves the latch undecided that long. At ff, 1.08 V and 85 C this happened in 2 of 10
  samples. The macro's reads see splits of several hundred millivolts, which resolve in well under
  a nanosecond.
- The first drawn amplifier had a systematic offset between +59 and +104 mV on the extracted
  slice at tt_1p20V_27C without mismatch, against -0.3 mV on the schematic. The input pair
  was drawn A B B A on one diffusion, so drain_l owned both unshared end strips (1.36 um^2
  each) and drain_r one shared middle strip. drain_l carried 3.46 fF against 2.89 fF on
  drain_r, and sae_col ran beside BLB and drain_r only (1.28 fF into BLB, 0.01 fF into BL).
  The pair is now drawn on three diffusions, [S A D_A] [D_B B S B D_B] [D_A A S], which keeps
  the centroid and gives each drain two end strips. Every node of the amplifier is mirrored
  about the slice centre, and sae_col has a mirrored copy beside BL. drain_l and drain_r now
  carry 3.77 and 3.76 fF, and the offset without mismatch is +1.8 mV at tt_1p20V_27C, +0.9 mV
  at ff_1p32V_85C and +2.8 mV at ss_1p08V_m20C
  (`signoff sim signoff/sram32x8.toml offset --corner CORNER --samples 0`, extracted slice).
  Most of what remains comes from the bitlines themselves: BL carries 15.39 fF of wire and
  BLB 15.73 fF, with wden_col, sa_out and data_b beside BLB and DOUT and the cell supply
  vias beside BL.

Integration settings of the access bench
----------------------------------------

``make access-reference`` runs the access bench with gear steps, reltol 1e-4 and a 20 ps
step (scripts/access_reference.sh) beside the bench as CI runs it.

- The bench first ran with damped trapezoidal steps (xmu 0.4), which agreed with the
  reference within 1.5 % at tt_1p20V_27C and ss_1p08V_m20C on the column as drawn before the
  sense amplifier was mirrored (2.532 against 2.530 ns at tt and -20 C, 4.297 against
  4.254 ns at ss and 85 C).
- In the CI run of commit 9d10450, with the third delay gate in the latch clear, those
  steps stopped with 'timestep too small' at ff_1p32V_85C and fs_1p08V_85C, 85 C (nodes WE
  and CLK, 32 ns and 116 ns into the run), so access_time went unmeasured at two corners.
  The bench now takes the checkerboard's settings, gear steps at reltol 5e-4, which ran at
  every corner. The table compares them with the reference on the same circuit.

.. list-table:: Access time, extracted column (ns)
   :header-rows: 1

   * - Corner and temperature
     - CI settings
     - Reference
     - Difference
   * - tt_1p20V_27C, -20 C
     - 2.670
     - 2.636
     - +1.3 %
   * - tt_1p20V_27C, 85 C
     - 2.873
     - 2.844
     - +1.0 %
   * - tt, 1.08 V, -20 C
     - 3.420
     - 3.368
     - +1.5 %
   * - ss_1p08V_m20C, -20 C
     - 4.333
     - 4.281
     - +1.2 %
   * - ss_1p08V_m20C, 85 C
     - 4.512
     - 4.435
     - +1.7 %

The CI figures come from the CI run of commit 9c01880, the reference figures from the
reference half of scripts/access_reference.sh on the same commit, each corner on one core. The
gear settings agree with the reference within 1.7 %, on the slow side. A reference run took
about 25 minutes a corner and temperature on a shared machine.

Simulation
----------

- The operating point of the whole macro with every cell set by .ic did not converge:
  Newton failed and dynamic gmin stepping ran for more than 5 minutes. The same macro
  without .ic converged in 15 s with every cell balanced. KLU with noopiter (straight to
  gmin stepping) converges in about 40 s at tt, so the macro benches use it.
- Gear integration stopped with "timestep too small" 1.9 ns into the first write of 00
  over FF in the access bench, at the same time point with the sparse and the KLU solver
  and with abstol 1e-14. reltol 1e-4 passed but was 2.7 times slower; trapezoidal
  integration passed at the default tolerance and was then used in all the macro benches
  (the checkerboard and the window bench later moved to gear steps, below).
- Trapezoidal integration still stopped now and then with "timestep too small", at a
  different place for each corner and sample (2 ns into a write of the checkerboard at
  tt_1p20V_27C, a read of the access bench at tt and -20 C, one window sample of 40 at
  sf_1p08V_m20C), and every node of the macro rang by a few millivolts from step to step.
  cshunt 1e-17 did not cure it. The macro benches now use damped trapezoidal steps
  (xmu 0.4) with abstol 1e-10 A and vntol 10 uV. Each of the failing runs then passed, and
  the split at SAE of the window sample moved by 3 mV of 640 mV. The leakage bench, whose
  figure is a few picoamperes a device, keeps the default abstol.
- Even with damped steps the runs kept stopping, and the node that ngspice named was
  nearly always the internal node of a kit buffer in the bench's pin drivers (the buffers
  for EN, WE and CLK, and a kit XOR that formed the checkerboard data), whose inputs were
  ideal sources. The bench now feeds each macro input from its source through 500 ohm and
  types the data pattern out as a PWL, so no kit gate sits between an ideal source and the
  macro.
- With source resistors the checkerboard still stopped with "timestep too small" in the CI
  run of the whole configuration, at tt_1p20V_27C after 1.91 us, ss_1p08V_m20C after
  0.53 us, ff_1p32V_85C after 0.15 us and sf_1p08V_m20C after 2.01 us, each 2.3 to 4 ns
  after a rising clock edge; fs_1p08V_85C passed 512 of 512. The runs are repeatable: the
  ff deck, run again by hand, stopped at the same 152.298 ns. A run of that deck that saved
  every node showed an ordinary last accepted point: the clear-delay gates were switching,
  the selected columns' write-enable nodes rang from step to step by about 50 mV around
  VDD (1.38, 1.29, 1.33 V), and no node was more than 60 mV outside the rails. From that
  point every retry failed, down to a step of 6e-22 s, with 100 Newton iterations a step as
  with 10. The kit's MOS models are compiled Verilog-A (OSDI), which take the last Newton
  iterate as their starting point and have no voltage limiting, so one diverged attempt
  may spoil the retries; that reading comes from ngspice's OSDI loader and was not
  checked further here. In the window bench (the bit-0 slice) 2 of 120 samples stopped the
  same way (ff_1p32V_85C and fs_1p08V_85C, 0.2 ns after the inputs change), inside the kit
  register, whose master stack node was 0.2 V below ground at the last accepted point.
- Runs of the ff deck to 400 ns: the sparse solver, rshunt 1e12 and trapezoidal steps at
  reltol 1e-4 or 3e-4 passed the stop at 152 ns; itl4 100 did not. Whole runs: rshunt 1e12
  stopped at ss after 0.39 us and the sparse solver at sf after 0.15 us. Gear steps at the
  default reltol (about as fast as the trapezoidal steps) gave 512 of 512 bits at tt, ss,
  sf and ff and stopped at fs after 1.45 us; newtrunc left that run unchanged to the last
  digit. Gear with reltol 5e-4 ran the fs deck past 1.87 us and the ff deck past 1.65 us
  before those two runs were stopped, unfinished. The checkerboard now uses gear steps at
  reltol 5e-4, and the window bench gear steps, with which its 120 samples at ss, ff and
  fs all finished (the smallest split at SAE of a sample reads 4 to 73 mV higher with gear
  steps than with trapezoidal ones, 35 mV on average, on splits of 650 to 1000 mV). The
  access and power benches, whose decks finished at every corner in the CI run, keep the
  damped trapezoidal steps. In the next CI run of the whole configuration the checkerboard
  read 512 of 512 bits at all five corners and all 200 window samples finished. No circuit
  was changed for this, and a small change of the netlist may bring the stop back.
- The access time at tt_1p20V_27C and -20 C reads 2.57 ns with plain trapezoidal steps and
  2.34 ns with the damped steps, so the numerical settings move it by about 9 %. A reference
  run with tight tolerances is still to be made before the model takes its stages from it.
- A transient step of 20 ps (tran's tstep caps the internal step in ngspice) gave 4,000
  time points for 80 ns of the window bench. With 0.2 ns the split at SAE moved by less
  than 7 mV of 890 mV and the run took a third of the time.
- The stack middle nodes settle by leakage alone (0.24 V in 20 us at tt from a node set
  away from balance). The leakage bench therefore starts in standby from the operating
  point, with the data registers set by .ic instead of written, and takes the mean over
  the last 2 us of a 20 us standby.
- Started from the operating point, the drift of the leakage bench held by construction
  (0.00002 %). The standby bench now writes word 0 through the bit-0 slice and then stands
  by, and the drift of the VDDA current from 10 us to 20 us of standby is the figure: 1.15 %
  at tt_1p20V_27C and 0.002 % at ff_1p32V_85C
  (`signoff sim signoff/sram32x8.toml standby --corner CORNER --samples 0`). A copy of the tt
  deck with more averages shows the current of the slice falling from 0.587 nA (0.5 to 1 us
  of standby) to 0.550 nA (1.5 to 2 us), 0.526 nA (9.5 to 10 us) and 0.519 nA (19.5 to
  20 us). The middle nodes are still settling at 20 us at tt, and a drift taken from 1 us
  to 2 us would be 6.7 %.
- Two of 10 power_up samples at ss_1p08V_m20C stopped with "timestep too small" at the
  clock driver during the ramp. reltol 1e-4 with gear fixed it.
- In the wtv bench one ff sample stopped with "timestep too small" on the bitline at the
  flip. abstol 1e-14 fixed it and moved the other results by less than 0.1 mV.
- The decode bench (control and decoder without cells, 64 cycles) stopped with "timestep
  too small" at node CLK 173 ns into the run at tt_1p20V_27C with gear steps at the default
  reltol. Damped trapezoidal steps (xmu 0.4) ran it to its end at tt and ss but stopped at
  ff_1p32V_85C after 793 ns, again at CLK. Gear steps at reltol 5e-4, as in the
  checkerboard, ran the ff deck to its end (about 9 minutes on a shared machine), and the
  bench now uses them.

Power-up
--------

- The power_up bench held EN low and took its figure from 90 % of the supply, so a timing
  latch that came up set and cleared itself was never seen. A third pass now starts at full
  supply with the latch set (.ic on the slave node of the kit register, with GO held low
  through the operating point so that the chain starts at rest) and the clock stopped.
  PRE_N and every wordline were low again 3.81 ns after the start at ss_1p08V_m20C and
  2.36 ns at ff_1p32V_85C (`signoff sim signoff/sram32x8.toml power_up --corner CORNER
  --samples 0`). On the way wordline 0 rose to 1.11 V at ss: the latch that comes up set
  runs one access of the row held in the address registers. That can only change cells
  whose data power-up leaves undefined anyway.
- In the first sampled run of the new pass, sample 3 at ss_1p08V_m20C found no operating
  point with the latch set: every node came out NaN, the transient stopped at its first
  point at the clock driver, and the bench still printed a time of 0 ns because its checks
  read measures that had failed. Pass 3 now sets noopiter (straight to gmin stepping, as
  the macro benches do), which solved that sample by hand (3.86 ns), and it gives a figure
  only when the run reached its end with PRE_N high at the start and low at the end.
  Passes 1 and 2 keep their options. With 10 samples the time to clear is 3.76 to 3.86 ns
  at ss_1p08V_m20C and 2.34 to 2.37 ns at ff_1p32V_85C (`signoff sim
  signoff/sram32x8.toml power_up --corner ss_1p08V_m20C,ff_1p32V_85C --samples 10`).

