# 1.6 Gb/s NRZ receive slice with a minimum-jitter adaptive DFE

This is the receive slice of a 1.6 Gb/s NRZ chip-to-chip link for an AI accelerator's board traces,
designed at transistor level in IHP SG13G2 1.2 V CMOS. A termination and a one-stage CTLE feed a CML
summer with three signed tap current DACs. Four StrongARM slicers take data and edge samples on
half-rate 800 MHz I/Q clocks, and a flop-tree deserialiser brings data and edges down 1:8 to
200 MHz. The DFE taps are adapted from the edge samples: each edge sample at the threshold crossing is
compared with the data on either side, and the three taps move sign-sign until the crossings sit on
the edge clock (the method of "A minimum jitter-based adaptive decision feedback equaliser for Gbps
serial links", Section 2.1, with a dead zone as in its Section 2.3). Tap-3 takes the buffered DE and
DO decisions, retimed on the opposite phase's select clock, and is selected at its pairs' gates as
tap-2. A NumPy model built from block simulations at each corner chooses the data clock phase, and
the SystemVerilog logic (gearbox, adaptation with a dead zone, offset calibration, training
sequencer, PRBS7 checker and registers) trains on that model in Icarus and finds the tap and trim
codes that the transistor lane runs. The summer with its tap-1 generator is drawn by
layout/summer.py, a klayout.db script on the kit's device PCells. signoff/summer.toml holds it to
zero DRC errors, an LVS match and its tap-1 settling, and its extracted netlist (capacitance only)
takes the schematic's place in every bench of signoff/lane.toml at every corner. The other blocks,
tap3 among them, are simulated as schematics with estimated wire loads. The logic goes through the
kit's stock OpenROAD flow (flow/), routed and timed at the slow and fast Liberty corners with a 5 %
derate. doc/datasheet.rst is the slice's datasheet.

## 1. Block diagram

```
bench driver 800 mVppd, 50 ohm a side, 80 ps edges
  -> far pad 200 fF -> channel (trace, 2 vias, connector, 14.0 dB at 800 MHz, one line a side)
  -> pad_esd -> term 2 x 50 ohm -> ctle (CAL switches)
  -> summer + tap-1 generator (drawn) | tap2 | tap3, all on the summer's loads
  -> slicer x4 (DE on CKI, DO on CKIB, EE on CKQ, EO on CKQB, each with a signed trim DAC)
  -> slicebuf x4 -> deser 1:8 -> D[7:0], E[7:0] launched on the falling edge of CK200
  -> rx_logic (rtl/): gearbox 2:1, dfe_adapt, offset_cal, train_seq, prbs7_chk, regs on CK100
tap3: DE and DO from the slice buffers, retimed on CKIEB and CKIE, selected at the pairs' gates
bias: IREF 100 uA, replica rppd loop for the CTLE, summer and tap tails (IB_TAP3 for tap-3)
clkbuf: 800 MHz I/Q bench clocks -> CKI, CKIB, CKQ, CKQB; CKID from a replica of the DE latch
        path for tap-1's source selectors, CKIE (CKI delayed 67 to 76 ps) for tap-2's and
        tap-3's gating
```

Each leaf block is one hand-written SPICE file in spice/, with the reasons for its sizes beside the
devices, and spice/rx_slice.spice wires them. layout/summer.py draws spice/summer.spice into
build/layout/summer.gds (`make summer`), which is never committed. The channel is a scikit-rf model in channel/, fitted for
SPICE. The model is in model/, the lane's measurement code in measure/, the logic in rtl/ with its
cocotb benches in verif/, and the benches in benches/. The lane and step decks (benches/lane_tb.sp,
benches/step_tb.sp) are plain ngspice decks that include the stimulus, clock and code files that
benches/lane.py writes into the run folder. The step deck runs the slice with the deserialiser's own
input stage (its clock inverters and retiming flops) in place of the whole deserialiser, which acts
on the summer output only through those loads.

## 2. Results

The slice carries PRBS7 through pads and the 14 dB channel without an error at tt, ss and ff on
transistors with three adapted taps, with the summer and tap-1 generator simulated from their
extracted layout (capacitance only) and every other block from its schematic with wire loads. The
eye at the summer output is at least 290 mV high and 0.94 UI wide, and the edge rule leaves 0.027
to 0.060 UI of crossing spread, under edge_jitter_target's 0.10 UI and the specification's
0.2 UI. The tap and trim codes come from the SystemVerilog logic (rtl/), which
calibrates the slicers and adapts the three taps in Icarus on the model at each corner, and the host
reads them back in TAP1_CODE to TAP3_CODE. The model takes each tap's response in time at the summer output and the
step's slow tail, and its crossing spread lies within 0.006 UI of the lane's at tt and ff and
0.022 UI under it at ss. tap1_at_edge at ss and that agreement at ss are not met and stand open in
signoff/pending with every other item not done. Tap-1's deselected source nodes take their charge
back from the opposite clock through four drawn kick capacitors (Design failures, section 60), and
the lane's window opens after a 64-bit preamble sent from electrical idle (Design failures, section
59). The lane's equalisation margin at tt and ss is at least 24 dB, the top of the project's channel
family, with two taps and with three (doc/margin.rst, make margin-lane of commit f17212e).

The figures of this section come from the CI run (.ci/run) of commit f2676c2 on a fresh clone with
shared/ beside it and an empty HOME, on this project's 8-core machine. The lane sends PRBS7 through pads and channel from electrical idle. Eye and
crossings are measured from bit 64 of the data, or from the pulse's settling UI where that is
later, and the bits are compared from a start set by the channel's delay and the deserialiser
latency measured in the run. The binding rows are given in the following table. The limits are the
specification's, in signoff/lane.limits.toml and signoff/summer.limits.toml. Three rows of the
lane's limits, edge_jitter_target, tap1_source_node and model_jitter_agreement, are tighter than the
specification's requirements.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| prbs_errors (bits) | 0 | 0 | 0 | 0 | lane, extracted summer |
| prbs_bits (bits) | >= 127 | 134 | 134 | 134 | lane, extracted summer |
| eye_height_mv | >= 60 | 345 | 290 | 370 | lane, extracted summer |
| eye_width_ui | >= 0.45 (stretch 0.55) | 0.97 | 0.95 | 0.97 | lane, extracted summer |
| edge_jitter_ui | <= 0.2 | 0.027 | 0.060 | 0.037 | lane, extracted summer |
| edge_jitter_target | <= 0.10 | 0.027 | 0.060 | 0.037 | lane, extracted summer |
| model_jitter_error_ui (model_jitter_agreement) | <= 0.02 | 0.006 | 0.022 | 0.005 | model against lane (not met at ss) |
| energy_pj_per_bit | <= 10 at tt | 7.64 | 6.33 | 9.34 | lane, extracted summer |
| model_eye_error_pct | <= 20 | 0.8 | 2.2 | 3.5 | model against lane |
| offset_after_trim_mv, worst of 20 samples | <= 10 | 3.47 | 5.42 | 5.12 | slicer bench, extracted summer |
| tap1_loop_ps | <= 625 | 305 | 386 | 273 | blocks, extracted summer |
| tap1_at_edge_pct | >= 90 | 90.07 | 69.2 | 92.95 | blocks, extracted summer (not met at ss) |
| tap1_source_node_ps | <= 5 | 4.6 | 3.3 | 4.5 | blocks, extracted summer |
| tap_converge_ui, PRBS7 in ADAPT (PRBS15 fails, datasheet Section 8.3) | <= 65,536 | 3,760 | 4,304 | 2,432 | logic on the model |
| model_log10_ber (stretch) | <= -12 | -4,773 | -3,240 | -5,680 | model estimate, with the crossing spread as deterministic jitter |
| tap1_settle_ps (summer alone) | <= 250 | 179.4 | 211.4 | 170.0 | summer_tap1, extracted summer |

Against the release run of commit 2b230e1, the last before the model took the taps in time, these
rows moved the wrong way, each still inside its limit:

- eye_height_mv at ss from 314 to 290 mV, with the codes that the logic now trains at ss
  (-36 / -28 / -18 against -33 / -26 / -3). The lane's edge jitter at ss fell from 0.080 to
  0.060 UI with the new codes, and the eye rose at tt and ff.
- model_log10_ber from -4,892, -4,061 and -5,822, because the estimate now takes the crossing
  spread over every history as deterministic jitter (-4,933 and -5,744 at tt and ff without it,
  and at ss the chosen phase is itself the worst instant), and at ss with the lower eye.
- model_eye_error_pct from 0.9 and 3.1 % at ss and ff.

Against the CI run of commit fdb50d8, before the kick capacitors and the new window, energy rose
from 7.53, 6.22 and 9.24 pJ/bit. The kick capacitors, 48 fF on each of CKID and CKIDB at 800 MHz,
take about 0.07 pJ/bit, and the replica latch's wider pull-ups some more, and offset_after_trim_mv
rose from 4.79 to 5.42 mV at ss, worst of the same 20 mismatch samples, which was not traced.

The logic's rows come from its bench in Icarus and from flow/run_flow.py, which runs the kit's stock
OpenROAD flow on rx_logic once and times the routed design with OpenSTA at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners, one corner at a time, with the flow's extracted parasitics
and a derate of 0.95 and 1.05 on cell and net delays. They are given in the following table.

| Row | Limit | Figure | Source |
|---|---|---|---|
| logic_bench failures / logic_cases / logic_reset unknown bits | 0 / >= 6 / 0 | 0 / 11 / 0 | logic bench, RTL |
| flow_routed, detailed-route violations | 0 | 0 | flow |
| flow_derate (%) | >= 5 | 5 | flow, read from the SDC |
| setup / hold slack, slow corner (ns) | >= 0 | 0.905 / 0.288 | flow, OpenSTA on the routed design |
| setup / hold slack, fast corner (ns) | >= 0 | 2.175 / 0.122 | flow, OpenSTA on the routed design |

The routed logic holds 7,733 standard cells with 572 flops and 104,684 um2 of cells, in a core sized
for 40 % utilisation and filled to 44 % once routed. Tap-3's accumulator, its registers and the
gearbox's longer history added 1,370 cells, 42 flops and 15,452 um2, and the setup slack at the slow
corner fell from 0.967 ns.

Four planted faults, each a patch in tests/faults/ applied to a copy of the project, are caught in
the same run, as the following table gives.

| Fault | Slip | Caught by |
|---|---|---|
| logic_edge_slip | dfe_adapt pairs each edge sample with the data bit one later, on all three taps | logic_bench (6 failures) |
| summer_tap_drains | one tap pair's drains drawn in the other order | LVS of the summer (OUTP shorted to OUTN) |
| clkbuf_ckid_rppd | the CKID replica's Y-line rppd typed 6 um for 0.6 um | tap1_settle (221.0 / 251.1 / 193.6 ps at tt / ss / ff, over its limit at ss by 1.1 ps) |
| clkbuf_latch_pullup | the CKID replica latch's pull-ups typed 1.2 um for 12 um wide | tap1_settle (354.8 ps at tt, 419.8 at ss) |

The logic fault fails six of the bench's eleven cases: a, b and c (adaptation against the model,
negative targets and votes at a word boundary) and i, j and k (tap-3 against the model, a negative
tap-3 target and tap-3 held at a written code). The two circuit faults are caught by tap1_settle of
signoff/summer.toml, whose bench costs about 40 CPU-s a corner. A fault reruns its row at every
corner, and the model's rows come from the blocks bench at about 5 CPU-minutes a corner. The CKID
fault's earlier form (22.5 um typed for 2.25 um) also moved the model's rows. The blocks bench of a
patched copy at tt gave tap1_at_edge of 23.2 % against 85.7 %, codes of -20 and -4 against -40 and
-21, and tap_converge_ui of 10,192 UI against 4,624 (a run outside CI of commit 9d8caa0, two-tap
slice, Design failures, section 28).

The lane's own figures, beside the rows, are given in the following table from the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| tap codes TAP1 / TAP2 / TAP3 (logic, none saturated) | -31 / -22 / -7 | -36 / -28 / -18 | -21 / -12 / 2 |
| trim codes DE / DO / EE / EO (logic) | 0 / 0 / 1 / 0 | 0 / 0 / 1 / 0 | 0 / 0 / 0 / 0 |
| model edge jitter, PRBS7 / every history (UI) | 0.021 / 0.078 | 0.039 / 0.155 | 0.032 / 0.104 |
| lane mean crossing from the edge clock (UI) | +0.002 | +0.019 | -0.008 |
| lane mean crossing, rising / falling / split (UI) | +0.0025 / +0.0013 / +0.0013 | +0.0202 / +0.0171 / +0.0031 | -0.0078 / -0.0085 / +0.0006 |
| summer output's mean at the data instants (mV) | -4.1 | -4.1 | -3.9 |
| model eye height over PRBS7 (mV, noise-free) | 342 | 296 | 357 |
| bits sent / compared | 211 / 134 | 211 / 134 | 211 / 134 |
| deserialiser latency measured (UI) | 10.3 | 10.9 | 10.0 |
| edge slicer's sampling delay after its clock (ps) | 22.4 | 8.1 | 18.9 |
| edge bits checked at the sampling instant / disagreeing | 127 / 0 | 66 / 0 | 132 / 0 |
| lane deck CPU seconds a bit (this run, shared machine) | 2.8 | 2.4 | 3.3 |

With the taps in time the model's spread over PRBS7 is 0.021, 0.039 and 0.032 UI at tt, ss and ff,
and tap-3 brings it down at 14 dB from 0.031 and 0.096 UI with two taps at tt and ss (make margin of
commit a22d385).

The model takes each tap as its own response in time at the summer output, measured by
benches/tap1_loop.sp at the corner for every pair of decisions that the tap steps between (tap-1 at
a 150 mV decision, the size of the lane's data samples), and its step record is carried on by the
channel's own step until it lies within 1 % of the main cursor of its final value (about 220 UI),
so that its pulse holds the slow tail that makes the lane's baseline wander. Rising and falling
crossings are found on their own, with the summer's offset, and the logic trains on edge samples
that take each tap's level for its pair at the CKQ instant. The model against the lane is given in
the following table, from the lane bench of signoff/lane.toml at tt, ss and ff on commit bb1a8ba
(transistor lane, extracted summer), whose circuits, codes and lane figures are those of the CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| lane edge jitter (UI) | 0.027 | 0.060 | 0.037 |
| model spread over PRBS7 / every history (UI) | 0.021 / 0.078 | 0.039 / 0.155 | 0.032 / 0.104 |
| model_jitter_error_ui, at most 0.02 | 0.006 | 0.022 (open) | 0.005 |
| rising minus falling, lane / model (UI) | +0.0013 / +0.0004 | +0.0031 / +0.0027 | +0.0006 / -0.0001 |
| tap codes TAP1 / TAP2 / TAP3 | -31 / -22 / -7 | -36 / -28 / -18 | -21 / -12 / +2 |
| lane eye height (mV) / model eye over PRBS7 (mV) | 345 / 342 | 290 / 296 | 370 / 357 |
| tap-1 / tap-2 / tap-3 at CKQ, rising, g from -1 to +1 | 0.93 / 1.07 / 1.00 | 0.41 / 0.80 / 0.91 | 0.97 / 1.05 / 0.97 |
| deepest dip of a repeat, tap-1 / tap-2 / tap-3 (% of the tap) | 40 / 73 / 55 | 45 / 75 / 55 | 36 / 70 / 52 |

Before the taps were taken in time the model gave 0.022, 0.027 and 0.032 UI against the lane's
0.029, 0.080 and 0.039 UI on the codes of that time (CI run of commit cce5b69). The model's codes now
differ, most at ss, where TAP3 went from -3 to -18. The lane's edge jitter at ss fell from 0.080 to
0.060 UI and its eye from 314 to 290 mV. At tt and ff the eye rose from 331 and 359 mV to 345 and
370 mV. At ss the model lies 0.022 UI under the lane, just outside model_jitter_agreement, which
stays open in signoff/pending with its three attempts (Design failures, sections 61 and 62). Tap-3 at the
model's code narrows the lane's crossings at tt and at ss: with TAP3 at 0 the lane gives 0.031 and
0.076 UI (`make lane-explain EXPLAIN_CASES=tap3_off` on those runs, model 0.031 and 0.096 UI).

`make lane-2tap` runs the lane with the model adapting two taps and the logic holding TAP3 at 0
through TAP3_OVR, on the three-tap circuit. Its lane at tt (`make lane-2tap CORNER=tt`, circuits of
commit fdb50d8, summer extracted, the earlier window) is given beside the CI lane at tt of that
commit in the following table.

| Figure at tt | TAP3 held at 0 | three taps (CI) |
|---|---|---|
| errors / bits compared | 0 / 131 | 0 / 131 |
| eye height (mV) / eye width (UI) | 319.7 / 0.946 | 308.9 / 0.940 |
| edge jitter / mean crossing (UI) | 0.0898 / +0.008 | 0.1049 / +0.008 |
| energy (pJ/bit) | 7.55 | 7.53 |
| tap codes TAP1 / TAP2 / TAP3 | -36 / -19 / 0 | -36 / -19 / -9 |
| model edge jitter, PRBS7 / every history (UI) | 0.033 / 0.068 | 0.020 / 0.055 |
| model eye height (mV) / model_eye_error_pct | 337 / 5.4 | 330 / 6.9 |
| tap_converge_ui | 4,128 | 3,872 |

On that window tap-3 at -9 narrowed the model's crossings and widened the lane's, although its step
at the data and edge instants is as designed (Design failures, section 57). With the window after
the preamble tap-3 narrows the lane's crossings too (the cause table below), so the widening came
with the start-up inside the earlier window.

Before the taps were taken in time, the model's crossing spread counted the channel's ISI with the
three taps at their settled shares at the edge, and the lane added the circuit effects, 0.007,
0.053 and 0.007 UI at tt, ss and ff in the release run of commit 2b230e1 (0.085, 0.116 and 0.069 UI
in the CI run of commit fdb50d8, whose window still held the slice's start-up, Design failures,
section 59). `make lane-explain CORNER=...` takes a finished lane run and reruns its deck once for each case, beside the model's
spread for the same codes and bits. The cases are the lane as run (its own waveform, not rerun),
every sent bit inverted, the edge slicers held, each tap at code 0 and every tap at code 0.
EXPLAIN_CASES picks cases and EXPLAIN_JOBS sets the decks run at once (4). For each case it prints
the edge jitter, the mean crossing of rising and of falling transitions, their split, the summer
output's mean at the data instants, and a fit of each crossing's phase to the mean of the last 16
decided bits (a baseline wander), with its correlation, its slope and the spread left without it.

The lane runs of commit 09ffd55 (transistor lane with the extracted summer and its kick capacitors,
window after the 64-bit preamble), whose circuits and lane figures equal those of the release run
of 2b230e1, gave the figures in the following table under benches/explain_jitter.py at tt and ss
(`make lane-explain` on those runs, three cases at a time). The tt run printed every figure and
then stopped on the closing table's number format, which commit fde1659 mends. Each cell holds the lane's edge jitter / the model's spread / the lane's
rising-minus-falling split, in UI.

| Case | tt | ss |
|---|---|---|
| as run | 0.029 / 0.022 / +0.0014 | 0.080 / 0.027 / +0.0012 |
| data inverted | 0.029 / 0.022 / -0.0008 | 0.071 / 0.027 / +0.0009 |
| edge slicers held | 0.028 / 0.022 / +0.0013 | 0.081 / 0.027 / +0.0013 |
| tap-1 at code 0 | 0.055 / 0.042 / -0.0006 | 0.119 / 0.079 / -0.0038 |
| tap-2 at code 0 | 0.092 / 0.073 / -0.0028 | 0.182 / 0.093 / -0.0062 |
| tap-3 at code 0 | 0.031 / 0.033 / +0.0011 | 0.091 / 0.032 / +0.0010 |
| every tap at code 0 | 0.115 / 0.106 / -0.0043 | 0.163 / 0.150 / -0.0065 |

Every case ran without a bit error. The split that stays with the circuit is half the sum of the
splits with the data as run and inverted, since inverting the data reverses a split made by the
pattern. It is 0.0003 UI at tt and 0.0011 UI at ss (0.2 and 0.7 ps), too small to trace to a
block, and the edge slicers' kickback adds nothing measurable. At tt the lane lies 0.007 UI above the model, and the wander fit of the lane as run has
a correlation of -0.81 with a slope of -0.022 UI per unit of the bits' mean, leaving 0.018 UI, so
what is left at tt is the data's own baseline wander through the step's slow tail. Each tap
narrows the lane at tt, tap-3 included. At ss the lane lies 0.053 UI above the model and the fit
(correlation +0.06) removes nothing, so that excess is not wander. With every tap at 0 it falls to
0.013 UI, the front end's own departure from the linear pulse. It is 0.040 UI with tap-1 at 0, 0.059
UI with tap-3 at 0 and 0.089 UI with tap-2 at 0, so it comes with the taps' steps at the edge, which
the model holds at a constant share while at ss tap-1 and tap-2 are still ramping at CKQ (69 and
66 %). The data inverted narrow the lane at ss by 0.009 UI, an effect of the pattern on the widest
crossings. Before the kick capacitors (lane runs of commit 2daab90, same window) the lane gave 0.031
and 0.081 UI as run at tt and ss.

The edge-bit check compares each edge sample with the sign of the summer output where the edge
slicer samples it, the slicer's own CKQ or CKQB edge in the run plus its sampling delay, wherever
that output lies 20 mV or more from threshold. Every judged edge bit agrees at the three corners.
The sampling delay comes from benches/slicer_aperture.sp, an edge slicer clocked by the whole clock
buffer after a decision of its own, its input ramped at 0.7 mV/ps. At ss the lane's own decisions
put the flip about 20 ps earlier than that delay, and no judged bit falls in the gap (Design
failures, section 39). No row judges that check.

The BER estimate takes the slicer's input noise, the front end's output noise at the slicer inputs
(frontend_noise.sp, 0.81 to 0.84 mV rms weighted by the slicer's integration window) and the random
jitter of CKI from the clock buffer's own devices (clkbuf_jitter.sp, 0.10 to 0.27 ps rms), all
Gaussian and simulated at each corner, and no other impairment (datasheet, section 12). It says
only that the noise-free eye is far larger than the slice's own noise. A run of 130 to 134 bits
proves no error rate.

The block figures behind the model are given in the following table, from the blocks bench of
the same run (summer extracted, the other blocks, tap3 among them, schematic).

| Block figure | tt | ss | ff |
|---|---|---|---|
| pad capacitance at 1 GHz (fF) | 202 | 218 | 185 |
| termination (ohm differential) | 99.6 | 105.8 | 93.6 |
| CTLE gain at DC / 400 MHz / 800 MHz (dB) | -9.6 / +0.2 / +4.1 | -10.2 / +1.1 / +4.2 | -9.1 / -0.9 / +3.4 |
| CTLE fitted zero / poles (MHz) | 122 / 1065, 2059 | 96 / 778, 1940 | 155 / 1402, 2260 |
| CTLE and summer output CM (V) | 0.89 / 0.85 | 0.85 / 0.82 | 0.93 / 0.88 |
| summer gain / bandwidth (GHz) | 1.86 / 3.70 | 1.63 / 3.40 | 2.05 / 4.02 |
| summer tail / tap-1 DAC / tap-3 DAC headroom VDS - VDSAT (mV) | 115 / 152 / 155 | 82 / 57 / 72 | 142 / 225 / 232 |
| TAP1 / TAP2 / TAP3 LSB (mV) | 2.06 / 1.05 / 0.60 | 1.86 / 0.95 / 0.54 | 2.29 / 1.17 / 0.67 |
| in-loop DE latch at 10 / 30 / 150 mV, differential crossing (ps) | 182 / 153 / 120 | 247 / 203 / 156 | 132 / 116 / 92 |
| CKID after the DE latch's differential crossing, 30 mV (ps) | 0.2 to 2.9 | 12.7 to 14.7 | -0.4 to 1.1 |
| tap-1's deselected source node above its selected level / back within 10 % (mV / ps) | 217 / 24 | 213 / 34 | 185 / 16 |
| tap-1 current held back by the selected source node at TAP1 = -23 (tap1_source_node, ps) | 4.6 | 3.3 | 4.5 |
| CKIE after CKI, worst edge (ps) | 74.3 | 76.3 | 67.4 |
| tap-2 settled at CKQ, 30 mV (%) | 101.4 | 66.3 | 102.4 |
| tap3_at_edge_pct, tap-3 settled at CKQ, 30 mV, tap-1 and tap-2 at 0 (%) | 99.4 | 95.2 | 98.4 |
| tap3_select_ps, CKIE after CKI or CKIEB after CKIB | 67.2 | 67.2 | 65.1 |
| tap3_retime_ps, retimed bit after its own clock edge | 162.9 | 229.2 | 113.9 |
| tap3_retime_margin_ps, retimed bit after its pairs are deselected (must be > 0) | 97.2 | 138.6 | 71.7 |
| slicer trim range / LSB at 0.80 V (mV) | +99/-95 / 1.57 | +-62 / 0.99 | +143/-144 / 2.28 |
| slicer hysteresis (mV) | 4.4 | 5.3 | 7.3 |
| slicer noise / front-end noise at the slicers (mV rms) | 0.49 / 0.84 | 0.58 / 0.83 | 0.46 / 0.81 |
| CKI random jitter from the clock buffer (ps rms) | 0.16 | 0.27 | 0.10 |
| quadrature error (ps) / duty (%) | 0.4 / 50.1 | 0.4 / 50.4 | 0.3 / 50.2 |
| summer movement in the slicer window (% of tap step) | 2.1 | 1.4 | 3.8 |

Against the CI run of commit fdb50d8, the kick capacitors cut tap-1's source node float from 437,
443 and 413 mV to 217, 213 and 185 mV and its return from 37, 45 and 29 ps to 24, 34 and 16 ps.
CKID, retimed for their load, moved from -0.6 to 1.6 ps after the DE latch at tt to 0.2 to 2.9 ps,
and from 10.6 to 12.5 ps at ss to 12.7 to 14.7 ps. Tap-2's share at CKQ at ss rose from 63.5 to
66.3 %, and tap-3's fell from 96.0 to 95.2 %.

The deserialiser's own bench (`make deser CORNER=...`, schematic) gave 0 data and 0 edge errors over
16 words at tt, ss and ff on the first lane's blocks, and at the four crossed corners, ss at -40 C
and 1.14 V since it solves with KLU (doc/crossed_corners.rst). It runs outside CI because it takes
5 to 16 minutes a corner.

### 2.1 Simulation cost

The whole `.ci/run` on a fresh clone of commit f2676c2, run alone on this project's 8-core machine
with an empty HOME, took 21.4 minutes of wall time, with 131.0 CPU-minutes summed over `signoff run`
of both configurations and 1.6 CPU-minutes of tests (859 passed), against the CI budget of 30
minutes, 150 CPU-minutes and 5 CPU-minutes. Its verdicts are SIGNOFF OPEN for the lane
(tap1_at_edge and model_jitter_agreement at ss) and SIGNOFF PASS for the summer. .ci/run prints the
CPU of each command bench, which is given in the following table from that run
(benches/cpu_shares.py, from each bench's own bench_cpu_s).

| Configuration | Check | Bench or fault | Runs | CPU-minutes | Share |
|---|---|---|---|---|---|
| lane | spec | lane | 3 | 48.3 | 37 % |
| lane | spec | slicer | 60 | 39.0 | 30 % |
| lane | spec | blocks | 3 | 21.2 | 16 % |
| lane | spec | flow | 1 | 14.9 | 11 % |
| summer | spec | summer_tap1 | 3 | 2.4 | 2 % |
| summer | faults | clkbuf_latch_pullup | 3 | 2.1 | 2 % |
| summer | faults | clkbuf_ckid_rppd | 3 | 2.1 | 2 % |
| lane | spec | logic | 1 | 0.3 | 0 % |
| lane | faults | logic_edge_slip | 1 | 0.2 | 0 % |
| command benches | | | 78 | 130.4 | |

A lane bench at one corner runs the model's block decks (256 to 278 CPU-s in that run, with
tap1_loop's fourth transient for tap-2's response, about 32 CPU-s a corner, Design failures,
section 61), the slice's step response (one run of 71 to 101 CPU-s on the deserialiser's input
stage, and 0.3 CPU-s for the channel's own step that carries it on), the model with the logic in
Icarus, and the lane deck (502 to 690 CPU-s, 2.4 to 3.3 CPU-s a bit over 211 bits). The lane
deck's cost a bit is set by device evaluation, about 220 Newton iterations a bit, and was not
brought down (Design failures, section 36). A slicer sample cost 18 to 95 CPU-s. The same decks
have cost from 112.7 to 132.9 CPU-minutes between CI runs before the taps were taken in time
(Design failures, section 38), so the 19 CPU-minutes left under the budget are less than that
spread, and the next addition is costed at one corner before it lands.

### 2.2 Drawn summer

layout/summer.py places the kit's device PCells in rows at coordinates computed in the script and
wires them with its own few lines: strips and gates rise on Metal2 to Metal3 tracks above their
row, and nets that span rows run on Metal4 columns, with the supplies down both edges. The input
pair and the four tap pairs are interdigitated A B B A with a dummy finger at each end whose gate
sits on the pair's source. OUTP and OUTN take Metal4 columns mirrored about the cell's axis and one
track level in each channel, OUTP left of the axis and OUTN right of it. The dump-gate divider and
its 0.9 pF MIM capacitor are drawn in the cell, the capacitor over the code logic. Tap-1's four kick
capacitors, 3.95 um squares of MIM, sit in two rows over the selectors' channel and the tap pairs,
each source node's column meeting its Metal5 plate 1.2 to 2.0 um from the pair gates' columns and
each clock joining its two top plates on TopMetal1 (Design failures, section 60). The tail is drawn
as twenty 12 um fingers, as wide as its mirror's single finger, so the summer output CM sat at 0.84
V at ss with two taps, and sits at 0.82 V with tap-3's current on the same loads. The figures of
signoff/summer.toml in the same run are given in the following table.

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck | zero errors (check pass) |
| LVS against spice/summer.spice | match (check pass) |
| area (um2), bounding box | 9856 |
| extracted devices / capacitors | 242 / 896 |
| wiring on OUTP / OUTN (fF) | 38.1 / 38.6 |
| wiring on DEP / DEN / DOP / DON (fF) | 8.4 / 7.8 / 5.1 / 6.6 |
| wiring on TPE / TNE / TPO / TNO / CKID / CKIDB (fF) | 11.4 / 11.0 / 11.3 / 11.9 / 8.3 / 9.2 |
| tap1_settle_ps at tt / ss / ff (limit 250) | 179.4 / 211.4 / 170.0 |
| layout fault summer_tap_drains | caught: LVS finds OUTP shorted to OUTN (faults check pass) |

The summer_tap1 bench drives the tap pairs from two data slicers clocked through clkbuf, loads the
outputs with tap2, tap3 and four slicers and the lane's wire capacitors, and times each tap-1 step
from the zero crossing of the latch's differential output to the last exit of the summer output from
the 10 % band about its final value, over DE and DO selections and 30 and 150 mV decisions. The
worst case is a 150 mV decision, after which CKID rises up to 60 ps after that crossing at ss, and
the latch's two outputs cross mid-swing up to 26 ps apart. tap1_settle fell from 219.6, 225.1 and
191.8 ps in the CI run of commit fdb50d8, since the kick capacitors take back the float that the
DAC used to pull down first.
doc/img/summer_layout.png is drawn by layout/plot_layout.py from the script's GDS.

## 3. Tools and set-up

The project needs the `signoff` command of this machine, ngspice 45 with its shared library
(libngspice), Icarus Verilog 13, Yosys with read_slang, KLayout's Python modules (klayout.db for the
layout script, klayout.lay for its plot), the IHP SG13G2 kit under PDK_ROOT with its KLayout PCell
library, Python 3.11 and GNU make; cocotb comes from PyPI with the other packages of
requirements.txt. `signoff` is the project's sign-off. Only SIGNOFF PASS, the last line of `signoff
run`, is signed off; SIGNOFF OPEN means that every failure is on the pending list.

The main commands are given in the following table (each installs the Python packages first, and
each that simulates or draws checks first that PDK_ROOT holds the kit).

| Command | What it does |
|---|---|
| `make lane` | main job: checks the kit, draws the summer, then block decks, model, logic and the transistor lane at tt, printing every figure |
| `make test` | the tests of the project's own scripts (pytest) |
| `make logic` | the logic's self-checking bench around the model and its reset test |
| `make summer` | draws the summer and tap-1 generator into build/layout/summer.gds |
| `make flow` | the kit's stock OpenROAD flow on rx_logic into build/flow, with its route and slack figures |
| `make lane-2tap` | the lane at one corner (CORNER, tt by default) with the model adapting two taps and TAP3 held at 0, on the three-tap circuit, into build/lane2tap-CORNER |
| `make margin` | the channel family of 10 to 24 dB, the blocks bench at tt and ss, and the step deck and model at every loss with two and three taps, MARGIN_JOBS points at a time, into build/margin/model.json |
| `make margin-lane` | the lane at tt and ss at each corner's model margin loss and one step above, with two and three taps side by side, MARGIN_JOBS runs at a time, into build/margin/lane/CORNER/loss_*db |
| `make margin-report` | doc/img/margin.png and the margin tables of doc/margin.rst, from build/margin |
| `make signoff` | every configuration in signoff/, whole |

`make lane` (or `make lane CORNER=ss`) runs the lane bench of signoff/lane.toml at one corner
through `signoff sim`. The bench runs the block decks that the model needs, the slice's step
response, the model with the logic in Icarus, and the transistor lane. It then prints every figure
that the bench wrote to build/lane-CORNER/spec/lane/CORNER/figures.txt, the tap and trim codes among
them, because `signoff sim` lists only part of them. `signoff sim` exits 1 when any row that it
prints misses its limit, a pending row included, since only `signoff run` reads signoff/pending. A
run that misses a pending row therefore ends with all its figures, a line naming the exit, and
`make: *** [...] Error 1`. A lane run at one corner took 8 to 11 CPU-minutes in the CI run of commit
fdb50d8, on two threads. `make lane` draws the summer first, and before anything else
benches/check_kit.py checks the kit, so that a PDK_ROOT without the IHP SG13G2 kit stops it with the
plain message that the kit was not found under PDK_ROOT.

Further targets are `make channel` (regenerates the Touchstone file and its SPICE fit and checks the
fit; the channel tools also take a measured Touchstone file, Board trace channel, section 4), `make
channel-long` (the channel tools on the project's long test trace of nine sections), `make run-plots
SPEC_RUN=... RUN_NAME=...` (the bathtub, the training trace and the lane eyes of doc/img from a
finished sign-off of signoff/lane.toml), `make blocks CORNER=ss`, `make deser CORNER=ss`, `make
plots` (the channel loss and the summer layout, doc/img/summer_layout.png, drawn by
layout/plot_layout.py from the script's GDS), and the sweeps outside CI: `make summer-sweep` (every
tap code), `make slicer-dnl` (every trim code), `make ctle-scan` (the CTLE's degeneration against
the model's crossing spread), `make crossed` and `make crossed-deser` (block decks at crossed
corners), `make crossed-lane` (the lane at ss, -40 C, 1.14 V and ff, 125 C, 1.14 V with the logic's
codes there), and `make lane-explain CORNER=...` (a finished lane deck rerun with the data
inverted, the edge slicers held, each tap off and every tap off). The margin targets and `make
lane-2tap` run outside CI, and `benches/margin.py lane --corner CORNER --loss DB` runs the margin
lane at another corner and loss of the family. CI (.ci/run) installs what it uses, regenerates the channel, draws the summer,
runs `signoff run` on each configuration side by side with `make test`, and prints signoff/pending,
the CPU of each command bench, the summed CPU of the sign-off and of the tests, and its own wall
time.

## 4. Documents

doc/datasheet.rst is the slice's datasheet: pins, registers, operating conditions, results, energy
by block, the training sequences, the changes from the published design, the edge rule against zero
forcing, the equalisation margin and the BER estimate. doc/design_review.rst holds the reviews of
the plan and of the first lane with the test or run that covers each finding,
doc/design_failures.rst the failures met during design with their causes and fixes,
doc/registers.rst the logic's ports, sequence and registers, doc/crossed_corners.rst the block decks
at crossed corners, and doc/margin.rst the equalisation margin over the channel family.
channel/README.md describes the channel model.
