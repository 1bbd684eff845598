============================================
1.6 Gb/s NRZ receive slice datasheet
============================================

1. Description
==============

The slice receives 1.6 Gb/s NRZ data over a board trace between two cards of an AI accelerator and
is built in IHP SG13G2 1.2 V CMOS. A 100 ohm termination and a one-stage source-degenerated CTLE
feed a CML summer with three signed tap current DACs. Four StrongARM slicers sample the summer output
on half-rate 800 MHz I/Q clocks, two for data and two for edges, and a flop-tree deserialiser brings
data and edges down 1:8 to 200 MHz. The DFE taps are adapted from the edge samples. Each edge sample
at a transition is compared with the data on either side, and the three taps move sign-sign until the
crossings sit on the edge clock, which minimises the data jitter (the method of "A minimum
jitter-based adaptive decision feedback equaliser for Gbps serial links", Section 2.1). A
SystemVerilog accumulator with a dead zone drives the tap DACs in place of the published charge
pumps. The same logic trims the offset of each slicer, sequences the training and checks PRBS7 on a
100 MHz word clock.

1.1 Features
------------

* 1.6 Gb/s NRZ with half-rate I/Q clocks at 800 MHz from the host
* pads with ESD diodes, 100 ohm termination and a CTLE with input switches for calibration
* CML summer with signed 6-bit tap-1, tap-2 and tap-3 DACs of constant sum, so the output common
  mode does not move with the codes
* tap-1 selector clock that follows the data latch, so the tap-1 step starts with the new decision
* tap-2 selected at its pairs' gates behind buffers, so no node of its path floats
* tap-3 from the buffered decisions, each retimed on the edge that deselects its own pairs and
  selected at the pairs' gates as tap-2
* four StrongARM slicers, each with a signed 6-bit offset trim
* 1:8 flop-tree deserialiser to 200 MHz and a 2:1 gearbox to a 16-bit word at 100 MHz
* edge-based sign-sign adaptation with a dead zone, offset calibration, a training sequencer with
  time-outs, a PRBS7 checker, and registers that read back and override the codes
* summer and tap-1 generator drawn by a script on the PDK's device PCells and simulated from their
  extracted netlist
* statistical model built from block simulations at each corner, which trains the real logic and
  sets the codes that the transistor lane runs

2. Block diagram
================

The slice and the bench that drives it are shown in the following diagram. Each leaf block is one
hand-written SPICE subcircuit, the subcircuit rx_slice wires them, and the logic is the
SystemVerilog module rx_logic.

::

   bench driver 800 mVppd, 50 ohm a side, 80 ps edges -> far pads 200 fF -> channel model
     -> PADP, PADN -> pad_esd -> term 2 x 50 ohm -> ctle (CAL switches)
     -> summer + tap-1 generator (drawn) + tap2 + tap3 -> SUMP, SUMN
     -> slicer DE on CKI, DO on CKIB, EE on CKQ, EO on CKQB, each with a signed trim
          (DE and DO also drive the tap-1 pairs, and tap-2's gating through buffers)
     -> slicebuf x4 -> deser 1:8 -> D[7:0], E[7:0], CK200
          (the DE and DO buffers also feed tap-3's retiming flops)
     -> rx_logic on CK100 = CK200 / 2: rx_gearbox, dfe_adapt, offset_cal, train_seq,
          prbs7_chk, regs -> TAP1, TAP2, TAP3, four trims and CAL back to the slice

   clkbuf  CKIP/N, CKQP/N 800 MHz -> CKI, CKIB, CKQ, CKQB
           CKID for tap-1, from a replica of the DE latch path
           CKIE for tap-2 and tap-3, CKI delayed by an rppd stage with the main path's delay
           taken off
   bias    IREF 100 uA -> replica rppd loop -> CTLE, summer, tap-1, tap-2 and tap-3 currents

3. Pins
=======

The pins of rx_slice are listed in the following table. Codes are sign and magnitude at CMOS levels,
the sign bit high for a negative code. A low TRIMS adds +code x LSB to the slicer's effective input.

+----------------------------+--------+---------------------------------------------------------------------+
| Pin                        | Dir    | Description                                                         |
+============================+========+=====================================================================+
| PADP, PADN                 | in     | line inputs at the pads, 100 ohm differential                       |
+----------------------------+--------+---------------------------------------------------------------------+
| CKIP, CKIN                 | in     | 800 MHz data clock from the host, differential                      |
+----------------------------+--------+---------------------------------------------------------------------+
| CKQP, CKQN                 | in     | 800 MHz edge clock, in quadrature with CKIP and CKIN                |
+----------------------------+--------+---------------------------------------------------------------------+
| IREF                       | in     | reference current of 100 uA, sourced into the pin                   |
+----------------------------+--------+---------------------------------------------------------------------+
| CAL                        | in     | high in calibration, opens the CTLE input switches                  |
+----------------------------+--------+---------------------------------------------------------------------+
| RSTN                       | in     | deserialiser divider reset, low active, retimed by two CKI flops    |
+----------------------------+--------+---------------------------------------------------------------------+
| TAPnS, TAPn_5 .. TAPn_0    | in     | code of tap n (1, 2, 3)                                             |
+----------------------------+--------+---------------------------------------------------------------------+
| TRIMSx, TRIMx_5 .. TRIMx_0 | in     | trim code of slicer x (DE, DO, EE, EO)                              |
+----------------------------+--------+---------------------------------------------------------------------+
| D_7 .. D_0                 | out    | data bits, D_0 the earliest, launched on the falling edge of CK200  |
+----------------------------+--------+---------------------------------------------------------------------+
| E_7 .. E_0                 | out    | edge bits, E_i the edge between D_i and D_i+1                       |
+----------------------------+--------+---------------------------------------------------------------------+
| CK200                      | out    | word clock, 200 MHz                                                 |
+----------------------------+--------+---------------------------------------------------------------------+
| SUMP, SUMN                 | out    | summer output, for the benches that measure eye and crossings       |
+----------------------------+--------+---------------------------------------------------------------------+
| VDD, VSS                   | supply | 1.2 V supply and ground                                             |
+----------------------------+--------+---------------------------------------------------------------------+

The ports of rx_logic that face the slice are listed in the following table. The register port, the
status outputs and CK100 are described in the document "Receive slice logic (RTL)".

+-----------------------+------+----------------------------+--------------------------------------+
| rx_logic port         | Dir  | Slice pin                  | Function                             |
+=======================+======+============================+======================================+
| CK200                 | in   | CK200                      | D and E are captured on its rising   |
|                       |      |                            | edge                                 |
+-----------------------+------+----------------------------+--------------------------------------+
| D[7:0], E[7:0]        | in   | D_7 .. D_0, E_7 .. E_0     | data and edge bytes                  |
+-----------------------+------+----------------------------+--------------------------------------+
| RSTN                  | in   | none                       | logic reset, low active (Section     |
|                       |      |                            | 8.1)                                 |
+-----------------------+------+----------------------------+--------------------------------------+
| TAPnS, TAPn[5:0]      | out  | TAPnS, TAPn_5 .. TAPn_0    | tap codes, held at zero in CAL       |
+-----------------------+------+----------------------------+--------------------------------------+
| TRIMS_x, TRIM_x[5:0]  | out  | TRIMSx, TRIMx_5 .. TRIMx_0 | trim code of slicer x                |
+-----------------------+------+----------------------------+--------------------------------------+
| CAL                   | out  | CAL                        | high in the CAL state                |
+-----------------------+------+----------------------------+--------------------------------------+

4. Registers
============

The logic holds 16-bit registers on CK100. They are summarised in the following table, and their
fields and access are given in the document "Receive slice logic (RTL)", Section 7. Codes read as
two's complement, and an override holds its enable in bit 15.

+--------------+------------------------+-------+--------------------------------------------------------------+
| Address      | Name                   | Reset | Function                                                     |
+==============+========================+=======+==============================================================+
| 0x00         | CTRL                   | 0     | RESTART and PRBS_CLEAR, self-clearing                        |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x01         | STATUS                 | n/a   | sequencer state, calibration and adaptation flags, PRBS lock |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x02         | DEAD_ZONE              | 32    | accumulator threshold of the tap loops                       |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x03         | CAL_SAMPLES            | 256   | decisions a trim search step                                 |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x04         | CAL_TIMEOUT            | 128   | search steps before CAL_FAIL                                 |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x05         | BLANK                  | 4     | words skipped at each step start and trim step               |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x06         | ADAPT_LENGTH           | 8192  | words voted in ADAPT (131,072 UI)                            |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x07         | ADAPT_SETTLE           | 4096  | words the codes must hold still (65,536 UI)                  |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x08 .. 0x0D | TAPn_CODE, TRIM_x_CODE | 0     | codes of tap-1, tap-2 and the trims, read only               |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x0E         | TAP3_CODE              | 0     | code of tap-3, read only                                     |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x10 .. 0x15 | TAPn_OVR, TRIM_x_OVR   | 0     | overrides of the codes at 0x08 .. 0x0D                       |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x16         | TAP3_OVR               | 0     | override of tap-3, held at zero for a two-tap slice          |
+--------------+------------------------+-------+--------------------------------------------------------------+
| 0x18         | PRBS_ERRORS            | 0     | PRBS7 error count, saturating                                |
+--------------+------------------------+-------+--------------------------------------------------------------+

5. Operating conditions
=======================

The slice is specified under the conditions in the following table. The clocks, the reference
current and the line signal come from the bench. Clock recovery is in the host, so the phase of CKI
is chosen by the model's scan of the adapted eye in 1/16 UI steps, and the lane bench delays the
bench clocks by it.

+--------------------------+------------------------------------------------------------------------+
| Parameter                | Value                                                                  |
+==========================+========================================================================+
| Supply VDD               | 1.2 V +-5 % (1.14 to 1.26 V)                                           |
+--------------------------+------------------------------------------------------------------------+
| Temperature              | -40 to 125 C                                                           |
+--------------------------+------------------------------------------------------------------------+
| Data rate                | 1.6 Gb/s NRZ, UI 625 ps                                                |
+--------------------------+------------------------------------------------------------------------+
| Data and edge clocks     | 800 MHz I/Q, 0 to VDD through 50 ohm, 40 ps edges (10 to 90 %)         |
+--------------------------+------------------------------------------------------------------------+
| Reference current IREF   | 100 uA                                                                 |
+--------------------------+------------------------------------------------------------------------+
| Line driver              | 800 mVppd into 100 ohm, 50 ohm a side, 80 ps edges, common mode 0.9 V  |
+--------------------------+------------------------------------------------------------------------+
| Pad capacitance          | 200 fF at each end of the channel                                      |
+--------------------------+------------------------------------------------------------------------+
| Channel                  | board trace with two vias and a connector, 14.0 dB at 800 MHz          |
+--------------------------+------------------------------------------------------------------------+
| Test pattern             | PRBS7 (PRBS15 in the model only)                                       |
+--------------------------+------------------------------------------------------------------------+

The corners of process, passives, supply and temperature are given in the following table. The
sign-off runs each bench at all three. The block decks were also run once at four crossed corners,
which the document "Block benches at crossed corners" reports.

+---------+------+------------+----------+-----------+
| Corner  | MOS  | R, C, HBT  | VDD (V)  | Temp (C)  |
+=========+======+============+==========+===========+
| tt      | tt   | typical    | 1.20     | 25        |
+---------+------+------------+----------+-----------+
| ss      | ss   | wcs        | 1.14     | 125       |
+---------+------+------------+----------+-----------+
| ff      | ff   | bcs        | 1.26     | -40       |
+---------+------+------------+----------+-----------+

The channel is the project's own scikit-rf model of a 3 mil stripline in half-ounce copper with a
via at each end and a connector, its length solved for 14.0 dB of loss at 800 MHz. It is fitted for
SPICE with its bulk delay in a lossless line, and one instance is used for each side. No compliance
with any standard is claimed.

6. Results
==========

The slice carries PRBS7 through pads and the 14 dB channel without an error at tt, ss and ff on
transistors, with an eye at the summer output at least 308 mV high and 0.90 UI wide and a crossing
spread of 0.099 to 0.137 UI after adaptation of the three taps. Every row of the specification is
met except tap1_at_edge at tt and ss (Section 15). The summer and tap-1 generator are simulated from
their extracted layout (capacitance only) and every other block, tap3 included, from its schematic
with estimated wire loads. The tap and trim codes are those that the SystemVerilog logic found on
the model at each corner. The figures of this section come from one whole CI run on a fresh clone
of commit fdb50d8, which shared the machine with other simulations. Where a figure moved the wrong
way against the CI run of commit b1918eb, the last one of the two-tap slice, the text below its
table says so.

6.1 Rows of the specification
-----------------------------

Every row of the specification, binding and stretch, is given with its limit in the following table.
In the source column, lane is the transistor lane through pads and channel, blocks the block decks,
and slicer the slicer bench, worst of 20 mismatch samples, all three with the extracted summer and
the other blocks as schematics. Summer is the summer and tap-1 generator alone from their extracted
layout, model the NumPy model, logic the RTL trained on the model, RTL the logic bench in Icarus,
and flow the logic's OpenROAD flow. A corner at which the row is not run is marked n/a.

+----------------------------+-------------+----------+----------+----------+--------------+----------+
| Row (unit)                 | Limit       | tt       | ss       | ff       | Source       | Run      |
+============================+=============+==========+==========+==========+==============+==========+
| prbs_tt, prbs_every_corner | 0           | 0        | 0        | 0        | lane         | fdb50d8  |
| (errors)                   |             |          |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| prbs_bits (bits)           | >= 127      | 131      | 130      | 134      | lane         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| eye_height (mV)            | >= 60       | 309      | 308      | 334      | lane         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| eye_width (UI)             | >= 0.45     | 0.94     | 0.90     | 0.94     | lane         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| eye_width_stretch (UI)     | >= 0.55     | 0.94     | 0.90     | 0.94     | lane         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| edge_jitter (UI pk-pk)     | <= 0.2      | 0.105    | 0.137    | 0.099    | lane         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| energy (pJ/bit)            | <= 10 at tt | 7.53     | 6.22     | 9.24     | lane         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| model_agreement (%)        | <= 20       | 6.9      | 1.4      | 4.1      | model, lane  | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_loop (ps)             | <= 625      | 340      | 396      | 299      | blocks       | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_at_edge (%)           | >= 90       | 86.2     | 64.9     | 90.7     | blocks       | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| slicer_offset (mV)         | <= 10       | 3.80     | 4.79     | 5.20     | slicer       | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap_convergence (UI)       | <= 65,536   | 3,872    | 4,272    | 2,768    | logic, model | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| model_ber (log10)          | <= -12      | -4,965   | -3,941   | -5,936   | model        | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_settle (ps)           | <= 250      | 219.6    | 225.1    | 191.8    | summer       | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| logic_bench (failures)     | 0           | 0        | n/a      | n/a      | RTL          | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| logic_cases (cases run)    | >= 6        | 11       | n/a      | n/a      | RTL          | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| logic_reset (unknown bits) | 0           | 0        | n/a      | n/a      | RTL          | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| flow_routed (violations)   | 0           | 0        | n/a      | n/a      | flow         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| flow_derate (%)            | >= 5        | 5        | n/a      | n/a      | flow         | fdb50d8  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| setup_slow, hold_slow (ns) | >= 0        | 0.905,   | n/a      | n/a      | flow         | fdb50d8  |
|                            |             | 0.288    |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| setup_fast, hold_fast (ns) | >= 0        | 2.175,   | n/a      | n/a      | flow         | fdb50d8  |
|                            |             | 0.122    |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+

The stretch rows eye_width_stretch and model_ber are printed and gate nothing. The energy row binds
at tt only, and the ss and ff figures are printed without a limit. The flow's six rows run once and
time the slow and fast Liberty corners themselves. They require no detailed-route violation, a
derate of at least 5 %, and no negative setup or hold slack at either corner. tap1_settle times
each tap-1 step from the zero crossing of the latch's differential output.

Against the CI run of commit b1918eb the following rows moved the wrong way, each still inside its
limit.

* eye_height fell from 326, 318 and 336 mV to 309, 308 and 334 mV. With TAP3 held at 0 the lane
  at tt gives 320 mV (make lane-2tap, Section 6.2), so about 6 mV comes from the summer's lower
  common mode and bandwidth with tap-3's current and drains on its loads (Section 6.3), and about
  11 mV from tap-3's code at tt.
* edge_jitter rose from 0.090 to 0.105 UI at tt and from 0.093 to 0.099 UI at ff, and fell from
  0.148 to 0.137 UI at ss. At tt the rise comes with tap-3's code from the model's rule, since the
  lane with TAP3 held at 0 gives 0.090 UI (Design failures, section 57). The cause at ff was not
  traced.
* energy rose from 7.2, 6.0 and 8.8 pJ/bit, through tap-3's DAC current, its bias output and its
  retiming flops with their load on CKIE and CKIEB (Section 7). With TAP3 held at 0 the lane at tt
  takes 7.55 pJ/bit, so the cost is the circuit's and not the code's.
* tap1_settle rose from 218.2, 222.6 and 189.9 ps, and tap1_loop by 1 to 2 ps, with tap-3's drains
  on the summer output.
* model_agreement rose from 6.3 to 6.9 % at tt, model_ber from -5,285 to -4,965 at tt, and
  tap_convergence from 2,560 to 2,768 UI at ff.
* tap1_at_edge fell from 90.9 to 90.7 % at ff, and prbs_bits from 135 to 134 at ff, where the pulse
  now takes 8 UI to settle instead of 7.
* setup_slow fell from 0.967 to 0.905 ns with the larger logic (Section 9).

The row tap1_at_edge is not met at tt and ss and stands open (Section 15). The model takes the
measured settled shares of the tap-1, tap-2 and tap-3 steps at the edge instant, so the codes that
the lane runs allow for them. The model's crossing spread counts only the channel's ISI with the
taps at those shares, and in this CI run the lane's edge jitter lies 0.085, 0.116 and 0.069 UI above
it at tt, ss and ff, inside a window that still held the slice's start-up (Design failures, section
59). ``make lane-explain`` reruns a finished lane deck once for each case, beside the model's spread
for the same codes and bits: the data inverted, the edge slicers held, each tap at code 0 and every
tap at code 0. The lane as run is judged on its own waveform. Each case also gives the mean crossing
of rising and of falling transitions and a fit of each crossing's phase to the mean of the last 16
decided bits (a baseline wander).

The lane bench of signoff/lane.toml was run alone at tt and at ss on commit 2daab90 (transistor
lane with the extracted summer, window after the 64-bit preamble), and ``make lane-explain
CORNER=tt`` and ``CORNER=ss`` of the same commit gave the figures in the following table. Each cell
holds the lane's edge jitter, the model's spread and the lane's rising-minus-falling split, in UI.

+----------------------------------+----------------------------+----------------------------+
| Case                             | tt                         | ss                         |
+==================================+============================+============================+
| as run                           | 0.031 / 0.020 / +0.0019    | 0.081 / 0.021 / +0.0034    |
+----------------------------------+----------------------------+----------------------------+
| data inverted                    | 0.031 / 0.020 / -0.0010    | 0.079 / 0.021 / +0.0007    |
+----------------------------------+----------------------------+----------------------------+
| edge slicers held                | 0.031 / 0.020 / +0.0018    | 0.079 / 0.021 / +0.0035    |
+----------------------------------+----------------------------+----------------------------+
| tap-1 at code 0                  | 0.061 / 0.048 / -0.0009    | 0.121 / 0.086 / -0.0044    |
+----------------------------------+----------------------------+----------------------------+
| tap-2 at code 0                  | 0.085 / 0.066 / -0.0021    | 0.152 / 0.069 / -0.0041    |
+----------------------------------+----------------------------+----------------------------+
| tap-3 at code 0                  | 0.036 / 0.033 / +0.0015    | 0.108 / 0.033 / +0.0016    |
+----------------------------------+----------------------------+----------------------------+
| every tap at code 0              | 0.117 / 0.105 / -0.0043    | 0.162 / 0.146 / -0.0068    |
+----------------------------------+----------------------------+----------------------------+

Every case ran without a bit error. Inverting the data reverses a split made by the pattern and
keeps one made by the circuit, so half the sum of the splits as run and inverted, 0.0004 UI at tt
and 0.0020 UI at ss, stays with the circuit. The edge slicers' kickback adds nothing measurable.
At tt the lane lies 0.011 UI above the model, and the wander fit of the lane as run has a
correlation of -0.89 and a slope of -0.026 UI per unit of the bits' mean, and leaves 0.016 UI. At
ss the lane lies 0.059 UI above the model and the fit (correlation -0.14) leaves 0.078 UI, so that
excess is not wander. With tap-1 at code 0 the excess falls to 0.035 UI and with every tap at 0 to
0.016 UI, while tap-2 or tap-3 alone at 0 leaves 0.083 and 0.074 UI, so most of it at ss comes with
tap-1's step.

6.2 Lane figures
----------------

In the CI run of this section eye and crossings were measured after a settling preamble, the UI
after which the slice's pulse response stays under 1 % of its main cursor (3 UI at tt, 4 at ss and 8
at ff), with the driver at the first bit's level before the data. That window held the slice's
start-up (Design failures, section 59). From commit 2daab90 the driver holds electrical idle until
the data start, and eye and crossings are measured from bit 64 of the PRBS7 data, or from the
pulse's settling UI where that is later. The bits are compared from a start set by the channel's
delay and the deserialiser latency measured in the run. The codes that the logic found on the model
and the lane's further figures from the CI run are given in the following table.

+----------------------------------------------------+---------------+---------------+---------------+
| Figure                                             | tt            | ss            | ff            |
+====================================================+===============+===============+===============+
| tap codes TAP1 / TAP2 / TAP3 (none saturated)      | -36 / -19 /   | -36 / -19 /   | -24 / -11 /   |
|                                                    | -9            | -8            | -2            |
+----------------------------------------------------+---------------+---------------+---------------+
| trim codes DE / DO / EE / EO                       | 0 / 0 / 1 / 0 | 0 / 0 / 1 / 0 | 0 / 0 / 0 / 0 |
+----------------------------------------------------+---------------+---------------+---------------+
| model crossing spread, PRBS7 / all histories (UI)  | 0.020 / 0.055 | 0.021 / 0.053 | 0.030 / 0.075 |
+----------------------------------------------------+---------------+---------------+---------------+
| model eye height over PRBS7, noise-free (mV)       | 330           | 304           | 347           |
+----------------------------------------------------+---------------+---------------+---------------+
| lane mean crossing from the edge clock (UI)        | +0.008        | -0.017        | -0.002        |
+----------------------------------------------------+---------------+---------------+---------------+
| lane bits sent / compared                          | 150 / 131     | 151 / 130     | 155 / 134     |
+----------------------------------------------------+---------------+---------------+---------------+
| lane deserialiser latency (UI)                     | 10.3          | 10.9          | 10.0          |
+----------------------------------------------------+---------------+---------------+---------------+
| edge slicer's sampling delay after its clock (ps)  | 22.4          | 8.1           | 18.9          |
+----------------------------------------------------+---------------+---------------+---------------+
| lane edge bits checked / disagreeing               | 101 / 0       | 75 / 0        | 114 / 0       |
+----------------------------------------------------+---------------+---------------+---------------+
| lane deck CPU seconds a bit (CI run of 235ae6e)    | 2.4           | 2.0           | 2.7           |
+----------------------------------------------------+---------------+---------------+---------------+

Against the CI run of commit b1918eb the model's eye over PRBS7 fell from 346 to 330 mV at tt and
from 354 to 347 mV at ff. At tt it is 337 mV with TAP3 held at 0, so most of the fall comes with the
circuit (the summer's lower gain and bandwidth, Section 6.3) and the rest with tap-3's code. The
model's crossing spread over PRBS7 fell from 0.032 to 0.020 UI at tt and from 0.038 to 0.021 UI at
ss with tap-3 in the rule. At ff, where tap-3 settles at -2 and tap-1 moved from -26 to -24, it
rose from 0.029 to 0.030 UI, and over every history from 0.073 to 0.075 UI.

The lane with the window after the preamble is given beside the same lane with the earlier window
in the following table. Each column is the lane bench of signoff/lane.toml run alone at one corner
(transistor lane, extracted summer) on a shared machine. The crossing means and the summer mean of
commit 09ddd97 were measured afterwards on its waveform with the functions of commit 2daab90.

+----------------------------------------------------+---------------+---------------+---------------+
| Figure                                             | tt, 09ddd97   | tt, 2daab90   | ss, 2daab90   |
+====================================================+===============+===============+===============+
| first compared bit / bits sent                     | 3 / 150       | 64 / 211      | 64 / 211      |
+----------------------------------------------------+---------------+---------------+---------------+
| errors / bits compared                             | 0 / 131       | 0 / 134       | 0 / 134       |
+----------------------------------------------------+---------------+---------------+---------------+
| eye height (mV) / eye width (UI)                   | 308.9 / 0.940 | 328.2 / 0.972 | 321.0 / 0.922 |
+----------------------------------------------------+---------------+---------------+---------------+
| edge jitter (UI)                                   | 0.1049        | 0.0311        | 0.0805        |
+----------------------------------------------------+---------------+---------------+---------------+
| mean crossing, rising / falling (UI)               | +0.021 /      | +0.0088 /     | -0.0131 /     |
|                                                    | -0.005        | +0.0069       | -0.0165       |
+----------------------------------------------------+---------------+---------------+---------------+
| rising minus falling (UI)                          | +0.0255       | +0.0019       | +0.0034       |
+----------------------------------------------------+---------------+---------------+---------------+
| summer output's mean at the data instants (mV)     | -11.2         | -4.2          | -4.0          |
+----------------------------------------------------+---------------+---------------+---------------+
| energy (pJ/bit)                                    | 7.53          | 7.55          | 6.26          |
+----------------------------------------------------+---------------+---------------+---------------+
| model agreement (%)                                | 6.9           | 0.6           | 5.4           |
+----------------------------------------------------+---------------+---------------+---------------+
| lane deck (CPU-s)                                  | 404           | 541           | 508           |
+----------------------------------------------------+---------------+---------------+---------------+

The tap codes are those of the CI run, -36 / -19 / -9 at tt and -36 / -19 / -8 at ss.

The two-tap slice is run on the three-tap circuit by ``make lane-2tap``, in which the model adapts
two taps and the logic holds TAP3 at 0 through TAP3_OVR. Its lane at tt is given beside the CI
lane at tt in the following table (``make lane-2tap CORNER=tt``, circuits of commit fdb50d8, summer
extracted, other blocks schematic).

+----------------------------------------------------+-------------------+-------------------+
| Figure at tt                                       | TAP3 held at 0    | three taps (CI)   |
+====================================================+===================+===================+
| errors / bits compared                             | 0 / 131           | 0 / 131           |
+----------------------------------------------------+-------------------+-------------------+
| eye height (mV) / eye width (UI)                   | 319.7 / 0.946     | 308.9 / 0.940     |
+----------------------------------------------------+-------------------+-------------------+
| edge jitter (UI) / mean crossing (UI)              | 0.0898 / +0.008   | 0.1049 / +0.008   |
+----------------------------------------------------+-------------------+-------------------+
| energy (pJ/bit)                                    | 7.55              | 7.53              |
+----------------------------------------------------+-------------------+-------------------+
| tap codes TAP1 / TAP2 / TAP3                       | -36 / -19 / 0     | -36 / -19 / -9    |
+----------------------------------------------------+-------------------+-------------------+
| model crossing spread, PRBS7 / all histories (UI)  | 0.033 / 0.068     | 0.020 / 0.055     |
+----------------------------------------------------+-------------------+-------------------+
| model eye height over PRBS7 (mV) / agreement (%)   | 337 / 5.4         | 330 / 6.9         |
+----------------------------------------------------+-------------------+-------------------+
| tap convergence (UI)                               | 4,128             | 3,872             |
+----------------------------------------------------+-------------------+-------------------+

Tap-3 at -9 narrows the model's crossings and widens the lane's, although its step at the data and
edge instants is as designed. The effect in the lane lines up with d[i-2] and is not held by the
model, and its cause was not found (Design failures, section 57).

The edge-bit check compares each edge sample with the sign of the summer output where the edge
slicer samples it, at the slicer's own CKQ or CKQB edge in the run plus its sampling delay, wherever
that output lies 20 mV or more from threshold. Every judged edge bit agrees at the three corners.
The sampling delay comes from benches/slicer_aperture.sp, an edge slicer clocked by the whole clock
buffer after a decision of its own, its input ramped at 0.7 mV/ps. At ss the lane's own decisions
put the flip about 20 ps earlier than that delay, and no judged bit falls in the gap (Section 15).
No row judges the check.

6.3 Block figures
-----------------

The block figures behind the model are given in the following table, from the block decks of the
same run (summer extracted, other blocks schematic).

+----------------------------------------------------+---------------+---------------+---------------+
| Figure                                             | tt            | ss            | ff            |
+====================================================+===============+===============+===============+
| pad capacitance at 1 GHz (fF)                      | 202           | 218           | 185           |
+----------------------------------------------------+---------------+---------------+---------------+
| termination (ohm differential)                     | 99.6          | 105.8         | 93.6          |
+----------------------------------------------------+---------------+---------------+---------------+
| CTLE gain at DC / 800 MHz (dB)                     | -9.6 / +4.1   | -10.2 / +4.2  | -9.1 / +3.4   |
+----------------------------------------------------+---------------+---------------+---------------+
| CTLE / summer output CM (V)                        | 0.89 / 0.85   | 0.85 / 0.82   | 0.93 / 0.88   |
+----------------------------------------------------+---------------+---------------+---------------+
| summer gain / bandwidth (GHz)                      | 1.86 / 3.71   | 1.63 / 3.41   | 2.05 / 4.03   |
+----------------------------------------------------+---------------+---------------+---------------+
| summer tail / tap-1 DAC / tap-3 DAC headroom,      | 115 / 152 /   | 82 / 57 / 72  | 142 / 225 /   |
| VDS - VDSAT (mV)                                   | 155           |               | 232           |
+----------------------------------------------------+---------------+---------------+---------------+
| TAP1 / TAP2 / TAP3 LSB at the summer output (mV)   | 2.06 / 1.05 / | 1.86 / 0.95 / | 2.29 / 1.17 / |
|                                                    | 0.60          | 0.54          | 0.67          |
+----------------------------------------------------+---------------+---------------+---------------+
| DE latch in the loop, 30 mV, differential crossing | 153           | 203           | 116           |
| (ps)                                               |               |               |               |
+----------------------------------------------------+---------------+---------------+---------------+
| CKID after the DE latch's crossing, 30 mV (ps)     | -0.6 to 1.6   | 10.6 to 12.5  | 0.2 to 1.6    |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-1 source node float / return to 10 % (mV / ps) | 437 / 37      | 443 / 45      | 413 / 29      |
+----------------------------------------------------+---------------+---------------+---------------+
| CKIE after CKI, worst edge (ps)                    | 74.3          | 76.3          | 67.4          |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-2 settled at CKQ, 30 mV (%)                    | 100.5         | 63.5          | 102.3         |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3 settled at CKQ, 30 mV, tap-1 and tap-2 at 0  | 99.6          | 96.0          | 98.3          |
| (%)                                                |               |               |               |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3 select clock after CKI or CKIB (ps)          | 67.2          | 67.2          | 65.1          |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3 retimed bit after its clock edge (ps)        | 162.9         | 229.2         | 113.9         |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3 retimed bit after its pairs are deselected   | 97.2          | 138.6         | 71.7          |
| (ps)                                               |               |               |               |
+----------------------------------------------------+---------------+---------------+---------------+
| slicer trim range / LSB at 0.80 V (mV)             | +99/-95 /     | +-62 / 0.99   | +-143 / 2.28  |
|                                                    | 1.57          |               |               |
+----------------------------------------------------+---------------+---------------+---------------+
| slicer hysteresis / kickback (mV)                  | 4.4 / 121     | 5.3 / 95      | 7.3 / 152     |
+----------------------------------------------------+---------------+---------------+---------------+
| slicer noise / front-end noise at the slicers (mV) | 0.49 / 0.84   | 0.58 / 0.83   | 0.46 / 0.81   |
+----------------------------------------------------+---------------+---------------+---------------+
| CKI random jitter from the clock buffer (ps rms)   | 0.16          | 0.27          | 0.10          |
+----------------------------------------------------+---------------+---------------+---------------+

The tap-3 figures come from tap1_loop.sp with tap-1 and tap-2 at code 0, so the summer output
carries tap-3's step alone. Its select clock is CKIE after CKI (or CKIEB after CKIB), its retimed
bit changes after the rising edge of its own clock, and that change must come after the falling
edge of the other select clock, which deselects the pairs that the bit drives. That margin is the
last tap-3 row, and it must stay positive.

Against the CI run of commit b1918eb, tap-3's constant-sum current lowered the summer output CM
from 0.88, 0.84 and 0.91 V, and tap-3's drains on the summer's loads lowered its bandwidth from
3.87, 3.56 and 4.20 GHz and its gain from 1.89, 1.65 and 2.08. The tap LSBs fell by about 1.5 %
with the gain, and the tail and tap-1 DAC headroom by 1 to 3 mV. CKIE came 4.7, 7.3 and 2.9 ps
later with tap-3's load of 26 fF a phase, 76.3 ps at ss against its window of 60 to 80 ps. Tap-2's
share at CKQ at ss fell from 66 to 63.5 %, and CKID's lead at tt grew from 0.5 to 0.6 ps. The
front-end noise at the slicers fell by about 2 %, and tap-1's source node floats 14 to 25 mV less.

The trim LSB at 0.80 V varies 2.31 times from ss to ff. At the summer's own common mode, where the
slicers sit in the lane, it varied 1.97 times with the summer's earlier tail (0.735 mV at ss and
1.447 mV at ff, slicer decks of Design failures, section 11), and was not read again at the
higher common mode of the matched tail.

6.4 Simulation cost
-------------------

The whole CI run on a fresh clone of commit 235ae6e, alone on the machine, took 16.4 minutes of wall
time on 8 cores, 93.4 CPU-minutes of ``signoff run`` over both configurations and 1.3 CPU-minutes of
tests, against the CI budget of 30 minutes, 150 CPU-minutes and 5 CPU-minutes. Its lane and block
figures equal those of the CI run of commit fdb50d8 that this datasheet quotes. In that run the lane
deck cost 2.0 to 2.7 CPU-s a bit, set by device evaluation at about 220 Newton iterations a bit, the
step response one run of 65 to 94 CPU-s on the deserialiser's input stage, the block decks of a lane
bench 132 to 148 CPU-s, and a slicer mismatch sample 17 to 63 CPU-s. The machine's speed has varied
by about 1.5 times between runs of the same decks (Design failures, section 38). The README gives
the CPU of each bench.

7. Energy per bit by block
==========================

The energy at tt is split by block in the following table. Each block figure is the supply current
or power that the block's deck measures at tt in the blocks bench of the CI run of commit fdb50d8
(summer extracted, other blocks schematic), converted at 1.2 V and 1.6 Gb/s. Each deck runs its
block with the loads and in the quiescent or clocked state of that deck, so the sum is an
estimate. What has no block figure is given as the difference to the lane's total.

+----------------------------+----------------------------------------------------+--------+---------+
| Block                      | Block figure at tt                                 | mW     | pJ/bit  |
+============================+====================================================+========+=========+
| CTLE                       | ctle_supply_ma 2.372 mA, its VSS current with its  | 2.846  | 1.78    |
|                            | 0.10 mA bias input                                 |        |         |
+----------------------------+----------------------------------------------------+--------+---------+
| summer, tap-1 generator,   | summer_supply_ma 3.465 mA, their common VDD pin at | 4.159  | 2.60    |
| tap2 and tap3              | code 0, with tap-3's retiming flops at rest        |        |         |
+----------------------------+----------------------------------------------------+--------+---------+
| four slicers               | slicer_power_uw 320.2 uW each, clocked at 800 MHz  | 1.281  | 0.80    |
+----------------------------+----------------------------------------------------+--------+---------+
| clock buffer               | clkbuf_power_uw 2562 uW, loaded by four slicers,   | 2.562  | 1.60    |
|                            | the tap selectors and tap-3's 26 fF a phase        |        |         |
+----------------------------+----------------------------------------------------+--------+---------+
| bias outputs to summer,    | bias_ib_sum_ua, bias_ib_tap1_ua, bias_ib_tap2_ua   | 0.486  | 0.30    |
| tap-1, tap-2 and tap-3     | and bias_ib_tap3_ua, 405.3 uA drawn from VDD       |        |         |
+----------------------------+----------------------------------------------------+--------+---------+
| sum of the block figures   |                                                    | 11.33  | 7.08    |
+----------------------------+----------------------------------------------------+--------+---------+
| lane total                 | energy_pj_per_bit, lane, CI run of fdb50d8         | 12.06  | 7.53    |
+----------------------------+----------------------------------------------------+--------+---------+
| rest, as the difference    | deserialiser, four slice buffers, reference and    | 0.72   | 0.45    |
|                            | replica branches of the bias, switching that the   |        |         |
|                            | block decks do not see                             |        |         |
+----------------------------+----------------------------------------------------+--------+---------+

The lane's total counts the 100 uA of IREF at VDD (0.075 pJ/bit), which the rest therefore holds.
The logic's power was not computed, because its flow skips the power report, and it is not in the
figure.

Against the CI run of commit b1918eb the lane's total rose from 7.21 to 7.53 pJ/bit. The summer's
pin rose from 3.206 mA with tap-3's current, the bias outputs from 304.8 uA with IB_TAP3, and the
clock buffer from 2518 uW with tap-3's load on CKIE and CKIEB.

8. Adaptation and calibration
=============================

After reset the logic calibrates the four slicers, adapts the three taps and then holds the codes. The
steps run on the 100 MHz word clock, and a word is 16 UI (10 ns).

8.1 Reset and sequence
----------------------

RSTN of the slice resets the deserialiser's divider and is retimed by two CKI flops. The logic's
reset asserts asynchronously and is released by two flops in each clock domain, at least four CK200
cycles after the divider has started. A RESTART write to CTRL returns the sequencer to RESET from
any state. The states of train_seq are given in the following table, and the state can be read in
STATUS.

+------+--------+----------------------------------+--------------------------------+------------------+
| Code | State  | Activity                         | Exit                           | Bound            |
+======+========+==================================+================================+==================+
| 0    | RESET  | words discarded while the        | to CAL                         | 16 words         |
|      |        | deserialiser output fills, codes |                                |                  |
|      |        | at zero                          |                                |                  |
+------+--------+----------------------------------+--------------------------------+------------------+
| 1    | CAL    | CAL high, taps held at zero,     | to ADAPT when all four         | CAL_TIMEOUT      |
|      |        | four trim searches               | searches have stopped, to FAIL | steps of each    |
|      |        |                                  | if any failed                  | search           |
+------+--------+----------------------------------+--------------------------------+------------------+
| 2    | ADAPT  | tap adaptation from zero codes   | to RUN, with adapt_timeout set | ADAPT_LENGTH     |
|      |        |                                  | if the taps have not settled   | words            |
+------+--------+----------------------------------+--------------------------------+------------------+
| 3    | RUN    | codes held, PRBS7 checker        | none                           | none             |
|      |        | counting                         |                                |                  |
+------+--------+----------------------------------+--------------------------------+------------------+
| 4    | FAIL   | trims held as found              | RESTART only                   | none             |
+------+--------+----------------------------------+--------------------------------+------------------+

8.2 Offset calibration
----------------------

In CAL the CTLE's input switches open and its gates are tied to VCM, so the trim search covers the
offset of the whole chain of CTLE, summer and slicer. The taps are held at zero because a tap would
feed each decision back into the slicer input and bias the search. In offset_cal the ones of each
slicer are counted over CAL_SAMPLES decisions at its present trim. More than half ones steps the
trim down one LSB, and fewer steps it up. The search stops after two changes of direction, or at an
exact tie, and keeps the code measured. It fails and sets its bit of CAL_FAIL if a step would pass
+-63 or if CAL_TIMEOUT steps pass. BLANK words are skipped at the start and after each step, so that
no word sampled at the old trim is counted. A failed calibration always ends in FAIL and never in
RUN.

8.3 Tap adaptation
------------------

For each transition D[i] != D[i+1] of a word, dfe_adapt takes the votes vote1 = E[i] x D[i],
vote2 = E[i] x D[i-1] and vote3 = E[i] x D[i-2], with bits taken as +-1. The gearbox keeps D[15:13]
and E[15] of the previous word, so the transition between two words is voted on like any other. Each tap has a signed
accumulator. When it reaches +DEAD_ZONE or -DEAD_ZONE the code moves one LSB that way and the
accumulator clears. A code that would pass +-63 stays where it is and sets its saturation flag. The
loop settles where early and late crossings balance, which puts the crossings on the edge clock.

When ADAPT ends, the taps count as settled if no code has spanned more than three codes over
the last ADAPT_SETTLE words. Otherwise adapt_timeout is set and the sequencer still enters RUN with
the codes reached, because they are the best estimate that the loop has, and the host can read the
flag and retrain. An overridden tap holds its accumulator and code, and a two-tap slice is run with
TAP3_OVR holding tap-3 at zero.

8.4 PRBS check
--------------

The PRBS7 checker (prbs7_chk) takes the 16 data bits of each word, D[0] first, against
x^7 + x^6 + 1. Out of lock it predicts each bit from the seven before it, and it locks after a word
with no miss. In lock it runs a generator of its own, so each received error counts once. A word
with 8 or more misses drops the lock and its misses are not counted. PRBS_ERRORS saturates at 65,535
and is cleared by PRBS_CLEAR. The transistor lane does not simulate the logic, so the lane bench
compares its bits with those sent, and the checker is verified by the logic bench.

9. Changes from the published design
====================================

The adaptation rule is that of "A minimum jitter-based adaptive decision feedback equaliser for Gbps
serial links" (Section 2.1). That design integrates each error flag on a capacitor through a charge
pump, and the capacitor voltages set the tail currents of the tap generators, with 1 pF for tap-1
and 5 pF for tap-2 (Sections 2.1 and 2.2). Its dead zone is a band about the threshold at the
crossing instant inside which no error is flagged (Section 2.3). In this slice a signed accumulator
in SystemVerilog counts the votes and steps a 6-bit code that drives a current DAC. The differences
are given in the following table.

+------------------------+------------------------------------+----------------------------------------+
| Aspect                 | Published design                   | This slice                             |
+========================+====================================+========================================+
| tap control            | charge pump into a capacitor whose | 12-bit signed accumulator, signed      |
|                        | voltage biases the tap tail        | 6-bit code, constant-sum current DAC   |
+------------------------+------------------------------------+----------------------------------------+
| hold between           | capacitor voltage, which droops by | flops, held exactly                    |
| corrections            | leakage                            |                                        |
+------------------------+------------------------------------+----------------------------------------+
| dead zone              | voltage band at the crossing       | net votes (DEAD_ZONE) before each step |
|                        | instant                            |                                        |
+------------------------+------------------------------------+----------------------------------------+
| step size              | pump charge over capacitance       | one DAC LSB                            |
+------------------------+------------------------------------+----------------------------------------+
| error detection        | error detect unit of three         | two edge slicers on CKQ and CKQB,      |
|                        | comparators and gates              | votes in logic                         |
+------------------------+------------------------------------+----------------------------------------+
| taps                   | tap-1 and tap-2                    | tap-1, tap-2 and tap-3                 |
+------------------------+------------------------------------+----------------------------------------+
| tap-2 timing           | explicit delay units               | the opposite half-rate latch, selected |
|                        |                                    | at its pairs' gates by CKIE            |
+------------------------+------------------------------------+----------------------------------------+
| tap-3 timing           | none                               | the buffered DE and DO decisions       |
|                        |                                    | retimed on CKIEB and CKIE, selected at |
|                        |                                    | the pairs' gates as tap-2              |
+------------------------+------------------------------------+----------------------------------------+
| adaptation time        | about 20 ns on a 60 mm channel     | thousands of UI (tap_convergence,      |
|                        | (Section 2.3)                      | Section 6.1)                           |
+------------------------+------------------------------------+----------------------------------------+

The change was made for the following reasons.

* A code in flops holds exactly once adaptation stops, so RUN needs no continuous correction and no
  tap drifts between votes. A capacitor hold droops by leakage, most at 125 C.
* The codes are read back in TAP1_CODE to TAP3_CODE and can be forced through TAP1_OVR to
  TAP3_OVR, so a lane can be run at any code, a two-tap slice is run with TAP3 held at 0, and the
  host can hold or retrain the taps.
* The logic is bit-true with the model's adaptation, so the model trains the real RTL in Icarus at
  each corner and the transistor lane runs the codes that it finds. An analog loop would have to be
  trained on transistors, and at the lane's 2.0 to 2.7 CPU seconds a bit the 131,072 UI of ADAPT
  would take 3.0 to 4.1 CPU-days.
* The step of a charge-pump loop follows the pump current, the capacitor and the tail's
  transconductance over the corners. Here one step is one LSB per DEAD_ZONE net votes, and the
  replica bias keeps the tap-1 LSB within 11 % of its typical value (Section 6.3), so the dead zone
  and the LSB set the loop gain and the dither at each corner.
* The loops are tested as logic. The self-checking bench closes them around the model, the reset
  test checks all output bits, and a planted slip in the pairing of edge and data bits is caught.

The change costs the following.

* The taps are quantised to one LSB (Section 6.3). Once settled, a code dithers by one LSB about the
  balance point, which the dead zone slows but does not stop.
* The votes of a word reach the DACs two words later, behind about 10 UI of deserialiser latency,
  and a code moves at most once a word. A dead zone of 16 left the codes dithering over three codes,
  so the dead zone is 32, and adaptation takes thousands of UI rather than the tens of the published
  loop.
* The logic takes 7,733 standard cells with 572 flops and 104,684 um2 of cells, in a core sized for
  40 % utilisation and filled to 44 % once routed (the flow bench of the CI run of commit fdb50d8).
  Tap-3's accumulator, its registers and the gearbox's longer history added 1,370 cells, 42 flops and 15,452 um2
  against the two-tap logic of the CI run of commit b1918eb, and the setup slack at the slow
  corner fell from 0.967 to 0.905 ns. Its power was not computed.

10. What the technique costs and buys
=====================================

The edge rule settles the taps where the crossings balance about the edge clock, at
c1 = p(+T/2) - p(-T/2), c2 = p(3T/2) and c3 = p(5T/2) of the pulse response p at the summer output,
where T is one UI and the times are taken from the data instant. Zero forcing would instead cancel
the post-cursors at the data instants, h1 = p(T), h2 = p(2T) and h3 = p(3T). On the first lane's tt
pulse the edge rule's taps sat 20 % and 27 % above zero-forcing h1 and h2 and left about 11 % less
worst-case eye height.

On the pulses of the signed-off slice the gap is wider. The CTLE's zero at 122 MHz leaves a long
tail, and the edge rule puts tap-1 at about twice h1 at every corner. The worst-case eye height,
over every pattern, is 23 % lower at tt, 22 % lower at ss and 17 % lower at ff than with
zero-forcing taps. In exchange the crossing spread over PRBS7 is 60 %, 53 % and 40 % smaller at tt,
ss and ff, and over every history 34 %, 33 % and 23 % smaller. The rule needs no error slicer with
a reference level, because the edge samples carry the error, and its crossings are centred on the
edge clock for a clock recovery that works from the same samples. It depends on a tap-1 step
settled at the edge sample (tap1_at_edge) and on the edge slicers' offset, which the EE and EO
trims remove.

The model's figures for both sets of taps at each corner are given in the following table, from the
blocks bench of the CI run of commit fdb50d8. The zero-forcing weights are the cursors h1, h2 and h3
themselves, and its codes are the nearest codes to them, none saturated.

+----------------------------------------------------+---------------+---------------+---------------+
| Figure (model)                                     | tt            | ss            | ff            |
+====================================================+===============+===============+===============+
| tap-1, edge rule / zero forcing (mV)               | -74.1 / -38.5 | -67.0 / -31.7 | -54.9 / -30.6 |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-2, edge rule / zero forcing (mV)               | -19.9 / -15.3 | -18.1 / -22.2 | -12.9 / -7.3  |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3, edge rule / zero forcing (mV)               | -5.4 / -1.4   | -4.3 / -4.7   | -1.3 / +1.8   |
+----------------------------------------------------+---------------+---------------+---------------+
| edge rule's taps against zero forcing, tap-1 /     | 192 / 130 /   | 211 / 81 / 92 | 179 / 177 /   |
| tap-2 / tap-3 (%)                                  | 398           |               | -76           |
+----------------------------------------------------+---------------+---------------+---------------+
| codes, edge rule                                   | -36, -19, -9  | -36, -19, -8  | -24, -11, -2  |
+----------------------------------------------------+---------------+---------------+---------------+
| codes, zero forcing                                | -19, -15, -2  | -17, -23, -9  | -13, -6, +3   |
+----------------------------------------------------+---------------+---------------+---------------+
| worst-case eye height, edge rule (mV)              | 294           | 275           | 308           |
+----------------------------------------------------+---------------+---------------+---------------+
| worst-case eye height, zero forcing (mV)           | 381           | 353           | 371           |
+----------------------------------------------------+---------------+---------------+---------------+
| crossing spread over PRBS7, edge rule / zero       | 0.020 /       | 0.021 /       | 0.030 /       |
| forcing (UI)                                       | 0.049         | 0.045         | 0.051         |
+----------------------------------------------------+---------------+---------------+---------------+
| crossing spread over every history, edge rule /    | 0.055 /       | 0.053 /       | 0.075 /       |
| zero forcing (UI)                                  | 0.084         | 0.079         | 0.098         |
+----------------------------------------------------+---------------+---------------+---------------+

The weights are signed, the code times its LSB for the edge rule. Both spreads use the taps at
their settled shares at the edge sample, as the model does. At ss the edge rule keeps tap-2 below
zero forcing and puts more of the second post-cursor's ISI into tap-1, which is why its codes there
differ most from zero forcing. Tap-3's ratio means little while h3 is a few LSB, and at ff h3 and
the edge-instant cursor c3 have opposite signs (Design failures, section 54).

Against the CI run of commit b1918eb, the two-tap slice, the edge rule's worst-case eye height fell
from 309 to 294 mV at tt and from 313 to 308 mV at ff, and rose from 262 to 275 mV at ss. Its
crossing spread over PRBS7 fell at tt and ss and rose from 0.029 to 0.030 UI at ff (Section 6.2).

11. Equalisation margin
=======================

The equalisation margin is the largest loss of the project's channel family that the slice carries
without an error and with its crossing spread inside the edge_jitter limit. The family is the board
trace of Section 5 with its vias and connector kept and its length solved for each loss at
800 MHz, from 10 to 24 dB in 2 dB steps. The margin of a corner and tap count is the last loss
before the first failing one, walking up from the design loss of 14 dB. A shorter channel that
fails is listed apart and does not bound the margin. The model must also hold its crossing spread
over every history to the edge rule's budget of 0.12 UI (edge_budget), because its spread over
PRBS7 sits well below the lane's. The rule and the runs are described in the document
"Equalisation margin over the channel family".

``make margin`` ran the model at tt and ss with two and with three taps at every loss of the family
(commit 37ab6f6). The blocks bench ran once a corner (summer extracted, other blocks schematic), and
the step deck ran the slice through each channel. Its record names commit 37ab6f6+dirty, because
document edits were not yet committed, and no code was changed. The margins were recomputed at
commit fdb50d8 from the same records by walking up from 14 dB. ``make margin-lane`` (commit fdb50d8)
then ran the transistor lane at tt with two taps (TAP3 held at 0) and with three, at 18 dB, the
three-tap model's margin at tt, and at 16 and 20 dB. The margins are given in the following table.

+--------+------+--------+-------------+------------------------------+---------------------+
| Corner | Taps | Source | Margin (dB) | First failing loss (dB, row) | Failing below 14 dB |
+========+======+========+=============+==============================+=====================+
| tt     | 2    | model  | 16          | 18 (edge_budget)             | none                |
+--------+------+--------+-------------+------------------------------+---------------------+
| tt     | 3    | model  | 18          | 20 (edge_budget)             | none                |
+--------+------+--------+-------------+------------------------------+---------------------+
| ss     | 2    | model  | 18          | 20 (edge_budget)             | 10 (saturation)     |
+--------+------+--------+-------------+------------------------------+---------------------+
| ss     | 3    | model  | 18          | 20 (edge_budget)             | 10 (saturation)     |
+--------+------+--------+-------------+------------------------------+---------------------+
| tt     | 2    | lane   | 18          | 20 (edge_jitter)             | not run             |
+--------+------+--------+-------------+------------------------------+---------------------+
| tt     | 3    | lane   | 18          | 20 (edge_jitter)             | not run             |
+--------+------+--------+-------------+------------------------------+---------------------+

The two-tap lane at 18 dB has 0 errors in 137 bits, a 250 mV eye and 0.152 UI of edge jitter, and
the three-tap lane 0 errors, 243 mV and 0.172 UI. At 20 dB both carry every bit (0 errors in 132)
and miss edge_jitter with 0.209 and 0.220 UI. At 16 dB (make margin-lane --loss 16, commit c0b57c7,
the same circuits) both pass with 0.109 and 0.114 UI, and 14 dB passes in CI with three taps
(0.105 UI) and in ``make lane-2tap`` with two (0.090 UI). The lane's margin at tt is therefore 18 dB
with two taps and with three. The lane was not run at ss or ff, nor at 10 or 12 dB.

Tap-3 lifts the model's margin at tt from 16 to 18 dB, because it lowers the model's spread over
every history at 18 dB from 0.124 to 0.110 UI, and leaves the model's margin at ss at 18 dB. On
transistors it adds no reach, and at 18 and 20 dB it widens the lane's crossings as it does at
14 dB (Design failures, section 57). At 10 dB at ss the model drives TAP2 to its end stop at -63
with two and with three taps, so that channel fails on saturation. It lies below the design loss
and does not bound the margin.

.. figure:: img/margin.png
   :width: 90 %

   Eye height and crossing spread against loss, model at tt and ss with two and three taps and the
   transistor lane at tt, with the limits of eye_height and edge_jitter. Model from make margin of
   commit 37ab6f6 (its record names 37ab6f6+dirty, for documents only), lane from make margin-lane
   at commit fdb50d8 (summer extracted, other blocks schematic), drawn by
   benches/margin_report.py.

12. BER estimate
================

The model estimates the BER from a statistical eye at the adapted codes and the chosen phase. Every
residual cursor is taken as an independent, equiprobable symbol, and the eye is convolved with
Gaussian noise and Gaussian random jitter. Each data slicer switches at its own trimmed threshold,
slicer_offset_mv less its trim code times the trim LSB, against the summer output with its offset,
and the estimate is the mean of the DE and DO error rates. The noise is the sum in power of the
slicer's input noise and the front end's output noise, and the jitter is that of CKI. All three are
simulated at each corner, and a signed-off bench stops when one is missing.

The front-end noise comes from benches/frontend_noise.sp, a .noise run of the front end as the
slice has it. The channel stands there as 50 ohm a side at the corner temperature, followed by the
pads, the termination, the CTLE, the summer, tap-2 and tap-3 at code 0, the four slicers in reset
and the wire loads. The differential noise at the summer output is weighted by sinc^2(pi f t_int), where
t_int is the integration time of the DE slicer on the summer, measured in the same deck as the
slicer deck measures it, and integrated from 1 MHz to 500 GHz. The random jitter comes from
benches/clkbuf_jitter.sp. Each inverter of the CKI path gathers noise charge on its output between
its input's crossing and its own, and that charge divided by the drive current at the crossing moves
the edge. The drive and the noise current come from an operating point and a .noise run with every
node of the path held at its value at that crossing, and the six stages add in power from 1 MHz to
1 THz. The noise and jitter that the estimate uses are given in the following table, and the
estimate itself is the row model_ber of Section 6.1.

+----------------------------+--------+----------+----------+------------------------+-----------------+
| Figure                     | tt     | ss       | ff       | Source                 | Run             |
+============================+========+==========+==========+========================+=================+
| slicer input noise sigma   | 0.494  | 0.583    | 0.464    | slicer deck .noise,    | blocks, fdb50d8 |
| (mV)                       |        |          |          | schematic              |                 |
+----------------------------+--------+----------+----------+------------------------+-----------------+
| front-end noise at the     | 0.844  | 0.834    | 0.810    | frontend_noise.sp,     | blocks, fdb50d8 |
| slicers (mV rms)           |        |          |          | summer extracted       |                 |
+----------------------------+--------+----------+----------+------------------------+-----------------+
| total noise sigma (mV)     | 0.978  | 1.018    | 0.933    | model                  | blocks, fdb50d8 |
+----------------------------+--------+----------+----------+------------------------+-----------------+
| CKI random jitter (ps rms) | 0.159  | 0.272    | 0.095    | clkbuf_jitter.sp,      | blocks, fdb50d8 |
|                            |        |          |          | schematic              |                 |
+----------------------------+--------+----------+----------+------------------------+-----------------+

The estimate tells how far the eye lies above the noise of the slice's own devices and of a matched
line, and nothing more. It leaves out supply and substrate noise, crosstalk, the jitter of the
host's clock, and the transmitter's noise beyond that of a 50 ohm source. It also leaves out
deterministic jitter beyond the pulse's ISI (duty cycle, quadrature error and the lane's slower
tap-1 settling) and mismatch beyond the trim (the slicer bench leaves up to 5.2 mV after trim). The
slicer's hysteresis and kickback, and flicker noise below 1 MHz, are left out too. The front-end
noise is taken with the taps at code 0, and on the two-tap slice the tap DACs at the adapted codes
added 1.6 % at tt (a run outside the benches). The devices of ngspice are silent in transient, so the lane's eye
contains no noise, and a lane run compares about 135 bits. Zero errors in 135 bits bound the error
rate only at about 2 % (95 % confidence), so the lane proves no low error rate. The BER figure is an
estimate from the model.

Against the CI run of commit b1918eb the estimate at tt rose from -5,285 to -4,965 (log10), with the
model's eye at tt 16 mV lower (Section 6.2), while the noise fell by about 2 % at every corner.

13. Layout of the summer and tap-1 generator
============================================

The summer and tap-1 generator are drawn by layout/summer.py, a klayout.db script that places the
PDK's device PCells in rows at coordinates computed in the script and wires them itself. Strips and
gates rise on Metal2 to Metal3 tracks above their row, nets that span rows run on Metal4 columns,
and the supplies run down both edges. The input pair and the four tap pairs are interdigitated
A B B A with a dummy finger at each end whose gate sits on the pair's source. OUTP and OUTN take
Metal4 columns mirrored about the cell's axis and one track level in each channel. The dump-gate
divider and its 0.9 pF MIM capacitor are drawn in the cell, the capacitor over the code logic. The
GDS is drawn by ``make summer`` and is not committed.

The figures of the drawn cell are given in the following table, from the CI run of fdb50d8 (DRC with
the PDK's KLayout deck, LVS against the schematic, extraction of capacitance only). Its tap-1
settling is the row tap1_settle of Section 6.1.

+------------------------------------------+------------------------------------------+
| Figure                                   | Value                                    |
+==========================================+==========================================+
| DRC errors                               | 0                                        |
+------------------------------------------+------------------------------------------+
| LVS against spice/summer.spice           | match                                    |
+------------------------------------------+------------------------------------------+
| area (um2), bounding box                 | 9,856                                    |
+------------------------------------------+------------------------------------------+
| extracted devices / capacitors           | 238 / 880                                |
+------------------------------------------+------------------------------------------+
| wiring on OUTP / OUTN (fF)               | 37.5 / 38.0                              |
+------------------------------------------+------------------------------------------+
| wiring on DEP / DEN / DOP / DON (fF)     | 8.1 / 7.3 / 5.0 / 6.4                    |
+------------------------------------------+------------------------------------------+
| planted layout fault summer_tap_drains   | caught, LVS finds OUTP shorted to OUTN   |
+------------------------------------------+------------------------------------------+

The tail is drawn as twenty 12 um fingers, as wide as its mirror's single finger, so the narrow-width
effect no longer raises the tail current. The summer output common mode sat at 0.84 V at ss with two
taps, and tap-3's constant-sum current on the same loads takes it to 0.82 V (Section 6.3).

.. figure:: img/summer_layout.png
   :width: 45 %

   Summer and tap-1 generator as drawn, plotted by layout/plot_layout.py from the GDS of
   layout/summer.py at commit b1918eb, whose layout script is unchanged at fdb50d8.

14. Plots
=========

Each plot names the run that it was drawn from. The margin plot, doc/img/margin.png, is given in
Section 11, and the drawn summer in Section 13.

.. figure:: img/channel_loss.png
   :width: 70 %

   Loss of one line of the channel model and of its SPICE fit (ngspice .ac), drawn by
   channel/plot_loss.py from the channel files as committed in c40f093.

.. figure:: img/tap_training.png
   :width: 70 %

   Tap codes of tap-1, tap-2 and tap-3 while the logic adapts in Icarus on the tt model, dead zone
   32 (model). Blocks bench at tt of the CI run of commit fdb50d8, drawn by model/plot_training.py
   (make run-plots).

.. figure:: img/eye_ss.png
   :width: 70 %

   Eye at the summer output of the transistor lane at ss with three taps, summer extracted, other
   blocks schematic. Lane bench at ss of the CI run of commit fdb50d8, drawn by benches/plot_eye.py
   (make run-plots).

.. figure:: img/eye_ff.png
   :width: 70 %

   Eye at the summer output of the transistor lane at ff with three taps, summer extracted, other
   blocks schematic. Lane bench at ff of the CI run of commit fdb50d8, drawn by benches/plot_eye.py
   (make run-plots).

.. figure:: img/bathtub.png
   :width: 70 %

   Bathtub and margin scan of the model at the adapted codes, with the noise and jitter of Section 12
   (model). Blocks bench at tt of the CI run of commit fdb50d8, drawn by model/plot_margin.py
   (make run-plots). Values below 1e-40 are drawn at 1e-40.

15. Open items and what was not run
===================================

The rows and parts that stay open are given in the following table. Each open row is still run and
printed by the sign-off.

+----------------------+----------------------------------+------------------------------------------------+
| Item                 | Best figure                      | Reason                                         |
+======================+==================================+================================================+
| tap1_at_edge         | 86.2 % at tt, 64.9 % at ss (90.7 | The in-loop latch takes 203 ps at ss against   |
|                      | % at ff, met)                    | its 170 ps share, and tap-1's deselected       |
|                      |                                  | source node floats 0.44 V. Selection at the    |
|                      |                                  | pairs' gates was built in eight variants and   |
|                      |                                  | each was slower (Design failures, section 40). |
+----------------------+----------------------------------+------------------------------------------------+
| tap1_source_node     | 413 to 443 mV above the selected | Tap-1 keeps its source selectors, because gate |
|                      | level, back in 29 to 45 ps       | selection made tap1_settle miss at ss.         |
+----------------------+----------------------------------+------------------------------------------------+
| tap1_latch           | 203 ps at ss for 30 mV           | The output side was lightened, and the         |
|                      |                                  | StrongARM core's own regeneration at ss is     |
|                      |                                  | left.                                          |
+----------------------+----------------------------------+------------------------------------------------+
| tap2_at_edge         | 63.5 % at ss (100.5 and 102.3 %  | The reading includes tap-1's hand-over of the  |
|                      | at tt and ff)                    | same decision at the edge, and it moves with   |
|                      |                                  | the size of tap-1's decision (Design review    |
|                      |                                  | T1).                                           |
+----------------------+----------------------------------+------------------------------------------------+
| ckid_window          | 10.6 to 12.5 ps at ss, -0.6 ps   | The replica's lag moves about 11 ps from ss to |
|                      | at tt                            | tt and ff, against a 10 ps window.             |
+----------------------+----------------------------------+------------------------------------------------+
| slicer_trim          | trim LSB 1.57 mV at tt and 2.28  | The trim's effect varies about 2 times from ss |
|                      | mV at ff at 0.80 V               | to ff, and the hysteresis reaches 7.3 mV at    |
|                      |                                  | ff.                                            |
+----------------------+----------------------------------+------------------------------------------------+
| slicer_search_rule   | the bench's code equals a        | Next to the switching band the trim settles    |
|                      | settled search in 47 of 60       | over about ten cycles and the decisions can    |
|                      | samples, the others one code     | repeat with a period of three, so two          |
|                      | away (one two codes)             | decisions a step do not always decide what     |
|                      |                                  | offset_cal's 256 decide.                       |
+----------------------+----------------------------------+------------------------------------------------+
| crossed_corners      | summer CM 0.787 to 0.791 V at    | Tap-3's current lowers the CM below its 0.80 V |
|                      | ff, 125 C, 1.14 V with tap-3,    | floor at that corner (Design review T2). The   |
|                      | CKID 16.4 to 18.1 ps after the   | replica does not track the latch across the    |
|                      | latch there                      | crossed corners, tap1_at_edge is 68.0 % at ss, |
|                      |                                  | -40 C, 1.14 V, and CKIE misses its window      |
|                      |                                  | there. Only the summer deck was run again with |
|                      |                                  | tap-3 (outside CI).                            |
+----------------------+----------------------------------+------------------------------------------------+
| three_tap_rows       | edge jitter 0.105 UI at tt with  | Tap-3's code from the model's rule widens the  |
|                      | three taps, 0.090 UI with TAP3   | lane's crossings at tt, although its step is   |
|                      | held at 0                        | as designed, and the cause was not found       |
|                      |                                  | (Design failures, section 57). The lane's      |
|                      |                                  | margin at tt is 18 dB with two taps and with   |
|                      |                                  | three (Section 11).                            |
+----------------------+----------------------------------+------------------------------------------------+

A capacitor from the opposite clock onto each of tap-1's source nodes, which pushes a node down by
its float as its phase is selected, raised tap1_at_edge at tt to 91.8 % on the schematic but not
at ss, and is not drawn (Design failures, section 47).

A release run of the sign-off (``signoff run --release``, fresh clone of commit dbd8a10) passes the
summer's configuration and fails the lane's, on tap1_at_edge and on the flow bench, which in that
run had one thread and passed its time-out. The flow now runs on two threads.

The following were not run, or not run in CI.

* The block decks at the two crossed corners that are not extremes with the extracted summer. The
  lane and its block decks ran at ss, -40 C, 1.14 V and at ff, 125 C, 1.14 V outside CI (``make
  crossed-lane``) on the two-tap slice of commit 8895927, and the four crossings of ``make
  crossed`` ran once on schematics before the summer was drawn. With tap-3 only the summer deck
  was run at the crossed extremes.
* The deserialiser bench in CI. It runs outside CI (``make deser``, 5 to 16 minutes a corner) and
  gave no data or edge error over 16 words at tt, ss and ff on the first lane's blocks and at the
  four crossed corners.
* ``make lane-explain`` in CI, and at ff. Its cases at tt and ss with the window after the
  preamble are given in Section 6.1.
* The edge slicers' sampling instant at ss inside the lane. slicer_aperture.sp gives 6.3 ps after
  CKQ, while the lane's own decisions put the flip about 20 ps earlier. No judged edge bit falls in
  that gap, so the edge-bit check passes, but it would not see an error there (Design failures,
  section 39).
* The logic's power, and the flow's own LVS, which fails as installed.
* The fault of the model's convergence row. Both circuit faults are caught by tap1_settle, because a
  fault reruns its row at every corner and the blocks bench would have cost about 10 CPU-minutes
  more. The first of them moved the model's tap_converge_ui from 4,624 to 10,192 UI at tt in a run
  outside CI.
* Mismatch in the lane. Only the slicer bench runs mismatch samples.
* A long error count on transistors, and PRBS15 outside the model.
* The lane over the channel family at 10, 12, 16, 22 and 24 dB with tap-3, and at ss and ff at any
  loss other than 14 dB (Section 11).
* The sweeps outside CI (``make summer-sweep``, ``make slicer-dnl``, ``make ctle-scan``) are not
  part of the CI run.
