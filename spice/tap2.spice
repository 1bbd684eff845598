* ---------------------------------------------------------------
* tap2.spice  --  signed tap-2 current generator
* ---------------------------------------------------------------
* Single-finger diffusions are 0.34u long: as=ad=w*0.34u,
* ps=pd=2*(w+0.34u). Two-finger devices (ng=2) share the drain
* between the fingers: ad=w*0.17u, pd=w+0.68u, as=w*0.34u,
* ps=2*w+1.36u, which halves the drain load on OUTP and OUTN.

* ---------------------------------------------------------------
* Tap-2 DAC bit
* ---------------------------------------------------------------
* The dump gate ND swings to VDG, about 0.8 VDD, so the dump halves
* stay saturated at the lowest output and split the unused current
* equally between OUTP and OUTN.
.subckt tap2_bit TAP S SB VDG BIAS TP TN OUTP OUTN VDD VSS m=1 ws=0.3u wd=0.3u wl=0.6u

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

* current source, 5.6 uA a unit
XMC   B    BIAS VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m={m} as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ W/L 4, near weak inversion for headroom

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
.ends tap2_bit

* ---------------------------------------------------------------
* Tap-2 generator
* ---------------------------------------------------------------
.subckt tap2 DEP DEN DOP DON CKIE CKIEB TAP2S TAP2_5 TAP2_4 TAP2_3 TAP2_2 TAP2_1 TAP2_0 IB_TAP
+ OUTP OUTN VDD VSS

* dump gate level
XRG1  VDD  VDG  VSS  rppd w=1u l=9u b=0 m=1                      $ 2.5 k over 10 k, VDG near 0.8 VDD
XRG2  VDG  VSS  VSS  rppd w=1u l=38u b=0 m=1
XCG   VDG  VSS  cap_cmim w=17u l=17u                             $ 0.45 pF, half the summer's for half the dump gates

* tap-2 DAC
XMD   IB_TAP IB_TAP VSS  VSS  sg13_lv_nmos w=4u  l=1u    ng=1 m=18 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 18 units, 5.6 uA LSB
XMSI  SB   TAP2S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP2S VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB5   TAP2_5 TAP2S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap2_bit m=32 ws=7.2u wd=4.8u wl=2.4u
XB4   TAP2_4 TAP2S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap2_bit m=16 ws=3.6u wd=2.4u wl=1.2u
XB3   TAP2_3 TAP2S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap2_bit m=8  ws=1.8u wd=1.2u
XB2   TAP2_2 TAP2S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap2_bit m=4  ws=1u   wd=0.6u
XB1   TAP2_1 TAP2S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap2_bit m=2  ws=1u   wd=0.3u
XB0   TAP2_0 TAP2S SB VDG IB_TAP TP TN OUTP OUTN VDD VSS tap2_bit m=1  ws=1u   wd=0.3u

* buffers, so the latch outputs see a small gate and no charge sharing
* when a pass gate opens while the slicer is in reset
XBEPP BEP  DEN   VDD  VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBEPN BEP  DEN   VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBENP BEN  DEP   VDD  VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBENN BEN  DEP   VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBOPP BOP  DON   VDD  VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBOPN BOP  DON   VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBONP BON  DOP   VDD  VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBONN BON  DOP   VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gating at the pair gates: the DO pairs take DO while CKIE is high and
* the DE pairs take DE while CKIEB is high. A transmission gate passes
* the buffered latch output and an NMOS holds the gate low while its
* phase is off. Both phases' pairs share TP and TN, so no source node
* floats.
XGOPA GOP  CKIEB  BOP  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGOPC GOP  CKIE   BOP  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGOPB GOP  CKIEB  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGONA GON  CKIEB  BON  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGONC GON  CKIE   BON  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGONB GON  CKIEB  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGEPA GEP  CKIE   BEP  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGEPC GEP  CKIEB  BEP  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGEPB GEP  CKIE   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGENA GEN  CKIE   BEN  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGENC GEN  CKIEB  BEN  VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGENB GEN  CKIE   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* tap pairs, d = +1 with a positive weight pulls OUTP down
XMO1  OUTP GOP   TP   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ 60 uA/um at full scale
XMO2  OUTN GON   TP   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMO3  OUTN GOP   TN   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMO4  OUTP GON   TN   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME1  OUTP GEP   TP   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME2  OUTN GEN   TP   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME3  OUTN GEP   TN   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME4  OUTP GEN   TN   VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* wire loads
Ccw_DEP    DEP    VSS 2f
Ccw_DEN    DEN    VSS 2f
Ccw_DOP    DOP    VSS 2f
Ccw_DON    DON    VSS 2f
Ccw_CKIE   CKIE   VSS 3f
Ccw_CKIEB  CKIEB  VSS 3f
Ccw_TAP2S  TAP2S  VSS 2f
Ccw_TAP2_5 TAP2_5 VSS 1f
Ccw_TAP2_4 TAP2_4 VSS 1f
Ccw_TAP2_3 TAP2_3 VSS 1f
Ccw_TAP2_2 TAP2_2 VSS 1f
Ccw_TAP2_1 TAP2_1 VSS 1f
Ccw_TAP2_0 TAP2_0 VSS 1f
Ccw_IB_TAP IB_TAP VSS 4f
Ccw_OUTP   OUTP   VSS 4f
Ccw_OUTN   OUTN   VSS 4f
Ccw_VDD    VDD    VSS 2f
Ccw_VDG    VDG    VSS 2f
Ccw_SB     SB     VSS 1f
Ccw_TP     TP     VSS 2f
Ccw_TN     TN     VSS 2f
Ccw_BEP    BEP    VSS 1f
Ccw_BEN    BEN    VSS 1f
Ccw_BOP    BOP    VSS 1f
Ccw_BON    BON    VSS 1f
Ccw_GEP    GEP    VSS 1f
Ccw_GEN    GEN    VSS 1f
Ccw_GOP    GOP    VSS 1f
Ccw_GON    GON    VSS 1f
.ends tap2
