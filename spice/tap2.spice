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
* The code logic runs from CMR, the output common mode, so the switch
* and dump gates sit at the output CM when on. The dump halves then
* stay saturated and split the unused current equally between OUTP
* and OUTN at any output swing.
.subckt tap2_bit TAP S SB CMR BIAS TP TN OUTP OUTN VSS m=1 ws=0.3u wd=0.3u wl=0.6u

* code logic: NB = !TAP, P = TAP & !S, N = TAP & S
* Wide PMOS make each switch close before the other opens.
XMIN  NB   TAP  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP  NB   TAP  CMR  CMR  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMPA  P    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB  P    S    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC  PM   NB   CMR  CMR  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMPD  P    S    PM   CMR  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMNA  N    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB  N    SB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC  NM   NB   CMR  CMR  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}
XMND  N    SB   NM   CMR  sg13_lv_pmos w={wl} l=0.13u ng=1 as={wl*0.34u} ad={wl*0.34u} ps={2*(wl+0.34u)} pd={2*(wl+0.34u)}

* current source, 5.6 uA a unit
XMC   B    BIAS VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m={m} as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ W/L 4, near weak inversion for headroom

* sign switches and dump halves
* The sign switches sit at the CMR level, so they are sized for about
* 12 uA/um and the narrow bits are widened against the narrow-width VT.
XMSP  TP   P    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMSN  TN   N    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMDP  OUTP NB   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=2 as={wd*0.34u} ad={wd*0.17u} ps={2*wd+1.36u} pd={wd+0.68u}
XMDN  OUTN NB   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=2 as={wd*0.34u} ad={wd*0.17u} ps={2*wd+1.36u} pd={wd+0.68u}

* wire loads
Ccw_TAP  TAP  VSS 1f
Ccw_NB   NB   VSS 0.5f
Ccw_P    P    VSS 0.5f
Ccw_N    N    VSS 0.5f
Ccw_PM   PM   VSS 0.5f
Ccw_NM   NM   VSS 0.5f
Ccw_B    B    VSS 1f
.ends tap2_bit

* ---------------------------------------------------------------
* Tap-2 generator
* ---------------------------------------------------------------
* The block has no VDD pin, so its code logic and its PMOS wells run
* from CMR, which the divider takes from the summer output. A large bit
* draws its gate charge from CMR when the code changes, and CMR
* recovers in about 9 ns (10 k and 0.9 pF); tap-2 codes should only
* change between adaptation updates.
.subckt tap2 DEP DEN DOP DON CKID CKIDB TAP2S TAP2_5 TAP2_4 TAP2_3 TAP2_2 TAP2_1 TAP2_0 IB_TAP
+ OUTP OUTN VSS

* output common mode for the code logic
XRCP  OUTP CMR  VSS  rppd w=0.5u l=38u b=0 m=1                   $ 20 k, 1% of the summer load
XRCN  OUTN CMR  VSS  rppd w=0.5u l=38u b=0 m=1
XCCM  CMR  VSS  cap_cmim w=24u l=24u                            $ 0.9 pF for the gate charge of a code step

* tap-2 DAC
XMD   IB_TAP IB_TAP VSS  VSS  sg13_lv_nmos w=4u  l=1u    ng=1 m=18 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 18 units, 5.6 uA LSB
XMSI  SB   TAP2S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP2S CMR  CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB5   TAP2_5 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=32 ws=14.4u wd=7.2u wl=2.4u
XB4   TAP2_4 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=16 ws=9.6u wd=3.6u wl=1.2u
XB3   TAP2_3 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=8  ws=7.2u wd=2.4u
XB2   TAP2_2 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=4  ws=4.8u wd=1.2u
XB1   TAP2_1 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=2  ws=2.4u wd=1.2u
XB0   TAP2_0 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=1  ws=1.2u wd=1.2u

* selectors, DO pairs while CKID is high
XMOP  TPO  CKID  TP   VSS  sg13_lv_nmos w=7u  l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ half the tap-1 selector for half the current
XMON  TNO  CKID  TN   VSS  sg13_lv_nmos w=7u  l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMEP  TPE  CKIDB TP   VSS  sg13_lv_nmos w=7u  l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMEN  TNE  CKIDB TN   VSS  sg13_lv_nmos w=7u  l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* tap pairs; d = +1 with a positive weight pulls OUTP down
XMO1  OUTP DOP   TPO  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ 60 uA/um at full scale, 10 fF on the latch
XMO2  OUTN DON   TPO  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMO3  OUTN DOP   TNO  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMO4  OUTP DON   TNO  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME1  OUTP DEP   TPE  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME2  OUTN DEN   TPE  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME3  OUTN DEP   TNE  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XME4  OUTP DEN   TNE  VSS  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* wire loads
Ccw_DEP    DEP    VSS 3f
Ccw_DEN    DEN    VSS 3f
Ccw_DOP    DOP    VSS 3f
Ccw_DON    DON    VSS 3f
Ccw_CKID   CKID   VSS 3f
Ccw_CKIDB  CKIDB  VSS 3f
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
Ccw_CMR    CMR    VSS 2f
Ccw_SB     SB     VSS 1f
Ccw_TP     TP     VSS 2f
Ccw_TN     TN     VSS 2f
Ccw_TPE    TPE    VSS 1f
Ccw_TNE    TNE    VSS 1f
Ccw_TPO    TPO    VSS 1f
Ccw_TNO    TNO    VSS 1f
.ends tap2
