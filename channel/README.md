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
| Loss at 800 MHz (dB)                     | 14.00      | 14.01         |
| Loss at 1600 MHz (dB)                    | 22.06      | 22.14         |
| Pulse peak (mV)                          | 192.3      | 192.3         |
| Pulse peak time (ns)                     | 10.39      | 10.39         |
| Worst pulse difference up to 100 ns (% of peak) | | 0.28          |

The fit has order 15 below 6 GHz with all poles in the left half plane and passes skrf's passivity
test. The removed delay is 8594.7 ps. A 100 ns transient of one instance between 50 ohm ends at a
5 ps maximum step takes 0.25 s of ngspice analysis time.

A run of make_channel.py and fit_channel.py on the build machine does not give the files of an
earlier machine byte for byte. OpenBLAS picks its kernels for the processor, and the low digits that
differ move the poles that the fit settles on. Both files were therefore rebuilt on the build
machine, so that `make channel` leaves them unchanged. The earlier fit had the same order and
setting, with 14.03 and 22.16 dB at 800 and 1600 MHz and a worst pulse difference of 0.31 %.

The pulse check limit is a worst difference under 3 % of the peak, and the loss at 200, 800 and
1600 MHz must agree within 0.2 dB.

## 3. Regeneration

The files are rebuilt in this order from the project root.

| Step | Command                          | Output                         |
|------|----------------------------------|--------------------------------|
| 1    | `python3 channel/make_channel.py` | channel/board_trace.s2p       |
| 2    | `python3 channel/fit_channel.py`  | channel/channel.spice, exit 1 on a miss |
| 3    | `python3 channel/pulse_check.py`  | figures, exit 1 on a miss     |
| 4    | `python3 channel/plot_loss.py`    | doc/img/channel_loss.png      |

Steps 2 and 3 run ngspice in build/dev/channel_pulse, step 4 in build/dev/channel_plot.
make_channel.py takes `--loss DB` for another loss at 800 MHz, with the vias and connector kept and
the trace length solved again, and 14.0 dB gives board_trace.s2p byte for byte. The channel family
of doc/margin.rst (10 to 24 dB) is made this way in build/margin/channels. The tests
are in tests/test_channel.py and tests/test_touchstone.py. Their cases in tests/cases/channel are
written by make_cases.py and make_long_trace.py in that folder, and a test compares them byte for
byte with a fresh run.

fit_channel.py runs the pulse check of section 2 on every netlist it makes and writes channel.spice
only when the check passes. It tries the settings of the following table in order, the pole sets
innermost, and keeps the first netlist that passes. The project's own file passes at the first.
When none passes, the last netlist tried is left in the run folder as fitted.spice.

| Setting                         | Values tried in order        |
|---------------------------------|------------------------------|
| Weight on S21 and S12           | 1, 3                         |
| Spacing of the fitted samples   | 10 MHz, 20 MHz               |
| Real poles, conjugate pairs     | (3, 6), (3, 7), (3, 8)       |

skrf weights each response by its own norm, so the through path, which is 22 dB down at 1.6 GHz,
can lose the poles to the reflections. A weight of 3 scales S21 and S12 up while the poles are
placed, and their residues are scaled back afterwards.

When no setting of the table passes, the order is grown from the data. Each step is a vector fit on
samples 10 MHz apart with a through weight of 3, 3 real poles and a growing number of conjugate
pairs, started from linearly spaced poles and stopped after 20 iterations. It has no constant term,
so the model is passive at infinity, and its DC point is left free. A step is kept when S22 agrees
with the file within 0.03 up to 5 GHz and its netlist passes the pulse check. The table's fit of
board_trace.s2p reaches 0.022 on the same measure. The steps are given in the following table.

| Step                  | 1  | 2  | 3  | 4  | 5  | 6   | 7   |
|-----------------------|----|----|----|----|----|-----|-----|
| Conjugate pairs       | 8  | 16 | 24 | 32 | 48 | 64  | 96  |
| Order                 | 19 | 35 | 51 | 67 | 99 | 131 | 195 |

Holding the DC point on the constant term, as skrf does by default, ties the constant to one
sample. The reflections of a long trace, which ripple every few tens of MHz, are then missed across
the whole band. skrf's own passivity enforcement samples 200 points from DC to beyond twice the fit
band, and steps over the violations between DC and the first fitted sample, where the
series-resistance DC point of a trace leaves no margin. fit_channel.py therefore moves the residues
itself, on the fitted samples, in the gap below the first sample, beyond the highest pole and in
every band that skrf's passivity test reports, until that test finds none. Singular values above 1
are pulled down to 0.999.

The order is not grown when S21 holds an echo more than 0.5 ns ahead of the bulk delay and larger
than 1 % of its impulse peak, because no causal fit can follow it. The message then gives the size
and lead of the echo (10.0 % at 2.67 ns for a test file with an echo 3 ns ahead of the main path).

## 4. Measured files

A measured two-port can take the place of board_trace.s2p through the `--touchstone` option of
fit_channel.py and pulse_check.py, with `--out` and `--run-dir` to keep the project's files and
run folder apart. Both tools read the file through touchstone_file.py. The checks are listed in
the following table, and a file that fails one is refused with its name and the reason.

| Check             | Accepted                                                     |
|-------------------|--------------------------------------------------------------|
| Format            | Touchstone 1.0, option line ahead of the data, one frequency a line with 9 numbers |
| Reference         | 50 ohm                                                       |
| Top frequency     | at or above the 6 GHz fit band                               |
| First frequency   | DC, or at most 20 MHz                                        |
| Step              | at most 20 MHz up to 6 GHz, frequencies rising               |
| Points            | at least 100                                                 |
| DC point          | real, when the file has one                                  |
| Passivity         | no \|S\| above 1                                             |
| Delay             | S21 phase falling with frequency below 1 GHz                 |
| Last line         | ends with a newline, otherwise the file is taken as cut short |

Noise parameters, Touchstone 2.0 keywords and data spread over several lines per frequency are
refused. A file whose S21 phase rises with frequency looks conjugated, as if written for
exp(+jwt), and is refused with the negative delay that it implies. The file is parsed from its
text, so skrf never tries to unpickle it.

A file that starts at DC on a uniform grid is used as it stands. Any other grid is moved by cubic
interpolation in scikit-rf onto a uniform grid from DC, with the median step of the file or 10 MHz
if that is coarser, so that one period of the inverse FFT covers the 100 ns pulse window. A first
point between DC and 20 MHz is extrapolated to DC with Network.extrapolate_to_dc, but the DC value
is set by the reader. The mean of |S21| and |S12| below 50 MHz is fitted as a quadratic in sqrt(f),
the skin-effect law, and the DC point is that of a series resistance (S21 = S12 = the fitted value,
S11 = S22 = 1 minus it). The straight line in f that extrapolate_to_dc draws by default lands below
the skin-effect curve, where the rational fit cannot meet it. The channel must therefore be
DC-coupled.

The following table gives the figures for a file made from the model of section 1 from 10 MHz to
6 GHz in 10 MHz steps, with a 0.5 % echo 2.1 ns behind the main path and 1e-4 noise on every
entry. It is the file of test_measured_file_is_fitted_and_passes in tests/test_touchstone.py, and
the fit figures come from its netlist in ngspice.

| Figure                                   | Touchstone | channel.spice |
|------------------------------------------|-----------:|--------------:|
| \|S21\| at DC, extrapolated              | 0.848      |               |
| Loss at 200 MHz (dB)                     | 6.51       | 6.49          |
| Loss at 800 MHz (dB)                     | 14.01      | 14.04         |
| Loss at 1600 MHz (dB)                    | 22.09      | 22.19         |
| Pulse peak (mV)                          | 192.3      | 192.3         |
| Worst pulse difference up to 100 ns (% of peak) | |  0.34          |

The exact DC value of the model is 0.854. The straight line of extrapolate_to_dc gives 0.817 with
S11 at 0.219, which is not even passive. The fit passes at the first setting, order 15.

long_trace.s2p, written by tests/cases/channel/make_long_trace.py, stands in for a long measured
trace. It holds 2058 mm of 5 mil stripline (tan d 0.016) in nine sections of 47.5 to 52.5 ohm. The
sections are joined, and the ends closed, by ten L-C-L transitions of 0.15 to 0.25 nH and 0.20 to
0.35 pF. The file runs from 10 MHz to 8 GHz in 5 MHz steps with 1e-4 noise on every entry. Its
figures are given in the following table.

| Figure                                   | Touchstone | channel.spice |
|------------------------------------------|-----------:|--------------:|
| \|S21\| at DC, extrapolated              | 0.892      |               |
| Loss at 200 MHz (dB)                     | 6.24       | 6.24          |
| Loss at 800 MHz (dB)                     | 13.50      | 13.51         |
| Loss at 1600 MHz (dB)                    | 21.37      | 21.37         |
| Pulse peak (mV)                          | 200.3      | 200.1         |
| Pulse peak time (ns)                     | 15.41      | 15.41         |
| Worst pulse difference up to 100 ns (% of peak) | |  0.13          |
| Largest S22 difference up to 5 GHz       |            | 0.027         |
| Order                                    |            | 99            |

No setting of the table passes. Ten of its fits are not stable and passive, and the better of the
other two misses the pulse by 4.08 % of its peak, with 13.96 dB against 13.50 dB at 800 MHz. The
order grown from the data passes at its fifth step, after S22 missed by 0.079, 0.076, 0.041 and
0.032 at 19 to 67 poles. The removed delay is 13547.3 ps. The largest S21 difference, 0.027, lies at
5 MHz between the extrapolated DC point and the first line of the file, and from 20 MHz up it is
0.003. The transient of the pulse check takes 1.17 s of ngspice analysis time, against 0.25 s for
channel.spice. The fit, its check and the 12 table fits ahead of it take about 10 CPU seconds, and
`make channel-long` repeats them in build/dev/channel_long.

Note that the exact DC value of the long trace is 0.862. The standing wave of 2 m of line ripples
|S21| below 50 MHz, where the DC point is extrapolated as a quadratic in sqrt(f), so the reader
lands 0.03 high. The fit and the reference pulse both start from that value.

The exit codes of fit_channel.py and pulse_check.py are given in the following table.

| Code | Meaning                                                 |
|------|---------------------------------------------------------|
| 0    | the netlist passes, and fit_channel.py has written it   |
| 1    | the pulse check is missed, the limits missed are printed |
| 2    | the Touchstone file is refused                          |
