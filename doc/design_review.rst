Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and
worked concrete cases through it by hand. A second reading of the plan and the
specification added cases S1 to S3. Each case that held is listed below with its fix and
the run or test that covers it. The status column says where it stands in the first cut
on transistors (schematic netlists with estimated wire loads).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - high
     - Word 0 written with 00 and word 1 with FF, then word 0 read back as FF: without
       gated enables every driver and amplifier acted on every access, and a write could
       put a stale latch on Q.
     - The mux leg gates SAE and WDEN with its column select (SAE_COL, WDEN_COL). LE is a
       pulse on reads only.
     - checkerboard bench (all 32 words written before any read); the directed sequence
       in tests/test_directed.py, with data 55, AA and 33
     - built
   * - DR2
     - high
     - Standby after a write at ff_1p32V_85C: one side of each write driver held the
       bitline across a single off device.
     - Both data devices of the driver are gated by WDEN_COL, so each side has two off
       devices in standby.
     - leakage bench with the data registers at 00 and at FF in both orders, printing the
       periphery share; write_hold bench at sf_1p08V_m20C
     - built
   * - DR3
     - high
     - A minimum cell at 0.13 um leaks 6 to 10 nA at ff_1p32V_85C, and a longer device
       need not leak less.
     - Off-current swept against length and width before sizing. The cell keeps its own
       source net VSSA. Source bias only if no sizing meets 3.3 nA a cell.
     - device_sweep and cell_leakage benches, leakage bench at ff_1p32V_85C; the choice is
       in the design notes
     - built; no source bias needed
   * - DR4
     - high
     - A minimum pull-up at sf_1p08V_m20C cannot be overwritten through two slow series
       access devices.
     - Long, narrow pull-up (0.15/0.85 um); access and pull-down at minimum.
     - wtv and rsnm at every corner with 40 samples
     - built
   * - DR5
     - high
     - An array never written solves to Q = QB and draws about a milliamp; a timing latch
       can power up set and hold a wordline high.
     - Every bench starts from .ic on its storage nodes. The delay chain resets the
       timing latch from any state.
     - leakage bench prints the smallest cell split and no current below 0.9 VDDA; the
       wtv bench gives no figure for a trip within 50 mV of VDDA; power_up bench
     - built
   * - DR6
     - medium
     - Leakage taken soon after a write reads like a 6T array, because the middle node of
       each access stack settles by leakage alone. The 6T reference lacked the periphery.
     - Leakage taken from a 20 us standby; the 6T reference carries the same periphery.
     - leakage bench prints the drift from 10 us to 20 us (own row leakage_settled)
     - built
   * - DR7
     - high
     - A 128-cycle checkerboard at some 35 ms a time step, with a planted fault re-running
       it, overruns CI.
     - The checkerboard has a time limit and no fault is aimed at it.
     - run times in README
     - open: the checkerboard took 53 to 59 minutes a corner in the CI run (56 at tt),
       over the 25 minutes planned; the whole CI run took 70 minutes; no fault is aimed
       at it
   * - DR8
     - medium
     - A met rsnm or wtv row fails after a new draw of seeds.
     - Design targets of 85 mV (rsnm) and 235 mV (wtv) above the limits.
     - rsnm and wtv also run with --seed 1
     - built
   * - DR9
     - medium
     - The model's stage sum put the wordline in series with the delay chain.
     - The access path is register, settle delay, chain, amplifier and output.
     - model bench
     - not built yet (model pending)
   * - DR10
     - medium
     - The self-test controller launched the macro's inputs on the sampling edge.
     - The controller launches on the falling edge; setup and hold at the pins are
       measured.
     - controller bench on the model, setup and hold bench
     - not built yet (controller pending)
   * - S1
     - high
     - No bench measured the bitline split at SAE with mismatch, so a sense delay that is
       too short passed every row.
     - A bench runs bit 0 of the macro (control, decoder, delay chain at code 01, columns 0
       and 1, the other columns as their gate load) with mismatch, reads both bitline
       polarities and takes the split at each column's own SAE_COL.
     - window bench, own row sae_split (at least 100 mV, 40 samples, every corner)
     - built; met at every corner in the CI run, worst 568 mV at sf_1p08V_m20C
   * - S2
     - medium
     - All data bits of every functional test were equal, so swapped or bridged data
       bits passed.
     - The directed test writes 55, AA and 33, and the power bench alternates 55 and AA.
       The self-test uses backgrounds 00, 55, 33 and 0F.
     - tests/test_directed.py; bist_sim and bist_cosim when built
     - partly built (controller pending)
   * - S3
     - high
     - The write window was never checked against a weak cell at sf_1p08V_m20C.
     - A transient write through the real END_TAP window, both data values, with
       mismatch.
     - window bench, own row write_window (both written cells of bit 0 flipped, 40
       samples, every corner)
     - built; met at every corner in the CI run (2 cells in every sample)
