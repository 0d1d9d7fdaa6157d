Crossings
=========

The five corners pair slow process with low supply and cold, and fast process with high
supply and heat. We ran each block's shortest bench once more at the crossings of the
specification's ranges that the corners leave out, with 10 mismatch samples where the row
has samples. ``make crossings`` runs them all (scripts/crossings.sh) and leaves one folder a
run in build/crossings/ with a summary. One crossing is run as

::

   signoff sim signoff/sram32x8.toml BENCH --corner BASE --at vdd=V --at vdda=V --at temp=T \
       --samples 10 -j 2 --out build/crossings/BENCH_NAME

where BASE is the corner that sets the process and the passives.

.. list-table:: Crossing points
   :header-rows: 1

   * - Name
     - Base corner
     - VDD = VDDA (V)
     - Temperature (C)
   * - ss_1p32V_m20C
     - ss_1p08V_m20C
     - 1.32
     - -20
   * - ss_1p08V_85C
     - ss_1p08V_m20C
     - 1.08
     - 85
   * - ff_1p08V_85C
     - ff_1p32V_85C
     - 1.08
     - 85
   * - ff_1p32V_m20C
     - ff_1p32V_85C
     - 1.32
     - -20
   * - sf_1p32V_85C
     - sf_1p08V_m20C
     - 1.32
     - 85
   * - fs_1p32V_m20C
     - fs_1p08V_85C
     - 1.32
     - -20

The read margin row is set at 1.08 V, so its crossings run at 1.08 V and move process and
temperature only (its first and third points are then the ss_1p08V_m20C and ff_1p32V_85C
corners themselves).

Results
-------

Every row held at every crossing. Benches whose rows have no mismatch samples give their
nominal figure; the first runs of write_hold, cell_leakage and decode also ran mismatch
samples, which their rows do not judge, and the decode runs were stopped after one sample.
The cell benches (rsnm, wtv, write_hold, cell_leakage)
simulate schematic leaf cells. The offset and window benches simulate the extracted column,
with control and decoder as schematics, and the decode bench the schematic control and
decoder with the extracted wire of the slices as loads.

.. list-table:: Figures at the crossings, 10 samples where the row has samples
   :header-rows: 1

   * - Row
     - ss_1p32V_m20C
     - ss_1p08V_85C
     - ff_1p08V_85C
     - ff_1p32V_m20C
     - sf_1p32V_85C
     - fs_1p32V_m20C
   * - rsnm, mV (mean - 3 sigma, 1.08 V), schematic
     - 220.0
     - 185.9
     - 106.4
     - 157.6
     - 174.6
     - 170.7
   * - wtv, mV (mean - 3 sigma), schematic
     - 414.3
     - 307.1
     - 414.9
     - 513.0
     - 481.0
     - 504.4
   * - sa_offset, mV (sigma), extracted column
     - 4.8
     - 4.9
     - 4.9
     - 4.9
     - 4.9
     - 4.8
   * - write_hold margin, mV, schematic
     - 107.5
     - 104.1
     - 108.1
     - 109.4
     - 109.1
     - 108.3
   * - one cell's leakage, nA, schematic
     - 0.004
     - 0.00849
     - 0.719
     - 0.0294
     - 0.0681
     - 0.0101
   * - sae_split, mV (smallest), extracted column
     - 752.1
     - 579.7
     - 660.4
     - 804.9
     - 749.1
     - 849.9
   * - write_window, cells, extracted column
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - decode_off, mV, schematic control and decoder
     - 4.0
     - 3.7
     - 5.6
     - 6.5
     - 5.5
     - 3.6

One crossing failed before it was mended: the offset bench at ss, 1.08 V and 85 C read the
latch 1.5 ns after SAE, when near zero split it had not yet resolved, and gave no value in 10
of 10 samples (2 of 10 at ff, 1.08 V and 85 C). The bench now reads the decision 3 ns after
SAE and ends its search at a split that leaves the latch undecided (design notes, sense
amplifier offset). The table gives the runs after that change.

Passives
--------

The macro uses none of the kit's resistors or capacitors, so the res and cap settings of a
corner move nothing in it. Its only passive elements are wires. Magic extracts the slice's
wire once, from the kit's nominal capacitance rules, and the same netlist serves every
corner. Before the slice was drawn the bitlines carried an estimate of 8 fF each; the
extracted slice carries 15.4 fF on BL and 15.7 fF on BLB. The data lines (6 fF) and the
output loads (10 fF) are still estimates.

The slice alone shows what the wire does at the crossings. The slice_read bench (rows 0 and
1 read through the slice, signoff/column.toml) was run on the extracted slice and with
``--schematic``, which now carries no bitline wire at all:

.. list-table:: Smallest split at SAE of the slice alone (mV)
   :header-rows: 1

   * - Point
     - Extracted slice
     - Schematic, no wire
   * - ss, 1.08 V, 85 C
     - 546
     - 931
   * - ff, 1.08 V, 85 C
     - 824
     - 1001
   * - ss, 1.32 V, -20 C
     - 1112
     - 1211

The wordline in that bench opens for 1 ns, longer than in the macro, so the split is larger
than the macro's. The wire takes up to 40 % of the split at the slow, hot point, which is why
the split rows of the macro are judged on the extracted slice. Command:
``signoff sim signoff/column.toml slice_read --corner BASE --at vdd=V --at vdda=V --at temp=T``
with and without ``--schematic``.
