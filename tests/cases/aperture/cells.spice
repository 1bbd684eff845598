* ---------------------------------------------------------------
* cells.spice  --  stand-in slicer with a known sampling delay
* ---------------------------------------------------------------
* The slicer holds INP - INN when its clock, delayed 20 ps by a line,
* crosses 0.6 V, and decides against a 3.5 mV threshold. On a 0.7 mV/ps
* ramp it flips with the pin crossing 15 ps after the clock rising and
* 25 ps after it falling. The clock buffer is ideal, and the transistors
* are noiseless gate loads.

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0
R1 g s 1e12
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1 as=0 ad=0 ps=0 pd=0
R1 g s 1e12
.ends sg13_lv_pmos

.subckt rppd 1 2 bn w=1u l=1u b=0 m=1
R1 1 2 200
.ends rppd

.subckt clkbuf CKIP CKIN CKQP CKQN CKI CKIB CKQ CKQB CKID CKIDB CKIE CKIEB VDD VSS
EI   CKI   VSS CKIP VSS 1
EIB  CKIB  VSS CKIN VSS 1
EQ   CKQ   VSS CKQP VSS 1
EQB  CKQB  VSS CKQN VSS 1
ED   CKID  VSS CKIP VSS 1
EDB  CKIDB VSS CKIN VSS 1
EE   CKIE  VSS CKIP VSS 1
EEB  CKIEB VSS CKIN VSS 1
.ends clkbuf

.model track sw vt=0.6 vh=0 ron=1 roff=1e12

.subckt slicer INP INN CK TRIMS TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 QP QN VDD VSS
* delayed clock
ECK  CKS  VSS CK VSS 1
TCK  CKS  VSS CKD VSS Z0=50 TD=20p
RCK  CKD  VSS 50
ECKB CKB  VSS VDD CKD 1

* first hold takes the input, the second keeps the decision through reset
EIN  IN   VSS INP INN 1
S1   IN   H1  CKB VSS track
C1   H1   VSS 0.1p
EH1  H1B  VSS H1 VSS 1
S2   H1B  H2  CKD VSS track
C2   H2   VSS 0.1p

* Y nodes, the winning side low while the delayed clock is high
BYP  YP   VSS V = V(VDD) * (1 - 0.5 * (1 + tanh((V(CKD) - 0.6) / 0.02)) * 0.5 * (1 + tanh((V(H1) - 3.5m) / 0.2m)))
BYN  YN   VSS V = V(VDD) * (1 - 0.5 * (1 + tanh((V(CKD) - 0.6) / 0.02)) * 0.5 * (1 - tanh((V(H1) - 3.5m) / 0.2m)))
BQP  QP   VSS V = V(VDD) * 0.5 * (1 + tanh((V(H2) - 3.5m) / 0.2m))
BQN  QN   VSS V = V(VDD) * 0.5 * (1 - tanh((V(H2) - 3.5m) / 0.2m))
.ends slicer

.subckt slicebuf INP INN OUT VDD VSS
R1 OUT VSS 1meg
.ends slicebuf

.subckt deser_inv A Y VDD VSS wn=1u wp=2u
R1 Y VSS 1meg
.ends deser_inv

.subckt deser_dff D CK CKB Q VDD VSS
R1 Q VSS 1meg
.ends deser_dff
