* ---------------------------------------------------------------
* frontend_cells.spice  --  stand-in front end with known noise
* ---------------------------------------------------------------
* Every source is noiseless but the summer's two output resistors, so the
* differential output noise is 2 kT/C over a 20 ps RC. The slicer's X
* nodes follow its clock 20 ps late, and the CTLE output carries +5 mV
* in CAL only.

.subckt pad_esd PAD CORE VDD VSS
R1 PAD CORE 1m noisy=0
.ends pad_esd

.subckt term INP INN VCM VSS
R1 INP VCM 50 noisy=0
R2 INN VCM 50 noisy=0
R3 VCM VSS 1meg noisy=0
.ends term

.subckt bias IREF VDD VSS IB_CTLE IB_SUM IB_TAP1 IB_TAP2 IB_TAP3
R1 IREF VSS 1k noisy=0
R2 IB_CTLE VSS 1k noisy=0
R3 IB_SUM VSS 1k noisy=0
R4 IB_TAP1 VSS 1k noisy=0
R5 IB_TAP2 VSS 1k noisy=0
R6 IB_TAP3 VSS 1k noisy=0
.ends bias

.subckt ctle INP INN VCM CAL OUTP OUTN IB VDD VSS
BP OUTP VSS V=0.85 + 0.0025 * v(CAL) / 1.2
BN OUTN VSS V=0.85 - 0.0025 * v(CAL) / 1.2
.ends ctle

.subckt summer INP INN DEP DEN DOP DON CKID CKIDB TAP1S TAP1_5 TAP1_4 TAP1_3 TAP1_2 TAP1_1
+ TAP1_0 IB_SUM IB_TAP OUTP OUTN VDD VSS
RP INP OUTP 20
RN INN OUTN 20
CP OUTP VSS 1p
CN OUTN VSS 1p
.ends summer

.subckt tap2 DEP DEN DOP DON CKIE CKIEB TAP2S TAP2_5 TAP2_4 TAP2_3 TAP2_2 TAP2_1 TAP2_0 IB_TAP
+ OUTP OUTN VDD VSS
R1 OUTP OUTN 1e12 noisy=0
.ends tap2

.subckt tap3 DEB DOB CKIE CKIEB TAP3S TAP3_5 TAP3_4 TAP3_3 TAP3_2 TAP3_1 TAP3_0 IB_TAP
+ OUTP OUTN VDD VSS
R1 OUTP OUTN 1e12 noisy=0
.ends tap3

.subckt slicer INP INN CK TRIMS TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 QP QN VDD VSS
EB  CKB VSS CK VSS 1
T1  CKB VSS CKD VSS z0=50 td=20p
RT  CKD VSS 50 noisy=0
EXP XP VSS VDD CKD 1
EXN XN VSS VDD CKD 1
RQP QP VSS 1meg noisy=0
RQN QN VSS 1meg noisy=0
.ends slicer
