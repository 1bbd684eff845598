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

RESULTS_TABLE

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
