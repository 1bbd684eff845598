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
     - run, tap1_at_edge unmet at tt and ss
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
     - slicer row slicer_offset with the chain in CAL and 20 mismatch samples at each corner
     - run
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
     - the model adapts in 16-bit words with the previous word's bits; the logic bench's cases a
       and c, and the logic fault logic_edge_slip, which the logic bench catches
     - run
   * - 7
     - Start-up and the deserialiser hand-off (asynchronous divider reset, same-edge launch and
       capture, edge slicers without a retiming clock).
     - serious
     - Divider reset retimed by two CKI flops, outputs on the falling edge of CK200, DE and EO
       retimed on CKIB, DO and EE on CKI.
     - benches/deser_tb.sp (make deser) at each corner with a swept reset release, run while
       designing and not in CI because of its run time; the lane's edge check at every corner; the
       flow's hold rows at the slow and fast corners
     - run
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
     - the summer's layout key in signoff/lane.toml, so blocks, slicer and lane simulate the
       extracted summer at every corner
     - run

3. Review of the first lane
===========================

The first transistor lane was measured at tt, ss and ff from a whole sign-off run on a clean clone,
and the plan was revised (CTLE boost, selector clocks, tap2 supply, the model's jitter figure, the CI
budget) and read once more by hand. The table below lists those findings with the test or run that
covers each. L1 to L3, L6 and R1 are serious or worse.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The lane counted crossings from 13.6 ns, inside the start-up transient of the driver's idle
       level, so edge jitter read 0.273, 0.323 and 0.341 UI where crossings from 22 ns on spread
       0.234, 0.206 and 0.264 UI.
     - serious
     - Eye and crossings are measured after a settling preamble taken from the pulse response (the
       UI after which it stays under 1% of its main cursor).
     - the lane prints its window with its figures; a measurement test with a start-up transient of
       known length
     - run
   * - L2
     - Two taps leave the channel's tail. The edge rule left 0.180, 0.174 and 0.226 UI of crossing
       spread on the lane's own pulse with a 5.2 dB CTLE, over the 0.2 UI row once kickback and
       tap timing are added.
     - serious
     - The CTLE's zero, DC-to-peak ratio and gain at 800 MHz are chosen on the model for at most
       0.12 UI at every corner. The model prints its crossing spread beside the lane's.
     - model_edge_jitter_ui and model_edge_jitter_all_ui beside the lane's edge_jitter_ui; blocks
       prints the CTLE's gain at DC, 400 and 800 MHz and its fitted zero and poles
     - run, edge_jitter met at tt, ss and ff
   * - L3
     - CKID rose 72 ps after CKI at tt against a DE latch output at 139 ps, so tap-1 presented
       d[k-2] in between (steps of about 50 mV on the summer output).
     - serious
     - CKID follows the DE latch output for a 30 mV decision, at most 10 ps after it.
     - blocks prints CKID minus the latch output at each corner
     - run, CKID -0.5 to 12.6 ps after the latch's differential crossing (blocks bench, extracted
       summer, CI run of b1918eb; ckid_window in pending)
   * - L4
     - tap2's code logic ran from a divider on the summer outputs, which a code change disturbed for
       about 9 ns.
     - moderate
     - tap2 has a VDD port and its code logic runs from VDD.
     - the summer bench's CM at codes 0 and +-63
     - run
   * - L5
     - The sign-off run took about 52 minutes on 8 cores and about 250 CPU-minutes, because the
       block decks solved 127 operating points a tap with gmin stepping.
     - moderate
     - Block decks measure only what the model and the rows use, and sweeps are make targets.
     - .ci/run prints its wall time and the sign-off's summed CPU time
     - run
   * - L6
     - The step record ended about 29 UI after the main cursor with the tail still at 0.5 to 0.7 mV
       a UI, and the missing tail was read as an offset of -8 mV at tt, which moved the model's
       phase and codes. The lane's crossings sat 0.064 to 0.068 UI early of the edge clock.
     - serious
     - The step record runs until the tail is under 1% of the main cursor, sized from the channel's
       delay, and a real offset comes from a DC run.
     - the model prints its offset and phase at each corner; the lane prints its mean crossing phase
       beside its spread
     - run, mean crossing within 0.022 UI (lane, CI run of b1918eb)
   * - R1
     - With CKID after the latch output the tap-1 step cannot start before the latch, and at ss the
       latch alone took 205 ps, so 205 ps plus 100 ps to 90% passed the edge sample at 312.5 ps.
     - fatal
     - ss budget of 170 ps for the loaded latch output, 0 to 10 ps to CKID, 100 ps to 90% and 32 ps
       of margin. The latch outputs drive only the tap pairs, the deserialiser through a buffer.
     - blocks at ss prints the in-loop latch time at 10, 30 and 150 mV, CKID minus the latch output
       and tap1_at_edge_pct at every corner
     - run, tap1_at_edge unmet at tt and ss
   * - R2
     - With tap-2 on the opposite phase of a late CKID, tap-2 presented d[k] between the latch
       output and its select edge, and left 3 to 10 mV of d[k-2] uncancelled at the edge at ss.
     - moderate
     - Tap-2 takes its own early select clock CKIE (CKI delayed 60 to 80 ps).
     - blocks prints tap-2's output between the latch output and its select edge, and its share at
       CKQ
     - run
   * - R3
     - A statistical eye with noise compared against a noise-free 127-bit lane eye would fail the
       agreement row for a lane eye under about 105 mV.
     - moderate
     - The agreement row compares the model's noise-free PRBS7 eye at the lane's codes and phase;
       the statistical eye serves the BER estimate only.
     - model_eye_height_mv against the lane's eye_height_mv (row model_agreement)
     - run
   * - R4
     - One zero gives at most 7.0 dB from DC to 800 MHz with the zero at 400 MHz, so 8 to 11 dB needs
       the zero near 200 to 280 MHz and a DC-to-peak ratio of 4 to 6.
     - moderate
     - The CTLE is stated by its zero, DC-to-peak ratio and gain at 800 MHz, and the ss eye, the
       in-loop latch time and the CAL offset are checked again at the lower DC gain.
     - blocks prints the CTLE's gain at DC, 400 and 800 MHz and its fitted zero and poles
     - run, zero at 96 to 155 MHz (blocks bench, CI run of b1918eb)
   * - R5
     - Three lanes with their preamble at 5.5 CPU-s a bit take 45 to 52 CPU-minutes, a fault aimed at
       a lane row would add as much again, and a fault on slicer_offset reruns all 60 samples.
     - moderate
     - Faults aim at rows of short benches, a slicer sample is kept short, and the lane's seconds a
       bit are measured again.
     - .ci/run's printed CPU time; the logic fault reruns the logic bench only
     - run

4. Review of the logic, the drawn summer and the flow
=====================================================

The signed-off slice, with the logic in the loop, the summer drawn and extracted and the logic
routed, was measured from a whole sign-off on a clean clone and from its run folders, and the
documents were read against the code that makes each figure. The plan's timing and CI sections were
then revised and read once more by hand. The table below lists the findings with the test or run
that covers each. S2 and S9 to S14 concern the tap path, the crossed corners and the summer's
layout. Their fixes were built and measured, and what stays unmet is listed in signoff/pending with
its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - CI did not fit the smallest machine that may run it: 39.8 minutes on 8 cores and 224
       CPU-minutes of sign-off on the reviewer's machine.
     - serious
     - Each bench's cost was measured and cut where it was: one step run on the deserialiser's
       input stage instead of two runs of the whole slice, a shorter residual ramp on the slicer
       bench, the lane bench's summer deck at its end codes alone, and a shorter lane tail. No
       sample, bit, corner, row or fault was dropped.
     - .ci/run prints signoff_cpu_minutes, tests_cpu_minutes and ci_wall_minutes, and the CPU of
       each bench (benches/cpu_shares.py)
     - run
   * - S2
     - The tap path is slow at ss: tap1_at_edge 51 % (33 % for a 10 mV decision), tap-2 23 %
       settled at CKQ, in-loop latch 224 ps against 170, because a deselected pair's source node
       floats.
     - serious
     - Tap-2 is selected at its pairs' gates behind buffers, so its nodes never float. Tap-1 was
       built with gate selection in eight variants, and every one was slower than its source
       selectors (Design failures section 40), so tap-1 keeps them. The latch's output side was
       lightened.
     - tap1_at_edge at tt, ss and ff; blocks prints tap-2's share at CKQ and both source nodes'
       excursions
     - run, tap1_at_edge 86.2, 64.7 and 90.9 % and the lane's ss edge jitter 0.148 UI
       (sign-off of commit 8895927); tap1_at_edge, tap1_source_node, tap1_latch and
       tap2_at_edge in pending
   * - S3
     - The model's CAL words took the slicer's threshold with the wrong sign, and a test asserted
       it.
     - serious
     - One convention from the slicer deck to the CAL words, the closed loop and the BER, with the
       summer output in CAL as the CAL input.
     - test_logic_trims_thresholds_of_both_signs_to_zero (rx_logic in Icarus trims thresholds of
       +3 and -3 mV to within one LSB)
     - run
   * - S4
     - A long measured trace with many small reflections got no fit that passed the pulse check.
     - serious
     - The fit grows its order from the data, with no constant term, a free DC point and the
       project's own passivity repair; a file it cannot fit is refused with the reason.
     - tests/test_touchstone.py on long_trace.s2p (nine sections, ten joints); make channel-long
     - run
   * - S5
     - The slicer bench searched with one decision a step and no tie stop, not offset_cal's rule.
     - moderate
     - Two counted decisions a step, with offset_cal's tie, reversal, rail and time-out.
     - slicer_offset, 20 samples at each corner; tests/test_slicer_cal.py, whose walk ends on the
       same code as offset_cal's rule with groups of 256
     - run, 47 of 60 samples on the code of a settled search (slicer bench, extracted
       summer, commit 2299717; slicer_search_rule in pending)
   * - S6
     - The BER estimate rested on typed constants for the front-end noise and the jitter.
     - moderate
     - A .noise run of the front end weighted by the slicer's integration window, and CKI's
       random jitter from the clock buffer's own noise, at each corner.
     - frontend_noise.sp and clkbuf_jitter.sp in both benches; model_ber prints the noise and
       jitter it used
     - run
   * - S7
     - tap1_settle started at the later of the latch's two outputs.
     - moderate
     - The step is timed from the zero crossing of the latch's differential output.
     - tap1_settle at tt, ss and ff; tests/test_summer_tap1.py with skewed outputs
     - run
   * - S8
     - The edge-bit check read the summer output at the nominal edge instant, not where the edge
       slicers sample.
     - moderate
     - Each edge bit is judged at its own CKQ or CKQB edge in the lane plus the slicer's sampling
       delay from slicer_tb.
     - edge_bits_checked and edge_bit_errors at tt, ss and ff; tests/test_fixture.py
     - run
   * - S9
     - The lane had not run at the crossed extremes of the supply and temperature range.
     - moderate
     - A make target runs the lane there with the logic's codes, and the deserialiser bench solves
       with KLU at -40 C.
     - make crossed-lane and make crossed-deser, in the crossed-corner document
     - run, with its misses in crossed_corners in pending
   * - S10
     - The layout script reads as a small router and generator.
     - minor
     - A short script for each drawn block, with no shared layout library.
     - reading
     - open (layout/summer.py still carries its own column assigner)
   * - S11
     - A 200 ps latch at ss leaves nothing for a deselected node that holds back current.
     - serious
     - Latch at most 170 ps at 30 mV, a deselected node at most 5 ps of delay.
     - tap1_at_edge; blocks prints the latch time at the differential crossing and the node's
       excursion and return time
     - run, latch 203 ps at ss and tap-1's node back in 46 ps (sign-off of commit 8895927);
       tap1_latch and tap1_source_node in pending
   * - S12
     - Two always-on tap-1 DACs leave the unused sign's node floating.
     - serious
     - One DAC a tap, selected at the pairs' gates.
     - blocks prints the source node's excursion in both phases
     - run, tap-2 built so; tap-1 kept two selected source nodes on one DAC (Design failures
       section 40)
   * - S13
     - A second constant-sum DAC lowers the summer's output CM below its floor.
     - serious
     - One DAC a tap, and the summer's tail drawn in fingers as wide as its mirror's.
     - blocks prints the summer CM at codes 0 and +-63
     - run, CM 0.837 V at ss (sign-off of commit 8895927)
   * - S14
     - A wider slicer input pair slows the summer as much as it speeds the latch.
     - serious
     - The latch's speed comes from its output side: tap-2 and the deserialiser take the latch
       outputs through buffers, and the NAND latch's pull-down no longer fights the output.
     - the summer's time constant with the slicers; trim range at ss
     - run, trim range +-62 mV at ss (sign-off of commit 8895927)
   * - S15
     - The first CI budget did not add up, and offset_cal's groups of 256 on transistors would
       cost hours a sample.
     - serious
     - 150 CPU-minutes of sign-off, 5 for the tests, 30 minutes on 8 cores; two decisions a step
       stand for a group of 256.
     - .ci/run prints the three figures
     - run

5. Review of the third tap
==========================

The plan for tap-3 (a third signed tap on the summer's loads, its decision retimed on the opposite
phase's select clock, its vote E[i] D[i-2] in the logic and its cursor in the model) and the
equalisation margin was reviewed before it was built, by hand and with short runs on the two-tap
slice's recorded steps. The table below lists the findings with the test or run that covers each.
The retiming itself (the bit that tap-3 presents in both phases, the flops' setup and hold, a late
decision, the race at ff), the energy, the three loops' coupling and the CI time were worked
through and found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Tap-2's share read at the summer output at CKQ moves with the size of tap-1's decision (48,
       66 and 72 % at ss for 10, 30 and 150 mV), although tap-2's own pairs switch to a decision
       settled 400 ps before. The reading carries tap-1's hand-over, and tap-3 steps on the same
       edge, so its share read the same way would carry it too.
     - serious
     - Tap-3's share is read with tap-1 and tap-2 at code 0, so the summer output carries tap-3's
       step alone. Tap-2's reading is kept as it was, with the cause in its pending row.
     - tap3_at_edge_pct at 10, 30 and 150 mV at tt, ss and ff (benches/tap1_loop.sp)
     - run; tap-1's hand-over is not a term of the model (tap2_at_edge in pending)
   * - T2
     - Tap-3's constant-sum current lowers the summer's output CM by about 20 mV, from 0.814 V to
       below the 0.80 V floor at ff, 1.14 V, 125 C.
     - serious
     - Not taken in this step. The CM stays inside its window at tt, ss and ff (0.851, 0.817 and
       0.878 V, CI run of commit fdb50d8).
     - blocks prints the summer CM at tt, ss and ff; the summer deck of benches/crossed.toml
     - open, 0.787 V at ff, 1.14 V, 125 C with tap-3 (crossed_corners in pending)
   * - T3
     - "The largest loss whose model figures pass" overstates the margin, because the lane's
       spread is about three times the model's over PRBS7.
     - serious
     - The model also holds the edge rule's budget over every history (0.12 UI), the margin is
       the last loss before the first failing one, and the lane decides it.
     - make margin and make margin-lane; tests/test_margin.py
     - run
   * - T4
     - Every deck that loads the summer with tap-2 must load it with tap-3 too, or the locked
       tap1_settle and the CKIE delay are read with too little load.
     - minor
     - tap3 in every such deck and cell list, and clkbuf_tb's CKIE load raised to 26 fF a phase.
     - tap1_settle and ckie_delay_ps at tt, ss and ff
     - run
   * - T5
     - vote3 at a word boundary needs D[13] of the previous word, which the gearbox did not keep.
     - minor
     - The gearbox keeps D[15:13], and the model three decisions of history.
     - logic bench cases i, j and k; tests/test_adapt.py
     - run

6. Review of the three-tap slice and of the plan for crossings, boost and a drawn slicer
========================================================================================

The three-tap slice was measured from a whole CI run on a clean clone, and the lane's crossings at
each corner were regressed on the decided bits. The plan's sections on timing, the model, the CTLE
boost and the drawn slicer were then revised and read once more by hand. The table below lists the
findings with the test or run that covers each. V1, V2 and V5 to V9 are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The lane's crossings spread 3 to 7 times the model's (0.105, 0.137 and 0.099 UI against
       0.020, 0.021 and 0.030 at tt, ss and ff), beyond even the model's spread over every history
       at ss, and tap-3's code from the model widens the lane at tt.
     - serious
     - Each cause found with a lane run that removes it, the largest cut in the circuit, and the
       rest held by the model with the taps in time.
     - the row edge_jitter_target (at most 0.10 UI) at tt, ss and ff, the cause table of `make
       lane-explain` at tt and ss (datasheet, Section 6.1), and the model's agreement with the
       lane, which the model's taps in time are to bring
     - edge_jitter_target met (0.027, 0.060 and 0.037 UI at tt, ss and ff with the codes of the
       model with the taps in time, lane bench of commit bb1a8ba); the model's spread lies within
       0.006 UI of the lane at tt and ff and 0.022 UI under it at ss, where
       model_jitter_agreement stays open (Design failures, sections 61 and 62); tap-3's code
       narrows the lane at tt and ss (0.031 and 0.076 UI with TAP3 at 0)
   * - V2
     - Rising crossings lie after falling ones by 0.021, 0.044 and 0.021 UI. Most of it at tt and
       ff is baseline wander inside a window that opened during the start-up from the driver's
       idle level, and a split of 0.02 to 0.05 UI stays.
     - serious
     - The window opens once the step has settled, and the split that stays when the data are
       inverted is traced to its block.
     - the mean crossing of rising and of falling transitions and the summer's mean level printed
       by the lane bench at each corner, and the inverted-data case of `make lane-explain`
     - run; the window opens after a 64-bit preamble from electrical idle (Design failures,
       section 59), the split is 0.0014, 0.0012 and 0.0009 UI at tt, ss and ff, and the share
       that stays with the circuit when the data are inverted is under 0.002 UI
   * - V3
     - The edge rule settles tap-1 at c1 over its share at the edge sample, so at ss it is -67 mV
       against a zero-forcing -32 mV and the data eye pays for the hand-over.
     - moderate
     - Removing the float (V5) raises the share and brings tap-1 toward zero forcing.
     - tap1_code and zf_tap1_code printed at each corner by the blocks and lane benches
     - open, tap-1 at -33 against a zero-forcing -18 at ss with the float removed, because the
       step at ss is still ramping at the edge sample (tap1_at_edge 69.2 %)
   * - V4
     - With one CTLE setting the family's 10 dB channel saturates TAP2 at -63 on the model at ss,
       below the design loss.
     - moderate
     - CTLE boost settings chosen in training, and the slice judged over 6 to 24 dB.
     - the channel range table that comes with the CTLE's boost settings
     - open, boost not built yet
   * - V5
     - tap1_at_edge is 86.2 % at tt, where the latch meets its budget, because the deselected
       source node floats 0.44 V and takes 29 to 45 ps to return.
     - serious
     - No out_of_reach yet. The float is removed to at most 5 ps of hold-back at the smallest code
       in use, then the row is judged at each corner.
     - tap1_at_edge at tt, ss and ff and the row tap1_source_node (benches/tap1_loop.sp)
     - float removed by drawn kick capacitors (Design failures, section 60): tap1_source_node at
       most 4.6 ps, tap1_at_edge met at tt and ff (90.07 and 92.95 %) and open at ss (69.2 %),
       where the latch and the step bound it
   * - V6
     - A model that records each tap's step by rising and falling decision still misses tap-1's
       current dip at every hand-over, a term in d[k] and d[k-1].
     - serious
     - Tap-1's response recorded for all four (d[k-1], d[k]) pairs and superposed by that history.
     - the model with the taps in time and the row model_jitter_agreement at tt, ss and ff;
       model tests on known responses (tests/test_responses.py)
     - built: every tap's response at the summer output for all four pairs, from
       benches/tap1_loop.sp at each corner, superposed by the decided bits; the repeats dip by 36
       to 75 % of the tap at their hand-over; agreement met at tt and ff, open at ss (0.022 UI)
   * - V7
     - A boost step after calibration leaves the trims stale, since switched degeneration moves
       the CTLE's DC gain and with it the offset seen at the slicers.
     - serious
     - CAL, BOOST, CAL, ADAPT, and an override of CTLE_BOOST starts CAL again.
     - the logic's boost cases and the slicer bench at the chosen boost, not built yet
     - open, boost not built yet
   * - V8
     - The CI budget has less room than its figure suggests, since the same decks cost 64 to 106
       CPU-minutes between runs and boost and drawn slicers add to the largest shares.
     - serious
     - Each addition costed at one corner before it lands; sweeps as make targets.
     - .ci/run prints its three figures and each bench's share
     - run (21.4 minutes and 131.0 CPU-minutes, CI run of commit f2676c2, with tap1_loop's
       fourth transient for tap-2's response, costed at tt before it landed)
   * - V9
     - A configuration for the drawn slicer cannot pass without a locked limits file, and a trim
       range read at 0.80 V overstates the lane's.
     - serious
     - The lock holds signoff/slicer.limits.toml with trim_cover at 0.80 and 0.90 V of input
       common mode.
     - `signoff lock` (the copy is in signoff/); trim_cover of signoff/slicer.toml once the slicer
       is drawn
     - copy in place; slicer not drawn yet (slicer_layout in pending)
