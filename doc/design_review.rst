Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and
worked concrete cases through it by hand. A second reading of the plan and the
specification added cases S1 to S3, and a reading of the first cut on transistors added
DR11 onwards. Each case that held is listed below with its fix and the run or test that
covers it. The status column gives the CI run of commit 295599c, in which every macro bench
simulates the extracted netlist of the drawn column slice, unless it names another run.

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
     - open: the checkerboard took 48 to 53 minutes a corner and the whole CI run
       88 minutes, over the 25 and 30 minutes planned, while five checkerboards of 128
       cycles each hold one core; no fault is aimed at it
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
     - built; met at every corner, worst 493 mV at sf_1p08V_m20C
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
     - built; met at every corner (2 cells in every sample)
   * - DR11
     - high
     - The checkerboard writes A1 xor A0, so rows r, r^2, r^4 and r^8 always hold the same
       word. With RA3 stuck at 0, words 8 to 15 and 24 to 31 overwrite rows 0 to 3 and 8 to
       11 with the same data and all 512 bits still read back, and RA2 or RA4 stuck passes
       too. A read of word 2r+1 half-selects word 2r, which was read one cycle before and is
       rewritten before its next read, so a read disturb of the even columns was never read
       back.
     - The decode bench runs control, decoder and the periphery of columns 0 (SELB) and 1
       (SEL) through all 32 addresses, each written and then read. Every access must raise
       its wordline and its column's enable above 90 % of VDD, and the bench prints the
       highest voltage of every wordline, SAE_COL and WDEN_COL that must stay low. The
       inverse pass of the checkerboard reads from word 31 down to word 0, so each even word
       is read one cycle after the read of its odd neighbour, at no extra cycles.
     - decode bench, own row decode_off (at most 100 mV, every corner); checkerboard and
       function_tt rows with the descending reads
     - built; decode_off met at every corner, 3.5 to 7.5 mV (worst at ff). With RA3 tied
       low in a copy of the decode deck at tt, 32 selections were missed and
       no figure was printed. The new checkerboard stimulus was checked by reading its PWLs
       back against the bench's expected words (tests/test_checkerboard_data.py), not by a
       run
   * - DR12
     - high
     - END_TAP was tap 10 of the delay chain at every trim code, while LE opens a fixed delay
       after SAE, so each later code took its delay out of the time LE is open. In the trim
       bench at sf_1p08V_m20C and code 11, LE was open 0.40 ns (0.81 ns at code 01) and Q
       crossed 50 % only 98 ps before LE fell.
     - The end branch of the delay chain starts at the selected tap, so END_TAP follows
       SAE_TAP by the same delay at every code and LE stays open as long at every code. The
       last trim stage pair went from 0.27 um to 0.45 um to keep code 11 at about 1.5 times
       code 01 without the old end stages as its load.
     - trim bench on the bit-0 slice (each code writes and reads both data values), own rows
       trim_reads (8 of 8) and trim_latch_margin (at least 0.2 ns) at every corner, and the
       same two with 10 samples at sf_1p08V_m20C and ff_1p32V_85C
     - met; on the extracted column trim_reads at every corner and trim_latch_margin at
       least 0.613 ns (ss_1p08V_m20C), and both with 10 samples at sf and ff (at least
       0.606 ns), after a third delay gate in the latch clear (CI run of commit 9c01880).
       Two gates had left 0.156 ns at ss. On the chain of commit d3d122e the margin row
       fails (98 ps at sf)
   * - DR14
     - medium
     - leakage_settled started from the operating point, where every stack middle node is
       already at its balance, so its drift held by construction. power_up held EN low and
       opened its window at 90 % of the supply, so a timing latch that came up set and
       cleared itself left no trace.
     - The standby bench writes word 0 through the bit-0 slice, then stands by for 20 us
       and takes the drift of the VDDA current from 10 us to 20 us of standby. The power_up
       bench has a third pass that starts at full supply with the timing latch set by .ic
       and the clock stopped, and prints the time until PRE_N and every wordline are low.
     - standby bench, row leakage_settled (at most 2 %, tt and ff); power_up bench, own row
       power_up_clear (at most 20 ns, one clock cycle, 10 samples at ss and ff)
     - built; leakage_settled 0.84 % at tt and 0.002 % at ff (CI run of commit 9c01880). A
       copy of the tt deck drifts 6.7 % from 1 us to 2 us of standby (schematic column), so
       the row now follows the settling. power_up_clear met in 10 samples, at most 4.36 ns at ss and 2.71 ns at
       ff. With the clear path of the latch cut, pass 3 gives no figure
   * - DR15
     - medium
     - The power bench checked Q0 and Q1 only, with A0 always 0. The window bench printed
       its split without checking Q0 or that the cells it read, wrote and half-selected kept
       their data.
     - The power bench drives A0 both ways and checks all 8 bits of all 8 reads before it
       prints p_active_uw. The window bench prints only when Q0 returned both reads and the
       four cells it read or half-selected kept their data, and names its probes of the
       column's inner nets once, at the top of its control block.
     - active_power, sae_split and write_window rows
     - built; active_power 142.0 uW at tt with all 8 bits of all 8 reads right;
       sae_split and write_window met at every corner with their checks in place
   * - DR13
     - medium
     - The offset bench held both bitlines at VDDA - 0.1 V from sources through 2 kohm, a
       40 ps time constant, which undid the kickback of the 8/0.15 um input pair. In a
       simulation of the first cut's bit-0 slice the floating high bitline dropped by 0.46 V
       (sf) to 0.61 V (ff) when SAE_COL rose, and at sf the split fell from 677 mV at
       SAE_COL to 517 mV at the decision.
     - The offset bench senses on the whole column (its extracted netlist once drawn). The
       precharge releases the bitlines, a bench step couples the split onto each through
       0.5 fF, and nothing holds them while the amplifier fires. The split is read at SAE
       and the decision from the amplifier's own outputs and the data line. The window bench
       also prints the smallest split 0.3 ns after SAE_COL.
     - sa_offset row (40 samples, every corner, extracted); tests of the split read-back
       in tests/test_threshold_search.py
     - built; sa_offset met at every corner on the extracted column, 5.92 to 6.88 mV
       (worst at ff), and 7.77 mV at ff with --seed 1. The window bench reads the smallest
       split 0.3 ns after SAE_COL at 406 mV at sf_1p08V_m20C (493 mV at SAE_COL)
   * - DR16
     - medium
     - The access time at tt_1p20V_27C and 85 C read 2.540 ns with damped trapezoidal steps
       and 2.68 to 2.69 ns with gear steps, so the figure the model will take its stages
       from depended on the integration settings.
     - A reference run of the access bench with gear steps, reltol 1e-4 and a 20 ps step
       (make access-reference) beside the settings that CI uses.
     - make access-reference; the comparison is in the design notes
     - built; the access bench now uses gear steps at reltol 5e-4, after damped trapezoidal
       steps stopped at ff and fs at 85 C; within 1.7 % of the reference at tt_1p20V_27C and
       ss_1p08V_m20C (extracted column)
   * - DR17
     - medium
     - README gave the VDDA standby current as the macro's and did not tie VDDA to VDD.
     - README states VDDA only, CLK stopped, and one rail.
     - no bench (words only)
     - written; VDD standby current not measured
