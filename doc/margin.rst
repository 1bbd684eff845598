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
Icarus. The transistor lane then runs at tt at the largest loss that the model passes, through
benches/margin.toml, which runs the lane bench of signoff/lane.toml on the channel given by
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
edge_budget        model_edge_jitter_all_ui                          at most 0.12 UI
prbs_every_corner  model_decision_errors     prbs_errors             0
prbs_bits                                    prbs_bits               at least 127
energy                                       energy_pj_per_bit       at most 10 pJ/bit
model_agreement                              model_eye_error_pct     at most 20 %
saturation         tap1_saturated ...        tap1_saturated ...      0 for every tap in use
=================  ========================  ======================  ==========================

edge_budget is not a row of the limits file. It is the crossing spread over every history that the
edge rule may leave, to which the CTLE was sized with make ctle-scan. The model holds it because its
spread over PRBS7 sits two to three times below the lane's.

The model's eye height is its statistical eye at the target BER with the noise and jitter of the
datasheet's Section 11. model_decision_errors counts the PRBS7 bits that the data slicers decide
wrongly at the adapted codes, noise-free, with their trimmed thresholds and the DFE fed by its own
decisions. The lane is held to every row of its bench. Saturation has no row in the limits file,
and the rule holds every code in use off its end stop.

The margin of a corner and tap count is the last loss before the first loss that fails. A pass above
a failing loss does not count, which is the usual convention for a channel sweep.

2. Running
==========

The targets are given in the following table. They run outside CI and write their run folders
under build/margin.

========================  ================================================================
Command                   Runs
========================  ================================================================
``make margin``           channel family, blocks bench at tt and ss, step deck and model at
                          every loss, two runs at a time, into model.json and model.csv
``make margin-lane``      the lane at tt at the model's margin loss, through
                          benches/margin.toml, into lane/loss_*db/lane.json
``make margin-report``    doc/img/margin.png and this document's tables, printed as rst
========================  ================================================================

``MARGIN_LOSSES``, ``MARGIN_CORNERS`` and ``MARGIN_TAPS`` set the losses, corners and tap counts of
``make margin``. ``benches/margin.py lane --loss DB`` runs the lane at another loss of the family,
each loss in its own folder.

``MARGIN_TAPS=auto`` asks ``python3 -m model.run --help`` for a ``--taps`` option. When the model has
one, every loss runs with ``--taps 2`` (tap-3 held at zero) and ``--taps 3``, and the lane runs the
benches lane_2tap and lane_3tap side by side. The lane's TAP3 code is then the one that the model
writes, 0 for two taps. Without the option, the model runs as it is, the script prints that tap-3 is
not in this model, and the lane runs once on the bench lane. The lane runs at the margin of the
model's largest tap count. The cell lists of benches/margin.toml follow signoff/lane.toml, and
tests/test_margin.py fails when they part, so tap3 must be added to both.

3. Channel family
=================

The family made by ``make margin`` at commit 96e636c is given in the following table. Each fit passes
its pulse check, whose worst pulse difference (in per cent of the peak) must stay under 3 % and
whose losses must agree with the file within 0.2 dB. The CPU time covers the file, the fit and the
check.

=========  ==========  ==========  =================================  =====  ==========  =====
Loss (dB)  Trace (mm)  Delay (ns)  Fitted loss, 200 / 800 / 1600 MHz  Order  Pulse (%)   CPU-s
=========  ==========  ==========  =================================  =====  ==========  =====
10         934.2       6.16        4.58 / 9.99 / 15.89                15     1.02        2.0
12         1121.2      7.38        5.52 / 12.03 / 19.08               15     0.95        2.0
14         1308.2      8.59        6.49 / 14.01 / 22.14               15     0.28        1.9
16         1495.2      9.81        7.42 / 15.99 / 25.04               17     0.42        3.5
18         1682.3      11.03       8.32 / 18.05 / 28.54               15     0.50        1.9
20         1869.3      12.25       9.24 / 20.02 / 31.62               15     0.56        3.4
22         2056.4      13.47       10.17 / 22.13 / 34.60              19     0.54        5.4
24         2243.4      14.68       11.11 / 24.01 / 37.78              35     0.10        8.1
=========  ==========  ==========  =================================  =====  ==========  =====

The delay is the bulk delay that the fit takes out, and the order is that of the fit that passed. Channels shorter than about 13 UI of delay
bring the step in before the step record's usual start, so the record now starts early enough to
hold its whole ripple window (benches/fixture.py). The 10 and 12 dB channels need it, and 14 dB and
above keep the record that CI uses.

4. Results
==========

4.1 Model
---------

The margin of each corner and tap count is given in the following table, from make margin of commit
96e636c (model, tap-3 not in the model). It is the last loss of the family before the first loss
that fails, the usual convention for a channel sweep, so a pass above a failing loss does not count.

======  ====  ======================  =============================
Corner  Taps  Margin (dB at 800 MHz)  First failing loss (dB, rows)
======  ====  ======================  =============================
tt      2     24 or more              none up to 24
ss      2     24 or more              none up to 24
======  ====  ======================  =============================

The model's figures at each loss are given in the following table, from the same run. The eye
heights are over PRBS7, at the target BER with noise and jitter, and over every history, and the
spread is over PRBS7 and over every history.

=========  ======  ====  =============================  ==========  =======================  =========  =========  ==========
Loss (dB)  Corner  Taps  Eye PRBS7 / stat / worst (mV)  Width (UI)  Spread PRBS7 / all (UI)  log10 BER  Codes      Model rule
=========  ======  ====  =============================  ==========  =======================  =========  =========  ==========
10         tt      2     480 / 446 / 446                0.88        0.017 / 0.032            -10927     -36 / -34  pass
12         tt      2     398 / 367 / 372                0.89        0.023 / 0.048            -7594      -14 / -35  pass
14         tt      2     346 / 305 / 309                0.78        0.032 / 0.067            -5285      -36 / -19  pass
16         tt      2     316 / 271 / 274                0.79        0.043 / 0.094            -4153      -23 / -17  pass
18         tt      2     274 / 226 / 229                0.82        0.054 / 0.124            -2890      1 / -18    pass
20         tt      2     250 / 197 / 200                0.78        0.064 / 0.170            -2207      2 / -11    pass
22         tt      2     215 / 157 / 160                0.75        0.077 / 0.221            -1421      6 / -6     pass
24         tt      2     171 / 110 / 113                0.70        0.107 / 0.316            -715       11 / -1    pass
10         ss      2     412 / 385 / 391                0.88        0.017 / 0.031            -7815      -23 / -60  pass
12         ss      2     414 / 387 / 393                0.87        0.015 / 0.036            -7871      -24 / -45  pass
14         ss      2     295 / 259 / 262                0.77        0.038 / 0.069            -3493      -37 / -16  pass
16         ss      2     292 / 259 / 262                0.80        0.037 / 0.081            -3505      -20 / -23  pass
18         ss      2     225 / 184 / 188                0.76        0.041 / 0.110            -1795      3 / -35    pass
20         ss      2     224 / 182 / 186                0.75        0.047 / 0.140            -1758      0 / -24    pass
22         ss      2     170 / 125 / 128                0.74        0.065 / 0.189            -845       -6 / -11   pass
24         ss      2     152 / 103 / 106                0.72        0.076 / 0.243            -588       1 / -9     pass
=========  ======  ====  =============================  ==========  =======================  =========  =========  ==========

The whole family passes the model at tt and at ss with two taps, so the model alone does not find
the margin, which lies at 24 dB or above. The stat eye falls from 446 to 110 mV at tt, and the
crossing spread over PRBS7 rises from 0.017 to 0.107 UI. Over every history it reaches 0.316 UI at
24 dB. The first post-cursor (zf_tap1_mv, the zero-forcing tap-1 weight) goes from -69 mV at 10 dB
to +17 mV at 24 dB at tt and changes sign between 18 and 20 dB, because the CTLE's peaking
over-equalises the shorter channels and under-equalises the longer ones. The adapted tap-1 code
follows it through zero between 16 and 18 dB.

.. figure:: img/margin.png

   Eye height and crossing spread against loss, model at tt and ss with two taps and transistor
   lane at tt, with the limits of eye_height and edge_jitter. Model from make margin of commit
   96e636c, lane from make margin-lane (Section 4.2), drawn by benches/margin_report.py.

4.2 Lane
--------

The transistor lane at tt is given in the following table, from make margin-lane (summer extracted,
other blocks schematic), each run at the loss that the model chose or at one given by --loss.

=========  ====  ========================  =======  =============  ===============  ==========  ================  =================  ===================  =======  =================
Loss (dB)  Taps  Loss chosen by            Commit   Errors / bits  Eye height (mV)  Width (UI)  Edge jitter (UI)  Model spread (UI)  Model eye error (%)  Codes    Lane rows
=========  ====  ========================  =======  =============  ===============  ==========  ================  =================  ===================  =======  =================
18         2     --loss                    4d0cf97  0 / 137        256              0.92        0.143             0.054              6.8                  1 / -18  pass
20         2     --loss                    9650bda  0 / 132        225              0.88        0.201             0.064              10.9                 2 / -11  fails edge_jitter
22         2     --loss                    9650bda  0 / 136        199              0.87        0.230             0.077              8.0                  6 / -6   fails edge_jitter
24         2     the model's margin at tt  96e636c  0 / 131        151              0.83        0.287             0.107              13.3                 11 / -1  fails edge_jitter
=========  ====  ========================  =======  =============  ===============  ==========  ================  =================  ===================  =======  =================

The lane carries every compared bit from 18 to 24 dB and meets every row of its bench at 18 dB. It
misses edge_jitter at 20, 22 and 24 dB, at 20 dB by 0.0008 UI. The lane's margin at tt with two
taps is therefore 18 dB, provided that 10, 12 and 16 dB pass as well. Those were not run, and 14 dB
passes in CI (0.090 UI, commit b1918eb).

The lane's crossing spread is 2.6 to 3.2 times the model's over PRBS7 in these runs, as it was 2.8
times at 14 dB in CI (0.090 against 0.032 UI). The lane-explain runs of the README, at 14 dB, put
most of that gap in the front end's departure from the linear pulse that the model superposes and
in tap-1's deselected source node, neither of which the model holds. Whether the same parts grow
with loss was not run. The model's rule therefore chooses a loss that the lane does not carry
inside edge_jitter, and the margin has to be found on the lane.

4.3 Simulation cost
-------------------

Every run used two cores at most, one thread an ngspice run. The runs are given in the following
table, with the CPU time of the whole command and its wall time on this machine.

====================================  ========  =====  ==========
Run                                   Commit    CPU-s  Wall (min)
====================================  ========  =====  ==========
make margin, tt, 10, 14 and 24 dB     8b7d68b+  410    4.7
make margin, tt and ss, whole family  96e636c   1481   12.7
lane at 24 dB                         96e636c   535    8.4
lane at 22 dB                         9650bda   513    8.0
lane at 20 dB                         9650bda   499    7.8
lane at 18 dB                         4d0cf97   517    8.0
====================================  ========  =====  ==========

The first run proved the pipeline on commit 8b7d68b with the margin code not yet committed. It
stopped at 10 dB on the step record, whose ripple window then reached before the record's start on
a channel of 6.2 ns (fixed in commit 03f91d9), and passed at 14 and 24 dB with the figures that the
whole family repeats. In the
whole family the channels took 28 CPU-s, the blocks bench at both corners 356 CPU-s, and the 16
step and model runs 1095 CPU-s, 59 to 83 CPU-s each. A lane run took 331 to 361 CPU-s in its lane
deck, 2.1 to 2.2 CPU-s a bit for 159 to 164 bits.

5. Not run
==========

The model has no tap-3 yet, so every figure of this document is for two taps, and the lane ran
through the bench lane (the model as it is). The three-tap margin, the lane benches lane_2tap and
lane_3tap, and a rerun of the whole family with tap-3 wait for the model's ``--taps`` option and
the circuit's tap3 cell. The lane ran at tt only, at 18 to 24 dB, and not at ss or ff nor at 10, 12
or 16 dB. The family was not extended above 24 dB, where the model would fail first. No lane run
was made with a three-tap model, so the lane_2tap and lane_3tap benches and the ``--taps`` path of
benches/lane.py have not run.
