* ---------------------------------------------------------------
* tap3.spice  --  signed tap-3 current generator
* ---------------------------------------------------------------
* Single-finger diffusions are 0.34u long: as=ad=w*0.34u,
* ps=pd=2*(w+0.34u). Two-finger devices (ng=2) share the drain
* between the fingers: ad=w*0.17u, pd=w+0.68u, as=w*0.34u,
* ps=2*w+1.36u, which halves the drain load on OUTP and OUTN.

* ---------------------------------------------------------------
* Tap-3 DAC bit
* ---------------------------------------------------------------
* As tap2_bit at 0.6 of its unit current on half its width.
* The dump gate ND swings to VDG, about 0.8 VDD, so the dump halves
* stay saturated at the lowest output.
.subckt tap3_bit TAP S SB VDG BIAS TP TN OUTP OUTN VDD VSS m=1 ws=0.3u wd=0.3u wl=0.6u

* code logic: NB = !TAP, P = TAP & !S, N = TAP & S, ND = !TAP at VDG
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

* current source, 3.4 uA a unit
XMC   B    BIAS VSS  VSS  sg13_lv_nmos w=2u l=1u ng=1 m={m} as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ near tap-2's density, so near its headroom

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
.ends tap3_bit

* ---------------------------------------------------------------
* Retiming flop, rising edge of CK, CKB its complement
* ---------------------------------------------------------------
* CK and CKB are the select clocks themselves, so the output moves one
* clock to Q after the edge that deselects its pairs. QB follows Q by an
* inverter, which only matters while the pairs are deselected.
.subckt tap3_dff D CK CKB Q QB VDD VSS

* master, transparent while CK is low
XM1   X    CKB  D    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ as the deserialiser's, a small load on the slice buffer
XM2   X    CK   D    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM3   XB   X    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM4   XB   X    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* weak keeper, overdriven by the pass gate
XM5   X    CK   N2   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6   N2   XB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7   X    CKB  P2   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8   P2   XB   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XS1   Y    CK   XB   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XS2   Y    CKB  XB   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XS5   Y    CKB  N4   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6   N4   Q    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7   Y    CK   P4   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8   P4   Q    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs, each drives one pass gate and two pair gates, about 10 fF
XQN   Q    Y    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XQP   Q    Y    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XBN   QB   Q    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XBP   QB   Q    VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

Ccw_X    X    VSS 0.5f
Ccw_XB   XB   VSS 0.5f
Ccw_Y    Y    VSS 0.5f
Ccw_N2   N2   VSS 0.2f
Ccw_P2   P2   VSS 0.2f
Ccw_N4   N4   VSS 0.2f
Ccw_P4   P4   VSS 0.2f
Ccw_Q    Q    VSS 1f
Ccw_QB   QB   VSS 1f
.ends tap3_dff

* ---------------------------------------------------------------
* Tap-3 generator
* ---------------------------------------------------------------
.subckt tap3 DEB DOB CKIE CKIEB TAP3S TAP3_5 TAP3_4 TAP3_3 TAP3_2 TAP3_1 TAP3_0 IB_TAP
+ OUTP OUTN VDD VSS

* dump gate level
XRG1  VDD  VDG  VSS  rppd w=1u l=18u b=0 m=1                     $ 5 k over 20 k, VDG near 0.8 VDD at 48 uA
XRG2  VDG  VSS  VSS  rppd w=1u l=76u b=0 m=1
XCG   VDG  VSS  cap_cmim w=12u l=12u                             $ 0.22 pF, half of tap-2's for half its dump gates

* tap-3 DAC
XMD   IB_TAP IB_TAP VSS  VSS  sg13_lv_nmos w=2u  l=1u    ng=1 m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 30 units, 3.4 uA LSB
XMSI  SB   TAP3S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP3S VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB5   TAP3_5 TAP3S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap3_bit m=32 ws=3.6u wd=2.4u wl=1.2u
XB4   TAP3_4 TAP3S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap3_bit m=16 ws=1.8u wd=1.2u
XB3   TAP3_3 TAP3S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap3_bit m=8  ws=0.9u wd=0.6u
XB2   TAP3_2 TAP3S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap3_bit m=4  ws=0.5u wd=0.3u
XB1   TAP3_1 TAP3S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap3_bit m=2  ws=0.5u wd=0.3u
XB0   TAP3_0 TAP3S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap3_bit m=1  ws=0.5u wd=0.3u

* Retiming. A half-rate latch holds its decision for two UI only, so
* each buffered decision is taken on the edge that deselects its own
* pairs and is held for the next selection: DE on CKIEB, DO on CKIE.
XFE   DEB  CKIEB CKIE  RE  REB  VDD VSS tap3_dff
XFO   DOB  CKIE  CKIEB RO  ROB  VDD VSS tap3_dff

* Gating at the pair gates, as in tap-2: the DE pairs take RE while
* CKIE is high and the DO pairs take RO while CKIEB is high. Both
* phases' pairs share TP and TN, so no source node floats.
XGEPA GEP  CKIEB  RE   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGEPC GEP  CKIE   RE   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGEPB GEP  CKIEB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGENA GEN  CKIEB  REB  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGENC GEN  CKIE   REB  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGENB GEN  CKIEB  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGOPA GOP  CKIE   RO   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGOPC GOP  CKIEB  RO   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGOPB GOP  CKIE   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGONA GON  CKIE   ROB  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGONC GON  CKIEB  ROB  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGONB GON  CKIE   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap pairs, d = +1 with a positive weight pulls OUTP down
XME1  OUTP GEP   TP   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u  $ 60 uA/um at full scale, as tap-2
XME2  OUTN GEN   TP   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XME3  OUTN GEP   TN   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XME4  OUTP GEN   TN   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMO1  OUTP GOP   TP   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMO2  OUTN GON   TP   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMO3  OUTN GOP   TN   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMO4  OUTP GON   TN   VSS  sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u

* wire loads
Ccw_DEB    DEB    VSS 2f
Ccw_DOB    DOB    VSS 2f
Ccw_CKIE   CKIE   VSS 3f
Ccw_CKIEB  CKIEB  VSS 3f
Ccw_TAP3S  TAP3S  VSS 2f
Ccw_TAP3_5 TAP3_5 VSS 1f
Ccw_TAP3_4 TAP3_4 VSS 1f
Ccw_TAP3_3 TAP3_3 VSS 1f
Ccw_TAP3_2 TAP3_2 VSS 1f
Ccw_TAP3_1 TAP3_1 VSS 1f
Ccw_TAP3_0 TAP3_0 VSS 1f
Ccw_IB_TAP IB_TAP VSS 4f
Ccw_OUTP   OUTP   VSS 3f
Ccw_OUTN   OUTN   VSS 3f
Ccw_VDD    VDD    VSS 2f
Ccw_VDG    VDG    VSS 2f
Ccw_SB     SB     VSS 1f
Ccw_TP     TP     VSS 1.5f
Ccw_TN     TN     VSS 1.5f
Ccw_RE     RE     VSS 1f
Ccw_REB    REB    VSS 1f
Ccw_RO     RO     VSS 1f
Ccw_ROB    ROB    VSS 1f
Ccw_GEP    GEP    VSS 1f
Ccw_GEN    GEN    VSS 1f
Ccw_GOP    GOP    VSS 1f
Ccw_GON    GON    VSS 1f
.ends tap3
