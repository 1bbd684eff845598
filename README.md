# 1.6 Gb/s NRZ receive slice with a minimum-jitter adaptive DFE

This is the receive slice of a 1.6 Gb/s NRZ chip-to-chip link for an AI accelerator's board traces,
designed at transistor level in IHP SG13G2 1.2 V CMOS. A termination and a one-stage CTLE feed a CML
summer with two signed tap current DACs. Four StrongARM slicers take data and edge samples on half-rate
800 MHz I/Q clocks, and a flop-tree deserialiser brings data and edges down 1:8 to 200 MHz. The DFE
taps are adapted from the edge samples: each edge sample at the threshold crossing is compared with the
data on either side, and the two taps move sign-sign until the crossings sit on the edge clock (the
method of "A minimum jitter-based adaptive decision feedback equaliser for Gbps serial links", Section
2.1, with a dead zone as in its Section 2.3). A NumPy model built from block simulations at each corner
chooses the data clock phase, and the SystemVerilog logic (gearbox, adaptation with a dead zone,
offset calibration, training sequencer, PRBS7 checker and registers) trains on that model in Icarus
and finds the tap and trim codes that the transistor lane runs. The summer with its tap-1 generator is
drawn by layout/summer.py, a klayout.db script on the kit's device PCells. signoff/summer.toml holds
it to zero DRC errors, an LVS match and its tap-1 settling, and its extracted netlist (capacitance
only) takes the schematic's place in every bench of signoff/lane.toml at every corner. The other
blocks are simulated as schematics with estimated wire loads.

## 1. Block diagram

```
bench driver 800 mVppd, 50 ohm a side, 80 ps edges
  -> far pad 200 fF -> channel (trace, 2 vias, connector, 14.0 dB at 800 MHz, one line a side)
  -> pad_esd -> term 2 x 50 ohm -> ctle (CAL switches) -> summer + tap-1 generator (drawn) | tap2
  -> slicer x4 (DE on CKI, DO on CKIB, EE on CKQ, EO on CKQB, each with a signed trim DAC)
  -> slicebuf x4 -> deser 1:8 -> D[7:0], E[7:0] launched on the falling edge of CK200
  -> rx_logic (rtl/): gearbox 2:1, dfe_adapt, offset_cal, train_seq, prbs7_chk, regs on CK100
bias: IREF 100 uA, replica rppd loop for the CTLE and summer tails
clkbuf: 800 MHz I/Q bench clocks -> CKI, CKIB, CKQ, CKQB; CKID from a replica of the DE latch
        path for tap-1, CKIE (CKI delayed 44 to 93 ps) for tap-2
```

Each leaf block is one hand-written SPICE file in spice/, with the reasons for its sizes beside the
devices, and spice/rx_slice.spice wires them. layout/summer.py draws spice/summer.spice into
build/layout/summer.gds (`make summer`), which is never committed. The channel is a scikit-rf model in channel/, fitted for
SPICE. The model is in model/, the lane's measurement code in measure/, the logic in rtl/ with its
cocotb benches in verif/, and the benches in benches/. The lane and step decks (benches/lane_tb.sp,
benches/step_tb.sp) are plain ngspice decks that include the stimulus, clock and code files that
benches/lane.py writes into the run folder.

## 2. Results

The figures below come from a whole `.ci/run` on a fresh clone of commit 737fa22 with an empty
HOME, with schematic netlists, since no block is drawn yet. That run took 26.5 minutes on 8 cores,
and `signoff run` summed 144 CPU-minutes. `signoff sim` runs of the lane and slicer benches at each
corner on the same circuits, made while closing the design, gave the same figures. The tap and trim codes come from the SystemVerilog logic
(rtl/), which calibrates the slicers and adapts the taps in Icarus on the model at each corner;
the Python rule only scans the phase. The specification's limits are in signoff/lane.limits.toml,
and rows not met are listed in signoff/pending.

The lane sends PRBS7 through pads and channel. Eye and crossings are measured after a settling
preamble, the UI after which the slice's pulse response stays under 1 % of its main cursor (20 UI
at tt, 4 at ss, 8 at ff), and the bits are compared from a start set by the channel's delay and the
deserialiser latency measured in the run. The binding rows are given in the following table.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| prbs_errors (bits) | 0 | 0 | 0 | 0 | lane, schematic |
| prbs_bits (bits) | >= 127 | 138 | 138 | 142 | lane, schematic |
| eye_height_mv | >= 60 | 351 | 299 | 357 | lane, schematic |
| eye_width_ui | >= 0.45 (stretch 0.55) | 0.96 | 0.82 | 0.95 | lane, schematic |
| edge_jitter_ui | <= 0.2 | 0.068 | 0.192 | 0.091 | lane, schematic |
| energy_pj_per_bit | <= 10 at tt | 7.0 | 5.7 | 8.5 | lane, schematic |
| model_eye_error_pct | <= 20 | 2.3 | 7.3 | 4.5 | model against lane |
| offset_after_trim_mv, worst of 20 samples | <= 10 | 3.98 | 4.57 | 5.63 | slicer bench, schematic |
| tap1_loop_ps | <= 625 | 314 | 402 | 283 | blocks, schematic |
| tap1_at_edge_pct | >= 90 | 88 | 54 | 92 | blocks, schematic (not met) |
| tap_converge_ui | <= 65,536 | 4,128 | 29,120 | 2,544 | logic on the model |
| model_log10_ber (stretch) | <= -12 | -4,561 | -2,458 | -4,982 | model estimate |

The lane's own figures, beside the rows, are given in the following table from the same runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| tap codes TAP1 / TAP2 (logic, none saturated) | -30 / -24 | -36 / -7 | -19 / -14 |
| trim codes DE / DO / EE / EO (logic) | 0 / 0 / 1 / 0 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 0 |
| model edge jitter, PRBS7 / every history (UI) | 0.032 / 0.067 | 0.049 / 0.086 | 0.031 / 0.072 |
| lane mean crossing from the edge clock (UI) | +0.005 | -0.010 | -0.004 |
| model eye height over PRBS7 (mV, noise-free) | 359 | 277 | 373 |
| bits sent / compared | 175 / 138 | 159 / 138 | 163 / 142 |
| deserialiser latency measured (UI) | 10.3 | 10.9 | 10.0 |
| edge bits checked against the summer output / disagreeing | 77 / 6 | 96 / 0 | 85 / 2 |
| lane deck CPU seconds a bit | 3.7 | 3.2 | 4.6 |

The model's crossing spread counts the channel's ISI with tap-1 at its settled share at the edge.
The lane adds the circuit effects, chiefly the tap-1 step that is only 54 % settled at the edge
sample at ss, so the lane's 0.192 UI at ss is 0.14 UI above the model's PRBS7 figure. The edge-bit
check compares each edge sample with the sign of the summer output at the nominal edge instant, 20
mV or more from threshold. Disagreements at tt and ff sit on transitions whose crossing falls within
the edge slicer's own sampling delay of that instant. No row judges that check.

The BER estimate assumes the slicer noise of the blocks bench (0.46 to 0.58 mV rms) with 1 mV rms of
front-end noise and 1 ps rms random jitter, Gaussian, and no other impairment, so it says only that
the noise-free eye is far larger than that noise. A run of 138 to 142 bits proves no error rate.

The block figures behind the model are given in the following table, from the blocks bench of
the same run (schematic).

| Block figure | tt | ss | ff |
|---|---|---|---|
| pad capacitance at 1 GHz (fF) | 202 | 218 | 185 |
| termination (ohm differential) | 99.6 | 105.8 | 93.6 |
| CTLE gain at DC / 400 MHz / 800 MHz (dB) | -9.6 / +0.2 / +4.1 | -10.2 / +1.1 / +4.2 | -9.2 / -0.9 / +3.4 |
| CTLE fitted zero / poles (MHz) | 122 / 1110, 1876 | 96 / 804, 1801 | 156 / 1487, 2000 |
| CTLE and summer output CM (V) | 0.89 / 0.88 | 0.85 / 0.84 | 0.93 / 0.91 |
| summer gain / bandwidth (GHz) | 1.87 / 4.5 | 1.63 / 4.2 | 2.05 / 4.8 |
| summer tail headroom VDS - VDSAT (mV) | 108 | 75 | 135 |
| TAP1 / TAP2 LSB (mV) | 2.04 / 1.03 | 1.85 / 0.93 | 2.26 / 1.15 |
| in-loop DE latch output at 10 / 30 / 150 mV (ps) | 192 / 164 / 130 | 279 / 222 / 170 | 140 / 124 / 100 |
| CKID after the DE latch output, 30 mV (ps) | 2.6 to 3.4 | 6.2 to 7.3 | 2.5 to 3.0 |
| CKIE after CKI, worst edge (ps) | 61 | 93 | 44 |
| tap-2 settled at CKQ (%) | 104 | 26 | 104 |
| slicer trim range / LSB at 0.80 V (mV) | +-94 / 1.56 | +-62 / 0.98 | +-143 / 2.28 |
| quadrature error (ps) / duty (%) | 0.1 / 50.1 | 0.2 / 50.4 | 0.1 / 50.2 |
| summer movement in the slicer window (% of tap step) | 2.7 | 1.4 | 4.0 |

The deserialiser's own bench (`make deser CORNER=...`, schematic) gave 0 data and 0 edge errors over
16 words at tt, ss and ff on the first lane's blocks, and at three of the four crossed corners on
these. It runs outside CI because it takes 10 to 16 minutes a corner.

## 3. Tools and set-up

The project needs the `signoff` command of this machine, ngspice 45 with its shared library
(libngspice), Icarus Verilog 13, Yosys with read_slang, KLayout's Python modules (klayout.db for the
layout script, klayout.lay for its plot), the IHP SG13G2 kit under PDK_ROOT with its KLayout PCell
library, Python 3.11 and GNU make; cocotb comes from PyPI with the other packages of
requirements.txt. `signoff` is
the project's sign-off. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF
OPEN means that every failure is on the pending list.

The main commands are given in the following table (each installs the Python packages first).

| Command | What it does |
|---|---|
| `make lane` | main job: block decks, model, logic and the transistor lane at tt, printing every figure |
| `make test` | the tests of the project's own scripts (pytest) |
| `make logic` | the logic's self-checking bench around the model and its reset test |
| `make summer` | draws the summer and tap-1 generator into build/layout/summer.gds |
| `make signoff` | every configuration in signoff/, whole |

`make lane` (or `make lane CORNER=ss`) runs the lane bench of signoff/lane.toml at one corner
through `signoff sim`. The bench runs the block decks that the model needs, the slice's step
response, the model with the logic in Icarus, and the transistor lane. It then prints every figure
that the bench wrote to build/lane-CORNER/spec/lane/CORNER/figures.txt, the tap and trim codes among
them, because `signoff sim` lists only part of them. `signoff sim` exits 1 when any row that it
prints misses its limit, a pending row included, since only `signoff run` reads signoff/pending. A
run that misses a pending row therefore ends with all its figures, a line naming the exit, and
`make: *** [...] Error 1`. A lane run at one corner takes about 20 CPU-minutes. When PDK_ROOT does
not hold the kit, the bench stops with the message that the IHP SG13G2 kit was not found under
PDK_ROOT.

Further targets are `make channel` (regenerates the Touchstone file and its SPICE fit and checks the
fit), `make blocks CORNER=ss`, `make deser CORNER=ss`, `make plots` (the channel loss and the summer
layout, doc/img/summer_layout.png, drawn by layout/plot_layout.py from the script's GDS), and the
sweeps outside CI:
`make summer-sweep` (every tap code), `make slicer-dnl` (every trim code), `make ctle-scan` (the
CTLE's degeneration against the model's crossing spread) and `make crossed` and `make
crossed-deser` (block decks at crossed corners). CI (.ci/run) installs what it uses, regenerates
the channel, draws the summer, runs `make test` and then `signoff run` on each configuration side by
side, and prints signoff/pending, its own wall time and the summed CPU time of the sign-off.

## 4. Documents

doc/design_review.rst holds the reviews of the plan and of the first lane with the test or run
that covers each finding, doc/design_failures.rst the failures met during design with their causes
and fixes, doc/registers.rst the logic's ports, sequence and registers, and doc/crossed_corners.rst
the block decks at crossed corners. channel/README.md describes the channel model.
