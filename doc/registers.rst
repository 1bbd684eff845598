===========================
Receive slice logic (RTL)
===========================

1. Design
=========

The logic (rtl/, top level rx_logic) takes the deserialiser's two 8-bit words, D[7:0] and E[7:0],
on CK200 and runs on a 100 MHz word clock CK100, which it makes itself by dividing CK200 by two.
D and E are launched on the falling edge of CK200 and captured on its rising edge. The gearbox
(rx_gearbox) joins two bytes into one 16-bit word, the earlier byte in bits 7:0, and keeps D[15:13]
and E[15] of the previous word, so that the transition between two words is voted on like any
other. D[0] is the earliest bit, and E[i] is the edge sample between D[i] and D[i+1].

The deserialiser retimes DE and EE on the first half of each CKI period and DO and EO on the second,
so the slicers map onto the word as follows.

========  ==========================  ==================
Slicer    Bits in the word            Clock
========  ==========================  ==================
DE        D[0], D[2], ... D[14]       CKI
DO        D[1], D[3], ... D[15]       CKIB
EE        E[0], E[2], ... E[14]       CKQ
EO        E[1], E[3], ... E[15]       CKQB
========  ==========================  ==================

After reset the training sequencer (train_seq) runs offset calibration (offset_cal) in CAL, then
tap adaptation (dfe_adapt) in ADAPT, and holds the codes in RUN. A PRBS7 checker (prbs7_chk) and a
register block (regs) complete the logic. Resets assert asynchronously and are released by two
flops in each clock domain. Only the input side of the gearbox runs on CK200. The register port is
on CK100, which is brought out for the register host.

2. Ports
========

The ports of rx_logic are listed in the following table. Codes leave the logic as sign and
magnitude, the sign bit high for a negative code, which is the convention of the slicer and of the
lane bench (TRIMS low adds +code x LSB to the slicer's effective input).

=======================  =====  ==============================================================
Port                     Dir    Function
=======================  =====  ==============================================================
CK200                    in     deserialiser word clock, 200 MHz
RSTN                     in     reset, low active, asynchronous
D[7:0], E[7:0]           in     data and edge bytes, launched on the falling edge of CK200
CK100                    out    word clock, CK200 / 2
reg_addr[4:0]            in     register address
reg_write, reg_read      in     write and read strobes, one CK100 cycle each
reg_wdata[15:0]          in     write data
reg_rdata[15:0]          out    read data, valid the cycle after reg_read
TAP1S, TAP1[5:0]         out    tap-1 code, held at zero in CAL
TAP2S, TAP2[5:0]         out    tap-2 code, held at zero in CAL
TAP3S, TAP3[5:0]         out    tap-3 code, held at zero in CAL
TRIMS_x, TRIM_x[5:0]     out    trim code of slicer x (DE, DO, EE, EO)
CAL                      out    high in the CAL state, opens the CTLE input switches
state[2:0]               out    sequencer state
cal_fail                 out    a slicer's offset search failed
adapt_timeout            out    the taps had not settled when ADAPT ended
prbs_lock                out    the PRBS7 checker is locked
=======================  =====  ==============================================================

The taps are held at zero in CAL because a tap would feed each decision back into the slicer input
and bias the offset search.

3. Training sequence
====================

The sequencer steps through the states below. A RESTART write returns it to RESET from any state.

======  =====  =================================================================================
Code    State  Exit
======  =====  =================================================================================
0       RESET  to CAL after 16 words, while the deserialiser output fills
1       CAL    to ADAPT when all four searches have stopped, to FAIL if any of them failed
2       ADAPT  to RUN after ADAPT_LENGTH voted words, with adapt_timeout set if not settled
3       RUN    none, the codes are held
4       FAIL   none until RESTART
======  =====  =================================================================================

A failed calibration always ends in FAIL and never in RUN. The CAL step is limited by CAL_TIMEOUT
steps of each search. The ADAPT step is limited by its length. When it ends, the taps count as
settled if neither code has spanned more than three codes (a window of +-1 LSB) over the last
ADAPT_SETTLE words. If they have not settled, adapt_timeout is set and the sequencer still enters
RUN with the codes reached, because they are still the best estimate that the loop has. The host
reads the flag and can retrain.

Words already in the gearbox when CAL or ADAPT begins, and words taken at an old trim, were
sampled under the previous setting. Every loop therefore skips BLANK words at the start of its step
and after every trim step. BLANK must cover the words between a code change and the first word
sampled with the new code. These are two words in the closed-loop bench, which has no deserialiser,
and the deserialiser's latency more on the chip.

4. Tap adaptation
=================

For every transition D[i] != D[i+1] of a word, i from -1 to 14, the votes are
vote1 = E[i] x D[i], vote2 = E[i] x D[i-1] and vote3 = E[i] x D[i-2], with bits taken as +-1.
The transition at i = -1 uses the kept bits of the previous word and is skipped in the first word
of ADAPT. Each tap has a
signed accumulator. When it reaches +DEAD_ZONE or -DEAD_ZONE the code moves one LSB that way and the
accumulator clears. A code that would pass +-63 stays where it is, the accumulator still clears, and
the tap's saturation flag is set. Codes start from zero at the start of ADAPT. This is the rule of
model.dfe (word_votes and accumulate). A word's votes reach the tap outputs two words later than in
the model's default, so the closed-loop comparison runs the model with a latency of two words.

While a tap is overridden its accumulator and code hold still. Tap-3 adapts like the other two
from the start of ADAPT. A slice built without tap-3 must hold it at code 0 through TAP3_OVR, and
the closed-loop runner does so whenever the model's tap-3 LSB is zero.

5. Offset calibration
=====================

In CAL each slicer counts its ones over CAL_SAMPLES decisions (8 a word) at its present trim code.
More than half ones steps the code down one LSB, fewer steps it up, because a positive code adds
+code x LSB to the slicer's effective input offset. An exact tie stops the search at the code
measured, since that code sits on the switching point. The search stops after two changes of step
direction, keeping the code measured. It fails, setting its bit of CAL_FAIL, if a step would take
the code beyond +-63 or if CAL_TIMEOUT steps pass. Each search starts from zero. A slicer whose trim
is overridden counts as stopped. model.calibration.OffsetSearch is the bit-true reference of one
search, and model.calibration.calibrate runs all four as offset_cal does.

6. PRBS7 checker
================

The checker takes the 16 data bits of each word, D[0] first, against x^7 + x^6 + 1. Out of lock it
predicts each bit from the seven bits received before it, and it locks after a word with no miss
and a non-zero history. In lock it runs its own generator, so that every received error counts
once. A word with 8 or more misses drops the lock, and its misses are not counted. The error count
saturates at 65,535 and is cleared by PRBS_CLEAR. The checker counts in every state, CAL included,
so the host writes PRBS_CLEAR once STATUS shows RUN and reads PRBS_ERRORS after that.

7. Registers
============

All registers are 16 bits wide. Codes read as two's complement, and an override holds its enable in
bit 15 and a two's complement code in bits 6:0 (an override of -64 is driven as -63). The register
map and the reset values are given in the following table. The dead zone of 32 and the adaptation
length of 131,072 UI are the model's.

=======  ============  ======  ======  =========================================================
Address  Name          Access  Reset   Function
=======  ============  ======  ======  =========================================================
0x00     CTRL          W       0       bit 0 RESTART, bit 1 PRBS_CLEAR, both self-clearing,
                                       PRBS_CLEAR written once STATUS shows RUN
0x01     STATUS        R       --      see the next table
0x02     DEAD_ZONE     RW      32      accumulator threshold, 1 to 1023 (0 acts as 1)
0x03     CAL_SAMPLES   RW      256     decisions a search step, a multiple of 8
0x04     CAL_TIMEOUT   RW      128     search steps before CAL_FAIL, 1 to 255
0x05     BLANK         RW      4       words skipped at each step start and after each trim step
0x06     ADAPT_LENGTH  RW      8192    words voted in ADAPT (131,072 UI)
0x07     ADAPT_SETTLE  RW      4096    words the codes must hold still (65,536 UI)
0x08     TAP1_CODE     R       0       tap-1 loop code
0x09     TAP2_CODE     R       0       tap-2 loop code
0x0A     TRIM_DE_CODE  R       0       trim loop code of DE, then DO, EE and EO at 0x0B to 0x0D
0x0E     TAP3_CODE     R       0       tap-3 loop code
0x10     TAP1_OVR      RW      0       override of tap-1
0x11     TAP2_OVR      RW      0       override of tap-2
0x12     TRIM_DE_OVR   RW      0       override of the DE trim, then DO, EE and EO at 0x13 to 0x15
0x16     TAP3_OVR      RW      0       override of tap-3
0x18     PRBS_ERRORS   R       0       PRBS7 error count, saturating
=======  ============  ======  ======  =========================================================

The bits of STATUS are as follows.

======  ==============  ===========================================================
Bits    Name            Meaning
======  ==============  ===========================================================
2:0     STATE           sequencer state, coded as in section 3
3       CAL_DONE        all four searches have stopped
4       ADAPT_TIMEOUT   the taps had not settled when ADAPT ended
5       TAP1_SAT        tap-1 asked to pass +-63 during ADAPT
6       TAP2_SAT        tap-2 asked to pass +-63 during ADAPT
7       PRBS_LOCK       the PRBS7 checker is locked
11:8    CAL_FAIL        failed searches, DE in bit 8, then DO, EE and EO
12      TAP3_SAT        tap-3 asked to pass +-63 during ADAPT
======  ==============  ===========================================================

8. Verification
===============

The logic bench (benches/logic.py, bench logic in signoff/lane.toml) reads the RTL with Yosys
(read_slang, proc) and counts inferred latches, runs the cocotb cases of verif/cases.py in Icarus,
and runs the reset test verif/reset_tb.sv, which fails on any unknown or floating output bit from
the assertion of reset through 400 CK200 cycles after its release. In the closed-loop cases the
model turns the present codes into each next word with fixed-seed noise, and the logic's codes go
back into the model. The cases use synthetic pulses, so no ngspice run is needed. The results of
the RTL of commit b478f0e in Icarus (`signoff sim signoff/lane.toml logic`) are given in the
following table. In cases a, b and f the model has no tap-3, so TAP3 is held at code 0 through
TAP3_OVR.

====  =============================================================================  ======
Case  Check                                                                          Result
====  =============================================================================  ======
a     adaptation from reset, code trace equal to model.dfe.adapt for 2,048 words     pass
b     negative edge-rule targets give negative codes and high sign pins              pass
c     transitions only on word boundaries carry their votes, random words agree      pass
d     all four slicers trimmed to within one LSB, code paths equal to the reference  pass
e     a threshold beyond the trim range sets CAL_FAIL and ends in FAIL, never RUN    pass
f     codes still moving when ADAPT ends set adapt_timeout and the state is RUN      pass
g     PRBS7 lock, exact count of injected errors, loss of lock, saturation           pass
h     register defaults, overrides of every code, loops held while overridden        pass
i     three taps from reset, code traces equal to model.dfe.adapt for 2,048 words    pass
j     a negative p(5T/2) gives a negative tap-3 code and a high sign pin             pass
k     TAP3 held at a written code while tap-1 and tap-2 adapt, equal to the model    pass
--    reset test, unknown output bits                                                0
--    inferred latches                                                               0
====  =============================================================================  ======

The planted fault logic_edge_slip pairs E[i] with the data bit one later for every tap in
dfe_adapt. With it applied to a copy of the tree the bench reports failures in cases a, b, c, i, j
and k.

The closed-loop runner verif/closed_loop.py (run_on_model) trains the logic on a model pulse in the
same way and returns the codes, their traces, the trims and the final state. One call on the
synthetic pulse of model.synthetic, 131,072 UI after calibration, took 10.7 s on one core with the
compilation included, and 6.3 s with the compiled model reused.
