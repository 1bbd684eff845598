====================================================
tap1_at_edge, attempt 2: a lighter latch output side
====================================================

1. What was built
=================

The in-loop data latch was made faster from its output side, in commit 8895927. The NAND latch's
series pull-down (XM38 and XM39, and XM42 and XM43 on the other output) went from 2 um to 0.5 um.
Its lower device's gate sits on the falling Y node, so at 2 um it still pulled the output down
while XM36 pulled it up. The latch holds with its 0.5 um PMOS keeper. Tap-2's pairs now take the
latch outputs through buffers, as the deserialiser already did, so each output drives the gates of
the tap-1 pairs alone (24 um of gate against 36 um). The CKID replica's copy of the latch changed
with it.

2. Run and figures
==================

On benches/tap1_loop.sp with the summer's schematic at ss, the latch took 207.6 ps instead of
216.8 ps (mid-swing measure) and tap1_at_edge rose from 68.8 to 74.5 % (Design failures, section
42). The sign-off of commit 8895927 (blocks bench, extracted summer) measured the change together
with the other tap-path changes of that commit, the summer tail matched to its mirror and CKID
retimed to the latch's differential crossing. Its figures are given in the following table, the
latch timed to its differential crossing.

==========================================  ======  ======  ======
Figure                                      tt      ss      ff
==========================================  ======  ======  ======
tap1_at_edge                                86.2 %  64.7 %  90.9 %
In-loop latch at 30 mV (ps)                 153     203     116
==========================================  ======  ======  ======

3. Why the row was still missed at ss
=====================================

The latch still takes 203 ps at ss against its share of 170 ps, because the StrongARM core's own
regeneration at ss is what is left once the output side is light. Tap-1's deselected source node
still floated 0.44 to 0.46 V above its selected level and held the current back, which cost the
step at tt as well. The load left on the outputs is the tap-1 pairs themselves. Doubling tap-2's
buffers and gating stages to speed tap-2 lowered tap1_at_edge from 78 to 71 % on the schematic
(Design failures, section 43), so those stages were kept small.
