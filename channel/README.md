# Board trace channel

## 1. Design

The channel is one side of a board trace between two cards, modelled single-ended in scikit-rf with a
50 ohm reference. A differential link uses two identical instances. The trace is a 3 mil stripline
in half-ounce copper, with a DC resistance, a skin-effect term in sqrt(jw) and a wideband Debye
(Djordjevic-Sarkar) dielectric, so the model stays causal. A via at each end is a lumped L-C-L
section, and a connector is placed 40 % of the way along the trace. The trace length is solved so that
|S21| is 14.0 dB down at 800 MHz. Pads and ESD are not part of the channel.

The elements of the model are given in the following table.

| Element        | Parameter                        | Value             |
|----------------|----------------------------------|-------------------|
| Stripline      | width, copper thickness          | 75 um, 17.5 um    |
|                | Z0, eps_r and tan d at 1 GHz     | 50 ohm, 4.0, 0.025|
|                | length (solved)                  | 1308 mm           |
| Via (each)     | series L, shunt C, series L      | 0.3 nH, 0.5 pF, 0.3 nH |
| Connector      | line Z0 and delay, shunt C       | 62 ohm, 35 ps, 0.2 pF |

board_trace.s2p holds the model from DC to 40 GHz in 5 MHz steps. The DC point is exact (the trace
resistance alone), so an inverse FFT needs no extrapolation.

## 2. SPICE model

channel.spice holds `.subckt channel A B` with ground node 0. It is a vector fit of the S-parameters
after the bulk delay has been taken out of S21 and S12. The delay is carried by a lossless 50 ohm T line
(rel=10) at port A. Port B must face the receiver, because its reflection S22 keeps its own timing,
while the echo seen at port A arrives two line delays late. The fitted part uses linear controlled
sources, which is acceptable in a bench fixture only.

The fit is checked in ngspice against the Touchstone file with a 1 V, 625 ps pulse (80 ps edges)
behind 50 ohm into a 50 ohm load. The reference pulse is an inverse FFT of S21 for the same source and
load. The results are listed in the following table.

| Figure                                   | Touchstone | channel.spice |
|------------------------------------------|-----------:|--------------:|
| Loss at 200 MHz (dB)                     | 6.47       | 6.49          |
| Loss at 800 MHz (dB)                     | 14.00      | 14.03         |
| Loss at 1600 MHz (dB)                    | 22.06      | 22.16         |
| Pulse peak (mV)                          | 192.3      | 192.3         |
| Pulse peak time (ns)                     | 10.39      | 10.39         |
| Worst pulse difference up to 100 ns (% of peak) | | 0.31          |

The fit has order 15 below 6 GHz with all poles in the left half plane and passes skrf's passivity
test. The removed delay is 8594.7 ps. A 100 ns transient of one instance between 50 ohm ends at a
5 ps maximum step takes 0.69 s of ngspice analysis time.

The pulse check limit is a worst difference under 3 % of the peak, and the loss at 200, 800 and
1600 MHz must agree within 0.2 dB.

## 3. Regeneration

The files are rebuilt in this order from the project root.

| Step | Command                          | Output                         |
|------|----------------------------------|--------------------------------|
| 1    | `python3 channel/make_channel.py` | channel/board_trace.s2p       |
| 2    | `python3 channel/fit_channel.py`  | channel/channel.spice         |
| 3    | `python3 channel/pulse_check.py`  | figures, exit 1 on a miss     |
| 4    | `python3 channel/plot_loss.py`    | doc/img/channel_loss.png      |

Steps 3 and 4 run ngspice in build/dev/channel_pulse and build/dev/channel_plot. The tests are in
tests/test_channel.py.
