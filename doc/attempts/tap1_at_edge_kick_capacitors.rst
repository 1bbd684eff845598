=========================================================
tap1_at_edge, attempt 3: kick capacitors on tap-1's nodes
=========================================================

1. What was built
=================

A MIM capacitor from the opposite clock onto each of tap-1's four source nodes (CKIDB onto TPE and
TNE, CKID onto TPO and TNO) pushes the node down by about its float as its phase is selected, so
the DAC no longer has to pull it back first. The capacitors are drawn in the summer, over the
selectors' channel and the tap pairs, as 3.95 um squares (about 24 fF each), with the clock on the
top plate and the node on the Metal5 plate. The CKID replica latch's pull-ups went from 8 to 12 um
and its Y-line resistors from 1.25 to 0.6 um long, so that CKID keeps its place behind the DE latch
with the heavier load.

2. Run and figures
==================

The kick was first tried with ideal capacitors on benches/tap1_loop.sp with the summer's schematic
(commit a1cae24, Design failures, section 47). The following table gives tap1_at_edge from that
run. ff was not run.

================  ======  ======
Kick capacitor    tt      ss
================  ======  ======
None              88.9 %  72.6 %
8 fF              90.7 %  70.9 %
16 fF             91.8 %  68.6 %
================  ======  ======

At ss the later CKID outweighed the smaller float. The capacitors were then drawn, the replica
retimed, and the square's side chosen on tap1_loop.sp with the extracted summer between the
hold-back and tap1_at_edge at tt (Design failures, section 60). The drawn capacitors were measured
by the CI run of commit f2676c2 (blocks bench, extracted summer), whose figures are given in the
following table.

==============================  =======  =======  =======
Figure                          tt       ss       ff
==============================  =======  =======  =======
tap1_at_edge                    90.07 %  69.18 %  92.95 %
tap1_source_node (ps)           4.6      3.3      4.5
==============================  =======  =======  =======

Before the capacitors, tap1_at_edge was 86.2, 64.9 and 90.7 % at tt, ss and ff (CI run of commit
fdb50d8, blocks bench, extracted summer).

3. Why the row was still missed at ss
=====================================

The float is gone, and tt and ff meet the row. At ss the in-loop latch takes 203 ps for a 30 mV
decision against its share of 170 ps, and CKID lags the latch by 12.7 to 14.7 ps (blocks bench,
extracted summer, release run of commit 2b230e1), which leaves 96 ps from CKID to CKQ. The step
reaches 69 % in that time. Even with the latch at its 170 ps share the step would reach about 82 %
at ss, so the latch alone does not close the row. The capacitors
also load CKID and move it later, which is why a larger kick lowered the share at ss.
