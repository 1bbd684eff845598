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
* a drawn MIM capacitor from the opposite clock onto each tap-1 source node, which takes back the
  charge that a deselected node gains, so the tap current is not held back on selection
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
| 0x00         | CTRL                   | 0     | RESTART and PRBS_CLEAR, self-clearing. PRBS_CLEAR is written |
|              |                        |       | once STATUS shows RUN (Section 8.4)                          |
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
| 0x18         | PRBS_ERRORS            | 0     | PRBS7 error count, saturating, counting in every state       |
+--------------+------------------------+-------+--------------------------------------------------------------+

5. Operating conditions
=======================

The slice is specified under the conditions in the following table. The clocks, the reference
current and the line signal come from the bench. Clock recovery is in the host, so the phase of CKI
is chosen by the model's scan of the adapted eye in 1/16 UI steps, and the lane bench delays the
bench clocks by it. The host holds CKI at that phase while ADAPT runs, because tap-1's vote
(Section 8.3) is that of a bang-bang phase detector on the same E and D bits, and a loop steering
CKI from the edge samples would move the phase and TAP1 together with no split set by the slice.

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
| Test pattern             | PRBS7 (PRBS15 only in the model's cross-check of the final codes)      |
+--------------------------+------------------------------------------------------------------------+
| Pattern during ADAPT     | PRBS7 from the far end, for which tap_convergence holds (Section 8.3)  |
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
transistors, with an eye at the summer output at least 290 mV high and 0.94 UI wide and a crossing
spread of 0.027 to 0.060 UI after adaptation of the three taps. Every row of the specification is
met except tap1_at_edge at ss (Section 15). The rows edge_jitter_target (at most 0.10 UI) and
tap1_source_node (at most 5 ps) are met at every corner, and model_jitter_agreement (at most
0.02 UI) at tt and ff. The summer and tap-1
generator are simulated from their extracted layout (capacitance only) and every other block, tap3
included, from its schematic with estimated wire loads. The tap and trim codes are those that the
SystemVerilog logic found on the model at each corner. The figures of this section come from the CI run
(.ci/run) of commit f2676c2 on a fresh clone with an empty HOME, unless a table names another run.
Where a figure moved the wrong way against the release run of commit 2b230e1, the last before the
model took the taps in time, the text below its table says so.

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
| prbs_tt, prbs_every_corner | 0           | 0        | 0        | 0        | lane         | f2676c2  |
| (errors)                   |             |          |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| prbs_bits (bits)           | >= 127      | 134      | 134      | 134      | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| eye_height (mV)            | >= 60       | 345      | 290      | 370      | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| eye_width (UI)             | >= 0.45     | 0.97     | 0.95     | 0.97     | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| eye_width_stretch (UI)     | >= 0.55     | 0.97     | 0.95     | 0.97     | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| edge_jitter (UI pk-pk)     | <= 0.2      | 0.027    | 0.060    | 0.037    | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| energy (pJ/bit)            | <= 10 at tt | 7.64     | 6.33     | 9.34     | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| model_agreement (%)        | <= 20       | 0.8      | 2.2      | 3.5      | model, lane  | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_loop (ps)             | <= 625      | 305      | 386      | 273      | blocks       | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_at_edge (%)           | >= 90       | 90.07    | 69.18    | 92.95    | blocks       | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| slicer_offset (mV)         | <= 10       | 3.47     | 5.42     | 5.12     | slicer       | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap_convergence (UI),      | <= 65,536   | 3,760    | 4,304    | 2,432    | logic, model | f2676c2  |
| PRBS7 in ADAPT             |             |          |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| model_ber (log10)          | <= -12      | -4,773   | -3,240   | -5,680   | model        | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_settle (ps)           | <= 250      | 179.4    | 211.4    | 170.0    | summer       | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| edge_jitter_target (UI)    | <= 0.10     | 0.027    | 0.060    | 0.037    | lane         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| tap1_source_node (ps)      | <= 5        | 4.6      | 3.3      | 4.5      | blocks       | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| model_jitter_agreement     | <= 0.02     | 0.006    | 0.022    | 0.005    | model, lane  | f2676c2  |
| (UI)                       |             |          |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| logic_bench (failures)     | 0           | 0        | n/a      | n/a      | RTL          | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| logic_cases (cases run)    | >= 6        | 11       | n/a      | n/a      | RTL          | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| logic_reset (unknown bits) | 0           | 0        | n/a      | n/a      | RTL          | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| flow_routed (violations)   | 0           | 0        | n/a      | n/a      | flow         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| flow_derate (%)            | >= 5        | 5        | n/a      | n/a      | flow         | f2676c2  |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| setup_slow, hold_slow (ns) | >= 0        | 0.905,   | n/a      | n/a      | flow         | f2676c2  |
|                            |             | 0.288    |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+
| setup_fast, hold_fast (ns) | >= 0        | 2.175,   | n/a      | n/a      | flow         | f2676c2  |
|                            |             | 0.122    |          |          |              |          |
+----------------------------+-------------+----------+----------+----------+--------------+----------+

The rows edge_jitter_target, tap1_source_node and model_jitter_agreement are tighter than the
specification's requirements. model_jitter_agreement is the model's crossing spread over PRBS7
against the lane's edge jitter, either way. tap1_source_node is the charge that TNE takes from the DAC
once selected again, over the settled current, at TAP1 = -23 for the worse of a rising and a
falling decision. The stretch rows eye_width_stretch and model_ber are printed and gate nothing. The energy row binds
at tt only, and the ss and ff figures are printed without a limit. The flow's six rows run once and
time the slow and fast Liberty corners themselves. They require no detailed-route violation, a
derate of at least 5 %, and no negative setup or hold slack at either corner. tap1_settle times
each tap-1 step from the zero crossing of the latch's differential output.

Against the release run of commit 2b230e1, the last before the model took the taps in time, the
following rows moved the wrong way, each still inside its limit.

* eye_height at ss fell from 314 to 290 mV, with the codes that the logic now trains at ss
  (-36, -28 and -18 against -33, -26 and -3), while the lane's edge jitter at ss fell from 0.080
  to 0.060 UI and the eye rose at tt and ff.
* model_ber rose from -4,892, -4,061 and -5,822 to the values above, because the estimate now
  takes the crossing spread over every history as deterministic jitter (Section 12), and at ss
  with the lower eye.
* model_agreement rose from 0.9 and 3.1 % at ss and ff.

Against the CI run of commit fdb50d8, before tap-1's kick capacitors and the lane window after the
preamble, energy rose from 7.53, 6.22 and 9.24 pJ/bit. The kick capacitors, 48 fF on each of CKID
and CKIDB at 800 MHz, take about 0.07 pJ/bit, and the CKID replica latch's wider pull-ups some more,
and slicer_offset rose from 4.79 to 5.42 mV at ss, worst of the same 20 mismatch samples, which was
not traced.

The row tap1_at_edge is not met at ss and stands open (Section 15), and so does the row
model_jitter_agreement at ss. The cause table below comes from the model that held each tap at
its settled share at the edge, and it led to the taps in time of Section 6.2. There the lane's
edge jitter lay 0.007, 0.053 and 0.007 UI above the model's spread at tt, ss and ff (release run
of commit 2b230e1; 0.085, 0.116 and 0.069 UI in the CI run of commit fdb50d8, inside a window that
still held the slice's start-up, Design failures, section 59). ``make lane-explain`` reruns a finished lane deck once for each case, beside the model's spread
for the same codes and bits: the data inverted, the edge slicers held, each tap at code 0 and every
tap at code 0. The lane as run is judged on its own waveform. Each case also gives the mean crossing
of rising and of falling transitions and a fit of each crossing's phase to the mean of the last 16
decided bits (a baseline wander).

The lane runs of commit 09ffd55 (transistor lane with the extracted summer and its kick capacitors,
window after the 64-bit preamble), whose circuits and lane figures equal those of this section's
run, gave the figures in the following table under benches/explain_jitter.py at tt and ss (``make
lane-explain`` on those runs). The tt run printed every figure and then stopped on the closing
table's number format, which commit fde1659 mends. Each cell holds the lane's edge jitter, the model's spread and the lane's
rising-minus-falling split, in UI.

+----------------------------------+----------------------------+----------------------------+
| Case                             | tt                         | ss                         |
+==================================+============================+============================+
| as run                           | 0.029 / 0.022 / +0.0014    | 0.080 / 0.027 / +0.0012    |
+----------------------------------+----------------------------+----------------------------+
| data inverted                    | 0.029 / 0.022 / -0.0008    | 0.071 / 0.027 / +0.0009    |
+----------------------------------+----------------------------+----------------------------+
| edge slicers held                | 0.028 / 0.022 / +0.0013    | 0.081 / 0.027 / +0.0013    |
+----------------------------------+----------------------------+----------------------------+
| tap-1 at code 0                  | 0.055 / 0.042 / -0.0006    | 0.119 / 0.079 / -0.0038    |
+----------------------------------+----------------------------+----------------------------+
| tap-2 at code 0                  | 0.092 / 0.073 / -0.0028    | 0.182 / 0.093 / -0.0062    |
+----------------------------------+----------------------------+----------------------------+
| tap-3 at code 0                  | 0.031 / 0.033 / +0.0011    | 0.091 / 0.032 / +0.0010    |
+----------------------------------+----------------------------+----------------------------+
| every tap at code 0              | 0.115 / 0.106 / -0.0043    | 0.163 / 0.150 / -0.0065    |
+----------------------------------+----------------------------+----------------------------+

Every case ran without a bit error. Inverting the data reverses a split made by the pattern and
keeps one made by the circuit, so half the sum of the splits as run and inverted, 0.0003 UI at tt
and 0.0011 UI at ss (0.2 and 0.7 ps), stays with the circuit, too small to trace to a block. The
edge slicers' kickback adds nothing measurable.
At tt the lane lies 0.007 UI above the model, and the wander fit of the lane as run has a
correlation of -0.81 and a slope of -0.022 UI per unit of the bits' mean and leaves 0.018 UI, the
data's own baseline wander through the step's slow tail. Each tap narrows the lane at tt, tap-3
included. At ss the lane lies 0.053 UI above the model, and the fit (correlation +0.06) removes
nothing, so that excess is not wander. With every tap at code 0 it falls to 0.013 UI, the front
end's own departure from the linear pulse. It is 0.040 UI with tap-1 at 0, 0.059 UI with tap-3 at 0
and 0.089 UI with tap-2 at 0, so it comes with the taps' steps at the edge, which the model holds at
a constant share while at ss tap-1 and tap-2 are still ramping at CKQ (69 and 66 %). Inverted data
narrow the lane at ss by 0.009 UI, an effect of the pattern on the widest crossings. Before the kick
capacitors (lane runs of commit 2daab90, same window) the lane gave 0.031 and 0.081 UI as run at tt
and ss.

6.2 Lane figures
----------------

The driver holds electrical idle (0 V differential) until the data start, and eye and crossings are
measured from bit 64 of the PRBS7 data, or from the pulse's settling UI where that is later (Design
failures, section 59). The bits are compared from a start set by the channel's delay and the
deserialiser latency measured in the run. The codes that the logic found on the model and the
lane's further figures from the run of this section are given in the following table.

+----------------------------------------------------+---------------+---------------+---------------+
| Figure                                             | tt            | ss            | ff            |
+====================================================+===============+===============+===============+
| tap codes TAP1 / TAP2 / TAP3 (none saturated)      | -31/-22/-7    | -36/-28/-18   | -21/-12/2     |
|                                                    |               |               |               |
+----------------------------------------------------+---------------+---------------+---------------+
| trim codes DE / DO / EE / EO                       | 0 / 0 / 1 / 0 | 0 / 0 / 1 / 0 | 0 / 0 / 0 / 0 |
+----------------------------------------------------+---------------+---------------+---------------+
| model crossing spread, PRBS7 / all histories (UI)  | 0.021 / 0.078 | 0.039 / 0.155 | 0.032 / 0.104 |
+----------------------------------------------------+---------------+---------------+---------------+
| model eye height over PRBS7, noise-free (mV)       | 342           | 296           | 357           |
+----------------------------------------------------+---------------+---------------+---------------+
| lane mean crossing from the edge clock (UI)        | +0.002        | +0.019        | -0.008        |
+----------------------------------------------------+---------------+---------------+---------------+
| lane mean crossing, rising / falling (UI)          | +0.003/+0.001 | +0.020/+0.017 | -0.008/-0.008 |
+----------------------------------------------------+---------------+---------------+---------------+
| lane rising minus falling (UI)                     | +0.0013       | +0.0031       | +0.0006       |
+----------------------------------------------------+---------------+---------------+---------------+
| summer output's mean at the data instants (mV)     | -4.1          | -4.1          | -3.9          |
+----------------------------------------------------+---------------+---------------+---------------+
| lane bits sent / compared                          | 211 / 134     | 211 / 134     | 211 / 134     |
+----------------------------------------------------+---------------+---------------+---------------+
| lane deserialiser latency (UI)                     | 10.3          | 10.9          | 10.0          |
+----------------------------------------------------+---------------+---------------+---------------+
| edge slicer's sampling delay after its clock (ps)  | 22.4          | 8.1           | 18.9          |
+----------------------------------------------------+---------------+---------------+---------------+
| lane edge bits checked / disagreeing               | 127 / 0       | 66 / 0        | 132 / 0       |
+----------------------------------------------------+---------------+---------------+---------------+
| lane deck CPU seconds a bit (this run)             | 2.8           | 2.4           | 3.3           |
+----------------------------------------------------+---------------+---------------+---------------+

The model takes each tap as its own response in time at the summer output. benches/tap1_loop.sp
records it at the corner for every pair of decisions (previous, new) that the tap steps between, from
the deciding data clock's edge: tap-1 alone at TAP1 = -23 and a 150 mV decision, tap-3 alone at
TAP3 = +63, and tap-2 alone at TAP2 = -23 in a fourth transient. The responses are normalised to
the tap's settled level, so that the model scales them by its own LSB and code. In the crossing
search the taps enter by the pairs of the decided bits, tap-1 by (d[-1], d[0]), tap-2 by (d[-2],
d[-1]) and tap-3 by (d[-3], d[-2]), rising and falling transitions are searched on their own, and
the summer's offset is added. The step record is carried on by the channel's own step, scaled to
the record's last 20 UI, until it lies within 1 % of the main cursor of its final value, about 220
UI. The model against the lane is given in the following table, from the lane bench of
signoff/lane.toml at each corner on commit bb1a8ba (transistor lane, extracted summer), whose
circuits, codes and lane figures are those of the run of this section.

+----------------------------------------------------+---------------+---------------+---------------+
| Figure                                             | tt            | ss            | ff            |
+====================================================+===============+===============+===============+
| lane edge jitter (UI)                              | 0.027         | 0.060         | 0.037         |
+----------------------------------------------------+---------------+---------------+---------------+
| model spread over PRBS7 / every history (UI)       | 0.021 / 0.078 | 0.039 / 0.155 | 0.032 / 0.104 |
+----------------------------------------------------+---------------+---------------+---------------+
| model_jitter_error_ui (at most 0.02, own row)      | 0.006         | 0.022 (open)  | 0.005         |
+----------------------------------------------------+---------------+---------------+---------------+
| rising minus falling, lane / model (UI)            | +0.0013 /     | +0.0031 /     | +0.0006 /     |
|                                                    | +0.0004       | +0.0027       | -0.0001       |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-1 / tap-2 / tap-3 at CKQ, rising (g, -1 to +1) | 0.93 / 1.07 / | 0.41 / 0.80 / | 0.97 / 1.05 / |
|                                                    | 1.00          | 0.91          | 0.97          |
+----------------------------------------------------+---------------+---------------+---------------+
| deepest dip of a repeat, tap-1 / tap-2 / tap-3 (%) | 40 / 73 / 55  | 45 / 75 / 55  | 36 / 70 / 52  |
+----------------------------------------------------+---------------+---------------+---------------+
| step tail gain / final value, fitted / symmetric   | 0.52 / 193.3  | 0.47 / 167.5  | 0.56 / 213.9  |
| (mV)                                               | / 192.9       | / 166.8       | / 213.9       |
+----------------------------------------------------+---------------+---------------+---------------+

Before the taps were taken in time the model held each tap at its settled share over the whole
search, and gave 0.022, 0.027 and 0.032 UI against the lane's 0.029, 0.080 and 0.039 UI (CI run of
commit cce5b69). With the trained codes of this model the lane's edge jitter at ss fell to 0.060 UI
and its eye to 290 mV, and the eye rose at tt and ff. At ss the model lies 0.022 UI under the lane
and model_jitter_agreement stays open (Section 15). Tap-1's response at the 30 mV decision at which
tap1_at_edge is judged made the model overshoot the lane at ss (Design failures, section 62). The
repeats dip deeply at the hand-over of every tap, not only tap-1's. Tap-3 at the model's code
narrows the lane's crossings at tt and ss: with TAP3 at 0 the lane gives 0.031 and 0.076 UI and the
model 0.031 and 0.096 UI (``make lane-explain EXPLAIN_CASES=tap3_off`` on those lane runs).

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
lane at tt of that commit in the following table (``make lane-2tap CORNER=tt``, circuits of commit
fdb50d8, summer extracted, other blocks schematic, the earlier window).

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

On that window tap-3 at -9 narrowed the model's crossings and widened the lane's, although its step
at the data and edge instants is as designed (Design failures, section 57). With the window after
the preamble tap-3 narrows the lane's crossings too (Section 6.1), so the widening came with the
start-up inside the earlier window.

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
| summer gain / bandwidth (GHz)                      | 1.86 / 3.70   | 1.63 / 3.40   | 2.05 / 4.02   |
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
| CKID after the DE latch's crossing, 30 mV (ps)     | 0.2 to 2.9    | 12.7 to 14.7  | -0.4 to 1.1   |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-1 source node float / return to 10 % (mV / ps) | 217 / 24      | 213 / 34      | 185 / 16      |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-1 current held back at TAP1 = -23 (ps)         | 4.6           | 3.3           | 4.5           |
+----------------------------------------------------+---------------+---------------+---------------+
| CKIE after CKI, worst edge (ps)                    | 74.3          | 76.3          | 67.4          |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-2 settled at CKQ, 30 mV (%)                    | 101.4         | 66.3          | 102.4         |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3 settled at CKQ, 30 mV, tap-1 and tap-2 at 0  | 99.4          | 95.2          | 98.4          |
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

Against the CI run of commit fdb50d8, the kick capacitors cut tap-1's source node float from 437,
443 and 413 mV to 217, 213 and 185 mV and its return from 37, 45 and 29 ps to 24, 34 and 16 ps.
CKID, retimed for their load, moved from -0.6 to 1.6 ps after the DE latch at tt to 0.2 to 2.9 ps,
and from 10.6 to 12.5 ps at ss to 12.7 to 14.7 ps. Tap-2's share at CKQ at ss rose from 63.5 to
66.3 %, tap-3's fell from 96.0 to 95.2 %, and the summer's bandwidth fell by 0.01 GHz.

The trim LSB at 0.80 V varies 2.31 times from ss to ff. At the summer's own common mode, where the
slicers sit in the lane, it varied 1.97 times with the summer's earlier tail (0.735 mV at ss and
1.447 mV at ff, slicer decks of Design failures, section 11), and was not read again at the
higher common mode of the matched tail.

6.4 Simulation cost
-------------------

The whole CI run on a fresh clone of commit f2676c2, alone on the machine, took 21.4 minutes of wall
time on 8 cores, 131.0 CPU-minutes of ``signoff run`` over both configurations and 1.6 CPU-minutes
of tests, against the CI budget of 30 minutes, 150 CPU-minutes and 5 CPU-minutes. In that run the
lane deck cost 2.4 to 3.3 CPU-s a bit over 211 bits, set by device evaluation at about 220 Newton
iterations a bit, the step response one run of 71 to 101 CPU-s on the deserialiser's input stage
and 0.3 CPU-s for the channel's own step, the block decks of a lane bench 256 to 278 CPU-s with
tap1_loop's fourth transient for tap-2's response, and a slicer mismatch sample 18 to 95 CPU-s. The
same decks have cost from 112.7 to 132.9 CPU-minutes between CI runs before that transient (Design
failures, section 38). The README gives the CPU of each bench.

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

The far end must send PRBS7 while ADAPT runs. The row tap_convergence holds for PRBS7 at tt, ss and
ff (Section 6.1). With PRBS15 in ADAPT the codes do not settle to within 1 LSB in 65,536 UI and
adapt_timeout is set, so that case fails the row (the model at tt with PRBS15 fed to the logic in
ADAPT, blocks bench of commit 867f093, outside CI). The balance of the sign-sign votes of a
long-period pattern shifts from one stretch of data to the next, and a code that moves one LSB for
every DEAD_ZONE net votes follows it. Training on other traffic was not run. In CI, PRBS15 goes
only through the model's cross-check of the final codes, in which the model's own sign-sign loop
adapts on PRBS15 in Python and prbs15_code_delta gives how far its codes lie from the logic's.

8.4 PRBS check
--------------

The PRBS7 checker (prbs7_chk) takes the 16 data bits of each word, D[0] first, against
x^7 + x^6 + 1. Out of lock it predicts each bit from the seven before it, and it locks after a word
with no miss. In lock it runs a generator of its own, so each received error counts once. A word
with 8 or more misses drops the lock and its misses are not counted. PRBS_ERRORS saturates at 65,535
and is cleared by PRBS_CLEAR. The checker counts in every state, CAL included, so the host writes
PRBS_CLEAR once STATUS shows RUN and reads PRBS_ERRORS after that. The transistor lane does not
simulate the logic, so the lane bench compares its bits with those sent, and the checker is verified
by the logic bench.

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
over every pattern, is 20 % lower at tt, 26 % lower at ss and 14 % lower at ff than with
zero-forcing taps. In exchange the crossing spread over PRBS7 is 63 %, 61 % and 41 % smaller at tt,
ss and ff, and over every history 33 %, 2 % and 16 % smaller, each with the taps' responses in
time. The rule needs no error slicer with
a reference level, because the edge samples carry the error, and its crossings are centred on the
edge clock for a clock recovery that works from the same samples. It depends on a tap-1 step
settled at the edge sample (tap1_at_edge) and on the edge slicers' offset, which the EE and EO
trims remove.

The model's figures for both sets of taps at each corner are given in the following table, from the
blocks bench of this run (Section 6). The zero-forcing weights are the cursors h1, h2 and h3
themselves, and its codes are the nearest codes to them, none saturated.

+----------------------------------------------------+---------------+---------------+---------------+
| Figure (model)                                     | tt            | ss            | ff            |
+====================================================+===============+===============+===============+
| tap-1, edge rule / zero forcing (mV)               | -63.8 / -38.1 | -67.0 / -32.6 | -48.1 / -30.2 |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-2, edge rule / zero forcing (mV)               | -23.1 / -14.9 | -26.6 / -21.0 | -14.1 / -7.0  |
+----------------------------------------------------+---------------+---------------+---------------+
| tap-3, edge rule / zero forcing (mV)               | -4.2 / -1.4   | -9.8 / -5.4   | 1.3 / 1.8     |
+----------------------------------------------------+---------------+---------------+---------------+
| edge rule's taps against zero forcing, tap-1 /     | 167 / 155 /   | 206 / 127 /   | 159 / 200 /   |
| tap-2 / tap-3 (%)                                  | 307           | 181           | 73            |
+----------------------------------------------------+---------------+---------------+---------------+
| codes, edge rule                                   | -31, -22, -7  | -36, -28, -18 | -21, -12, +2  |
+----------------------------------------------------+---------------+---------------+---------------+
| codes, zero forcing                                | -19, -14, -2  | -18, -22, -10 | -13, -6, +3   |
+----------------------------------------------------+---------------+---------------+---------------+
| worst-case eye height, edge rule (mV)              | 290           | 245           | 299           |
+----------------------------------------------------+---------------+---------------+---------------+
| worst-case eye height, zero forcing (mV)           | 361           | 331           | 348           |
+----------------------------------------------------+---------------+---------------+---------------+
| crossing spread over PRBS7, edge rule / zero       | 0.021 /       | 0.039 /       | 0.032 /       |
| forcing (UI)                                       | 0.057         | 0.100         | 0.055         |
+----------------------------------------------------+---------------+---------------+---------------+
| crossing spread over every history, edge rule /    | 0.078 /       | 0.155 /       | 0.104 /       |
| zero forcing (UI)                                  | 0.117         | 0.158         | 0.124         |
+----------------------------------------------------+---------------+---------------+---------------+

The weights are signed, the code times its LSB for the edge rule. Both spreads take each tap's
response in time, as the model does. The edge rule sets each tap so that the
crossings sit on the edge clock, so tap-1 settles near twice its zero-forcing weight at every corner.
Tap-3's ratio means little while h3 is a few LSB, and at ff h3 and
the edge-instant cursor c3 have opposite signs (Design failures, section 54).

Against the CI run of commit fdb50d8, before the kick capacitors, tap-1's edge-rule weight moved from
-74.1, -67.0 and -54.9 mV to the values above, -70.0, -61.4 and -52.6 mV in the release run of
commit 2b230e1 before the taps were taken in time. At ss it is still about twice the zero-forcing
weight (Design review, finding V3), and with the taps in time the rule at ss also trains tap-3 to
-18 against a zero-forcing -10.

11. Equalisation margin
=======================

The equalisation margin is the largest loss of the project's channel family that the slice carries
without an error and with its crossing spread inside the edge_jitter limit. The family is the board
trace of Section 5 with its vias and connector kept and its length solved for each loss at
800 MHz, from 10 to 24 dB in 2 dB steps. The margin of a corner and tap count is the last loss
before the first failing one, walking up from the design loss of 14 dB. The rule and the runs are
described in the document "Equalisation margin over the channel family".

``make margin`` ran the model with the taps in time at tt and ss with two and with three taps at
every loss of the family (commit a22d385). The blocks bench ran once a corner (summer extracted,
other blocks schematic), and the step deck ran the slice through each channel. Every loss passes,
so the model's margin is the family's highest loss, 24 dB, at both corners with either tap count.
``make margin-lane`` (commit f17212e) then ran the transistor lane at tt and ss with two taps (TAP3
held at 0) and with three, at 24 dB and, through --loss, at 22 and 20 dB, since the family has no
step above 24 dB. The lane's figures are given in the following table.

+--------+------+-----------+---------------+------------------+------------------+--------------+
| Corner | Loss | Taps      | Errors / bits | Eye height (mV)  | Edge jitter, lane| Codes        |
|        | (dB) |           |               |                  | / model (UI)     |              |
+========+======+===========+===============+==================+==================+==============+
| tt     | 20   | 2 / 3     | 0 / 136       | 244 / 244        | 0.055 / 0.060,   | 2, -10 /     |
|        |      |           |               |                  | 0.054 / 0.052    | 2, -9, -3    |
+--------+------+-----------+---------------+------------------+------------------+--------------+
| tt     | 22   | 2 / 3     | 0 / 134       | 216 / 211        | 0.073 / 0.081,   | 3, -5 /      |
|        |      |           |               |                  | 0.085 / 0.074    | 3, -4, -2    |
+--------+------+-----------+---------------+------------------+------------------+--------------+
| tt     | 24   | 2 / 3     | 0 / 132       | 167 / 170        | 0.107 / 0.097,   | 9, 0 /       |
|        |      |           |               |                  | 0.108 / 0.099    | 8, 0, 0      |
+--------+------+-----------+---------------+------------------+------------------+--------------+
| ss     | 20   | 2 / 3     | 0 / 136       | 224 / 216        | 0.101 / 0.087,   | 1, -19 /     |
|        |      |           |               |                  | 0.068 / 0.055    | 2, -20, -11  |
+--------+------+-----------+---------------+------------------+------------------+--------------+
| ss     | 22   | 2 / 3     | 0 / 134       | 163 / 163        | 0.081 / 0.082,   | 12, -17 /    |
|        |      |           |               |                  | 0.063 / 0.058    | 12, -17, -8  |
+--------+------+-----------+---------------+------------------+------------------+--------------+
| ss     | 24   | 2 / 3     | 0 / 132       | 147 / 149        | 0.083 / 0.085,   | 12, -11 /    |
|        |      |           |               |                  | 0.073 / 0.067    | 12, -11, -5  |
+--------+------+-----------+---------------+------------------+------------------+--------------+

Every run meets every row of the lane bench, so the lane's margin at tt and ss is at least 24 dB,
the top of the family, with two taps and with three. The model's spread over PRBS7 lies within
0.014 UI of the lane's edge jitter in every run. On the circuits and model of commit fdb50d8 the
lane's margin at tt was 18 dB, and at 20 dB it missed edge_jitter with 0.209 and 0.220 UI. Tap-3
narrows the lane's crossings at ss at every loss run, by 0.010 to 0.033 UI, and leaves them within
0.012 UI at tt. The lane was not run at ff over the family, nor at 10 to 18 dB, and the family was
not extended above 24 dB, so the margin's upper bound is not known.

.. figure:: img/margin.png
   :width: 90 %

   Eye height and crossing spread against loss, model at tt and ss with two and three taps and the
   transistor lane at tt and ss at 20, 22 and 24 dB, with the limits of eye_height and edge_jitter.
   Model from make margin of commit a22d385, lane from make margin-lane at commit f17212e (summer
   extracted, other blocks schematic), drawn by benches/margin_report.py.

12. BER estimate
================

The model estimates the BER from a statistical eye at the adapted codes and the chosen phase. Every
residual cursor is taken as an independent, equiprobable symbol, and the eye is convolved with
Gaussian noise and Gaussian random jitter. Each data slicer switches at its own trimmed threshold,
slicer_offset_mv less its trim code times the trim LSB, against the summer output with its offset,
and the estimate is the mean of the DE and DO error rates. The noise is the sum in power of the
slicer's input noise and the front end's output noise, and the random jitter is that of CKI. All
three are simulated at each corner, and a signed-off bench stops when one is missing. The
deterministic jitter is the model's crossing spread over every history, with each tap's response in
time (Section 6.2). The host's clock recovery follows the edge slicers, so the data clock may sit
anywhere within that spread about the chosen phase, and the estimate is the worst of nine instants
across it. The bench prints it as model_dj_ui, and the estimate without it as
model_log10_ber_random.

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
deterministic jitter beyond the crossings' spread (duty cycle and quadrature error) and mismatch
beyond the trim (the slicer bench leaves up to 5.2 mV after trim). The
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
divider and its 0.9 pF MIM capacitor are drawn in the cell, the capacitor over the code logic. Tap-1's
four kick capacitors, 3.95 um squares of MIM, sit in two rows over the selectors' channel and the tap
pairs, one row a clock. Each source node's Metal4 column meets its capacitor's Metal5 plate within
0.4 um of the end that the column has anyway, 1.2 to 2.0 um from the pair gates' columns, and a
TopMetal1 strip joins each clock's two top plates to an island over the clock's column between
the output columns (Design failures, section 60). The GDS is drawn by ``make summer`` and is not
committed.

The figures of the drawn cell are given in the following table, from the release run of commit
2b230e1 (DRC with the PDK's KLayout deck, LVS against the schematic, extraction of capacitance
only). Its tap-1 settling is the row tap1_settle of Section 6.1.

+------------------------------------------+------------------------------------------+
| Figure                                   | Value                                    |
+==========================================+==========================================+
| DRC errors                               | 0                                        |
+------------------------------------------+------------------------------------------+
| LVS against spice/summer.spice           | match                                    |
+------------------------------------------+------------------------------------------+
| area (um2), bounding box                 | 9,856                                    |
+------------------------------------------+------------------------------------------+
| extracted devices / capacitors           | 242 / 896                                |
+------------------------------------------+------------------------------------------+
| wiring on OUTP / OUTN (fF)               | 38.1 / 38.6                              |
+------------------------------------------+------------------------------------------+
| wiring on DEP / DEN / DOP / DON (fF)     | 8.4 / 7.8 / 5.1 / 6.6                    |
+------------------------------------------+------------------------------------------+
| wiring on TPE / TNE / TPO / TNO (fF)     | 11.4 / 11.0 / 11.3 / 11.9                |
+------------------------------------------+------------------------------------------+
| wiring on CKID / CKIDB (fF)              | 8.3 / 9.2                                |
+------------------------------------------+------------------------------------------+
| planted layout fault summer_tap_drains   | caught, LVS finds OUTP shorted to OUTN   |
+------------------------------------------+------------------------------------------+

The tail is drawn as twenty 12 um fingers, as wide as its mirror's single finger, so the narrow-width
effect no longer raises the tail current. The summer output common mode sat at 0.84 V at ss with two
taps, and tap-3's constant-sum current on the same loads takes it to 0.82 V (Section 6.3).

.. figure:: img/summer_layout.png
   :width: 45 %

   Summer and tap-1 generator as drawn, plotted by layout/plot_layout.py from the GDS of
   layout/summer.py at commit 2b230e1, with the kick capacitors over the tap pairs.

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
   32 (model). Blocks bench at tt of the release run of commit 2b230e1, drawn by model/plot_training.py
   (make run-plots).

.. figure:: img/eye_ss.png
   :width: 70 %

   Eye at the summer output of the transistor lane at ss with three taps, summer extracted, other
   blocks schematic. Lane bench at ss of the release run of commit 2b230e1, drawn by benches/plot_eye.py
   (make run-plots).

.. figure:: img/eye_ff.png
   :width: 70 %

   Eye at the summer output of the transistor lane at ff with three taps, summer extracted, other
   blocks schematic. Lane bench at ff of the release run of commit 2b230e1, drawn by benches/plot_eye.py
   (make run-plots).

.. figure:: img/bathtub.png
   :width: 70 %

   Bathtub and margin scan of the model at the adapted codes, with the noise and jitter of Section 12
   (model). Blocks bench at tt of the release run of commit 2b230e1, drawn by model/plot_margin.py
   (make run-plots). Values below 1e-40 are drawn at 1e-40.

15. Open items and what was not run
===================================

The rows and parts that stay open are given in the following table. Each open row is still run and
printed by the sign-off.

+------------------------+----------------------------------+------------------------------------------------+
| Item                   | Best figure                      | Reason                                         |
+========================+==================================+================================================+
| tap1_at_edge           | 69.2 % at ss (90.07 and 92.95 %  | The in-loop latch takes 203 ps at ss against   |
|                        | at tt and ff, met)               | its 170 ps share and CKID lags it by up to     |
|                        |                                  | 14.7 ps, which leaves 96 ps to CKQ, and the    |
|                        |                                  | step reaches 69 % in that time. The float is   |
|                        |                                  | gone (tap1_source_node at most 4.6 ps). The    |
|                        |                                  | row is out of reach at ss after three recorded |
|                        |                                  | attempts (doc/attempts/): selection at the     |
|                        |                                  | pairs' gates, a lighter latch output side and  |
|                        |                                  | the kick capacitors.                           |
+------------------------+----------------------------------+------------------------------------------------+
| model_jitter_agreement | 0.022 UI at ss (0.006 and        | The model's spread over PRBS7 is 0.039 UI      |
|                        | 0.005 at tt and ff, met)         | against the lane's 0.060 UI. Three attempts    |
|                        |                                  | are recorded (Design failures, sections 61 and |
|                        |                                  | 62, and tap-1 at 150 mV). Each tap's response  |
|                        |                                  | is measured alone, while in the lane the three |
|                        |                                  | hand-overs and the slicers' kickback meet at   |
|                        |                                  | the summer output together.                    |
+------------------------+----------------------------------+------------------------------------------------+
| tap1_latch             | 203 ps at ss for 30 mV           | The output side was lightened, and the         |
|                        |                                  | StrongARM core's own regeneration at ss is     |
|                        |                                  | left.                                          |
+------------------------+----------------------------------+------------------------------------------------+
| tap2_at_edge           | 66.3 % at ss (101.4 and 102.4 %  | The reading includes tap-1's hand-over of the  |
|                        | at tt and ff)                    | same decision, still ramping at CKQ at ss, and |
|                        |                                  | it moves with the size of tap-1's decision     |
|                        |                                  | (Design review T1). Tap-2 alone reaches 90 %   |
|                        |                                  | of its step at CKQ at ss (Section 6.2).        |
+------------------------+----------------------------------+------------------------------------------------+
| ckid_window            | 12.7 to 14.7 ps at ss, -0.4 ps   | The replica's lag moves about 12 ps from ss to |
|                        | at ff                            | tt and ff, against a 10 ps window, and the     |
|                        |                                  | kick capacitors added about 2 ps at ss.        |
+------------------------+----------------------------------+------------------------------------------------+
| slicer_trim            | trim LSB 1.57 mV at tt and 2.28  | The trim's effect varies about 2 times from ss |
|                        | mV at ff at 0.80 V               | to ff, and the hysteresis reaches 7.3 mV at    |
|                        |                                  | ff.                                            |
+------------------------+----------------------------------+------------------------------------------------+
| slicer_search_rule     | the bench's code equals a        | Next to the switching band the trim settles    |
|                        | settled search in 47 of 60       | over about ten cycles and the decisions can    |
|                        | samples, the others one code     | repeat with a period of three, so two          |
|                        | away (one two codes)             | decisions a step do not always decide what     |
|                        |                                  | offset_cal's 256 decide.                       |
+------------------------+----------------------------------+------------------------------------------------+
| crossed_corners        | summer CM 0.787 to 0.791 V at    | Tap-3's current lowers the CM below its 0.80 V |
|                        | ff, 125 C, 1.14 V with tap-3,    | floor at that corner (Design review T2). The   |
|                        | CKID 16.4 to 18.1 ps after the   | replica does not track the latch across the    |
|                        | latch there                      | crossed corners, tap1_at_edge is 68.0 % at ss, |
|                        |                                  | -40 C, 1.14 V, and CKIE misses its window      |
|                        |                                  | there. Only the summer deck was run again with |
|                        |                                  | tap-3 (outside CI).                            |
+------------------------+----------------------------------+------------------------------------------------+
| three_tap_rows         | energy 7.64, 6.33 and 9.34       | Tap-3's DAC, bias and retiming flops and       |
|                        | pJ/bit against 7.2, 6.0 and 8.8  | tap-1's kick capacitors add energy, and the    |
|                        | with two taps, eye 290 mV at ss  | eye at ss lies under the two-tap slice's with  |
|                        | against 318                      | the codes of the model with the taps in time.  |
|                        |                                  | Tap-3 narrows the lane's crossings at tt and   |
|                        |                                  | ss (Section 6.2), and the lane carries 24 dB   |
|                        |                                  | at tt and ss with three taps (Section 11).     |
+------------------------+----------------------------------+------------------------------------------------+

A capacitor from the opposite clock onto each of tap-1's source nodes (Design failures, sections 47
and 60) now takes back the charge that a node gains while it floats, so the row tap1_source_node is
met, 4.6, 3.3 and 4.5 ps at tt, ss and ff. It raised tap1_at_edge from 86.2 to 90.07 % at tt,
from 90.7 to 92.95 % at ff and from 64.9 to 69.2 % at ss.

A release run of the sign-off (``signoff run --release`` on both configurations, fresh clone of
commit 2b230e1, empty HOME) passed the summer's configuration and failed the lane's on tap1_at_edge
at ss alone. It was not run again with the taps in time, and model_jitter_agreement is now open at
ss as well.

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
  preamble are given in Section 6.1, from the model that held the taps at their settled shares,
  and with the taps in time only the case of tap-3 at code 0 was run (Section 6.2).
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
* A long error count on transistors, and PRBS15 on transistors. In CI, PRBS15 goes only through
  the model's cross-check of the final codes, and the logic trains on PRBS7 (Section 8.3).
* The lane over the channel family at ff, and at 10 to 18 dB at tt and ss (Section 11).
* The sweeps outside CI (``make summer-sweep``, ``make slicer-dnl``, ``make ctle-scan``) are not
  part of the CI run.
