===============
Design failures
===============

Each entry gives a failure met while building the slice, its cause and the fix. Figures name the
run that showed them.

1. Slicer trim DAC moved the wrong way
======================================

The first slicer injected its trim from minimum-size current sources biased near threshold. On the
slicer bench (schematic) the range was -6.4 to +8.9 mV at tt, with the sign reversed, and about
+-3 mV at ff, while the LSB changed by a factor of 15 from ff to ss. The switched units added more
capacitance at the integrating nodes than their small current could outweigh, and their current
followed the threshold rather than the input pair. The trim was redesigned as a binary-weighted trim
pair on the integrating nodes, driven by a fixed differential voltage, so that the trim follows the
ratio of the two pairs' transconductances.

2. Slicer falling output waited for the losing node
===================================================

In the first sizing, the falling SR latch output waited about 90 ps at ss for the losing core node
to recover from its dip. Two inverters now sit between the core and the latch, each driving a
pull-down on the opposite output, and the late NAND input was moved next to the output. Clock to Q
with 30 mV in came to 169 ps at ss (slicer bench, schematic).

3. Channel fit not passive
==========================

Fits of the channel with evenly spaced starting poles were not passive once the trace had its
complex impedance and an exact DC point, and passivity enforcement did not repair them. Log-spaced
starting poles with three real poles, fitted below 6 GHz, gave a stable and passive order-15 fit.
The fit script tries a short list of pole sets and fails rather than write a non-passive netlist.

4. Convergence figure dependent on the seed
===========================================

With a dead zone of 16 the model's codes kept dithering over three codes, so the time to stay
within one LSB of the final code passed or failed with the noise seed (on a behavioural step, 1 of 12
seeds settled after 65,536 UI on PRBS7, 12 of 12 on PRBS15). The dead zone was raised to 32, with
which no PRBS7 run settled after 65,536 UI. The register default of the logic will follow.

5. Lane slower than planned
===========================

The plan assumed about one CPU second a bit for the transistor lane. A lane deck at tt of 184 bits,
run while designing, took 1,012 s (about 5.5 s a bit), and the slice's own step response about 9 s
a nanosecond. Device
evaluation took 40 s of a 44 s transient (ngspice's own timing), and the deserialiser holds more
than half of the transistors. The lane's bit count was cut to the compared minimum with its
preamble, the step decks run side by side, and the lane's seconds a bit are recorded in the
datasheet.

6. Tap-1 late at the edge sample at ss
======================================

On benches/tap1_loop.sp (schematic, real clkbuf and slicers, TAP1 = +63) the tap-1 step was 100 %
settled at the edge sample at tt and ff but only 63 % at ss, against the limit of 90 %. The DE latch
output crossed 50 % about 205 to 210 ps after CKI at ss, over the slicer's 180 ps share, because its
SR latch output drives about 55 fF (36 um of tap selector gates, the deserialiser and wire). The
summer then took 151 ps to 90 % against its 100 ps share. Driving the tap pairs through
transmission gates for the sign, or through a buffer chain, was slower (37 % and below zero), so the
pairs stay driven straight from the latches. The row stays open. The fix needs a stronger latch
output stage in the slicer and a faster tap pair.

7. Slicer trim range against LSB across corners
===============================================

The reworked trim pair meets the range at ss (+45.0 and -44.9 mV against +-45 mV) and misses the LSB
at ff (1.56 mV against 1.5 mV), because its effect varies 2.2 times from ss to ff and the two limits
allow 2.1 times (slicer bench, schematic). Under mismatch the DAC is not monotonic (in one of five tt
seeds code 32 lies 14 mV on the wrong side of code 31), because every enabled trim unit adds its own
offset. Larger units with a larger step, or a calibration search that tolerates a non-monotonic trim,
are the two ways out.

8. Bench time-outs in the first CI run
======================================

The first whole run of the lane configuration stopped with the blocks bench at its 20 minute limit
and the lane bench at 40 minutes. The block decks had grown (summer_tb about 9 CPU minutes a corner,
since every code's operating point needs gmin stepping, and tap1_loop about 10), and six benches
shared eight cores. The deserialiser bench (10 to 16 minutes a corner) moved to a make target, the
lane runs only the decks that the model needs, and the limits became 60 and 100 minutes. The whole
run then took 52 minutes on 8 cores, against the aim of 30.

On the lane deck at tt (160 bits, same codes), device evaluation took 613 of 674 CPU-s. KLU and a
25 ps step limit in place of the 10 ps limit that `tran 10p` implies cut the deck from 6.49 to 4.30
CPU-s a bit, with eye, jitter and energy within 0.3 % (lane deck run alone, schematic). A 40 ps limit
was slower (4.79 CPU-s a bit), so 25 ps stays.

9. Model offset read from a short step record
=============================================

The step record ended about 29 UI after the main cursor with the tail still at 0.5 to 0.7 mV a UI.
The model averaged the two ends of the record, so the missing tail read as an offset of about -8 mV
at tt and moved the phase and the codes. The record now runs 40 UI past the channel's delay, the
model fails unless the pulse has stayed under 1 % of its main cursor for 4 UI before the record
ends, and the offset comes from an operating point with the driver at its common mode (step deck,
schematic).

10. Lane compared from a fixed time
===================================

The lane compared bits from a fixed 22 ns. With a longer trace that gave 70 errors in 152 bits where
the receiver made none from 26 ns on, and eye and crossings were counted from 13.6 ns, inside the
start-up transient of the driver's idle level. The window now starts after a preamble sized from the
pulse response, and the words are aligned within the deserialiser latency measured in the run.

11. Trim DAC under mismatch
===========================

The fix of entry 7 keeps every trim unit's copy always on, with the off bits holding both gates at
the ladder's mid level, so that each copy's own offset is the same at every code. The switches are
scaled with the bit, and a tenth of each ladder step is rsil to balance the spread from ss to ff.
At the summer's common mode the LSB is 0.735 mV at ss (range about 46.5 mV) and 1.447 mV at ff, and
in four tt mismatch seeds the worst wrong-way step is 1.21 mV at 31 to 32, against 14 mV before
(slicer decks, schematic). Half-width copies (1.0 mV hysteresis at ss, DNL -0.86 LSB) were tried
and dropped because the ss to ff ratio stayed at 2.07. The margin on the LSB is only about 3 %, and
read at 0.80 V the same DAC gives 2.28 mV at ff.

12. Trim copies add slicer memory
=================================

The always-on trim copies raised the slicer's hysteresis at ss from 2.0 to 3.8 mV (an ideal ladder
gave the same 3.8 mV, so the copies, not the ladder, hold the memory). The trim search stops at the
edge of that band, so the residual offset after trim is about one hysteresis, 0.6 to 5.6 mV over
the 60 mismatch samples of the slicer bench. This is still open.

13. Slicer bench pitfalls
=========================

Three faults of the slicer bench were found and fixed while it was built. An `EXTERNAL` source with
`DC 0.9` added its DC value to the driven one and put the driver common mode at 1.8 V, so it is
written with `DC 0`. A residual read from the driver's ramp level ran about 7 mV early because the
CTLE's low zero is still settling, so the bench reads the summer output at each decision. The
slicer's memory reaches two decisions back, so zeros and ones after a one overlap by up to 0.57 mV
at ss, and that overlap is printed as the bench's resolution. The first ss run of 20 samples failed
4 samples because the switching-point estimate demanded a clean split between zeros and ones.

14. Tap-1 step slow once its selector follows the latch
=======================================================

With CKID following the DE latch output (3 to 7 ps after it, the replica clock of clkbuf), the
tap-1 step reached only 54 % at the edge sample at ss, 88 % at tt and 92 % at ff (tap1_loop,
schematic, TAP1 = +63, 30 mV decisions). While a pair is deselected its common source node floats
about 0.45 V above its selected level at ss, so once CKID follows the data the DAC current must first
discharge that node, and the pair just deselected charges its own node from one summer output. That
current decays over about 300 ps and leaves a slow tail of 10 to 15 % of the step. The attempts at ss
are listed below, each from tap1_loop at ss.

============================================================  ===============  ==============
Attempt                                                       Latch at 30 mV   Share at edge
============================================================  ===============  ==============
First lane, CKID from an RC about 137 ps after CKI            238 ps           62.8 %
PMOS regenerating pair 2 to 4 um                              249 ps           57.9 %
Buffered output stage with a keeper                           275 ps           52.4 %
Output drivers 6u/8u, tap pairs halved, CKID still early      204 ps           87.7 %
Replica CKID, tap pairs halved                                                 50.4 %
Replica latch doubled, selectors halved                                        58.9 %
Full-width tap pairs at 4 fingers                                              56.9 %
First-lane summer, stronger drivers, replica CKID (kept)      222 ps           54.4 %
============================================================  ===============  ==============

The 87.7 % attempt was dropped because CKID led the latch output by 67 ps, so tap-1 presented
d[k-2] in that gap. Halving the selectors left the tap-1 DAC at -60 mV of headroom at ss. The
in-loop latch still takes 222 ps at ss against its 170 ps share. Selection that leaves no source
node floating (gating the tap-pair gates) or a much faster summer are the ways left. The row stays
open with 54 % at ss as its best figure with a CKID that does not lead the data.

15. CKID replica held by the other phase's reset
================================================

The first replica CKID rose 430 ps after CKI at ss, because the CKIB replica core's Y node was still
recovering and held the latch. Four times the slicer's Y precharge in the replica cores (8 um) gave
a lag of +8 ps.

16. CKIE from an RC
===================

CKIE taken from an RC less the main path spanned 15 to 95 ps over the crossed corners, inside the
slicer aperture at ss with bcs passives and past the fastest latch output at mos ff with wcs
passives. An inverter chain from the pre-driver replaced it and gave 49 to 94 ps over the same
corners and 44 to 93 ps at ff, tt and ss, outside the 60 to 80 ps of the plan. It stays after the
slicer aperture (22 to 27 ps of integration) and ahead of the fastest latch output. With CKIE at 66
ps at ff, tap-2's current moved 58 % of its step around a 150 mV decision, against 18 % with the
chain. The chain was later replaced by an rppd stage branched earlier in the main path (entry 45),
and with CKIE at 64 ps at ff tap1_loop gave 17.3 % with the tap-2 selectors of that time, so the 58
% above did not reproduce.

17. slicer_tb stopped at ff, 125 C, 1.14 V
==========================================

The slicer deck stopped with "timestep too small" on CK at the crossed corner, because the new gate
loads conducted from fixed sources. The loads became MOS capacitors.

18. CTLE boost left the channel's tail to two taps
==================================================

The first CTLE (428 ohm and 1 pF of degeneration, zero near 400 MHz, 4.9 dB of boost) left 0.38 UI
of crossing spread over every history at tt on the AC pulse of the CTLE scan (make ctle-scan,
schematic), and the first lane's edge jitter was 0.27 to 0.34 UI. A zero near 220 MHz with a
DC-to-peak ratio of 4.5 (875 ohm) still left 0.19 UI, because the post-cursors 4 to 12 UI after the
main cursor, 1.5 to 2 mV each, add about 30 mV at the edge instants where no tap reaches. The
attempts at tt are listed below (spread over every history on the AC pulse).

==========================================  =============  ==========================
Degeneration                                Spread (UI)    Note
==========================================  =============  ==========================
428 ohm, 1 pF (first CTLE)                  0.380          codes 31 and 27
616 ohm to 1 kohm, 18u to 30u caps          0.13 to 0.49   zero 200 to 280 MHz
1.0 to 1.6 kohm, 30u to 42u caps            0.105 best     larger caps over-equalise
1.78 kohm, 28u                              0.100          0.120 at ss
2.36 kohm, 25.5u, 48u pair (kept)           0.089          0.101 at ss, 0.096 at ff
==========================================  =============  ==========================

The kept CTLE has a fitted zero at 122 MHz and poles at 1.1 and 1.9 GHz, -9.6 dB at DC and +4.1 dB
at 800 MHz at tt (frontend deck, schematic), so its zero lies below the 200 to 280 MHz first
estimated from the first lane's pulse. On the slice's own step response the model's spread is 0.064,
0.085 and 0.073 UI over every history at tt, ss and ff. The input pair went from 40 to 48 um because
ss devices on bcs resistors left the tail 47 mV of headroom at the crossed corner. Referred to the
line, the CAL offset grew from about 3.9 to about 9 mV (sigma 3.05 mV at the CTLE output over 20 tt
MOS mismatch seeds), which the trim range of +-61.7 mV at ss covers.

19. Deserialiser bench stalls at ss, -40 C, 1.14 V
==================================================

At the crossed corner ss, -40 C, 1.14 V the deserialiser bench gave no result. Its operating point
does not converge by plain Newton iteration and falls back to dynamic gmin stepping, which took 8 to
10 CPU minutes, and the bench starts two transients, so it pays that twice before any time step. The
bench stopped at its 45 minute limit. The deserialiser itself had 0 data and 0 edge errors at the
other three crossed corners. The operating point was not the cause: it takes dynamic gmin stepping at
every corner, tt included, in about as many Newton iterations. At -40 C some pivots fall under Sparse
1.3's threshold, and each factorisation then cost about 200 times as much (202 s of factoring in a
233 s operating point of the bench alone, against 1 s at tt), which slowed every time step too. The
deck now solves with KLU, as the lane and step decks do. At ss, -40 C, 1.14 V it gives 0 data and 0
edge errors in 16 words in 278 CPU-s (make crossed-deser, commit 09be659), and tt gives the same
figures as before.

20. Lane crossings early of the edge clock
==========================================

The first lane's crossings sat 0.064 to 0.068 UI early of the edge clock on average at tt and ss,
although the model placed them on it. With the long step record and the offset from a DC run but
the first CTLE, a lane at tt still put them 0.069 UI early (codes 31 and 33, lane bench, schematic),
so the short record's offset was not the cause. With the CTLE of entry 18 the mean crossing sits
+0.005, -0.010 and -0.004 UI from the edge clock at tt, ss and ff (lane bench, schematic). The early
mean came from the channel's tail beyond tap 2, which the edge rule cannot cancel and which skews
the crossings of the common histories one way. The edge slicers' own delay and their kickback on
the summer output were not measured apart from it.

21. Summer layout: output column shorted to a DAC node
======================================================

The first drawn summer failed LVS with OUTP holding five extra source and drain terminals and every
DAC node B0 to B5 unmatched. The output columns had been moved to their mirrored places at x = -2
and +2 um after the other Metal4 columns were chosen, so the OUTP column landed on the column of a
DAC node where their spans overlapped. The output pair now takes its two columns first, with two
column pitches kept clear either side, and every other column is placed around them.

22. Summer layout: dummy fingers seen as devices
================================================

The dummy fingers at the ends of the input pair and the tap pairs first had their gates tied to the
substrate tie. LVS then counted them as five extra parallel devices between the pair's source and
ground, because a device is dropped only when gate, source and drain are one net. Each dummy's gate
now goes to its own outer strip, which is the pair's source, so the dummy is off and LVS drops it.

23. Summer layout: output wiring four times the estimate
========================================================

The first clean layout put 79 and 80 fF of wiring on OUTP and OUTN (extraction, capacitance only),
against the 8 fF wire load that the schematic had carried. Every drain strip rose on its own Metal2
line to the output tracks at the top of each channel, alongside the risers of the tail and the tap
sources, and the output tracks ran the width of the DAC switch rows. The pairs now join their
strips with Metal2 straps across the fingers that meet the output columns directly, the output
tracks take the lowest level of each channel, the dump halves sit in the middle of their rows, and
the two outputs share one track level as mirror images each side of the axis. With the fingers of
entry 26 the outputs carry 38.0 and 38.4 fF (extraction of layout/summer.py, capacitance only), of
which 7.3 and 7.5 fF is coupling to the tail node inside the input pair.

24. Tap-1 DAC headroom lost to the drawn fingers
================================================

With the first clean layout the tap-1 DAC units kept 34.7 mV of VDS - VDSAT at ss against 58.7 mV on
the schematic (summer deck, extracted summer), below the 50 mV held for the tails. Extraction splits
every device into its drawn fingers, and the narrow fingers raise the threshold: run as the
schematic with the drawn finger counts, the selectors' seven 2 um fingers cost 15 mV and the tap
pairs' 3 um fingers 9 mV. The selectors are now drawn as two 7 um fingers, and the DAC units went
from W/L 3 to W/L 4 in schematic and layout, the mirror with them, so the LSB is unchanged. The
units keep 57.5 mV at ss (blocks bench, extracted summer, CI run of commit eff3595). The tap pairs keep their 3 um fingers,
which their common-centroid order needs at 12 um a side.

25. CKID ahead of the latch with the drawn tap pairs
====================================================

On the extracted summer the tap pairs' gates and their wiring load each data latch output with
8.1 fF against the 3 fF that the schematic estimated, so the DE latch output came 1 to 2 ps later
and CKID rose up to 0.8 ps ahead of it at tt (blocks bench). The rppd in each Y line of the CKID
replica in clkbuf went from 2 to 2.25 um, about 2 ps more delay, and CKID now follows the latch
output for a 30 mV decision by 1.1 to 2.7 ps at tt, 4.0 to 5.2 ps at ss and 1.9 to 3.1 ps at ff
(blocks bench, extracted summer, CI run of commit eff3595).

26. CI over its budget with the extracted summer
================================================

The first whole CI run with the extracted summer took 32.5 minutes on 8 cores, and `signoff run`
summed 216.1 CPU-minutes, against 30 minutes and 200 CPU-minutes (a fresh clone of commit c842d3c).
Extraction writes every drawn finger as a device of its own, so the summer went from 129 instances
to 318, with 871 coupling capacitors. A slicer mismatch sample took 69 CPU-s against 45 on the
schematic, and a lane bit 5.1 instead of 3.7 at tt. The summer is now drawn with fewer, wider
fingers where matching allows it: two DAC units a finger, the tail in twelve 20 um fingers, the
input pair in eight 7.5 um units, and the DAC switches in fingers of up to 4.8 um. That leaves 230
devices, and a slicer sample takes 53 CPU-s. The tap pairs keep their 3 um fingers. A CI run of
commit eff3595 then took 32.1 minutes and 195.6 CPU-minutes, and the lane benches, which set the wall
time, now run ahead of the shorter benches (entry 27).

The tail's twelve 20 um fingers do not match its mirror's single 12 um finger, and the narrow-width
difference raised the tail current, so the summer's output common mode fell from 0.88 to 0.85 V at
tt and to 0.81 V at ss (blocks bench, CI run of commit eff3595), inside the 0.80 to 0.95 V budget
but with 11 mV left at ss. Twenty 12 um fingers, as wide as the mirror's, were tried in commit
abe8e89, and the lane at ff then stopped 87 ns into its transient with "timestep too small" at an
internal node of the channel model. There was no time to find the cause, so the twelve fingers are
back, and the mismatch stayed open until entry 44.

27. Lane benches starved by the shorter benches
===============================================

signoff starts every bench and corner of signoff/lane.toml at once, and the blocks, lane and slicer
benches together asked for about 14 threads on 8 cores. The lane at ff, whose single-thread
transient of 15 minutes ends last, took 30.4 minutes from its start. The blocks, slicer and
summer_tap1 benches now lower their own priority (benches/lane.py, yield_to_lanes), and the tests
run beside the sign-off. The CI run of commit abe8e89 took 25.1 minutes and 188.7 CPU-minutes with
that change, but four slicer samples at tt then passed the bench's 5-minute time-out while they
waited, so the slicer bench has 20 minutes.

28. Circuit faults that the model's convergence row could not catch
===================================================================

A planted circuit fault reruns its row at every corner, and the blocks bench that prints the
model's tap_converge_ui cost 9 to 13 CPU-minutes a corner then, mostly in the slice's two step runs.
With the flow bench and two such faults, `signoff run` would have summed about 240 CPU-minutes
against 200. The row was also a poor catch. Moving only the model's inputs at tt (blocks bench of
commit 9d8caa0, model rerun), tap1_at_edge scaled by 0.5, 0.3, 0.25 and 0.2 from its 85.7 % gave
tap_converge_ui of 5232, 130000, 115632 and 19008 UI, because the phase scan and the edge rule
land on different codes for small changes of the pulse, so a slip that fails the row at one size
passes it at another. Slicer noise had to rise tenfold, to 4.9 mV, before the row failed at tt,
and at ss it still passed at that noise.

Both circuit faults therefore break the CKID path that times the tap-1 pairs, and are caught by
tap1_settle in signoff/summer.toml, where the bench costs about 2 CPU-minutes a corner. A decimal
slip in the replica's Y-line rppd (22.5 um for 2.25 um) gives tap1_settle of 310, 358 and 277 ps at
tt, ss and ff, and pull-ups typed 0.8 um wide in the replica latch give 314 ps at tt and 394 at ss
(summer_tap1 bench of copies of commit 9d8caa0 with each patch). The first also moves the model's
rows: the blocks bench of the patched copy at tt gave tap1_at_edge of 23.2 % against 85.7 %, codes
of -20 and -4 against -40 and -21, and tap_converge_ui of 10192 UI against 4624. Two slips tried on
the same bench were not caught, and are not used: tap-2 pairs typed 60 um wide (221.6 ps at ss),
and the summer's bias output doubled (215.3 ps at ss). Slicer input pairs typed 160 um wide stopped
the bench's measurement, which is no catch.

29. Step ripple taken from the step run itself
==============================================

To save CPU time, the flat run of the step response was replaced by the step run's own record
before the step arrives, four clock periods averaged and repeated. The two records differ by at
most 1.9 mV and 0.2 mV rms (blocks bench at tt, commit 9d8caa0), yet the model then chose a data
phase 39 ps earlier and codes of -6 and -34 instead of -40 and -21 at the same eye height. The
model's choice among nearly equal phases moves with sub-millivolt changes of the step record, so
the bench kept its two runs, and the lane the codes that it was signed off with (entry 36 takes the
ripple from one run again, after a settled start). A coarser residual-offset ramp on the slicer
bench (16 cycles instead of 24) saved about 15 % of that bench, but it read the worst of four tt
samples 0.6 mV lower, so it was not kept either (entry 35 turns the ramp at the band's end instead).

30. Logic timing and routing in the stock flow
==============================================

In the first run of the stock OpenROAD flow, the worst CK100 path after placement took 13.8 ns at
the slow corner, a slack of -4.0 ns. dfe_adapt added its sixteen votes as a chain of +-1 steps, and
the settle check waited for the stepped code. The votes are now counted as trees (twice the agreeing
transitions less the transitions), and the settle span is worked out for the code one down, the same
and one up before the step selects one. A Yosys equivalence check proved all 287 compared points of
the old and new dfe_adapt equal, and the model's codes at tt and ss did not move. Placement had also
put a buffer on the CK100 output port, and the tree builder then skipped the CK100 net, leaving 479
flops on one unbuffered net, so flow/pre_cts.tcl takes that buffer out. The generated clock sits on a
kit buffer after the divider register, placed only when the flow defines SG13G2_CELLS (Yosys defines
SYNTHESIS for every read, which broke the logic bench's RTL read at first).

Routing then cost 46 CPU-minutes and 25 minutes of wall time. Packing at 40 % utilisation, two free
sites beside every cell, Metal2's routing capacity cut to 0.8, and skipping the flow's own reports
brought it to 13 CPU-minutes and 7.3 minutes on two threads, with detailed routing alone at about 7.
That is still above the 8 CPU-minutes that the CI budget set aside for it.

31. Measured Touchstone files refused by the channel tools
==========================================================

A VNA-measured file cascaded to about 14 dB stopped the pulse check with "S21 needs a uniform grid
starting at DC", because measured data starts at 10 MHz. With a DC point added by hand, the fit
missed by 1.7 dB at 800 MHz and 7.6 % of the pulse peak, and fit_channel.py still wrote its netlist.
A file cut off mid-line gave an unpickling traceback, because scikit-rf tries to unpickle a file
before it parses it as Touchstone, and a file cut at a line boundary below the 6 GHz fit band was
accepted. A straight-line extrapolation to DC gives the magnitude of S21 of 0.817 and S11 of 0.219
there, which is not passive, so the fit cannot meet it. channel/touchstone_file.py now reads every
file as text, refuses one that is garbled or does not reach 6 GHz, and sets the DC point of a
DC-coupled trace from a fit of the magnitude of S21 in the square root of frequency below 50 MHz.
fit_channel.py tries its settings in a fixed order and writes only a netlist that passes the pulse
check. The project's own file goes through unchanged, and its netlist is byte-identical.

32. Flow started last in CI
===========================

The first CI run with the flow bench (a fresh clone of commit 55f32cb) took 32.1 minutes against
30, with `signoff run` at 183.5 CPU-minutes. signoff starts its runs in the order of the locked
rows, as many at once as the machine has cores, so the flow waited behind the sixty slicer samples
and started 21.5 minutes in, when the last lane ended, and then ran alone on two threads for 10
minutes. Three changes to bring it forward made the lanes later instead, and each run was stopped
and the change reverted. With 40 runs at once every slicer sample started together at low priority,
and none had ended 7.5 minutes in (load average 52). With the step runs beside the block decks, the
lanes started their transients 8.5 to 10 minutes in, and with three runs more than the cores and the
slicer samples at the blocks' priority 10 to 12 minutes in, against 7.6 minutes in the run of
55f32cb, because the eight virtual cores give less to each run when every one is busy. The flow now
takes every core instead, since it runs when the rest of the sign-off has ended. The sign-off sets
OMP_NUM_THREADS to 1, so the flow's core count is read with nproc --all. With plain nproc the flow
of the release run of commit dbd8a10 ran on one thread and passed the bench's 20-minute limit.

33. Long measured trace refused by the channel fit
==================================================

A long trace with a small reflection at every section joint got no fit from the settings of
fit_channel.py that passed the pulse check. The project's own case (tests/cases/channel,
long_trace.s2p, 2058 mm of stripline in nine sections of 47.5 to 52.5 ohm with ten via-like joints,
13.5 dB at 800 MHz, 10 MHz to 8 GHz) showed it: 10 of the 12 settings were not stable and passive,
and the best missed by 4.08 % of the pulse peak, with 13.96 dB against 13.50 dB at 800 MHz. Three
ways were tried before the fit passed.

- More poles with skrf's defaults (19 to 99): 19 poles missed by 4.08 % and 35 by 3.73 %. From 51
  poles on, passivity violations between 0.1 and 10.6 MHz were left after skrf's own enforcement,
  whose 200 check points from DC step over that band, where the exact series-resistance DC point
  of a trace leaves no margin.
- The DC point left free with the constant term kept: 19 and 35 poles passed the pulse check
  (0.12 %), but S22 missed the file by 0.054 to 0.061, and with 51 to 99 poles violations at 0.2 to
  3.9 MHz were left.
- The constant kept with the project's own passivity repair: the constant's gain of 1.33 made the
  model active at high frequency on two of the files.

The fit now grows its order from the data when no setting of the table passes, with no constant
term, the DC point free and its own passivity repair, which also checks the band below the first
fitted sample. A step is kept only when S22 is within 0.03 of the file up to 5 GHz and its netlist
passes the pulse check. The long trace passes at 99 poles with a worst difference of 0.125 % of the
peak and 13.51 dB at 800 MHz (`make channel-long`), and its transient costs 1.17 s. The project's
own file still passes at the first setting of the table.

The vector fit is not the same on every processor. On this machine the fit of the project's own
file, with today's code and an unchanged Touchstone file, gave other residues in every line (the
worst pulse difference 0.28 % against 0.31 %, 14.01 dB against 14.03 dB at 800 MHz), and one
value of about 1e-19 in the Touchstone file changed in its last digit. Both files were rebuilt and
committed from this machine. The lane's figures move slightly with the channel, so the figures of
the documents come from runs that rebuilt the channel on the machine that ran them.

34. Two decisions a step next to the switching band
===================================================

The slicer bench's search takes two counted decisions a trim step and stops as offset_cal does, on
a tie, after two reversals or at the rail. The rule rests on the decisions in CAL repeating with a
period of one or two, so that two decide what offset_cal's group of 256 decides. Far from the
switching band the first decision after a step is already the settled one, but next to the band
the premise fails in three ways (slicer bench, extracted summer, commit 2299717):

- The trim's reference nodes drift after a step. After a step from code 0 to 11, GP and GN moved 11
  to 14 mV over ten cycles and were still moving.
- At ss the alternation starts only after 3 to 5 zeros (sample 4).
- At the edge code the decisions repeat with a period of three (tt sample 4, ss sample 20) or
  irregularly (ff sample 10, ss sample 3), where a group of 256 gives no tie.

Against a settled search (8 cycles of settling and 12 counted decisions a step, started four codes
before the end) the bench ends on the same code in 18, 13 and 16 of 20 samples at tt, ss and ff, up
from 11, 9 and 6 with the earlier one decision a step. The misses are one code, except ss sample
20 with two, and most step one code into the band, so the residual reads about one LSB low there.
One settle cycle a step fixed three ss samples and broke two, at 50 % more search cycles, and two
still left samples 19 and 20 wrong, because the trim drifts for about ten cycles and a period of
three needs more than two decisions. A bench that matches offset_cal exactly needs long counts at
the two or three codes next to the band, about 30 more cycles and 18 CPU-s more a sample. The
difference stays open in signoff/pending as slicer_search_rule.

35. Slicer sample cost
======================

A slicer sample took 25.6 CPU-s on average (60 samples, sign-off of commit fd3d244). In sample 1
at tt device evaluation took 22.1 s of a 24.8 s transient, the matrix 1.8 s, parsing and the
operating point 2.9 s and the Python sequencer 0.02 s. Each cycle costs 0.6 to 0.8 s, and the
residual ramp took 25 of 35 cycles. The ramp now starts at zero input, runs first to the band's
end that the search approached from and turns once the slicer has left the band there, so it takes
10 to 22 cycles at the same 2.67 mV a cycle. Both ramps were run at the same code in one transient
on 16 samples, and their offsets differed by -0.70 to +0.84 mV (0.38 mV rms), inside one ramp step.
A sample now takes 20.8 CPU-s on average. A reltol of 2e-3 saved 22 % but moved the end code of tt
sample 1 from -7 to -6, and a trtol of 20 or a step limit of 50 or 200 ps moved a switching point
by one ramp step, so the simulator's defaults stay. A trtol of 3 and a reltol of 5e-4 matched the
defaults within 0.02 mV. Gear integration cost 57 CPU-s.

36. Step record from one settled run
====================================

The step response took two runs of the whole clocked slice, a step run and a flat run for the clock
ripple, about 250 CPU-s a bench at tt. The deserialiser holds 792 of the slice's 1,689 transistors
and acts on the summer output only through the slicer buffers' loads and the data clocks, so the
step deck replaces it by its own input stage (clock inverters and retiming flops). The settled
ripple then differs by at most 0.06 mV and the clock latency by 0.08 ps. The ripple is taken from
the same run, as the mean of eight settled clock periods before the step arrives, and the driver
step goes out at 6.75 ns, after the slice's start-up, which lasts until about 4.2 ns. A ripple
taken before a step at 3 ns, as in the first try of entry 29, left 12.9 mV in the record's first
UI. The run fails if more than 1 mV rms is left before the step arrives
(0.26, 0.09 and 0.28 mV at tt, ss and ff). A bench now spends 62 to 85 CPU-s on the step. At tt the
codes went from -41 and -21 to -40 and -22 with the same data phase (blocks bench, commit b833fbb).

Two runs of the same circuit that differ only in their time points differ by up to 2.6 mV (0.35 mV
rms) at the kickback spikes, and a step launched at 15.5 ns, 0.45 mV rms from the record in use,
gave tap_converge_ui of 114,672 UI at tt against the limit of 65,536. The model's convergence row
at tt therefore rests on numerical noise of the step record, with either method. Gear integration
(89 against 71 CPU-s) and a 50 ps step limit in the lane deck (384 against 350 CPU-s, edge jitter
0.0789 against 0.0746 UI) were slower. The lane deck's cost a bit is set by device evaluation (219
Newton iterations a bit), so only its tail of bits after the compared bits was cut, from 28 to 20,
which still leaves 127 compared bits for a deserialiser latency of up to 13.8 UI.

37. Slicer threshold taken with the wrong sign in the model
===========================================================

The slicer deck gives slicer_offset_mv as the input at which the slicer switches at trim code 0,
and a positive code lowers that threshold. The model's CAL words added slicer_offset_mv to the
input instead, so their search ended near minus the code that the circuit needs, the BER used a
third convention, and a model test asserted the wrong sign. One convention now runs from the deck
through the CAL words, the closed loop's thresholds in ADAPT and the BER, with the summer output in
CAL (summer_cal_offset_mv of frontend_noise.sp) as the CAL input. A test trims thresholds of +3 and
-3 mV through rx_logic in Icarus to within one LSB. The nominal slicers switch within 0.11 mV of
zero, so only the trim of EE at ff moved, from 1 to 0 (blocks bench, commit 8edfda3).

39. Edge slicer's sampling delay from an ideal clock
====================================================

The lane's edge-bit check first took the edge slicers' sampling delay from slicer_tb.sp, which
bisects the arrival of an input step at which the slicer's first decision after the operating
point flips, on an ideal 35 ps clock edge. It gave 28.6, 32.2 and 22.8 ps at tt, ss and ff, and at
ss 6 of 102 judged edge bits disagreed with the summer output at that instant, all of them rising
outputs that had crossed 29 to 45 ps earlier. The first decision after the operating point is
about 45 ps late at ss, because the slicer's integrating nodes start fully precharged, which they
never are in steady state, and at ss the flip moves with the input's slope (6.3, 16.1 and 24.4 ps
at 0.7, 1.4 and 3 mV/ps). The slow CKQ edge from clkbuf (128 ps from 10 to 90 % at ss) was not the
cause. benches/slicer_aperture.sp now drives an edge slicer from the whole clock buffer, as in the
lane, lets it decide once before each probe and ramps its input at 0.7 mV/ps, the median slope of
the lane's crossings at ss. It gives 22.7, 6.3 and 19.4 ps, and the lane's checks agree at every
judged bit. Judged from the lane's own decisions, the ss edge slicers still flip about 20 ps earlier
than that (a crossing about 14 ps before CKQ's 50 % point). No judged bit falls in that gap, so the
check passes, but it would not see an error there. The lane's median transition fed in place of the
ramp moved the flip 8 ps earlier, and the deck's input common mode sits 31 mV below the lane's at
that instant, which accounts for about 5 ps more.

38. CI time across machines
===========================

The CI runs of the signed-off slice before its simulation cost was cut took 32.1 minutes and 183.5
CPU-minutes of `signoff run` (fresh clone of commit 55f32cb), and 43.9 minutes and 251.9 CPU-minutes
on a slower day for the machine (commit ba81d1a), with every figure equal. The review that set the
budget measured 39.8 minutes and 224 CPU-minutes for commit fd3d244. On this project's machine the
same commit took 15.8 minutes and 99.7 CPU-minutes, so the same decks cost about 2.2 times as much
there: a slicer sample took 65 CPU-s against 25.6, a lane bit 4.6 to 5.9 CPU-s against 2.3 to 2.8.
The cost was then cut bench by bench (entries 34 to 36, and the flow on two threads). The CI run of
commit d7611a8 took 11.6 minutes and 77.7 CPU-minutes, and the run of commit ec496ad an hour later,
with the same rows and codes, 18.0 minutes and 106.3 CPU-minutes: the lane decks took 3.1 to 3.9
CPU-s a bit against 2.3 to 2.9, and a slicer sample 34 to 39 CPU-s against 22 to 23, with no other
load on the machine. A run of commit 9842700, which changed only documents, plots and the pending
list, took 19.1 minutes and 118.2 CPU-minutes with the same figures (3.5 to 4.2 CPU-s a lane bit).
The machine's own speed therefore moves the CPU figures by about 1.5 times from one run to the next,
and at the rate of the review's machine the run of commit d7611a8 would have summed about 170
CPU-minutes, over the budget. Each bench prints its own CPU, and .ci/run lists the shares. signoff
starts its runs in the order of the locked rows, so the flow still starts once the last slicer
samples have started, now beside the last lanes, and in the run of commit ec496ad it ran alone for
its last 3.8 minutes.

40. Tap-1 selected at the pair gates
====================================

The plan's way out of entry 14 was to select tap-1 at the pairs' gates with one DAC a tap, so that
both phases' pairs share the DAC's source nodes and no node floats. It was built and measured on
tap1_loop (schematic summer, TAP1 = +63, 30 mV decisions, the other netlists of commits a1ff126 to
8e43a28) in the variants below. The gating stage sits between each data latch output and its pairs'
gates, and CKID was retuned for each so that it still follows the latch output.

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

Every gated variant was slower than source selection. A pair carries its full current only once its
gate is within its overdrive of VDD, so the step completes at the end of the gate's edge, and at ss
the latch output itself reaches that level about 60 ps after its crossing. A selector at the source
starts the current at its threshold, early in CKID's edge. In a gated hand-over both phases' pairs
are partly off in the middle of the edges, so the shared source node dips by 57 to 130 mV and
recovers through the pair from the output. From the latch's differential crossing to 90 % of the
step the transmission gate took 198 ps at ss for a 30 mV decision and 246 ps for 150 mV, against 141
and 193 ps with source selection, and the drawn and extracted summer gave a tap1_settle of 286 ps at
ss, over its locked 250 ps. The ss lane did gain from the gating (lane bench at ss on the netlists
of commit a1ff126 with the summer's schematic, the model without tap-2's share): edge jitter 0.074
UI, eye 264 mV and codes +6 and -45, against 0.188 UI, 313 mV, -35 and -11 with source selection.
With tap-2's share in the model and tap-2 behind buffers (netlists of commit 8e43a28) the gain
shrank to 0.117 UI against 0.166 UI. Tap-1 keeps its source selectors, so its deselected node still
floats (tap1_source_node in pending), and tap-2, which has about 200 ps to CKQ, is selected at its
pairs' gates.

41. CKID against the latch's differential crossing
==================================================

Timed from the zero crossing of the latch's differential output, the latch reads 7 to 10 ps earlier
than at the later of its two mid-swing crossings, and CKID's lag grew to 20 ps at ss and 8 to 9 ps
at tt and ff (tap1_loop, schematic). The replica's lag moves about 11 ps from ss to tt and ff
whatever its divider step (48, 95 or 190 mV), and a MOS capacitor in place of the Y-line rppd gave
the same spread, while the window is 10 ps wide. A 30 mV decision regenerates relatively slower at
ss than the replica's larger one. The rppd went from 2.25 to 1.25 um. CKID lagged by 0.3 to 2.3 ps
at tt and ff and 10.8 to 13.0 ps at ss before the CKIE chain was redrawn (blocks bench, extracted
summer), and after it by -0.5 to 1.5 ps at tt, 0.2 to 1.6 ps at ff and 10.6 to 12.6 ps at ss
(sign-off of commit 8895927). Both ends stay in pending as ckid_window.

42. NAND latch pull-down against the output's pull-up
=====================================================

While the winning Y node falls, the slicer's QP is pulled up by XM36 and still pulled down by the
NAND's series pair XM38 and XM39, whose gate sits on the same falling Y node. At 2 um they cost 10
ps at ss (tap1_loop, schematic). At 0.5 um the latch takes 207.6 ps at ss instead of 216.8 (mid-swing
measure), and tap1_at_edge rose from 68.8 to 74.5 % at ss. The latch holds with the 0.5 um PMOS
keeper. The hysteresis rose from 3.6 to 5.3 mV at ss and from 6.4 to 7.3 mV at ff (slicer_tb,
schematic), and the slicer bench's worst residual offset went from 3.51 and 4.74 mV to 5.07 and
5.34 mV at ss and ff, against 10 mV (sign-off of commit 8895927). The CKID replica's latch copy
changed with it.

43. Tap-2 gating stages sized up
================================

Tap-2's buffers, transmission gates and hold-downs were doubled to speed its hand-over. Tap-2's
share at CKQ rose from 60 to 68 % at ss, but the larger buffer inputs slowed the data latch and
tap1_at_edge fell from 78 to 71 % (tap1_loop, schematic). The small stages were kept.

44. Summer tail matched to its mirror
=====================================

The summer's tail is now drawn as twenty 12 um fingers, as wide as its mirror's one finger (entry
26). The summer output CM rose from 0.842, 0.812 and 0.866 V to 0.873, 0.837 and 0.903 V at tt, ss
and ff (blocks bench, extracted summer, sign-off of commit 8895927). The ff lane ran to its end with
no time-step failure, 0 errors in 135 bits (lane bench, extracted summer, the same sign-off), so the
stop seen with twenty fingers in commit abe8e89 did not come back. Its cause was not found.

45. CKIE delay across the corners
=================================

An inverter chain's delay doubles from ff to ss, while CKIE's window of 60 to 80 ps allows about 1.3
to 1. The delay is now an rppd stage branched from the main path at I2, with the main path's four
stages from I2 to CKI taken off it, so most of the MOS corner cancels and the resistor sets the
rest. Four steps did not work (clkbuf_tb, schematic, 8 fF a phase).

- Branched at the pre-driver I5, the gate after the resistor took 90 to 110 ps on its slow ramp, more
  than the 59 ps of driver delay taken off, and the spread stayed about 1.5 to 1.
- A cross-coupled pair after the resistor, to even the rise and fall, added its own MOS-dependent
  delay through its hysteresis (84 to 113 ps over the corners).
- Tapped straight from I3, the resistor gave 64.6 to 68.9 ps, but its load skewed CKI against CKIB
  by 3.5 ps and moved CKID 0.9 to 3.2 ps later. A 1u/1.8u gate at I2 now isolates it and moves CKID
  by -0.2 to -0.8 ps.
- A 3u/6u output stage moved the delay by 5.2 to 7.4 ps between 8 and 15 fF of load, and 8u/16u
  still by 3.1 ps at ss. The output is now 12u/24u behind a 5u/10u pre-driver.

CKIE comes 64.5 to 70.4 ps after CKI at tt, ss and ff, and 90.3 and 54.5 ps at ss_cold and
ff_hot_low, for about 350 uW more at tt (clkbuf_tb, schematic, commit 3bea64f).

46. Tap-2 share tested through the adapted code
===============================================

The first test of tap-2's settled share in the model compared the adapted tap-2 code with c2 over
the share, and several deliberately broken versions of the model still passed it. With most of tap-2
still on d[k-2] at the edge, the sign-sign vote for tap-2 is nearly flat, so the code stalls where it
happens to be. The edge sample is now formed in one function that the adaptation and the logic's
closed loop both call, and it is tested against known values, which caught a swapped d[k-1] and
d[k-2], a halved share and an ignored share.

47. Charge kick on tap-1's floating source node
===============================================

Tap-1 keeps its source selectors (entry 40), so its deselected source node still floats up and the
DAC first pulls it back on selection. A capacitor from the opposite clock onto each of the four
source nodes (CKIDB onto TPE and TNE, CKID onto TPO and TNO) pushes the node down by about its
float as its phase is selected. On tap1_loop (schematic summer, ideal capacitors, commit a1cae24)
8 and 16 fF cut the float from 525 to 253 and 116 mV at tt and raised tap1_at_edge at tt from 88.9
to 90.7 and 91.8 %, although the capacitors loaded CKID, which came 7 and 12 ps later. At ss the
later CKID outweighed the smaller float, and tap1_at_edge fell from 72.6 to 70.9 and 68.6 %. The
kick is not built. It needs four MIM capacitors drawn into the summer and the CKID replica
retimed for the heavier load, and it leaves the node floating in the deselected phase.

48. Tap-3 bias output at half width
===================================

The first tap-3 DAC took its reference from a bias output with a 10 um PMOS, meant as half of the
20 um outputs of the other taps. It gave 66.7 uA instead of about 51 uA, because the short device
does not scale with its width at that drain voltage, and the tap-3 LSB came out 0.68 mV. The
output now uses the same 20 um device as the others, and the ratio is set in tap-3's own diode
(30 units of 2u/1u, 3.4 uA a unit).

49. Retiming flop state in the summer deck
==========================================

summer_tb measures the tap-3 DAC with the retiming flops holding a decision. A .nodeset on the
flop's latch nodes did not hold at ff, the flop settled the other way, and tap3_lsb_mv read 0. The
deck's own check stopped the run. Voltage sources now force the held decision on the latch nodes,
and they carry under 1 nA once the flop agrees with them.

50. Failures lost between two transients
========================================

tap1_loop.sp runs a second transient for tap-3 alone. A vector made before it cannot be seen in the
new plot, so the final check of the first version did not see a failure of the first transient. The
deck now checks and quits after the first transient and again after the second.

51. Clock buffer dummies taken out
==================================

With tap-3's selectors and retiming flops on CKIE and CKIEB, the dummies XQEP/XQEN (Q5) and
XEDP/XEDN (I5), which only balance each other, were taken out. CKIE moved to 80.0, 83.3 and 73.7 ps
at tt, ss and ff, out of its 60 to 80 ps window at ss. A shorter CKIE rppd (13.5 instead of
14.5 um) brought it back to 73.7, 76.3 and 65.9 ps, but CKID then rose 0.7 to 0.9 ps earlier against
the DE latch at every corner and led it by 0.10 ps at ff, so the CKID window newly failed. The
dummies stay, the rppd stays at 14.5 um, and CKIE is 74.3, 76.3 and 67.4 ps with tap-3's 26 fF a
phase (clkbuf_tb, schematic).

52. Logic fault patch after the gearbox grew
============================================

Keeping three bits of the previous word renumbered the vote's history vector in dfe_adapt, so the
hunks of the logic fault patch no longer applied. The first regenerated patch was taken against the
committed file before the new RTL was committed and carried the whole rewrite. The patch was taken
again against the finished file, with the same slip, now on every tap: tap-3 pairs the edge with
D[i-1] instead of D[i-2]. It fails the logic bench in six cases.

53. Statistical-eye test off its grid
=====================================

The first known-answer test of the statistical eye with a third cursor of 8 mV at a noise of 3 mV
missed by 0.08 decades, because isi_density rounds each residual to a grid of max(20 uV, sigma/8)
and 8 mV became 7.875 mV. The test now uses a noise of 3.2 mV, which puts the cursor on the grid.
The model's BER carries up to sigma/16 of rounding on each residual.

54. Tap-3 against zero forcing
==============================

tap3_over_zf_pct, the rule's tap-3 weight over the data-instant cursor h3, reads 400 % at tt (h3
-1.4 mV) and -59 % at ff (h3 +1.7 mV), and it reached 8847 % on a test pulse with h3 near 0.02 mV.
The rule settles tap-3 on the edge-instant cursor p(2.5 UI), which is four times h3 at tt, so the
ratio means little while h3 is a few LSB. It is printed and gates nothing.

55. Short channels and the step record
======================================

At 10 dB (6.2 ns of delay) the step run of the margin sweep stopped while cutting its ripple window,
because the record always started 4 UI before the step and the 16 UI window began before the record
on a channel under about 13 UI of delay. The record now starts early enough to hold the window. The
14 dB record that CI uses is unchanged.

56. Margin chosen on the model's spread over PRBS7
==================================================

The first pass rule of the margin sweep held the model's crossing spread over PRBS7 to the
edge_jitter limit. The whole family to 24 dB passed it at tt and ss with two taps, while the lane at
tt missed edge_jitter from 20 dB (0.201 UI) and carried 18 dB (0.143 UI, make margin-lane, commit
4d0cf97). The lane's spread is 2.6 to 3.2 times the model's, mostly from the front end's departure
from the linear pulse and from tap-1's deselected source node, neither of which the model holds.
The model now also holds the edge rule's budget of 0.12 UI over every history before the lane is
run at a loss, and the margin itself is read from the lane.

57. Tap-3 code of the model in the lane at tt
=============================================

At tt the logic on the model settles tap-3 at -9 (about -5.4 mV, against an edge-instant cursor of
-5.6 mV), and the model's spread over PRBS7 falls from 0.032 to 0.020 UI. On the lane the spread
rose from 0.091 UI with TAP3 at 0 to 0.105 UI at -9 and 0.124 UI at -18, and stayed at 0.091 UI at
+9 (lane deck of a tt run rerun with the code changed, make lane at commit 4d259ca with an
intermediate clock buffer). Tap-3 itself works as designed: regressed on the decided bits, the
difference of the summer output between code -9 and code 0 is +5.8 mV times d[k-3] at the data
instants and +6.5 mV times d[i-2] at the edge instants, with every other bit under 0.4 mV. The
lane's widest crossings therefore come from an effect that the model does not hold and that lines
up with d[i-2] in the direction that a negative tap-3 widens. It was not found. The lane keeps the
logic's code, so its edge jitter at tt rises with three taps, inside the edge_jitter limit.

58. Two make targets drawing the summer at once
===============================================

``make margin`` and ``make lane`` started side by side each drew the summer first, and two of the
three stopped in the kit's PCell library, which writes and removes one fixed file in /tmp
(via_stack_code_pre.py) while it loads. The runs were started again one after the other once the
summer was drawn. Targets that draw the summer are run one at a time, or after ``make summer``.

59. Lane window inside the slice's start-up
===========================================

The lane's driver sat at the first bit's full level at the operating point, and the compared window
opened at the model's settle_ui, 3 to 8 UI into the data. The slice's step response keeps a slow
tail from the 46.8 ns real pole of the channel fit (about 75 UI), which settle_ui does not see, so
the PRBS7 data, whose mean is near zero, started with a full step of its mean that was still
decaying through the window. The crossings followed it. At tt the lane gave 0.105 UI of edge
jitter, with rising crossings 0.025 UI after falling ones, and a fit of each crossing's phase to the
mean of the last 16 decided bits had a correlation of -0.89, a slope of -0.043 UI per unit of that
mean and 0.042 UI left once the fitted wander was taken out (lane bench at tt, commit 09ddd97,
extracted summer, its waveform measured afterwards with the functions of commit 2daab90).

The driver now holds electrical idle (0 V differential, both sides at the driver's common mode)
until the data start, so the operating point sits at the data's mean, and the window opens after a
PRBS7 preamble of 64 bits, or at settle_ui where that is later. The lane sends 211 bits instead of
150. At tt it gives 0 errors in 134 bits, 0.031 UI of edge jitter, rising crossings 0.002 UI after
falling ones and a 328 mV eye, and the lane deck takes 541 CPU-s instead of 404 (lane bench at tt,
commit 2daab90, extracted summer). The same wander fit still gives a correlation of -0.89, with a
slope of -0.026 UI and 0.016 UI left, which is the data's own baseline wander through that tail.
At ss the lane gives 0 errors in 134 bits and 0.081 UI of edge jitter, against 0.137 UI in the CI
run of commit fdb50d8. The cases of ``make lane-explain`` at tt and ss on these runs are given in
the datasheet, Section 6.1.

60. Kick capacitors drawn beside the pair gates' columns
========================================================

Tap-1's float is removed by a MIM capacitor from the opposite clock onto each source node (CKIDB
onto TPE and TNE, CKID onto TPO and TNO), with the clock on the top plate and the node on the Metal5
plate. The CKID replica latch's pull-ups went from 8 to 12 um and its Y-line resistors from 1.25 to
0.6 um long, so that CKID keeps its place behind the DE latch with the heavier load. tap1_loop.sp
measures the hold-back at TAP1 = -24 from copies of the TNE selector and pair on buffered copies of
their terminals: the charge that the node takes from the DAC once selected, over the settled
current. With no capacitor it is 53 and 58 ps for the two decisions (schematic, tt).

The first drawing placed the capacitors over the tail row, so the four node columns ran about 6 um
further up beside the columns of the pair gates. The extraction then gave 0.94 fF from DEP to TNE
against 0.34 fF from DEN, and each decision pushed its own charge into the node. The hold-back came
out 7 to 10 ps apart between a rising and a falling decision, and no capacitor size kept both under
5 ps at ss. The capacitors now sit over the selectors' channel and the tap pairs, each node's
column meets its plate within 0.4 um of the end that it has anyway and 1.2 to 2.0 um from the gate
columns, and TNE's couplings are 0.30 and 0.28 fF. The two decisions then lie 2 to 5 ps apart. The
hold-back is now measured at TAP1 = -23, the smallest code in use (ff).

The copies of the pair first had the schematic's two 6 um fingers and carried 19 % more than the
drawn four 3 um fingers at the same bias, so the hold-back summed that difference over 600 ps. The
copies follow the drawn fingers and are scaled to the selector's copy once settled.

On tap1_loop.sp with the extracted summer (runs outside CI, circuits of commit d502100 with the
size changed), 3.4 um squares held back 12 ps at tt, and the squares were sized between the
hold-back and tap1_at_edge at tt, which both rise with the size.

+------------+----------------------------+----------------------------+----------------------------+
| Side (um)  | tt hold-back (ps) / share  | ss hold-back (ps) / share  | ff hold-back (ps) / share  |
+============+============================+============================+============================+
| 3.6        | 3.5, 4.8 / 89.35 %         | 5.8, 9.6 / 69.01 %         | 4.5, 5.6 / 92.43 %         |
+------------+----------------------------+----------------------------+----------------------------+
| 3.8        | -1.2, 0.7 / 89.78 %        | 1.3, 5.8 / 69.05 %         | -0.5, 1.5 / 92.73 %        |
+------------+----------------------------+----------------------------+----------------------------+
| 3.9        | -3.2, -1.0 / 89.97 %       | -0.6, 4.2 / 69.14 %        | -2.7, -0.2 / 92.88 %       |
+------------+----------------------------+----------------------------+----------------------------+
| 3.95       | -4.1, -1.8 / 90.07 %       | -1.5, 3.4 / 69.18 %        | -3.8, -1.0 / 92.95 %       |
+------------+----------------------------+----------------------------+----------------------------+
| 4.0        | -5.0, -2.5 / 90.16 %       | -2.4, 2.6 / 69.23 %        |                            |
+------------+----------------------------+----------------------------+----------------------------+

The share is tap1_at_edge. With the float gone, tt stays at 90 % because the latch's output edge
and the summer's own step are what is left, and ss at 69 % because the latch takes 203 ps there.
CKID lags the DE latch by 12.7 to 14.7 ps at ss, about 2 ps more than before the capacitors.

61. Model's taps held at a settled share over the crossing window
=================================================================

The model took each tap at its settled share at the edge sample and held that share over the
whole crossing search, half a UI either side of the edge, and its step record ended 40 UI after
the channel's delay. On the codes, step and block figures of the CI run of commit cce5b69 its
spread over PRBS7 was 0.022, 0.027 and 0.032 UI at tt, ss and ff against the lane's 0.029, 0.080
and 0.039 UI. Carried on by the channel's own step to within 1 % of the main cursor of its final
value, the same record gives 0.022, 0.034 and 0.045 UI (model alone, outside CI), so the slow tail
accounts for some of the wander but not for the gap at ss. There tap-1 and tap-2 are still ramping
at CKQ (69 and 66 % settled), and their hand-overs pass through the crossings, which a constant
share does not hold.

Each tap now enters as its own response in time at the summer output, measured by
benches/tap1_loop.sp at the corner for every pair of decisions it steps between (tap-1 at
TAP1 = -23, tap-2 at TAP2 = -23 in a fourth transient, tap-3 at TAP3 = +63), and the edge samples
on which the logic trains take each tap's level for its pair at the CKQ instant. The repeats dip by
50 to 75 % of the tap at their hand-over, tap-2's and tap-3's as deep as tap-1's (tt and ss, circuits
of commit 97a8ef0, extracted summer).

62. Tap-1's response taken at a 30 mV decision
===============================================

The first responses of tap-1 came from the deck's 30 mV decisions, the input at which tap1_at_edge
is judged. On the codes of the CI run of commit cce5b69 the model's spread over PRBS7 at ss then
rose to 0.114 UI against the lane's 0.080 UI. The DE latch takes 203 ps for 30 mV at ss but 156 ps
for 150 mV, and the lane's data samples lie beyond half its eye height, 145 to 185 mV, so in the
lane tap-1 has finished most of its hand-over by the time the crossings come. Tap-1 is now taken
at the deck's 150 mV decision (its rise and the DO repeat after it). The deck has no falling 150 mV
decision, so the fall and the low repeat are the 30 mV ones moved by what the larger input moves
the rise and the high repeat, mirrored. On the same codes the spread at ss is then 0.097 UI, and
with the codes that the logic trains on it the lane bench gives 0.039 UI against the lane's
0.060 UI (lane bench at ss, commit bb1a8ba, extracted summer).

63. Junction of the measured step and the channel's tail
========================================================

The transistor step record carries a 2-UI ripple of about 27 mV pp after the step, the slicers'
kickback once they decide the other way, which the ripple taken before the step does not cancel.
Carried on by the channel's step from the record's last sample, the junction left a step of up to
10 mV, which the pulse holds for one UI about 40 UI after the main cursor, and settle_ui read 40 at
tt against 3. The ripple now fades into the fitted tail over the record's last 8 UI, and settle_ui
is 3 again at tt.
