==========================
Design review of the slice
==========================

1. Plan review
==============

The plan was reviewed before design work by readers who worked concrete cases through it by
hand. The table below lists each finding, its severity, the fix taken into the plan and the test or
run that covers it. The status column says whether that test runs in this project today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Tap-1 still stale at the edge sample, so the edge rule loses its restoring term and TAP1 runs
       to a rail.
     - fatal
     - Slicer 180 ps at ss, tap pair and summer 100 ps, tap-1 90% settled at the edge sample. The
       model takes the measured settled share.
     - blocks rows tap1_loop and tap1_at_edge (benches/tap1_loop.sp); the model's codes and flags;
       prbs15_code_delta from the model
     - run, tap1_at_edge unmet at ss
   * - 2
     - Unsigned taps cannot reach the edge rule's targets c1 = p(+T/2) - p(-T/2) and c2 = p(3T/2).
     - serious
     - Signed taps (sign at the tail, 6-bit magnitude), CTLE boost 4 to 6 dB, CKI phase from a
       1/16 UI scan of the adapted eye.
     - blocks prints c1_target_mv, c2_target_mv, the codes and their flags; a model test with
       negative targets
     - run
   * - 3
     - CAL was no true zero for RUN: CTLE and summer pair offsets unseen, CM moved with the taps.
     - serious
     - CAL switches between term and CTLE with the gates tied to VCM, no offset pair in the summer,
       constant-sum tap DACs.
     - slicer row slicer_offset with the chain in CAL and 20 mismatch samples
     - not built yet
   * - 4
     - Common modes drifted out of budget with a fixed bias current and rppd loads.
     - serious
     - Replica rppd loop in the bias block, so I x R tracks the loads.
     - blocks prints ctle_out_cm_v, the summer CM at codes 0 and +-63 and the worst tail headroom
     - run
   * - 5
     - Tap selectors switched inside the data slicers' aperture.
     - serious
     - Selectors on CKID, CKI delayed by 60 to 80 ps in clkbuf.
     - blocks prints ckid_delay_ps and window_move_pct
     - run
   * - 6
     - Two edge-index conventions, and bit 0 of a word needs the previous word.
     - serious
     - One convention, E[i] between D[i] and D[i+1]; the gearbox keeps D[15:14] and E[15].
     - the model adapts in 16-bit words with the previous word's bits; the logic case and the
       logic fault wait for the logic
     - model only
   * - 7
     - Start-up and the deserialiser hand-off (asynchronous divider reset, same-edge launch and
       capture, edge slicers without a retiming clock).
     - serious
     - Divider reset retimed by two CKI flops, outputs on the falling edge of CK200, DE and EO
       retimed on CKIB, DO and EE on CKI.
     - benches/deser_tb.sp (make deser) at each corner with a swept reset release, run while
       designing and not in CI because of its run time; the lane's edge check at every corner; the
       flow's hold rows wait for the flow
     - run (deser)
   * - 8
     - CI time of the transistor lane.
     - moderate
     - Seconds a bit measured on a short deck, lane bits capped by count.
     - lane run times in the datasheet
     - run
   * - 9
     - Trim LSB followed 1/gm of the slicer pair, so a range set at ss was short at ff.
     - moderate
     - Signed 6-bit trim with a gm-tracking current.
     - blocks prints slicer_trim_lsb_mv and the trim range at each corner
     - run

2. Second review
================

A second reading of the plan and the specification gave two cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 24 8

   * - #
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - Every second edge bit left the deserialiser two UI stale, because EO was retimed together
       with the next cycle's DE. No row looked at E.
     - DE, DO and EE pass one more 800 MHz register, so the four samples of one CKI cycle leave
       together.
     - deser_edge_errors in benches/deser_tb.sp; the lane compares every E[i] with the summer
       output at the edge instant (edge_bit_errors, see the README for the two samples near threshold)
     - run
   * - 2
     - tap1_at_edge was measured on the schematic summer only, so a slower extracted summer would
       adapt to a code that the model never saw.
     - Once the summer is drawn, the blocks bench takes its extracted netlist for tap1_at_edge and
       for the model's tap parameters, with the 90% limit kept.
     - summer layout
     - not built yet
