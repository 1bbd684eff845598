====================================================
tap1_at_edge, attempt 1: tap-1 selected at its gates
====================================================

1. What was built
=================

Tap-1's pairs were selected at their gates instead of at their sources, with one DAC a tap, so
that the pairs of both phases share the DAC's source nodes and no source node floats. A gating
stage sits between each data latch output and the gates of its pairs, and CKID was retuned for
each variant so that it still follows the latch output. Eight gating stages were built.

2. Run and figures
==================

Each variant was run on benches/tap1_loop.sp with the summer's schematic, TAP1 = +63 and 30 mV
decisions, on the netlists of commits a1ff126 to 8e43a28 (Design failures, section 40). The share
of the tap-1 step settled at the edge sample is given in the following table. A blank cell was not
run.

=====================================================================  ======  ======  ======
Gating stage at the pair gates                                         tt      ss      ff
=====================================================================  ======  ======  ======
Source selection, the drawn summer (reference)                         89.9 %  60.4 %  93.4 %
NOR of the complementary output and CKIDB, 12 um pairs                         18.3 %
NAND and inverter, 8 um pairs, CKID from the replica latch             70.7 %   0.9 %
NAND and inverter, CKID sharpened by two inverters                      2.3 %   1.3 %  75.2 %
PMOS pass and NMOS hold-down, 8 um pairs                               80.8 %  28.3 %  93.4 %
Transmission gate and hold-down, 8 um pairs                            82.5 %  30.0 %
Transmission gate and hold-down, 6 um pairs, 0.75 um CKID rppd         86.1 %  38.0 %  93.9 %
The same with tap-2 behind buffers, 0.6 um CKID rppd                   85.3 %  51.2 %  91.8 %
Transmission gate, deselected gates held at 0.6 V instead of 0 V       21.7 %   1.0 %
=====================================================================  ======  ======  ======

The best gated variant reached 51.2 % at ss against 60.4 % with source selection. From the
latch's differential crossing to 90 % of the step, the transmission gate took 198 ps at ss for a
30 mV decision against 141 ps with source selection. With the summer drawn and extracted it gave a
tap1_settle of 286 ps at ss, over its limit of 250 ps.

3. Why the row was still missed at ss
=====================================

A pair carries its full current only once its gate is within its overdrive of VDD, so a gated step
completes at the end of the gate's edge. At ss the latch output reaches that level about 60 ps
after its crossing. A source selector starts the current at its threshold, early in CKID's edge.
In a gated hand-over the pairs of both phases are partly off in the middle of the edges, so the
shared source node dips by 57 to 130 mV and recovers through the pair from the summer output.
Every gated variant was therefore slower than source selection at ss, and tap-1 kept its source
selectors. Tap-2, which has about 200 ps to CKQ, is selected at its pairs' gates.
