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
temperature only.

Results
-------

RESULTS_TABLE

Passives
--------

The macro uses none of the kit's resistors or capacitors. Its only passive elements are
wires. Before the column was drawn they were estimates (0.5 fF a cell on each bitline,
0.6 fF a cell on each wordline, 6 fF on each data line), fixed capacitors that do not move
with the corner. The drawn slice is extracted with the kit's own capacitance rules, and
signoff extracts it once for every corner, so from that point the bitline and wordline
capacitance of the slice follows the corner's passives (wcs at ss_1p08V_m20C, bcs at
ff_1p32V_85C, typical elsewhere). PASSIVES_NOTE
