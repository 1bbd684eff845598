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
