# 1.6 Gb/s NRZ receive slice with a minimum-jitter adaptive DFE

This is the receive slice of a 1.6 Gb/s NRZ chip-to-chip link for an AI accelerator's board traces,
designed at transistor level in IHP SG13G2 1.2 V CMOS. A termination and a one-stage CTLE feed a CML
summer with two signed tap current DACs. Four StrongARM slicers take data and edge samples on half-rate
800 MHz I/Q clocks, and a flop-tree deserialiser brings data and edges down 1:8 to 200 MHz. The DFE
taps are adapted from the edge samples: each edge sample at the threshold crossing is compared with the
data on either side, and the two taps move sign-sign until the crossings sit on the edge clock (the
method of "A minimum jitter-based adaptive decision feedback equaliser for Gbps serial links", Section
2.1, with a dead zone as in its Section 2.3). A NumPy model built from block simulations at each corner
runs that rule bit-true, chooses the data clock phase and sets the codes that the transistor lane runs.

## 1. Block diagram

```
bench driver 800 mVppd, 50 ohm a side, 80 ps edges
  -> far pad 200 fF -> channel (trace, 2 vias, connector, 14.0 dB at 800 MHz, one line a side)
  -> pad_esd -> term 2 x 50 ohm -> ctle (CAL switches) -> summer + tap-1 generator | tap2
  -> slicer x4 (DE on CKI, DO on CKIB, EE on CKQ, EO on CKQB, each with a signed trim DAC)
  -> deser 1:8 -> D[7:0], E[7:0] launched on the falling edge of CK200
bias: IREF 100 uA, replica rppd loop for the CTLE and summer tails
clkbuf: 800 MHz I/Q bench clocks -> CKI, CKIB, CKQ, CKQB and CKID (CKI delayed by 60 to 80 ps)
```

Each leaf block is one hand-written SPICE file in spice/, with the reasons for its sizes beside the
devices, and spice/rx_slice.spice wires them. The channel is a scikit-rf model in channel/, fitted for
SPICE. The model is in model/, the lane's measurement code in measure/, and the benches in benches/.

## 2. Results

The figures below come from the runs named in each row. Every circuit figure is from schematic netlists
(no block is drawn yet), and the tap codes come from the model's own bit-true rule, because the
SystemVerilog logic is not written yet. The specification's limits are in signoff/lane.limits.toml; rows
not met are listed in signoff/pending.

The binding rows of the specification are given in the following table, from a whole `.ci/run` on a
fresh clone, with the circuits, benches and model as committed here (schematic netlists; lane rows
from the transistor lane, 184 bits sent a corner, of which prbs_bits were compared after the
settling preamble). That run took 52 minutes for `signoff run` on 8 cores.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| prbs_errors (bits) | 0 | 0 | 0 | 0 | lane, schematic |
| prbs_bits (bits) | >= 127 | 152 | 152 | 152 | lane, schematic |
| eye_height_mv | >= 60 | 335 | 308 | 353 | lane, schematic |
| eye_width_ui | >= 0.45 (stretch 0.55) | 0.80 | 0.78 | 0.74 | lane, schematic |
| edge_jitter_ui | <= 0.2 | 0.27 | 0.32 | 0.34 | lane, schematic |
| energy_pj_per_bit | <= 10 at tt | 6.4 | 5.3 | 7.9 | lane, schematic |
| model_eye_error_pct | <= 20 | 4.7 | 1.8 | 7.6 | model against lane |
| tap1_loop_ps | <= 625 | 265 | 359 | 216 | blocks, schematic |
| tap1_at_edge_pct | >= 90 | 100 | 63 | 100 | blocks, schematic |
| tap_converge_ui | <= 65,536 | 6,720 | 3,056 | 9,680 | model |
| model_log10_ber (stretch) | <= -12 | below -2,500 at every corner | | | model estimate |
| slicer_offset_mv | <= 10 | not built yet | | | slicer bench |

The lane's own checks, beside the rows, are given in the following table from the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| tap codes (TAP1 / TAP2, model's rule, none saturated) | 31 / 30 | 14 / 9 | 26 / 37 |
| model eye height over PRBS7 (mV, noise-free) | 319 | 313 | 326 |
| edge bits checked against the summer output / errors | 145 / 2 | 143 / 0 | 145 / 2 |
| seconds a bit of the lane deck (wall clock, in CI) | 5.2 | | |

Two edge samples at tt and two at ff disagree with the sign of the summer output at the nominal
edge instant. Those looked at (tt) sit on rising transitions 21 and 29 mV below the threshold that
cross about 20 ps later, within the edge slicer's own sampling delay, so the check's 20 mV margin is
too tight for that delay. A deserialiser slip would put about half of the edges wrong.

The model's BER estimate assumes the slicer noise of the blocks bench (0.2 to 0.35 mV rms) plus 1 mV
rms of front-end noise and 1 ps rms random jitter, Gaussian, and no other impairment. It says only
that the noise-free eye is far larger than that noise. A run of 127 to 160 bits proves no error rate.
The ss corner adapts to smaller codes, because tap-1 is only 63 % settled at the edge sample there.

The block figures behind the model are given in the following table (blocks bench, schematic).

| Block figure | tt | ss | ff |
|---|---|---|---|
| pad capacitance at 0.1 and 1 GHz (fF) | 202 | 218 | 185 |
| termination (ohm differential) | 99.6 | 105.8 | 93.6 |
| CTLE DC gain / boost at 800 MHz (dB) | -1.5 / 5.2 | -2.0 / 5.7 | -1.1 / 4.5 |
| CTLE and summer output CM (V) | 0.89 / 0.88 | 0.85 / 0.84 | 0.93 / 0.92 |
| summer gain / bandwidth (GHz) | 1.85 / 4.4 | 1.61 / 4.1 | 2.03 / 4.7 |
| worst tail headroom VDS - VDSAT (mV) | 99 | 56 | 126 |
| TAP1 / TAP2 LSB (mV) | 2.01 / 1.00 | 1.82 / 0.91 | 2.24 / 1.11 |
| slicer clock to Q at 30 mV (ps) | 139 | 177 | 112 |
| slicer trim range / LSB (mV) | +-63 / 1.00 | +-45 / 0.71 | +-94 / 1.56 |
| CKID delay after CKI (ps) / quadrature error (ps) | 72.5 / 1.3 | 64.1 / 2.0 | 62.9 / 0.9 |
| summer movement in the slicer window (% of tap step) | 2.6 | 2.5 | 5.0 |

The deserialiser's own bench (`make deser CORNER=...`, schematic, PRBS7 data with a separate edge
pattern and four reset release phases) gave 0 data and 0 edge errors over 16 words at tt, ss and ff.
It runs outside CI because it takes 10 to 16 minutes a corner.

## 3. Tools and set-up

The project needs the `signoff` command of this machine, ngspice 45, the IHP SG13G2 kit under
PDK_ROOT, Python 3.11 and GNU make. `signoff` is the project's sign-off. Only SIGNOFF PASS, the last
line of `signoff run`, is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all of the set-up on a fresh machine (they install the Python packages of
requirements.txt first).

| Command | What it does |
|---|---|
| `make lane` | main job: block benches, model and the transistor lane at tt, printing the figures |
| `make test` | the tests of the project's own scripts (pytest) |

Further targets are `make channel` (regenerates the Touchstone file and its SPICE fit and checks the
fit), `make blocks CORNER=ss` (block benches and model at one corner), `make plots` and `make signoff`
(every configuration in signoff/, whole). CI (.ci/run) installs what it uses, regenerates the channel,
runs `make test` and then `signoff run` on each configuration, and prints signoff/pending.

## 4. Documents

doc/design_review.rst holds the review of the plan with the test or run that covers each finding, and
doc/design_failures.rst the failures met during design with their causes and fixes. channel/README.md
describes the channel model.
