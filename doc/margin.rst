===========================================
Equalisation margin over the channel family
===========================================

1. Design
=========

The equalisation margin is the largest loss of the project's channel family that the slice carries
without an error and with its crossing spread inside the edge_jitter limit. The family is the board
trace of channel/README.md with its two vias and its connector kept and the trace length solved
again for each loss at 800 MHz, from 10 to 24 dB in 2 dB steps. ``make_channel.py --loss`` writes
each Touchstone file, fit_channel.py fits it for SPICE and pulse_check.py checks the fit, all in
build/margin/channels, which is never committed. At 14.0 dB the family's file and fit equal
channel/board_trace.s2p and channel/channel.spice byte for byte.

The search runs on the model first. At each corner the blocks bench of signoff/lane.toml runs once
(summer extracted, the other blocks schematic), and its block figures serve every loss. At each loss
the step deck (benches/step_tb.sp, through the step machinery of benches/lane.py) simulates the
slice at that corner through that channel, and the model adapts on the step with the logic in
Icarus. The transistor lane then runs at tt and ss at the model's margin loss and one step above,
through benches/margin.toml, which runs the lane bench of signoff/lane.toml on the channel given by
``--channel``.

A loss passes when its figures meet every check of the following table. The limits are read by row
name from signoff/lane.limits.toml. A figure that is missing or not a finite number fails, and so
does a run that ended in an error.

=================  ========================  ======================  ==========================
Row                Model figure              Lane figure             Limit
=================  ========================  ======================  ==========================
eye_height         stat_eye_height_mv        eye_height_mv           at least 60 mV
eye_width          model_eye_width_ui        eye_width_ui            at least 0.45 UI
edge_jitter        model_edge_jitter_ui      edge_jitter_ui          at most 0.2 UI
prbs_every_corner  model_decision_errors     prbs_errors             0
prbs_bits                                    prbs_bits               at least 127
energy                                       energy_pj_per_bit       at most 10 pJ/bit
model_agreement                              model_eye_error_pct     at most 20 %
saturation         tap1_saturated ...        tap1_saturated ...      0 for every tap in use
=================  ========================  ======================  ==========================

The model's crossing spread over PRBS7 takes each tap's response in time (datasheet, Section 6.2)
and follows the lane's, so edge_jitter judges it as it judges the lane. Its spread over every
history, to which the CTLE was sized with make ctle-scan, is recorded beside it and judges nothing.
Before the taps were taken in time the model also held that spread to 0.12 UI (edge_budget),
because its spread over PRBS7 sat two to three times below the lane's.

The model's eye height is its statistical eye at the target BER with the noise and jitter of the
datasheet's Section 12. model_decision_errors counts the PRBS7 bits that the data slicers decide
wrongly at the adapted codes, noise-free, with their trimmed thresholds and the DFE fed by its own
decisions. The lane is held to every row of its bench. Saturation has no row in the limits file,
and the rule holds every code in use off its end stop.

The margin of a corner and tap count is the last loss before the first loss that fails, walking up
from the design loss of 14 dB. A pass above a failing loss does not count, which is the usual
convention for a channel sweep. A loss below 14 dB that fails is listed apart and does not bound
the margin.

2. Running
==========

The targets are given in the following table. They run outside CI and write their run folders
under build/margin.

========================  ================================================================
Command                   Runs
========================  ================================================================
``make margin``           channel family, blocks bench at tt and ss, step deck and model at
                          every loss, ``MARGIN_JOBS`` runs at a time, into model.json and
                          model.csv
``make margin-lane``      the lane at tt and ss, at each corner's margin loss and one step
                          of the family above it, through benches/margin.toml, into
                          lane/CORNER/loss_*db/lane.json
``make margin-report``    doc/img/margin.png and this document's tables, printed as rst
========================  ================================================================

``MARGIN_LOSSES``, ``MARGIN_CORNERS`` and ``MARGIN_TAPS`` set the losses, corners and tap counts of
``make margin``. ``MARGIN_JOBS`` (2 by default) sets how many points ``make margin`` runs at once and
how many signoff runs ``make margin-lane`` keeps going at once. The options of ``benches/margin.py
lane`` are given in the following table.

===============  ===========  ================================================================
Option           Default      Effect
===============  ===========  ================================================================
``--corner``     tt ss        corners of benches/margin.toml at which the lane runs
``--loss DB``    the margin   this loss of the family at every corner given, in place of the
                              margin loss and the step above it
``--jobs N``     4            signoff runs at once, each on two cores
===============  ===========  ================================================================

At each corner the lane runs at the margin of the largest tap count that the model ran there, and
at the next loss of the model pass's channel list. A margin at the family's highest loss has no
step above, so the script says so and runs the lane there alone. A corner at which no loss passes
the model fails with a message naming it, while the other corners still run, and the pass then
exits 1. Each signoff run takes its two benches with ``-j 2`` and one deck worker each
(``LANE_DECK_WORKERS=1``), so ``--jobs N`` uses up to 2N cores. Every corner and loss has its own
folder, lane/CORNER/loss_*db, whose lane.json names its corner and the commit that ran it. The
report still reads the lane runs made before the lane took corners, in lane/loss_*db, as tt. It
names each run's commit in the plot's title and the lane table, and notes the runs of a commit that
ends in +dirty, which were made from a tree with uncommitted changes.

``MARGIN_TAPS=auto`` asks ``python3 -m model.run --help`` for a ``--taps`` option. When the model has
one, every loss runs with ``--taps 2`` (tap-3 held at zero) and ``--taps 3``, and the lane runs the
benches lane_2tap and lane_3tap side by side. The lane's TAP3 code is then the one that the model
writes, 0 for two taps. Without the option, the model runs as it is, the script prints that tap-3 is
not in this model, and the lane runs once on the bench lane. The cell lists of benches/margin.toml
follow signoff/lane.toml, and tests/test_margin.py fails when they part, so tap3 must be added to
both.

3. Channel family
=================

The family made by ``make margin`` at commit 37ab6f6 is given in the following table. Each fit passes
its pulse check, whose worst pulse difference (in per cent of the peak) must stay under 3 % and
whose losses must agree with the file within 0.2 dB. The CPU time covers the file, the fit and the
check.

=========  ==========  ==========  =================================  =====  ==========  =====
Loss (dB)  Trace (mm)  Delay (ns)  Fitted loss, 200 / 800 / 1600 MHz  Order  Pulse (%)   CPU-s
=========  ==========  ==========  =================================  =====  ==========  =====
10         934.2       6.16        4.58 / 9.99 / 15.89                15     1.02        2.2
12         1121.2      7.38        5.52 / 12.03 / 19.08               15     0.95        2.1
14         1308.2      8.59        6.49 / 14.01 / 22.14               15     0.28        1.9
16         1495.2      9.81        7.42 / 15.99 / 25.04               17     0.42        3.6
18         1682.3      11.03       8.32 / 18.05 / 28.54               15     0.50        2.0
20         1869.3      12.25       9.24 / 20.02 / 31.62               15     0.56        3.6
22         2056.4      13.47       10.17 / 22.13 / 34.60              19     0.54        5.5
24         2243.4      14.68       11.11 / 24.01 / 37.78              35     0.10        8.4
=========  ==========  ==========  =================================  =====  ==========  =====

The delay is the bulk delay that the fit takes out, and the order is that of the fit that passed.
Channels shorter than about 13 UI of delay bring the step in before the step record's usual start,
so the record now starts early enough to hold its whole ripple window (benches/fixture.py). The 10
and 12 dB channels need it, and 14 dB and above keep the record that CI uses.

4. Results
==========

4.1 Model
---------

The margin of each corner and tap count is given in the following table, from make margin of commit
37ab6f6 (model, tap-3 in the model). The run's record names commit 37ab6f6+dirty, because document
edits were not yet committed, and no code was changed. The margins were recomputed at commit fdb50d8
from the same records, walking up from the design loss of 14 dB. Losses below 14 dB that fail are
listed apart.

======  ====  ======================  =============================  ===================
Corner  Taps  Margin (dB at 800 MHz)  First failing loss (dB, rows)  Failing below 14 dB
======  ====  ======================  =============================  ===================
tt      2     16                      18 (edge_budget)               none
tt      3     18                      20 (edge_budget)               none
ss      2     18                      20 (edge_budget)               10
ss      3     18                      20 (edge_budget)               10
======  ====  ======================  =============================  ===================

The model's figures at each loss are given in the following table, from the same run. The eye
heights are over PRBS7, at the target BER with noise and jitter, and over every history, and the
spread is over PRBS7 and over every history.

=========  ======  ====  =============================  ==========  =======================  =========  ===============  =================
Loss (dB)  Corner  Taps  Eye PRBS7 / stat / worst (mV)  Width (UI)  Spread PRBS7 / all (UI)  log10 BER  Codes            Model rule
=========  ======  ====  =============================  ==========  =======================  =========  ===============  =================
10         tt      2     437 / 411 / 416                0.85        0.017 / 0.032            -9867      -47 / -31        pass
12         tt      2     388 / 358 / 363                0.89        0.024 / 0.047            -7524      -13 / -35        pass
14         tt      2     337 / 296 / 300                0.78        0.033 / 0.068            -5147      -36 / -19        pass
16         tt      2     311 / 271 / 275                0.85        0.041 / 0.089            -4306      -3 / -22         pass
18         tt      2     267 / 220 / 223                0.82        0.052 / 0.124            -2841      2 / -17          fails edge_budget
20         tt      2     248 / 197 / 199                0.79        0.062 / 0.171            -2280      2 / -10          fails edge_budget
22         tt      2     213 / 156 / 158                0.75        0.075 / 0.226            -1442      4 / -5           fails edge_budget
24         tt      2     175 / 114 / 117                0.70        0.108 / 0.316            -787       9 / -1           fails edge_budget
10         tt      3     427 / 400 / 405                0.85        0.008 / 0.023            -9365      -47 / -31 / -11  pass
12         tt      3     384 / 355 / 360                0.89        0.013 / 0.035            -7393      -14 / -35 / -11  pass
14         tt      3     330 / 291 / 294                0.78        0.020 / 0.055            -4965      -36 / -19 / -9   pass
16         tt      3     306 / 267 / 270                0.85        0.028 / 0.075            -4170      -3 / -22 / -8    pass
18         tt      3     264 / 216 / 220                0.82        0.038 / 0.110            -2749      2 / -17 / -6     pass
20         tt      3     244 / 191 / 193                0.78        0.054 / 0.161            -2144      2 / -11 / -4     fails edge_budget
22         tt      3     212 / 153 / 156                0.75        0.074 / 0.223            -1398      4 / -5 / -2      fails edge_budget
24         tt      3     175 / 114 / 117                0.70        0.108 / 0.316            -787       9 / -1 / 0       fails edge_budget
10         ss      2     395 / 369 / 375                0.87        0.021 / 0.035            -7392      -21 / -63        fails saturation
12         ss      2     396 / 368 / 374                0.86        0.020 / 0.041            -7354      -22 / -49        pass
14         ss      2     302 / 267 / 270                0.78        0.034 / 0.065            -3796      -35 / -19        pass
16         ss      2     286 / 254 / 256                0.81        0.033 / 0.077            -3479      -19 / -25        pass
18         ss      2     226 / 185 / 189                0.73        0.048 / 0.117            -1886      -21 / -14        pass
20         ss      2     218 / 175 / 178                0.74        0.051 / 0.149            -1675      1 / -26          fails edge_budget
22         ss      2     168 / 124 / 127                0.74        0.061 / 0.183            -856       -5 / -12         fails edge_budget
24         ss      2     140 / 91 / 93                  0.72        0.083 / 0.247            -470       -2 / -6          fails edge_budget
10         ss      3     377 / 352 / 358                0.86        0.010 / 0.023            -6728      -21 / -63 / 16   fails saturation
12         ss      3     382 / 354 / 360                0.85        0.014 / 0.034            -6796      -21 / -50 / 8    pass
14         ss      3     304 / 272 / 275                0.78        0.021 / 0.053            -3941      -36 / -19 / -8   pass
16         ss      3     288 / 256 / 258                0.81        0.029 / 0.073            -3534      -19 / -25 / -2   pass
18         ss      3     231 / 191 / 195                0.74        0.036 / 0.100            -2003      -21 / -13 / -7   pass
20         ss      3     213 / 170 / 173                0.72        0.049 / 0.144            -1577      1 / -26 / 5      fails edge_budget
22         ss      3     171 / 127 / 130                0.76        0.060 / 0.181            -894       -5 / -11 / -1    fails edge_budget
24         ss      3     141 / 93 / 95                  0.73        0.074 / 0.238            -492       -2 / -6 / -2     fails edge_budget
=========  ======  ====  =============================  ==========  =======================  =========  ===============  =================

Every loss that fails above 14 dB fails on edge_budget, the model's crossing spread over every
history, while its eye, its spread over PRBS7 and its decisions stay inside their rows up to 24 dB.
With two taps at tt the spread over every history reaches 0.124 UI at 18 dB, and tap-3 brings it to
0.110 UI, so the margin at tt rises from 16 to 18 dB. At ss tap-3 lowers the spread by 0.002 to
0.017 UI from 16 to 24 dB, and the margin stays at 18 dB. At 14 dB the model repeats the CI run of
commit fdb50d8 at tt, with codes of -36, -19 and -9 and a spread of 0.020 and 0.055 UI.

At 10 dB at ss the rule drives tap-2 to its end stop at -63 with two and with three taps, so that
channel fails on saturation. It lies below the design loss and does not bound the margin. The first
post-cursor at the data instant (zf_tap1_mv) changes sign between 18 and 20 dB at both corners,
because the CTLE's peaking over-equalises the shorter channels and under-equalises the longer ones.
The adapted tap-1 code crosses zero between 16 and 18 dB at tt and between 18 and 20 dB at ss.

.. figure:: img/margin.png

   Eye height and crossing spread against loss, model at tt and ss with two and three taps and
   transistor lane at tt, with the limits of eye_height and edge_jitter. Model from make margin of
   commit 37ab6f6 (its record names 37ab6f6+dirty, for documents only), lane from make margin-lane
   at commit fdb50d8 (Section 4.2), drawn by benches/margin_report.py.

4.2 Lane
--------

The transistor lane at tt is given in the following table, from make margin-lane at commits fdb50d8
and c0b57c7 (summer extracted, other blocks schematic, the same circuits). The lane ran at 18 dB, the
margin of the three-tap model at tt, with the benches lane_2tap (TAP3 held at 0) and lane_3tap side
by side, and at 16 and 20 dB through --loss. The two-tap rows at 18 dB therefore run one loss above
the two-tap model's own margin.

=========  ====  ========================  =======  =============  ===============  ==========  ================  =================  ===================  =============  =================
Loss (dB)  Taps  Loss chosen by            Commit   Errors / bits  Eye height (mV)  Width (UI)  Edge jitter (UI)  Model spread (UI)  Model eye error (%)  Codes          Lane rows
=========  ====  ========================  =======  =============  ===============  ==========  ================  =================  ===================  =============  =================
16         2     --loss                    c0b57c7  0 / 133        287              0.93        0.109             0.041              8.4                  -3 / -22       pass
16         3     --loss                    c0b57c7  0 / 133        277              0.93        0.114             0.028              10.3                 -3 / -22 / -8  pass
18         2     the model's margin at tt  fdb50d8  0 / 137        250              0.91        0.152             0.052              6.8                  2 / -17        pass
18         3     the model's margin at tt  fdb50d8  0 / 137        243              0.91        0.172             0.038              8.6                  2 / -17 / -6   pass
20         2     --loss                    fdb50d8  0 / 132        225              0.87        0.209             0.062              10.5                 2 / -10        fails edge_jitter
20         3     --loss                    fdb50d8  0 / 132        217              0.87        0.220             0.054              12.3                 2 / -11 / -4   fails edge_jitter
=========  ====  ========================  =======  =============  ===============  ==========  ================  =================  ===================  =============  =================

The lane carries every compared bit at 16, 18 and 20 dB. It meets every row of its bench at 16 and
18 dB and misses edge_jitter at 20 dB with two taps and with three. 14 dB passes in CI with three
taps (0.105 UI, commit fdb50d8) and in ``make lane-2tap`` with two (0.090 UI, circuits of commit
fdb50d8). The lane's margin at tt is therefore 18 dB with two taps and with three.

Tap-3 widens the lane's crossings at every loss run, from 0.109 to 0.114 UI at 16 dB, from 0.152 to
0.172 UI at 18 dB and from 0.209 to 0.220 UI at 20 dB, while it narrows the model's. The lane at 14 dB does the same (Design
failures, section 57). The lane's spread is 2.7 to 3.4 times the model's over PRBS7 with two taps
and 4.1 to 4.5 times with three. Tap-3 therefore adds no reach on transistors, and the model's rule
chose a three-tap margin that the two-tap lane also reaches.

Before tap-3 the two-tap circuit ran the lane at 22 and 24 dB (commits 9650bda and 96e636c) and
missed edge_jitter with 0.230 and 0.287 UI. Those losses were not run on the three-tap circuit.

4.3 Simulation cost
-------------------

Every run used two cores at most, one thread an ngspice run. The runs are given in the following
table with the CPU time of the whole command. Their records hold no wall time.

=========================================================  ========  =====
Run                                                        Commit    CPU-s
=========================================================  ========  =====
make margin, tt and ss, whole family, two and three taps   37ab6f6   1959
make margin-lane, 18 dB, lane_2tap and lane_3tap           fdb50d8   1205
make margin-lane --loss 20, lane_2tap and lane_3tap        fdb50d8   1242
make margin-lane --loss 16, lane_2tap and lane_3tap        c0b57c7   1057
=========================================================  ========  =====

In the whole family the channels took 29 CPU-s, the blocks bench at both corners 476 CPU-s, and the
16 points 1454 CPU-s, 79 to 97 CPU-s each for the step deck and both model runs. A lane bench took
593 to 620 CPU-s, of which its lane deck 348 to 373 CPU-s, 2.2 to 2.3 CPU-s a bit for 156 to 159
bits.

5. Not run
==========

The lane ran at tt only, at 18 and 20 dB with tap-3 in the circuit, and not at ss or ff nor at 10,
12, 16, 22 or 24 dB. The family was not extended above 24 dB. ``make lane-explain`` was not run at
any loss but 14 dB, so the parts of the lane's spread that grow with loss and the effect that makes
tap-3 widen the lane's crossings were not separated.
