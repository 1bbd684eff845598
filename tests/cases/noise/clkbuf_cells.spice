* ---------------------------------------------------------------
* clkbuf_cells.spice  --  stand-in clock buffer with known jitter
* ---------------------------------------------------------------
* Every stage charges its 1 pF output with 15 mA once its input has
* crossed 0.6 V, and a 1 kohm resistor to 0.6 V is its only noise, so a
* stage's drive at its crossing is 15 mA and its noise current 4 kT / 1k.
* The transistors are noiseless gate loads.

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
R1 g s 1e12 noisy=0
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
R1 g s 1e12 noisy=0
.ends sg13_lv_pmos

.subckt stage A Y VDD VSS
BD VSS Y I=0.015 * tanh((0.6 - v(A)) / 0.05)
BC Y VSS I=v(Y) > 1.2 ? 100 * (v(Y) - 1.2) : (v(Y) < 0 ? 100 * v(Y) : 0)
CY Y VSS 1p
RN Y MID 1k
VM MID VSS 0.6
.ends stage

.subckt clkbuf CKIP CKIN CKQP CKQN CKI CKIB CKQ CKQB CKID CKIDB CKIE CKIEB VDD VSS
XI1P  CKIP  I1P   VDD VSS stage
XI2P  I1P   I2P   VDD VSS stage
XI3P  I2P   I3P   VDD VSS stage
XI4P  I3P   I4P   VDD VSS stage
XI5P  I4P   I5P   VDD VSS stage
XI6P  I5P   CKI   VDD VSS stage
XI1N  CKIN  I1N   VDD VSS stage
XI2N  I1N   I2N   VDD VSS stage
XI3N  I2N   I3N   VDD VSS stage
XI4N  I3N   I4N   VDD VSS stage
XI5N  I4N   I5N   VDD VSS stage
XI6N  I5N   CKIB  VDD VSS stage
XQ1P  CKQP  Q1P   VDD VSS stage
XQ2P  Q1P   Q2P   VDD VSS stage
XQ3P  Q2P   Q3P   VDD VSS stage
XQ4P  Q3P   Q4P   VDD VSS stage
XQ5P  Q4P   Q5P   VDD VSS stage
XQ6P  Q5P   CKQ   VDD VSS stage
XQ1N  CKQN  Q1N   VDD VSS stage
XQ2N  Q1N   Q2N   VDD VSS stage
XQ3N  Q2N   Q3N   VDD VSS stage
XQ4N  Q3N   Q4N   VDD VSS stage
XQ5N  Q4N   Q5N   VDD VSS stage
XQ6N  Q5N   CKQB  VDD VSS stage
RD  CKID  VSS 1meg noisy=0
RDB CKIDB VSS 1meg noisy=0
RE  CKIE  VSS 1meg noisy=0
REB CKIEB VSS 1meg noisy=0
.ends clkbuf
