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

The plan assumed about one CPU second a bit for the transistor lane. A lane at tt of 184 bits took
1,012 s (about 5.5 s a bit), and the slice's own step response about 9 s a nanosecond. Device
evaluation took 40 s of a 44 s transient (ngspice's own timing), and the deserialiser holds more
than half of the transistors. The lane's bit count was cut to the compared minimum with its
preamble, the step decks run side by side, and the lane's seconds a bit are recorded in the
datasheet.
