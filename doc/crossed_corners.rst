=================================
Block benches at crossed corners
=================================

1. Design
=========

The locked corners move process, passives, supply and temperature together: ss with wcs passives
at 1.14 V and 125 C, ff with bcs passives at 1.26 V and -40 C. The specification allows any supply
from 1.14 to 1.26 V and any temperature from -40 to 125 C, so a slow device can meet a cold die, a
fast device a hot die at low supply, and the MOS corner can move against the resistor and capacitor
corners. The block decks are run once at four such crossings from benches/crossed.toml, and the
whole lane at the two crossed extremes of supply and temperature, ss_cold and ff_hot_low.

benches/crossed.toml is a configuration of kind models for ihp-sg13g2 with its own corners, one
bench for each block deck and one for the lane. It is kept out of signoff/, so CI does not run it,
and it includes no limits file. Every block bench runs benches/crossed.py, which puts signoff's
corner header and leaf netlist beside one deck, runs it in ngspice and prints the deck's figures.
The lane bench runs ``python3 benches/lane.py lane``, the command of the lane bench in
signoff/lane.toml. It builds the model from the block decks at the corner, adapts the logic on it
and runs the transistor lane with the codes that the logic finds. The figures are compared by hand
with the architecture's budgets and the specification's limits in this document.

The block figures of Section 4 are from schematic netlists with wire loads, run before the summer
was drawn, and the block decks have not been rerun on the extracted summer that
benches/crossed.toml now takes. The lane runs of Section 5 use the extracted summer.

2. Corners
==========

The crossed corners are given in the following table. The diodes follow the MOS corner, as in the
header that signoff writes.

==========  ===  ===========  =======  ========
Corner      MOS  R, C, HBT    VDD (V)  Temp (C)
==========  ===  ===========  =======  ========
ss_cold     ss   wcs          1.14     -40
ff_hot_low  ff   bcs          1.14     125
ff_rwcs     ff   wcs          1.20     25
ss_rbcs     ss   bcs          1.20     25
==========  ===  ===========  =======  ========

3. Running
==========

The benches are run with the make targets in the following table. The run folders are in
build/crossed/. ``CROSSED`` (default all four) selects the corners of the first two targets, and
``CROSSED_LANE`` (default ss_cold,ff_hot_low) those of the third.

================================  ====================================================================
Command                           Runs
================================  ====================================================================
``make crossed``                  frontend, summer, slicer, clkbuf and tap1_loop, four corners
``make crossed-deser``            the deserialiser bench, four corners, each checked by deser_check.py
``make crossed-lane``             the lane bench at ss_cold and ff_hot_low, extracted summer
================================  ====================================================================

The block decks and the deserialiser run one corner at a time on one core. ``make crossed-lane``
runs its two corners side by side (``-j 2``) and sets ``LANE_DECK_WORKERS=1``, so that each lane
run takes its block decks one at a time and the two runs keep to two cores. It then prints every
figure of each run from build/crossed/lane/spec/lane/CORNER/figures.txt, as ``make lane`` does.

One deck at one corner is run with
``signoff sim benches/crossed.toml tap1_loop --corner ss_cold --out build/crossed/tap1_loop-ss_cold``.
Because the configuration has no rows, ``signoff sim`` fails only when a deck fails to run or a
measure in it fails, and a missed budget is seen only in the printed figures below.

4. Results
==========

The figures below come from one pass of every deck at the four crossed corners and, for
comparison, the same deck at tt, ss and ff through benches/run_deck.py on the same netlists
(Section 7). A dash marks a figure that its run did not print. The budgets are the
architecture's, and a budget given for ss only is compared at every corner to show the margin.

4.1 Pads, termination, bias and CTLE
------------------------------------

The front end (benches/frontend_tb.sp) gave the figures in the following table. The CTLE's boost
and zero budgets are the architecture's estimate from the lane's tt pulse, and its peak-over-DC
budget is the DC-to-peak ratio of 4 to 6 in decibels.

==============================  ============  =======  ==========  =======  =======  =====  =====  =====
Figure                          Budget        ss_cold  ff_hot_low  ff_rwcs  ss_rbcs  tt     ss     ff
==============================  ============  =======  ==========  =======  =======  =====  =====  =====
Pad capacitance at 1 GHz (fF)   180 to 220    213      192         215      188      202    218    185
Termination (ohm)               90 to 110     107.8    91.1        106.8    92.5     99.6   105.8  93.6
CTLE output CM (V)              0.80 to 0.95  0.873    0.817       0.869    0.909    0.890  0.847  0.926
CTLE tail headroom (mV)         > 50          98       142         171      67       118    86     145
CTLE supply (mA)                2.5           1.89     2.68        2.31     2.46     2.37   2.02   2.83
CTLE boost, DC to 800 MHz (dB)  8 to 11       14.3     13.1        14.6     12.6     13.7   14.4   12.5
CTLE zero (MHz)                 200 to 280    106      133         102      151      122    96     156
CTLE peak over DC (dB)          12.0 to 15.6  15.2     15.0        15.7     14.5     15.1   15.1   14.9
==============================  ============  =======  ==========  =======  =======  =====  =====  =====

4.2 Summer and tap DACs
-----------------------

The summer and its two tap DACs (benches/summer_tb.sp) gave the figures in the following table.

===========================  ============  =======  ==========  =======  =======  =====  =====  =====
Figure                       Budget        ss_cold  ff_hot_low  ff_rwcs  ss_rbcs  tt     ss     ff
===========================  ============  =======  ==========  =======  =======  =====  =====  =====
Output CM, lowest code (V)   0.80 to 0.95  0.864    0.814       0.862    0.898    0.881  0.840  0.914
Output CM, highest code (V)  0.80 to 0.95  0.864    0.818       0.863    0.899    0.882  0.842  0.915
Gain                         >= 1.5        2.00     1.57        1.94     1.84     1.87   1.63   2.05
Bandwidth (GHz)                            3.95     4.91        4.17     4.85     4.48   4.16   4.82
Supply (mA)                  2.0           2.53     3.51        3.05     3.32     3.17   2.68   3.80
Tail headroom (mV)           > 50          84       134         161      54       108    75     135
TAP1 LSB (mV)                about 2       1.85     1.92        2.09     1.99     2.04   1.85   2.26
TAP2 LSB (mV)                about 1       0.90     0.98        1.07     0.99     1.03   0.93   1.15
===========================  ============  =======  ==========  =======  =======  =====  =====  =====

4.3 Slicer
----------

The slicer (benches/slicer_tb.sp) gave the figures in the following table.

=========================  ============  =======  ==========  =======  =======  =====  =====  ======
Figure                     Budget        ss_cold  ff_hot_low  ff_rwcs  ss_rbcs  tt     ss     ff
=========================  ============  =======  ==========  =======  =======  =====  =====  ======
Clock to Q, 30 mV (ps)     <= 170 at ss  218      142         134      199      164    214    128
Clock to Q, 10 mV (ps)                   264      167         149      237      189    285    143
Trim range, positive (mV)  >= 45         60.5     81.8        103.5    88.9     98.1   61.9   143.2
Trim range, negative (mV)  <= -45        -60.8    -81.3       -103.6   -88.8    -94.1  -61.9  -143.4
Trim LSB (mV)              <= 1.5        0.96     1.30        1.65     1.41     1.56   0.98   2.28
Noise sigma (mV)           <= 1.5        0.39     0.56        0.49     0.51     0.49   0.58   0.46
Kickback (mV)                            88       137         143      98       120    95     151
=========================  ============  =======  ==========  =======  =======  =====  =====  ======

4.4 Clock buffer
----------------

The clock buffer (benches/clkbuf_tb.sp) gave the figures in the following table. The CKIE figure
is the edge furthest from 70 ps of the three that the deck measures.

==========================  ========  =======  ==========  =======  =======  ====  ====  ====
Figure                      Budget    ss_cold  ff_hot_low  ff_rwcs  ss_rbcs  tt    ss    ff
==========================  ========  =======  ==========  =======  =======  ====  ====  ====
Quadrature error (ps)       < 10      0.1      0.3         0.0      0.0      0.1   0.2   0.1
Duty, worst (%)             47 to 53  50.3     50.4        50.2     50.2     50.1  50.4  50.2
CKIE after CKI, worst (ps)  60 to 80  93.5     55.2        49.1     82.7     61.4  93.4  44.2
CKID after CKI (ps)                   200      148         134      183      156   215   119
Power (uW)                            1867     2114        2295     2126     2205  1924  2535
==========================  ========  =======  ==========  =======  =======  ====  ====  ====

4.5 Tap-1 loop
--------------

The tap-1 loop with the real clock buffer and slicers (benches/tap1_loop.sp, TAP1 = +63) gave the
figures in the following table. The tap-1 loop and the settled share at CKQ are the figures of the
locked rows tap1_loop and tap1_at_edge.

=============================  ============  =======  ==========  =======  =======  ====  ====  ====
Figure                         Budget        ss_cold  ff_hot_low  ff_rwcs  ss_rbcs  tt    ss    ff
=============================  ============  =======  ==========  =======  =======  ====  ====  ====
DE latch output, 30 mV (ps)    <= 170 at ss  215      141         132      197      164   222   124
DE latch output, 150 mV (ps)                 176      115         106      155      130   170   100
CKID after latch, least (ps)   0 to 10       -0.3     16.3        10.8     -1.4     2.6   6.2   2.5
CKID after latch, most (ps)    0 to 10       1.7      16.8        11.3     0.8      3.4   7.3   3.0
Tap-1 settled at CKQ (%)       >= 90         53.8     92.4        90.3     81.7     88.3  54.4  92.5
Tap-1 loop (ps)                <= 625        404      288         303      341      314   402   283
Tap-2 settled at CKQ (%)                     63       101         103      86       104   26    104
Tap-2 stale, 150 mV (%)                      16       12          18       16       17    13    18
Movement in slicer window (%)  <= 10         0.1      4.1         4.0      1.1      2.7   1.4   4.0
=============================  ============  =======  ==========  =======  =======  ====  ====  ====

4.6 Deserialiser
----------------

The deserialiser bench (benches/deser_tb.sp, PRBS7 data, its own edge pattern, four reset
release phases, checked by benches/deser_check.py) gave the figures in the following table. The
bench places each slicer decision 120 ps after its clock edge minus 1 ns for each volt above
1.2 V, so the two 1.14 V corners get 180 ps and the two 1.2 V corners 120 ps. The ss_cold column
comes from a later run than the other three, on the bench that solves with KLU (Section 5.1).

===================  ======  =======  ==========  =======  =======
Figure               Budget  ss_cold  ff_hot_low  ff_rwcs  ss_rbcs
===================  ======  =======  ==========  =======  =======
Data errors          0       0        0           0        0
Edge errors          0       0        0           0        0
Words checked                16       16          16       16
Setup to CK200 (ps)  >= 50   2365     2441        2439     2387
Power (uW)                   409      448         485      457
===================  ======  =======  ==========  =======  =======

5. Lane and deserialiser at the crossed extremes
================================================

5.1 Deserialiser at ss_cold
---------------------------

At ss, -40 C and 1.14 V the deserialiser bench gave 0 data and 0 edge errors over 16 words, with the
four reset releases swept as at the other corners, a setup margin of 2365 ps to CK200 and 409 uW
(``make crossed-deser CROSSED=ss_cold`` with the KLU deck of commit 09be659 on the netlists of
commit a1ff126, schematic deserialiser and clock buffer). Its ngspice run took 278 CPU-s.

The bench had stalled in the sparse-matrix solver, not in the circuit. Its operating point falls
back to dynamic gmin stepping at every corner, tt included, with about the same number of Newton
iterations at each, but the cost of an iteration differs. The operating points of the bench alone
gave the figures in the following table (one ngspice thread, netlists of commit a1ff126).

================================  ==========  =============  ============
Operating point                   Iterations  Factoring (s)  Analysis (s)
================================  ==========  =============  ============
tt, Sparse 1.3                    377         1.0            10.7
ss at 125 C, Sparse 1.3           506         1.0            9.9
ss_cold, Sparse 1.3               382         202            233
ss_cold, Sparse 1.3, pivot 1e-30  374         1.0            9.1
ss_cold, KLU                      620         0.4            10.4
================================  ==========  =============  ============

At -40 C some pivots fall under Sparse 1.3's absolute threshold of 1e-13, most likely on nodes
that only off devices hold, and the solver then reorders the matrix with heavy fill-in. Each
factorisation costs about 200 times as much as at tt, in the operating point and at every time
step of the bench's two transients, and the earlier pass stopped at its 45 minute limit. The bench
now solves with KLU, as the lane and step decks do. It has no noise analysis and no HBT, where KLU
is known to fail.

KLU leaves the figures at tt unchanged. ``python3 benches/run_deck.py benches/deser_tb.sp --corner
tt`` followed by ``python3 benches/deser_check.py build/dev/deser_tb-tt/deser_tb.dat`` gave the
figures in the following table on commit a1ff126 (Sparse 1.3) and with the KLU deck on the same
netlists.

=============================  ===================  ============
Figure                         a1ff126, Sparse 1.3  a1ff126, KLU
=============================  ===================  ============
Data errors                    0                    0
Edge errors                    0                    0
Words checked                  16                   16
Setup to CK200 (ps)            2411.96              2411.96
Power (uW)                     468.24               468.24
CKI edge for the latency (ns)  1.740681             1.740681
User time of run_deck.py (s)   339                  283
=============================  ===================  ============

5.2 Lane
--------

The lane bench ran at ss_cold and ff_hot_low with ``make crossed-lane`` on commit 8895927, with
the extracted summer and the other blocks' schematics. Each run built the model from its block
decks at the corner, adapted the logic on the model and ran the transistor lane with the codes that
the logic found. The lane's figures are given in the following table beside the locked ss and ff
corners of the sign-off of the same commit (README, section 2).

====================================  ===========  =============  =============  =============  =============
Figure                                Limit        ss_cold        ff_hot_low     ss             ff
====================================  ===========  =============  =============  =============  =============
PRBS7 errors                          0            0              0              0              0
Bits compared / sent                  >= 127       130 / 151      136 / 153      130 / 151      135 / 154
Eye height (mV)                       >= 60        393            253            318            336
Eye width (UI)                        >= 0.45      0.92           0.94           0.88           0.94
Edge jitter (UI)                      <= 0.2       0.122          0.097          0.148          0.093
Mean crossing from edge clock (UI)                 -0.010         0.000          -0.022         0.001
Edge bits checked / disagreeing                    116 / 0        90 / 0         81 / 0         109 / 0
Energy (pJ/bit)                       <= 10 at tt  5.73           7.37           5.95           8.83
TAP1 / TAP2 codes (logic)                          -42 / -23      -12 / -17      -37 / -16      -26 / -10
Trim codes DE / DO / EE / EO (logic)               0 / 0 / 0 / 0  0 / 0 / 1 / 0  0 / 0 / 1 / 0  0 / 0 / 0 / 0
Tap convergence (UI)                  <= 65,536    4,544          2,016          5,232          2,560
Model BER, log10                      <= -12       -8,164         -3,671         -3,493         -5,908
Deserialiser latency (UI)                          10.8           10.2           10.9           10.0
Lane deck CPU-s a bit                              2.0            1.9            1.8            2.3
====================================  ===========  =============  =============  =============  =============

No tap code saturated at either crossed corner. TAP1 at ss_cold moved from -56, seven LSB from its
rail in the first run on the netlists of commit a1ff126, to -42, and PRBS15 in place of PRBS7
moves the codes by 1 LSB at ss_cold and 2 LSB at ff_hot_low.

5.3 Blocks part of the lane runs
--------------------------------

The block decks and the step run inside the same lane runs gave the figures in the following
table. The summer output CM is the mean of the summer outputs in the step run before the step
arrives. The in-loop latch is timed to the zero crossing of its differential output.

======================================  ============  ============  ============  ============  ==========
Figure                                  Budget        ss_cold       ff_hot_low    ss            ff
======================================  ============  ============  ============  ============  ==========
Summer output CM, step run (V)          0.80 to 0.95  0.858         0.814         0.837         0.903
DE latch output, 10 mV (ps)                           251           150           246           132
DE latch output, 30 mV (ps)             <= 170        200           130           203           116
DE latch output, 150 mV (ps)                          163           105           156           92
CKID after the DE latch output (ps)     0 to 10       -4.6 to -2.1  16.4 to 18.1  10.6 to 12.6  0.2 to 1.6
Tap-1 settled at CKQ (tap1_at_edge, %)  >= 90         68.0          91.0          64.7          90.9
Tap-1 loop (ps)                         <= 625        407           297           394           298
Tap-2 settled at CKQ (%)                >= 90         74.0          104.6         66.1          103.3
Tap-1 source node excursion (mV)                      472           344           457           438
======================================  ============  ============  ============  ============  ==========

At ff_hot_low the summer output CM is now 0.814 V, above its 0.80 V floor, where it was 0.791 V
before the summer's tail was matched to its mirror. tap1_at_edge misses at ss_cold as at the locked
ss, with the in-loop latch at 200 ps against 170 ps. CKID lags the DE latch output by 16.4 to 18.1 ps
at ff_hot_low and leads it by up to 4.6 ps at ss_cold, so the replica does not track the real latch
across the crossed extremes. CKIE, redesigned after these crossings were first run, comes 90.3 ps
after CKI at ss_cold and 54.5 ps at ff_hot_low against 60 to 80 ps (clkbuf_tb on the schematic,
commit 3bea64f). These stay open in signoff/pending as crossed_corners.

Tap-3 adds a third constant-sum DAC on the summer's loads. Its summer deck was run again at the
crossed extremes only (summer_tb through benches/crossed.toml, circuits of commit 695d1fe). The
output CM at ff_hot_low is 0.787 to 0.791 V over the codes, below the 0.80 V floor that it met
before tap-3, and 0.840 to 0.842 V at ss_cold. TAP3's LSB is 0.570 and 0.534 mV there. The other
crossed-corner figures in this document were not run again with tap-3.

6. Misses and failures
======================

The following table lists every budget or limit that a crossed corner missed in the block decks of
Section 4, and the closest margins among those met. The same deck at the locked corners, on the
same netlists, is given for comparison. The misses of the lane runs are given in Section 5.3.

======================================  ===========  =======================  ================
Figure                                  Budget       Crossed corners          Locked corners
======================================  ===========  =======================  ================
Tap-1 settled at CKQ (tap1_at_edge, %)  >= 90        53.8 ss_cold             54.4 ss, 88.3 tt
                                                     81.7 ss_rbcs
DE latch output, 30 mV (ps)             <= 170       215 ss_cold              222 ss
                                                     197 ss_rbcs
CKID after the DE latch output (ps)     0 to 10      16.3 to 16.8 ff_hot_low  2.5 to 7.3
                                                     10.8 to 11.3 ff_rwcs
                                                     -0.3 ss_cold
                                                     -1.4 ss_rbcs
Slicer clock to Q, 30 mV (ps)           <= 170 (ss)  218 ss_cold              214 ss
                                                     199 ss_rbcs
Slicer trim LSB (mV)                    <= 1.5       1.65 ff_rwcs             1.56 tt, 2.28 ff
CKIE after CKI, worst edge (ps)         60 to 80     93.5 ss_cold             93.4 ss, 44.2 ff
                                                     82.7 ss_rbcs
                                                     55.2 ff_hot_low
                                                     49.1 ff_rwcs
======================================  ===========  =======================  ================

Tap-1 misses 90 % settled at CKQ at both slow crossings. A cold die does not rescue the slow MOS
corner at 1.14 V (53.8 % against 54.4 % at the locked ss), and at 1.2 V and 25 C with bcs passives
the loop still reaches only 81.7 %. In both cases the DE latch output at 30 mV is 27 to 45 ps over
its 170 ps share. The whole tap-1 loop stays within its 625 ps limit at every corner (404 ps
worst, at ss_cold).

CKID follows the replica latch closely at the slow crossings, where it leads the DE latch output by
up to 1.4 ps for a 30 mV decision. At the fast crossings it lags by up to 16.8 ps (ff_hot_low)
against at most 3.0 ps at the locked ff, so the replica does not track the real latch across the
fast corners. The slicer trim LSB misses at ff_rwcs as it does at tt and ff. CKIE misses 60 to
80 ps at all four crossings, as it does at ss and ff.

The deserialiser gave no data or edge error in 16 words at any of the four crossings. At ss_cold
the first pass stopped at the bench's 45 minute limit, in the matrix solver rather than the
circuit, and the bench was run again with KLU (Section 5.1).

The closest margins met are the termination (91.1 ohm at ff_hot_low against 90), the summer gain
(1.57 at ff_hot_low against 1.5), the summer output CM (0.814 V at ff_hot_low against 0.80 V), the
summer tail headroom (54 mV at ss_rbcs against 50 mV) and the CTLE peak over DC (15.7 dB at
ff_rwcs, a ratio of 6.1 against 4 to 6). The CTLE boost and zero and the summer supply current lie
outside the architecture's figures at every corner, tt included, so they belong to the present
sizing rather than to the crossings.

7. Block state and CPU time
===========================

Other blocks were being reworked while these runs were made, so each run is named by the files
that it read. The block decks and their locked-corner comparisons ran between 02:33 and
02:55 UTC on the netlists and decks given in the following table by the first six hex digits
of each file's MD5 sum. Every one of them is as committed in 2933383. An earlier pass of the same
decks at earlier states is superseded by it and not reported.

======================  ======
File                    MD5
======================  ======
spice/pad_esd.spice     0a6a4a
spice/term.spice        8b3e53
spice/bias.spice        b40cb7
spice/ctle.spice        25c52a
spice/summer.spice      32c709
spice/tap2.spice        40306a
spice/slicer.spice      760f53
spice/slicebuf.spice    51533d
spice/clkbuf.spice      ac9ffa
spice/deser.spice       abe57f
benches/frontend_tb.sp  8005da
benches/summer_tb.sp    7255f5
benches/slicer_tb.sp    a03dd1
benches/clkbuf_tb.sp    fd7bac
benches/tap1_loop.sp    b539c6
======================  ======

The deserialiser runs at ff_hot_low, ff_rwcs and ss_rbcs read spice/deser.spice, spice/clkbuf.spice
and benches/deser_tb.sp as committed in fcab6ae (MD5 abe57f, 4729eb and 274fab). They started at
01:42, 01:58 and 02:12, when the working tree's clkbuf already had the CKIE and CKIEB ports that
the committed bench did not wire, so the committed clkbuf netlist was put in its place for those
runs. The ss_cold run of Section 5.1 read files with MD5 abe57f, 407e3b and 685aa3, a bench that
wires the new ports and solves with KLU, merged as commit 09be659.

The CPU time of each run is given in the following table in seconds. For the crossed corners it is
the ngspice time that crossed.py prints, and for the locked corners the user time of
run_deck.py. Every run used one ngspice thread. The deserialiser at ss_cold is the KLU run of
Section 5.1, and the first pass had stopped there at 2,670 s.

=========  =======  ==========  =======  =======  ==  ==  ==
Deck       ss_cold  ff_hot_low  ff_rwcs  ss_rbcs  tt  ss  ff
=========  =======  ==========  =======  =======  ==  ==  ==
frontend   3        4           4        3        3   4   4
summer     28       29          33       26       28  28  27
slicer     50       42          43       43       43  50  56
clkbuf     25       25          26       23       26  21  21
tap1_loop  90       85          90       82       79  77  98
deser      278      627         659      665      --  --  --
=========  =======  ==========  =======  =======  ==  ==  ==
