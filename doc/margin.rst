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

The family made by ``make margin`` at commit 37ab6f6, and made again with the same orders and pulse
differences at commit a22d385, is given in the following table. Each fit passes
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
a22d385 (model). It is the last loss of the family before the first loss that fails, walking up from
the design loss of 14 dB, the usual convention for a channel sweep, so a pass above a failing loss
does not count. Losses below the design loss that fail are listed apart.

======  ====  ======================  =============================  ===================
Corner  Taps  Margin (dB at 800 MHz)  First failing loss (dB, rows)  Failing below 14 dB
======  ====  ======================  =============================  ===================
tt      2     24 or more              none up to 24                  none
tt      3     24 or more              none up to 24                  none
ss      2     24 or more              none up to 24                  none
ss      3     24 or more              none up to 24                  none
======  ====  ======================  =============================  ===================

The model's figures at each loss are given in the following table, from make margin of commit
a22d385 (model). The eye heights are over PRBS7, at the target BER with noise and jitter, and over
every history, and the spread is over PRBS7 and over every history.

=========  ======  ====  =============================  ==========  =======================  =========  ===============  ==========
Loss (dB)  Corner  Taps  Eye PRBS7 / stat / worst (mV)  Width (UI)  Spread PRBS7 / all (UI)  log10 BER  Codes            Model rule
=========  ======  ====  =============================  ==========  =======================  =========  ===============  ==========
10         tt      2     454 / 423 / 419                0.86        0.014 / 0.041            -9437      -40 / -34        pass
12         tt      2     383 / 348 / 343                0.88        0.022 / 0.065            -6046      -12 / -33        pass
14         tt      2     346 / 302 / 293                0.79        0.031 / 0.089            -4873      -31 / -22        pass
16         tt      2     312 / 267 / 254                0.84        0.039 / 0.124            -3604      -3 / -21         pass
18         tt      2     275 / 224 / 209                0.82        0.050 / 0.170            -2346      1 / -15          pass
20         tt      2     250 / 193 / 180                0.78        0.060 / 0.229            -1429      2 / -10          pass
22         tt      2     207 / 149 / 131                0.74        0.081 / 0.300            -626       3 / -5           pass
24         tt      2     170 / 115 / 95                 0.67        0.097 / 0.421            -75        9 / 0            pass
10         tt      3     454 / 422 / 418                0.87        0.010 / 0.036            -9568      -40 / -35 / -6   pass
12         tt      3     375 / 342 / 337                0.88        0.015 / 0.056            -6015      -12 / -34 / -8   pass
14         tt      3     342 / 300 / 290                0.80        0.021 / 0.078            -4773      -31 / -22 / -7   pass
16         tt      3     309 / 265 / 252                0.83        0.027 / 0.113            -3546      -3 / -21 / -6    pass
18         tt      3     274 / 222 / 207                0.82        0.038 / 0.159            -2297      1 / -15 / -5     pass
20         tt      3     252 / 193 / 179                0.78        0.052 / 0.220            -1433      2 / -9 / -3      pass
22         tt      3     205 / 148 / 129                0.74        0.074 / 0.306            -565       3 / -4 / -2      pass
24         tt      3     174 / 118 / 98                 0.67        0.099 / 0.422            -87        8 / 0 / 0        pass
10         ss      2     415 / 391 / 390                0.86        0.039 / 0.071            -7974      -39 / -48        pass
12         ss      2     393 / 363 / 359                0.86        0.055 / 0.104            -6083      -22 / -47        pass
14         ss      2     294 / 254 / 243                0.77        0.096 / 0.192            -3188      -36 / -28        pass
16         ss      2     285 / 244 / 230                0.80        0.087 / 0.201            -2731      -20 / -25        pass
18         ss      2     225 / 182 / 167                0.78        0.080 / 0.206            -1297      5 / -29          pass
20         ss      2     231 / 186 / 175                0.76        0.087 / 0.258            -942       1 / -19          pass
22         ss      2     172 / 124 / 107                0.72        0.082 / 0.294            -342       12 / -17         pass
24         ss      2     155 / 104 / 84                 0.69        0.085 / 0.356            -168       12 / -11         pass
10         ss      3     418 / 391 / 390                0.87        0.017 / 0.048            -8023      -39 / -49 / -18  pass
12         ss      3     395 / 367 / 363                0.87        0.026 / 0.072            -6554      -22 / -47 / -17  pass
14         ss      3     296 / 256 / 245                0.77        0.039 / 0.155            -3240      -36 / -28 / -18  pass
16         ss      3     285 / 244 / 230                0.81        0.035 / 0.167            -2674      -20 / -25 / -17  pass
18         ss      3     233 / 191 / 176                0.80        0.039 / 0.169            -1569      4 / -27 / -15    pass
20         ss      3     229 / 184 / 173                0.77        0.055 / 0.231            -958       2 / -20 / -11    pass
22         ss      3     174 / 127 / 110                0.73        0.058 / 0.269            -382       12 / -17 / -8    pass
24         ss      3     157 / 107 / 86                 0.69        0.067 / 0.340            -182       12 / -11 / -5    pass
=========  ======  ====  =============================  ==========  =======================  =========  ===============  ==========

Every loss of the family passes the model at tt and ss, with two taps and with three, so the margin
is bounded by the family, whose highest loss is 24 dB, and not by a failing loss. The model's spread
over PRBS7 stays at or under 0.099 UI and its statistical eye at or above 104 mV. The model now
takes each tap's response in time, and its spread over every history, which reaches 0.42 UI at
24 dB, judges nothing (Section 1). At 10 dB at ss tap-2 settles at -48 and -49, off its end stop,
where the model with settled shares drove it to -63. Tap-3 lowers the model's spread over PRBS7 at
ss by 0.018 to 0.057 UI over the family, and at tt by up to 0.012 UI, with 24 dB at tt the one
loss where it adds 0.002 UI.

.. figure:: img/margin.png

   Eye height and crossing spread against loss, model at tt and ss with two and three taps and the
   transistor lane at tt and ss at 20, 22 and 24 dB, with the limits of eye_height and edge_jitter.
   Model from make margin of commit a22d385, lane from make margin-lane at commit f17212e (summer
   extracted, other blocks schematic), drawn by benches/margin_report.py.

4.2 Lane
--------

The transistor lane is given in the following table, from make margin-lane (commit f17212e at tt 20
and 22 and 24 dB and at ss 20 and 22 and 24 dB), summer extracted and other blocks schematic. Each
run is at the margin that the model chose at its corner, one step of the family above it, or at a
loss given by --loss.

=========  ======  ====  ==============================  =======  =============  ===============  ==========  ================  =================  ===================  =============  =========
Loss (dB)  Corner  Taps  Loss chosen by                  Commit   Errors / bits  Eye height (mV)  Width (UI)  Edge jitter (UI)  Model spread (UI)  Model eye error (%)  Codes          Lane rows
=========  ======  ====  ==============================  =======  =============  ===============  ==========  ================  =================  ===================  =============  =========
20         tt      2     --loss                          f17212e  0 / 136        244              0.95        0.055             0.060              2.2                  2 / -10        pass
20         tt      3     --loss                          f17212e  0 / 136        244              0.95        0.054             0.052              3.2                  2 / -9 / -3    pass
22         tt      2     --loss                          f17212e  0 / 134        216              0.93        0.073             0.081              4.3                  3 / -5         pass
22         tt      3     --loss                          f17212e  0 / 134        211              0.92        0.085             0.074              3.2                  3 / -4 / -2    pass
24         tt      2     the 3-tap model's margin at tt  f17212e  0 / 132        167              0.91        0.107             0.097              1.9                  9 / 0          pass
24         tt      3     the 3-tap model's margin at tt  f17212e  0 / 132        170              0.90        0.108             0.099              2.3                  8 / 0 / 0      pass
20         ss      2     --loss                          f17212e  0 / 136        224              0.91        0.101             0.087              3.4                  1 / -19        pass
20         ss      3     --loss                          f17212e  0 / 136        216              0.94        0.068             0.055              6.2                  2 / -20 / -11  pass
22         ss      2     --loss                          f17212e  0 / 134        163              0.92        0.081             0.082              5.8                  12 / -17       pass
22         ss      3     --loss                          f17212e  0 / 134        163              0.95        0.063             0.058              7.0                  12 / -17 / -8  pass
24         ss      2     the 3-tap model's margin at ss  f17212e  0 / 132        147              0.92        0.083             0.085              5.5                  12 / -11       pass
24         ss      3     the 3-tap model's margin at ss  f17212e  0 / 132        149              0.94        0.073             0.067              5.1                  12 / -11 / -5  pass
=========  ======  ====  ==============================  =======  =============  ===============  ==========  ================  =================  ===================  =============  =========

The lane carries every compared bit and meets every row of its bench at 20, 22 and 24 dB at tt and
at ss, with two taps and with three. The model's margin is the family's highest loss, which has no
step above it, so the two losses below it were run through --loss. The lane's margin at tt and ss
is therefore at least 24 dB, the top of the family, with two taps and with three. On the circuits
and model of commit fdb50d8 the lane at tt had missed edge_jitter at 20 dB (0.209 and 0.220 UI);
the kick capacitors, the window after the preamble and the codes that the model now trains with the
taps in time take it to 0.054 UI there.

The model's spread over PRBS7 lies within 0.014 UI of the lane's edge jitter at every run, the
largest gaps being 0.014 and 0.013 UI at 20 dB at ss with two and three taps. Tap-3 narrows the lane's crossings at ss at every loss (0.101 to 0.068 UI at 20 dB,
0.081 to 0.063 at 22 dB, 0.083 to 0.073 at 24 dB) and leaves them within 0.012 UI at tt, where it
widens them at 22 dB (0.073 to 0.085 UI).

4.3 Simulation cost
-------------------

The model pass ran three points at a time and the lane passes six signoff runs at a time, each
with its two benches side by side and one thread an ngspice run, on the 8-core machine. The runs are
given in the following table with the CPU time of the whole command. Their records hold no wall
time.

====================================================================  ========  =====
Run                                                                   Commit    CPU-s
====================================================================  ========  =====
make margin, tt and ss, whole family, two and three taps              a22d385   2791
margin-lane at tt, 20, 22 and 24 dB, lane_2tap and lane_3tap          f17212e   5756
margin-lane at ss, 20, 22 and 24 dB, lane_2tap and lane_3tap          f17212e   5069
====================================================================  ========  =====

In the model pass the channels took 42 CPU-s, the blocks bench at both corners 821 CPU-s, and the
16 points 1927 CPU-s, 103 to 133 CPU-s each for the step deck and both model runs. A lane bench
took 828 to 964 CPU-s, of which its lane deck 470 to 560 CPU-s for 134 to 138 bits, with six runs
sharing the machine.

5. Not run
==========

The lane ran at 20, 22 and 24 dB at tt and ss, and not at ff nor at 10 to 18 dB over the family
(14 dB runs in CI at every corner). The family was not extended above 24 dB, so the margin's upper
bound is not known on the model or on the lane. ``make lane-explain`` was run at 14 dB only, for the
cases of tap-3 at code 0 at tt and ss.
