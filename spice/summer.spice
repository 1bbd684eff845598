* ---------------------------------------------------------------
* summer.spice  --  CML summer with signed tap-1 generator
* ---------------------------------------------------------------
* Single-finger diffusions are 0.34u long: as=ad=w*0.34u,
* ps=pd=2*(w+0.34u). Two-finger devices (ng=2) share the drain
* between the fingers: ad=w*0.17u, pd=w+0.68u, as=w*0.34u,
* ps=2*w+1.36u, which halves the drain load on OUTP and OUTN.

* ---------------------------------------------------------------
* Tap-1 DAC bit
* ---------------------------------------------------------------
* The dump gate ND swings to VDG, about 0.8 VDD, not to VDD, so the
* dump halves stay saturated at the lowest output and split the
* unused current equally between OUTP and OUTN.
.subckt summer_bit TAP S SB VDG BIAS TP TN OUTP OUTN VDD VSS m=1 ws=1u wd=0.3u wl=0.6u

* code logic: NB = !TAP, P = TAP & !S, N = TAP & S, ND = !TAP at VDG
* Wide PMOS make each switch close before the other opens.
XMIN  NB   TAP  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP  NB   TAP  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA  P    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB  P    S    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC  PM   NB   VDD  VDD  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMPD  P    S    PM   VDD  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMNA  N    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB  N    SB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC  NM   NB   VDD  VDD  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMND  N    SB   NM   VDD  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMJN  ND   TAP  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP  ND   TAP  VDG  VDD  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}

* current source, 11 uA a unit
XMC   B    BIAS VSS  VSS  sg13_lv_nmos w=3u   l=1u    ng=1 m={m} as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ W/L 3, low VDSAT under the stack

* sign switches and dump halves
XMSP  TP   P    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMSN  TN   N    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMDP  OUTP ND   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=2 as={wd*0.34u} ad={wd*0.17u} ps={2*wd+1.36u} pd={wd+0.68u}
XMDN  OUTN ND   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=2 as={wd*0.34u} ad={wd*0.17u} ps={2*wd+1.36u} pd={wd+0.68u}

* wire loads
Ccw_TAP  TAP  VSS 1f
Ccw_NB   NB   VSS 0.5f
Ccw_P    P    VSS 0.5f
Ccw_N    N    VSS 0.5f
Ccw_PM   PM   VSS 0.5f
Ccw_NM   NM   VSS 0.5f
Ccw_ND   ND   VSS 0.5f
Ccw_B    B    VSS 1f
.ends summer_bit

* ---------------------------------------------------------------
* Summer
* ---------------------------------------------------------------
.subckt summer INP INN DEP DEN DOP DON CKID CKIDB TAP1S TAP1_5 TAP1_4 TAP1_3 TAP1_2 TAP1_1
+ TAP1_0 IB_SUM IB_TAP OUTP OUTN VDD VSS

* loads
XRLP  VDD  OUTP VSS  rppd w=6u l=4.7u b=0 m=1                    $ 216 ohm: CM near 0.88 V at 3.1 mA, 2 mV for 11 uA
XRLN  VDD  OUTN VSS  rppd w=6u l=4.7u b=0 m=1

* input pair and tail
XMB   IB_SUM IB_SUM VSS  VSS sg13_lv_nmos w=12u l=0.5u  ng=1      as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ wide, so the tail VDSAT fits at ss
XMT   TAIL   IB_SUM VSS  VSS sg13_lv_nmos w=12u l=0.5u  ng=1 m=20 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ x20, 2 mA
XM1   OUTN   INP    TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=6  as=3.4p  ad=1.7p  ps=21.36u pd=10.68u  $ 60u: low VGS leaves the tail 0.29 V
XM2   OUTP   INN    TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=6  as=3.4p  ad=1.7p  ps=21.36u pd=10.68u

* dump gate level
XRG1  VDD  VDG  VSS  rppd w=1u l=9u b=0 m=1                      $ 2.5 k over 10 k, VDG near 0.8 VDD
XRG2  VDG  VSS  VSS  rppd w=1u l=38u b=0 m=1
XCG   VDG  VSS  cap_cmim w=24u l=24u                             $ 0.9 pF, holds VDG while dump gates switch

* tap-1 DAC
XMD   IB_TAP IB_TAP VSS VSS  sg13_lv_nmos w=3u  l=1u    ng=1 m=9  as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ 9 units, 11 uA LSB
XB5   TAP1_5 TAP1S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=32 ws=14.4u wd=9.6u wl=2.4u
XB4   TAP1_4 TAP1S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=16 ws=7.2u wd=4.8u wl=1.2u
XB3   TAP1_3 TAP1S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=8  ws=3.6u wd=2.4u
XB2   TAP1_2 TAP1S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=4  ws=1.8u wd=1.2u
XB1   TAP1_1 TAP1S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=2  ws=1u   wd=0.6u
XB0   TAP1_0 TAP1S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=1  ws=1u   wd=0.3u

* selectors, DE pairs while CKID is high
XMEP  TPE  CKID  TP   VSS  sg13_lv_nmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ low drop, so the DAC keeps its headroom at ss
XMEN  TNE  CKID  TN   VSS  sg13_lv_nmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMOP  TPO  CKIDB TP   VSS  sg13_lv_nmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMON  TNO  CKIDB TN   VSS  sg13_lv_nmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* sign level for the bit logic
XMSI  SB   TAP1S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP1S VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tap pairs, driven straight from the slicer latches
* d = +1 with a positive weight pulls OUTP down.
XME1  OUTP DEP   TPE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  $ 60 uA/um at full scale, 19 fF on the latch
XME2  OUTN DEN   TPE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XME3  OUTN DEP   TNE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XME4  OUTP DEN   TNE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO1  OUTP DOP   TPO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO2  OUTN DON   TPO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO3  OUTN DOP   TNO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO4  OUTP DON   TNO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* wire loads
Ccw_INP    INP    VSS 4f
Ccw_INN    INN    VSS 4f
Ccw_DEP    DEP    VSS 3f
Ccw_DEN    DEN    VSS 3f
Ccw_DOP    DOP    VSS 3f
Ccw_DON    DON    VSS 3f
Ccw_CKID   CKID   VSS 3f
Ccw_CKIDB  CKIDB  VSS 3f
Ccw_TAP1S  TAP1S  VSS 2f
Ccw_TAP1_5 TAP1_5 VSS 1f
Ccw_TAP1_4 TAP1_4 VSS 1f
Ccw_TAP1_3 TAP1_3 VSS 1f
Ccw_TAP1_2 TAP1_2 VSS 1f
Ccw_TAP1_1 TAP1_1 VSS 1f
Ccw_TAP1_0 TAP1_0 VSS 1f
Ccw_IB_SUM IB_SUM VSS 2f
Ccw_IB_TAP IB_TAP VSS 4f
Ccw_OUTP   OUTP   VSS 8f
Ccw_OUTN   OUTN   VSS 8f
Ccw_VDD    VDD    VSS 4f
Ccw_TAIL   TAIL   VSS 2f
Ccw_VDG    VDG    VSS 2f
Ccw_SB     SB     VSS 1f
Ccw_TP     TP     VSS 3f
Ccw_TN     TN     VSS 3f
Ccw_TPE    TPE    VSS 1.5f
Ccw_TNE    TNE    VSS 1.5f
Ccw_TPO    TPO    VSS 1.5f
Ccw_TNO    TNO    VSS 1.5f
.ends summer
