* leaf blocks
* ---------------------------------------------------------------
* bias.spice  --  replica rppd bias for CTLE and summer tails
* ---------------------------------------------------------------
* The output current is VREF / RREP with VREF at half of VDD, so the
* drop of any rppd load fed from it follows VDD and the sheet.

.subckt bias IREF VDD VSS IB_CTLE IB_SUM IB_TAP1 IB_TAP2

* -------------------------------------------------------------
* OTA tail from IREF
* -------------------------------------------------------------
XMN0   IREF   IREF   VSS    VSS  sg13_lv_nmos w=4u  l=1u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ 100 uA diode, long for matching
XMN1   TAIL   IREF   VSS    VSS  sg13_lv_nmos w=1u  l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ 25 uA OTA tail

* -------------------------------------------------------------
* Reference divider
* -------------------------------------------------------------
XRTOP  VDD    VREF   VSS  rppd w=1u l=45.9u b=0 m=1     $ 12 k, 50 uA at 1.2 V
XRBOT  VREF   VSS    VSS  rppd w=1u l=45.9u b=0 m=1     $ 12 k, VREF = VDD/2
XCREF  VREF   VSS    cap_cmim w=10u l=10u               $ 150 fF, filters divider noise

* -------------------------------------------------------------
* OTA, NMOS pair, PMOS mirror
* -------------------------------------------------------------
* The pair sits at VDD/2, so the tail keeps about 0.2 V at ss.
* With REP at 0 the + side is off and GATE is pulled low, so
* the loop starts without help.
XMN2   MIR    REP    TAIL   VSS  sg13_lv_nmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ + input
XMN3   GATE   VREF   TAIL   VSS  sg13_lv_nmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ - input
XMP2   MIR    MIR    VDD    VDD  sg13_lv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP3   GATE   MIR    VDD    VDD  sg13_lv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XCC    VDD    GATE   cap_cmim w=20u l=20u               $ 600 fF dominant pole, REP pole is above 1 GHz

* -------------------------------------------------------------
* Replica and outputs
* -------------------------------------------------------------
XMP4   REP    GATE   VDD    VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ VDS = VDD/2, as the outputs see
XRREP  REP    VSS    VSS  rppd w=2u l=45.9u b=0 m=1     $ 6 k, 100 uA at tt
XMP5   IB_CTLE  GATE VDD    VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMP6   IB_SUM   GATE VDD    VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMP7   IB_TAP1  GATE VDD    VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMP8   IB_TAP2  GATE VDD    VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_IREF     IREF     VSS  10f
Ccw_VDD      VDD      VSS  20f
Ccw_TAIL     TAIL     VSS  1f
Ccw_VREF     VREF     VSS  2f
Ccw_MIR      MIR      VSS  1f
Ccw_GATE     GATE     VSS  20f
Ccw_REP      REP      VSS  2f
Ccw_IB_CTLE  IB_CTLE  VSS  40f
Ccw_IB_SUM   IB_SUM   VSS  40f
Ccw_IB_TAP1  IB_TAP1  VSS  40f
Ccw_IB_TAP2  IB_TAP2  VSS  40f

.ends bias

* ---------------------------------------------------------------
* clkbuf.spice  --  I/Q clock receivers, drivers and CKID delay
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------
.subckt clkbuf_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkbuf_inv

* ---------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------
.subckt clkbuf CKIP CKIN CKQP CKQN CKI CKIB CKQ CKQB CKID CKIDB VDD VSS

* input stage
XI1P  CKIP I1P  VDD VSS clkbuf_inv wn=2u   wp=4u
XI1N  CKIN I1N  VDD VSS clkbuf_inv wn=2u   wp=4u
XQ1P  CKQP Q1P  VDD VSS clkbuf_inv wn=2u   wp=4u
XQ1N  CKQN Q1N  VDD VSS clkbuf_inv wn=2u   wp=4u

* cross-coupled pairs pull each complement pair to 180 degrees
XI1X  I1P  I1N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XI1Y  I1N  I1P  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ1X  Q1P  Q1N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ1Y  Q1N  Q1P  VDD VSS clkbuf_inv wn=0.5u wp=1u

* second stage
XI2P  I1P  I2P  VDD VSS clkbuf_inv wn=1u   wp=2u
XI2N  I1N  I2N  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ2P  Q1P  Q2P  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ2N  Q1N  Q2N  VDD VSS clkbuf_inv wn=1u   wp=2u

XI2X  I2P  I2N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XI2Y  I2N  I2P  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ2X  Q2P  Q2N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ2Y  Q2N  Q2P  VDD VSS clkbuf_inv wn=0.5u wp=1u

* spare delay in the main path
XI5P  I2P  I5P  VDD VSS clkbuf_inv wn=1u   wp=2u
XI5N  I2N  I5N  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ5P  Q2P  Q5P  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ5N  Q2N  Q5N  VDD VSS clkbuf_inv wn=1u   wp=2u
XI6P  I5P  I6P  VDD VSS clkbuf_inv wn=1u   wp=2u
XI6N  I5N  I6N  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ6P  Q5P  Q6P  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ6N  Q5N  Q6N  VDD VSS clkbuf_inv wn=1u   wp=2u

* pre-driver
XI3P  I6P  I3P  VDD VSS clkbuf_inv wn=3u   wp=6u
XI3N  I6N  I3N  VDD VSS clkbuf_inv wn=3u   wp=6u
XQ3P  Q6P  Q3P  VDD VSS clkbuf_inv wn=3u   wp=6u
XQ3N  Q6N  Q3N  VDD VSS clkbuf_inv wn=3u   wp=6u

* drivers, two slicer clocks and wire (about 60 fF) each
XI4P  I3P  CKI  VDD VSS clkbuf_inv wn=8u   wp=16u
XI4N  I3N  CKIB VDD VSS clkbuf_inv wn=8u   wp=16u
XQ4P  Q3P  CKQ  VDD VSS clkbuf_inv wn=8u   wp=16u
XQ4N  Q3N  CKQB VDD VSS clkbuf_inv wn=8u   wp=16u

* CKID delay
* rppd and MIM spread less over the corners than the inverters, so the RC sets
* CKID late and the main path's spare inverter delay is subtracted from it.
XDAP  I1P  DAP  VDD VSS clkbuf_inv wn=4u   wp=8u
XDAN  I1N  DAN  VDD VSS clkbuf_inv wn=4u   wp=8u
XRDP  DAP  DLP  VSS rppd w=1u l=11.5u b=0 m=1
XRDN  DAN  DLN  VSS rppd w=1u l=11.5u b=0 m=1
XCDP  DLP  VSS  cap_cmim w=5u l=5u
XCDN  DLN  VSS  cap_cmim w=5u l=5u
XD1P  DLP  D1P  VDD VSS clkbuf_inv wn=2u   wp=3.6u
XD1N  DLN  D1N  VDD VSS clkbuf_inv wn=2u   wp=3.6u
XD2P  D1P  CKID  VDD VSS clkbuf_inv wn=6u  wp=12u
XD2N  D1N  CKIDB VDD VSS clkbuf_inv wn=6u  wp=12u

* dummy gates on the Q side for the CKID chain and the deser clock inputs
XQDP  Q1P  QDP  VDD VSS clkbuf_inv wn=4u   wp=8u
XQDN  Q1N  QDN  VDD VSS clkbuf_inv wn=4u   wp=8u
XQGP  CKQ  QGP  VDD VSS clkbuf_inv wn=1u   wp=2u
XQGN  CKQB QGN  VDD VSS clkbuf_inv wn=1u   wp=2u

* wire loads
Ccw_CKIP  CKIP  VSS 10f
Ccw_CKIN  CKIN  VSS 10f
Ccw_CKQP  CKQP  VSS 10f
Ccw_CKQN  CKQN  VSS 10f
Ccw_I1P   I1P   VSS 1.5f
Ccw_I1N   I1N   VSS 1.5f
Ccw_Q1P   Q1P   VSS 1.5f
Ccw_Q1N   Q1N   VSS 1.5f
Ccw_I2P   I2P   VSS 1.5f
Ccw_I2N   I2N   VSS 1.5f
Ccw_Q2P   Q2P   VSS 1.5f
Ccw_Q2N   Q2N   VSS 1.5f
Ccw_I5P   I5P   VSS 1f
Ccw_I5N   I5N   VSS 1f
Ccw_Q5P   Q5P   VSS 1f
Ccw_Q5N   Q5N   VSS 1f
Ccw_I6P   I6P   VSS 1f
Ccw_I6N   I6N   VSS 1f
Ccw_Q6P   Q6P   VSS 1f
Ccw_Q6N   Q6N   VSS 1f
Ccw_I3P   I3P   VSS 1.5f
Ccw_I3N   I3N   VSS 1.5f
Ccw_Q3P   Q3P   VSS 1.5f
Ccw_Q3N   Q3N   VSS 1.5f
Ccw_CKI   CKI   VSS 30f
Ccw_CKIB  CKIB  VSS 30f
Ccw_CKQ   CKQ   VSS 30f
Ccw_CKQB  CKQB  VSS 30f
Ccw_D1P   D1P   VSS 1f
Ccw_D1N   D1N   VSS 1f
Ccw_DAP   DAP   VSS 1f
Ccw_DAN   DAN   VSS 1f
Ccw_DLP   DLP   VSS 1f
Ccw_DLN   DLN   VSS 1f
Ccw_CKID  CKID  VSS 20f
Ccw_CKIDB CKIDB VSS 20f
Ccw_QDP   QDP   VSS 0.5f
Ccw_QDN   QDN   VSS 0.5f
Ccw_QGP   QGP   VSS 0.5f
Ccw_QGN   QGN   VSS 0.5f
Ccw_VDD   VDD   VSS 2f
.ends clkbuf

* ---------------------------------------------------------------
* ctle.spice  --  source-degenerated CTLE with CAL input switches
* ---------------------------------------------------------------
* Fingered devices: outer diffusion strips as for ng=1, inner strips
* shared with area wf*0.34u and perimeter 0.68u, drain on the inner
* strips (wf is the finger width).

.subckt ctle INP INN VCM CAL OUTP OUTN IB VDD VSS

* -------------------------------------------------------------
* CAL inverter
* -------------------------------------------------------------
XMCN   CALB  CAL   VSS   VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP   CALB  CAL   VDD   VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -------------------------------------------------------------
* Input switches
* -------------------------------------------------------------
* PMOS because the line sits at 0.9 V, where an NMOS gate at VDD
* has almost no overdrive at ss.
XMSP   GP    CAL   INP   VDD  sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=22.04u pd=1.36u   $ about 200 ohm, pole above 20 GHz
XMSN   GN    CAL   INN   VDD  sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=22.04u pd=1.36u
XMTP   GP    CALB  VCM   VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ DC tie only
XMTN   GN    CALB  VCM   VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -------------------------------------------------------------
* Input pair and degeneration
* -------------------------------------------------------------
XM1    OUTN  GP    SP    VSS  sg13_lv_nmos w=40u l=0.13u ng=8 as=8.5p  ad=6.8p  ps=23.4u  pd=2.72u  $ wide for a low VGS, leaves the tail its headroom
XM2    OUTP  GN    SN    VSS  sg13_lv_nmos w=40u l=0.13u ng=8 as=8.5p  ad=6.8p  ps=23.4u  pd=2.72u
XRS    SP    SN    VSS   rppd w=2u l=3.04u b=0 m=1                 $ 430 ohm, sets the DC gain near -1.5 dB
XCS    SP    SN    cap_cmim w=26u l=26u                            $ 1 pF, zero near 370 MHz

* -------------------------------------------------------------
* Loads
* -------------------------------------------------------------
XRLP   VDD   OUTP  VSS   rppd w=4u l=3.95u b=0 m=1                 $ 270 ohm, 0.3 V drop at 1.1 mA
XRLN   VDD   OUTN  VSS   rppd w=4u l=3.95u b=0 m=1

* -------------------------------------------------------------
* Tail mirror, 12 to 1
* -------------------------------------------------------------
XMB    IB    IB    VSS   VSS  sg13_lv_nmos w=16u  l=0.5u ng=4  as=4.08p  ad=2.72p  ps=18.04u pd=1.36u
XMT1   SP    IB    VSS   VSS  sg13_lv_nmos w=192u l=0.5u ng=48 as=34p  ad=32.64p ps=33.0u  pd=16.32u  $ 1.1 mA, wide for a low VDSAT
XMT2   SN    IB    VSS   VSS  sg13_lv_nmos w=192u l=0.5u ng=48 as=34p  ad=32.64p ps=33.0u  pd=16.32u

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_INP   INP   VSS  4f
Ccw_INN   INN   VSS  4f
Ccw_VCM   VCM   VSS  6f
Ccw_CAL   CAL   VSS  6f
Ccw_CALB  CALB  VSS  2f
Ccw_GP    GP    VSS  2f
Ccw_GN    GN    VSS  2f
Ccw_SP    SP    VSS  3f
Ccw_SN    SN    VSS  3f
Ccw_OUTP  OUTP  VSS  10f
Ccw_OUTN  OUTN  VSS  10f
Ccw_IB    IB    VSS  20f
Ccw_VDD   VDD   VSS  10f

.ends ctle

* ---------------------------------------------------------------
* deser.spice  --  1:8 data and edge deserialiser, /4 divider
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------
.subckt deser_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends deser_inv

* ---------------------------------------------------------------
* Flip-flop, rising edge of CK, CKB its complement
* ---------------------------------------------------------------
.subckt deser_dff D CK CKB Q VDD VSS
* master, transparent while CK is low
* pass gate, DE..EO see only this
XM1   X   CKB D   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2   X   CK  D   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3   XB  X   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4   XB  X   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak keeper, overdriven by the pass gate
XM5   X   CK  N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6   N2  XB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7   X   CKB P2  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8   P2  XB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XS1   Y   CK  XB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2   Y   CKB XB  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives 10 fF plus wire
XS3   Q   Y   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS4   Q   Y   VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* weak keeper
XS5   Y   CKB N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6   N4  Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7   Y   CK  P4  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8   P4  Q   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Ccw_X    X   VSS 0.5f
Ccw_XB   XB  VSS 0.5f
Ccw_Y    Y   VSS 0.5f
Ccw_N2   N2  VSS 0.2f
Ccw_P2   P2  VSS 0.2f
Ccw_N4   N4  VSS 0.2f
Ccw_P4   P4  VSS 0.2f
.ends deser_dff

* ---------------------------------------------------------------
* Flip-flop with asynchronous clear, R high clears Q
* ---------------------------------------------------------------
.subckt deser_dffr D CK CKB R RB Q VDD VSS
* master, transparent while CK is low
* pass gate, DE..EO see only this
XM1   X   CKB D   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2   X   CK  D   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND with RB holds XB high in reset
* stacked pair at twice the width
XM3   XB  X   N1  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3R  N1  RB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   XB  X   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4R  XB  RB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak keeper, overdriven by the pass gate
XM5   X   CK  N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6   N2  XB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7   X   CKB P2  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8   P2  XB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XS1   Y   CK  XB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2   Y   CKB XB  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NOR with R holds Q low in reset
XS3   Q   Y   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS3R  Q   R   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* stacked pair at twice the width
XS4   Q   Y   P3  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4R  P3  R   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak keeper
XS5   Y   CKB N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6   N4  Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7   Y   CK  P4  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8   P4  Q   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Ccw_X    X   VSS 0.5f
Ccw_XB   XB  VSS 0.5f
Ccw_Y    Y   VSS 0.5f
Ccw_N1   N1  VSS 0.2f
Ccw_N2   N2  VSS 0.2f
Ccw_P2   P2  VSS 0.2f
Ccw_P3   P3  VSS 0.2f
Ccw_N4   N4  VSS 0.2f
Ccw_P4   P4  VSS 0.2f
.ends deser_dffr

* ---------------------------------------------------------------
* Deserialiser
* ---------------------------------------------------------------
.subckt deser DE DO EE EO CKI CKIB RSTN D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 E_7 E_6 E_5 E_4 E_3 E_2 E_1 E_0 CK200 VDD VSS

* local clocks from CKI and CKIB, one small gate each on the clkbuf
XCI1     CKI     CIN     VDD VSS deser_inv wn=1u wp=2u
XCI2     CIN     CIP     VDD VSS deser_inv wn=1u wp=2u
XCB1     CKIB    CBN     VDD VSS deser_inv wn=1u wp=2u
* nine flops
XCB2     CBN     CBP     VDD VSS deser_inv wn=1.5u wp=3u

* reset retimer, RSTN clears it at once and is released by two CKI edges
XRS1     RSTN    RST     VDD VSS deser_inv wn=0.5u wp=1u
XSYN1    VDD     CIP   CIN   RST   RSTN  SYN1    VDD VSS deser_dffr
XSYN2    SYN1    CIP   CIN   RST   RSTN  SYN2    VDD VSS deser_dffr
XRS2     SYN2    DRST    VDD VSS deser_inv wn=0.5u wp=1u

* /2 on CKI, /4 on the falling edge of the /2
* The /4 toggles on the other edge of the /2, so that each 1:2 stage
* captures half a period away from its data launch.
XDIV2    C4N     CIP   CIN   DRST  SYN2  Q400    VDD VSS deser_dffr
* 17 flops and the /2 feedback
XC41     Q400    C4N     VDD VSS deser_inv wn=1.5u wp=3u
XC42     C4N     C4P     VDD VSS deser_inv wn=1.5u wp=3u
XDIV4    C2Q     C4N   C4P   DRST  SYN2  Q200    VDD VSS deser_dffr
XC21     Q200    C2N     VDD VSS deser_inv wn=1u wp=2u
* 16 output flops
XC22     C2N     C2P     VDD VSS deser_inv wn=1.5u wp=3u
* /4 feedback
XC23     C2N     C2Q     VDD VSS deser_inv wn=0.5u wp=1u
XC24     C2P     C2O     VDD VSS deser_inv wn=1u wp=2u
* 50 fF of logic clock plus wire
XC25     C2O     CK200   VDD VSS deser_inv wn=4u wp=8u

* retiming, DE and EO on CKIB, DO and EE on CKI
XRDE     DE      CBP   CBN   RDE     VDD VSS deser_dff
XRDO     DO      CIP   CIN   RDO     VDD VSS deser_dff
XREE     EE      CIP   CIN   REE     VDD VSS deser_dff
XREO     EO      CBP   CBN   S_E1    VDD VSS deser_dff

* one more CKIB register on DE, DO and EE
* Without it the EO of the same CKI cycle would sit beside the next DE, and
* every second edge bit would be the edge before D[0], two UI stale.
XADE     RDE     CBP   CBN   S_D0    VDD VSS deser_dff
XADO     RDO     CBP   CBN   S_D1    VDD VSS deser_dff
XAEE     REE     CBP   CBN   S_E0    VDD VSS deser_dff

* previous CKI cycle
XPD0     S_D0    CBP   CBN   P_D0    VDD VSS deser_dff
XPD1     S_D1    CBP   CBN   P_D1    VDD VSS deser_dff
XPE0     S_E0    CBP   CBN   P_E0    VDD VSS deser_dff
XPE1     S_E1    CBP   CBN   P_E1    VDD VSS deser_dff

* first 1:2, four bits at 400 MHz, earliest first
XWD0     P_D0    C4P   C4N   W_D0    VDD VSS deser_dff
XWD1     P_D1    C4P   C4N   W_D1    VDD VSS deser_dff
XWD2     S_D0    C4P   C4N   W_D2    VDD VSS deser_dff
XWD3     S_D1    C4P   C4N   W_D3    VDD VSS deser_dff
XWE0     P_E0    C4P   C4N   W_E0    VDD VSS deser_dff
XWE1     P_E1    C4P   C4N   W_E1    VDD VSS deser_dff
XWE2     S_E0    C4P   C4N   W_E2    VDD VSS deser_dff
XWE3     S_E1    C4P   C4N   W_E3    VDD VSS deser_dff

* previous 400 MHz word
XVD0     W_D0    C4P   C4N   V_D0    VDD VSS deser_dff
XVE0     W_E0    C4P   C4N   V_E0    VDD VSS deser_dff
XVD1     W_D1    C4P   C4N   V_D1    VDD VSS deser_dff
XVE1     W_E1    C4P   C4N   V_E1    VDD VSS deser_dff
XVD2     W_D2    C4P   C4N   V_D2    VDD VSS deser_dff
XVE2     W_E2    C4P   C4N   V_E2    VDD VSS deser_dff
XVD3     W_D3    C4P   C4N   V_D3    VDD VSS deser_dff
XVE3     W_E3    C4P   C4N   V_E3    VDD VSS deser_dff

* second 1:2, launched on the falling edge of CK200
XOD0     V_D0    C2N   C2P   D_0     VDD VSS deser_dff
XOD1     V_D1    C2N   C2P   D_1     VDD VSS deser_dff
XOD2     V_D2    C2N   C2P   D_2     VDD VSS deser_dff
XOD3     V_D3    C2N   C2P   D_3     VDD VSS deser_dff
XOD4     W_D0    C2N   C2P   D_4     VDD VSS deser_dff
XOD5     W_D1    C2N   C2P   D_5     VDD VSS deser_dff
XOD6     W_D2    C2N   C2P   D_6     VDD VSS deser_dff
XOD7     W_D3    C2N   C2P   D_7     VDD VSS deser_dff
XOE0     V_E0    C2N   C2P   E_0     VDD VSS deser_dff
XOE1     V_E1    C2N   C2P   E_1     VDD VSS deser_dff
XOE2     V_E2    C2N   C2P   E_2     VDD VSS deser_dff
XOE3     V_E3    C2N   C2P   E_3     VDD VSS deser_dff
XOE4     W_E0    C2N   C2P   E_4     VDD VSS deser_dff
XOE5     W_E1    C2N   C2P   E_5     VDD VSS deser_dff
XOE6     W_E2    C2N   C2P   E_6     VDD VSS deser_dff
XOE7     W_E3    C2N   C2P   E_7     VDD VSS deser_dff

* wire loads
Ccw_DE      DE     VSS 2f
Ccw_DO      DO     VSS 2f
Ccw_EE      EE     VSS 2f
Ccw_EO      EO     VSS 2f
Ccw_CKI     CKI    VSS 2f
Ccw_CKIB    CKIB   VSS 2f
Ccw_RSTN    RSTN   VSS 2f
Ccw_D_7     D_7    VSS 4f
Ccw_D_6     D_6    VSS 4f
Ccw_D_5     D_5    VSS 4f
Ccw_D_4     D_4    VSS 4f
Ccw_D_3     D_3    VSS 4f
Ccw_D_2     D_2    VSS 4f
Ccw_D_1     D_1    VSS 4f
Ccw_D_0     D_0    VSS 4f
Ccw_E_7     E_7    VSS 4f
Ccw_E_6     E_6    VSS 4f
Ccw_E_5     E_5    VSS 4f
Ccw_E_4     E_4    VSS 4f
Ccw_E_3     E_3    VSS 4f
Ccw_E_2     E_2    VSS 4f
Ccw_E_1     E_1    VSS 4f
Ccw_E_0     E_0    VSS 4f
Ccw_CK200   CK200  VSS 10f
Ccw_VDD     VDD    VSS 2f
Ccw_CIN     CIN    VSS 4f
Ccw_CIP     CIP    VSS 4f
Ccw_CBN     CBN    VSS 6f
Ccw_CBP     CBP    VSS 6f
Ccw_RST     RST    VSS 1f
Ccw_SYN1    SYN1   VSS 1f
Ccw_SYN2    SYN2   VSS 1f
Ccw_DRST    DRST   VSS 1f
Ccw_Q400    Q400   VSS 1f
Ccw_C2Q     C2Q    VSS 1f
Ccw_Q200    Q200   VSS 1f
Ccw_C2O     C2O    VSS 1f
Ccw_C4N     C4N    VSS 8f
Ccw_C4P     C4P    VSS 8f
Ccw_C2N     C2N    VSS 8f
Ccw_C2P     C2P    VSS 8f
Ccw_RDE     RDE    VSS 1f
Ccw_RDO     RDO    VSS 1f
Ccw_REE     REE    VSS 1f
Ccw_S_D0    S_D0   VSS 1.5f
Ccw_S_D1    S_D1   VSS 1.5f
Ccw_S_E0    S_E0   VSS 1.5f
Ccw_S_E1    S_E1   VSS 1.5f
Ccw_P_D0    P_D0   VSS 1f
Ccw_P_D1    P_D1   VSS 1f
Ccw_P_E0    P_E0   VSS 1f
Ccw_P_E1    P_E1   VSS 1f
Ccw_W_D0    W_D0   VSS 1.5f
Ccw_W_D1    W_D1   VSS 1.5f
Ccw_W_D2    W_D2   VSS 1.5f
Ccw_W_D3    W_D3   VSS 1.5f
Ccw_W_E0    W_E0   VSS 1.5f
Ccw_W_E1    W_E1   VSS 1.5f
Ccw_W_E2    W_E2   VSS 1.5f
Ccw_W_E3    W_E3   VSS 1.5f
Ccw_V_D0    V_D0   VSS 1.5f
Ccw_V_D1    V_D1   VSS 1.5f
Ccw_V_D2    V_D2   VSS 1.5f
Ccw_V_D3    V_D3   VSS 1.5f
Ccw_V_E0    V_E0   VSS 1.5f
Ccw_V_E1    V_E1   VSS 1.5f
Ccw_V_E2    V_E2   VSS 1.5f
Ccw_V_E3    V_E3   VSS 1.5f
.ends deser

* ---------------------------------------------------------------
* pad_esd.spice  --  signal pad with ESD diodes and pad metal
* ---------------------------------------------------------------

.subckt pad_esd PAD CORE VDD VSS

* -------------------------------------------------------------
* ESD clamps
* -------------------------------------------------------------
XDUP   VDD  PAD  VSS  diodevdd_2kv m=1            $ about 30 fF at 0.9 V
XDDN   VDD  PAD  VSS  diodevss_2kv m=1            $ about 30 fF at 0.9 V

* -------------------------------------------------------------
* Pad metal
* -------------------------------------------------------------
* The kit bondpad model is empty, so the pad metal is a MIM cap.
XCPAD  PAD  VSS  cap_cmim w=9.4u l=9.4u            $ 133 fF, tops the pad up to 200 fF

* -------------------------------------------------------------
* Series link to the core
* -------------------------------------------------------------
XRSER  PAD  CORE VSS  rppd w=30u l=0.5u b=0 m=1    $ about 7 ohm, wide for ESD current

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_PAD   PAD   VSS  5f
Ccw_CORE  CORE  VSS  5f
Ccw_VDD   VDD   VSS  5f

.ends pad_esd

* ---------------------------------------------------------------
* slicer.spice  --  StrongARM slicer, NAND SR latch, signed trim
* ---------------------------------------------------------------
* YP falls when INP > INN, which sets QP. TRIMS low steers the trim current
* to the INP side and adds +code*LSB to INP - INN, so the threshold moves to
* -code*LSB. TRIMS high does the opposite.
* Diffusions with ng fingers: drains take the inner strips, sources the
* outer ones, and each strip counts wf*0.34u of area and 2*(wf+0.34u) of
* perimeter (wf = w/ng).
.subckt slicer INP INN CK TRIMS TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 QP QN VDD VSS

* ---------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------

* clocked tail, a 16u tail was 5 to 10 ps slower at ss
XMT   TAIL CK     VSS  VSS  sg13_lv_nmos w=24u   l=0.13u ng=4 as=6.12p  ad=4.08p  ps=38.04u pd=25.36u

* input pair, half of this core size was about 40 ps slower at ss
XM1   XP   INP    TAIL VSS  sg13_lv_nmos w=16u   l=0.13u ng=4 as=4.08p  ad=2.72p  ps=26.04u pd=17.36u
XM2   XN   INN    TAIL VSS  sg13_lv_nmos w=16u   l=0.13u ng=4 as=4.08p  ad=2.72p  ps=26.04u pd=17.36u

* NMOS half of the regenerating pair carries the early gain
XM3   YP   YN     XP   VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM4   YN   YP     XN   VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u

* PMOS half kept small, it only restores the losing side
XM5   YP   YN     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM6   YN   YP     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* output precharge, 2u because 1u left the scaled core partly reset
XM7   YP   CK     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM8   YN   CK     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* Weak X precharge and an equaliser. XP and XN start only partly above
* VDD - VT, so the regeneration begins earlier, and the equaliser clears
* the memory of the last decision.
XM9   XP   CK     VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM10  XN   CK     VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM11  XP   CK     XN   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------
* Every unit is a minimum switch on top of a minimum current device whose
* gate sits at one NMOS VGS (TBIAS), so the integrating nodes see only
* small junctions. The units draw from the clocked tail, so the trim current
* flows only while the pair integrates.

* bias, PMOS source into an NMOS diode
XM30  TBIAS VSS   VDD  VDD  sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM31  TBIAS TBIAS VSS  VSS  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XC1   TBIAS VSS   cap_cmim w=5u l=5u

* sign
XM12  TRIMSB TRIMS  VDD VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM13  TRIMSB TRIMS  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM14  TA   TRIMSB TAIL VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM15  TB   TRIMS  TAIL VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* binary units, INP side
XMAS5 XP   TRIM_5 A5   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC5 A5   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS4 XP   TRIM_4 A4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC4 A4   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS3 XP   TRIM_3 A3   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC3 A3   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS2 XP   TRIM_2 A2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC2 A2   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS1 XP   TRIM_1 A1   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC1 A1   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS0 XP   TRIM_0 A0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC0 A0   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary units, INN side
XMBS5 XN   TRIM_5 B5   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC5 B5   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS4 XN   TRIM_4 B4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC4 B4   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS3 XN   TRIM_3 B3   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC3 B3   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS2 XN   TRIM_2 B2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC2 B2   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS1 XN   TRIM_1 B1   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC1 B1   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS0 XN   TRIM_0 B0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC0 B0   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------

* Inverters with a threshold near 0.55 V, below the dip of the losing Y
* node, drive a pull-down on the opposite output. Without them the falling
* output waits for the slow recovery of the losing Y node.
XM16  AP   YP     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM17  AP   YP     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM18  AN   YN     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM19  AN   YN     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM20  QN   AP     VSS  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM21  QP   AN     VSS  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* NAND SR latch, late input (the other output) next to the output node
XM22  QP   YP     VDD  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM23  QP   QN     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM24  QP   QN     SP   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM25  SP   YP     VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM26  QN   YN     VDD  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM27  QN   QP     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM28  QN   QP     SN   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM29  SN   YN     VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------
Ccw_INP    INP    VSS 2f
Ccw_INN    INN    VSS 2f
Ccw_CK     CK     VSS 3f
Ccw_TRIMS  TRIMS  VSS 1f
Ccw_TRIM_5 TRIM_5 VSS 1f
Ccw_TRIM_4 TRIM_4 VSS 1f
Ccw_TRIM_3 TRIM_3 VSS 1f
Ccw_TRIM_2 TRIM_2 VSS 1f
Ccw_TRIM_1 TRIM_1 VSS 1f
Ccw_TRIM_0 TRIM_0 VSS 1f
Ccw_QP     QP     VSS 2f
Ccw_QN     QN     VSS 2f
Ccw_VDD    VDD    VSS 2f
Ccw_TAIL   TAIL   VSS 1f
Ccw_XP     XP     VSS 1.5f
Ccw_XN     XN     VSS 1.5f
Ccw_YP     YP     VSS 1.5f
Ccw_YN     YN     VSS 1.5f
Ccw_AP     AP     VSS 0.5f
Ccw_AN     AN     VSS 0.5f
Ccw_SP     SP     VSS 0.5f
Ccw_SN     SN     VSS 0.5f
Ccw_TA     TA     VSS 1f
Ccw_TB     TB     VSS 1f
Ccw_TRIMSB TRIMSB VSS 0.5f
Ccw_TBIAS  TBIAS  VSS 1f
Ccw_A5    A5     VSS 0.5f
Ccw_A4    A4     VSS 0.5f
Ccw_A3    A3     VSS 0.5f
Ccw_A2    A2     VSS 0.5f
Ccw_A1    A1     VSS 0.5f
Ccw_A0    A0     VSS 0.5f
Ccw_B5    B5     VSS 0.5f
Ccw_B4    B4     VSS 0.5f
Ccw_B3    B3     VSS 0.5f
Ccw_B2    B2     VSS 0.5f
Ccw_B1    B1     VSS 0.5f
Ccw_B0    B0     VSS 0.5f
.ends slicer

* ---------------------------------------------------------------
* summer.spice  --  CML summer with signed tap-1 generator
* ---------------------------------------------------------------
* Every diffusion is 0.34u long: as=ad=w*0.34u, ps=pd=2*(w+0.34u).

* ---------------------------------------------------------------
* Tap-1 DAC bit
* ---------------------------------------------------------------
* The dump gate ND is driven from CMR, the output common mode, so the
* dump halves stay saturated and split the unused current equally
* between OUTP and OUTN at any output swing.
.subckt summer_bit TAP S SB CMR BIAS TP TN OUTP OUTN VDD VSS m=1 ws=0.3u wd=0.3u

* code logic: NB = !TAP, P = TAP & !S, N = TAP & S
XMIN  NB   TAP  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP  NB   TAP  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA  P    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB  P    S    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC  PM   NB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD  P    S    PM   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA  N    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB  N    SB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC  NM   NB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND  N    SB   NM   VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dump gate at the output CM: ND = !TAP from CMR
XMJN  ND   TAP  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP  ND   TAP  CMR  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* current source, 11 uA a unit
XMC   B    BIAS VSS  VSS  sg13_lv_nmos w=2u l=1u ng=1 m={m} as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sign switches and dump halves
XMSP  TP   P    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMSN  TN   N    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMDP  OUTP ND   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.34u} ad={wd*0.34u} ps={2*(wd+0.34u)} pd={2*(wd+0.34u)}
XMDN  OUTN ND   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.34u} ad={wd*0.34u} ps={2*(wd+0.34u)} pd={2*(wd+0.34u)}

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
XRLP  VDD  OUTP VSS  rppd w=6u l=5u b=0 m=1                                                    $ 230 ohm, CM near 0.87 V with 3.2 mA
XRLN  VDD  OUTN VSS  rppd w=6u l=5u b=0 m=1

* input pair and tail
XMB   IB_SUM IB_SUM VSS  VSS  sg13_lv_nmos w=12u l=0.5u  ng=1      as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 100 uA diode
XMT   TAIL   IB_SUM VSS  VSS  sg13_lv_nmos w=12u l=0.5u  ng=1 m=20 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ x20, 2 mA
XM1   OUTN   INP    TAIL VSS  sg13_lv_nmos w=5u  l=0.13u ng=1 m=12 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  $ 1 mA a side, gm*R near 2
XM2   OUTP   INN    TAIL VSS  sg13_lv_nmos w=5u  l=0.13u ng=1 m=12 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* output common mode for the code logic
XRCP  OUTP CMR  VSS  rppd w=0.5u l=38u b=0 m=1                                                 $ 20 k, 1% of the load
XRCN  OUTN CMR  VSS  rppd w=0.5u l=38u b=0 m=1
XCCM  CMR  VSS  cap_cmim w=8u l=8u                                                              $ 100 fF

* tap-1 DAC
XMD   IB_TAP IB_TAP VSS  VSS  sg13_lv_nmos w=2u  l=1u    ng=1 m=9  as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ 9 units, 11 uA LSB
XMSI  SB   TAP1S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP1S VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB5   TAP1_5 TAP1S SB CMR IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=32 ws=9.6u wd=9.6u
XB4   TAP1_4 TAP1S SB CMR IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=16 ws=4.8u wd=4.8u
XB3   TAP1_3 TAP1S SB CMR IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=8  ws=2.4u wd=2.4u
XB2   TAP1_2 TAP1S SB CMR IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=4  ws=1.2u wd=1.2u
XB1   TAP1_1 TAP1S SB CMR IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=2  ws=0.6u wd=0.6u
XB0   TAP1_0 TAP1S SB CMR IB_TAP TP TN OUTP OUTN VDD VSS summer_bit m=1  ws=0.3u wd=0.3u

* selectors, DE pairs while CKID is high
XMEP  TPE  CKID  TP   VSS  sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMEN  TNE  CKID  TN   VSS  sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMOP  TPO  CKIDB TP   VSS  sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMON  TNO  CKIDB TN   VSS  sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* tap pairs; d = +1 with a positive weight pulls OUTP down
XME1  OUTP DEP   TPE  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XME2  OUTN DEN   TPE  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XME3  OUTN DEP   TNE  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XME4  OUTP DEN   TNE  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO1  OUTP DOP   TPO  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO2  OUTN DON   TPO  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO3  OUTN DOP   TNO  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO4  OUTP DON   TNO  VSS  sg13_lv_nmos w=8u  l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
Ccw_CMR    CMR    VSS 2f
Ccw_SB     SB     VSS 1f
Ccw_TP     TP     VSS 3f
Ccw_TN     TN     VSS 3f
Ccw_TPE    TPE    VSS 1.5f
Ccw_TNE    TNE    VSS 1.5f
Ccw_TPO    TPO    VSS 1.5f
Ccw_TNO    TNO    VSS 1.5f
.ends summer

* ---------------------------------------------------------------
* tap2.spice  --  signed tap-2 current generator
* ---------------------------------------------------------------
* Every diffusion is 0.34u long: as=ad=w*0.34u, ps=pd=2*(w+0.34u).

* ---------------------------------------------------------------
* Tap-2 DAC bit
* ---------------------------------------------------------------
* The code logic runs from CMR, the output common mode, so that the
* switch and dump gates sit at the output CM when on. The dump halves
* then stay saturated and split the unused current equally between
* OUTP and OUTN at any output swing.
.subckt tap2_bit TAP S SB CMR BIAS TP TN OUTP OUTN VSS m=1 ws=0.3u wd=0.3u

* code logic: NB = !TAP, P = TAP & !S, N = TAP & S
XMIN  NB   TAP  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP  NB   TAP  CMR  CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA  P    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB  P    S    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC  PM   NB   CMR  CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD  P    S    PM   CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA  N    NB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB  N    SB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC  NM   NB   CMR  CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND  N    SB   NM   CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* current source, 5.6 uA a unit
XMC   B    BIAS VSS  VSS  sg13_lv_nmos w=2u l=1u ng=1 m={m} as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sign switches and dump halves
XMSP  TP   P    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMSN  TN   N    B    VSS  sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XMDP  OUTP NB   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.34u} ad={wd*0.34u} ps={2*(wd+0.34u)} pd={2*(wd+0.34u)}
XMDN  OUTN NB   B    VSS  sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.34u} ad={wd*0.34u} ps={2*(wd+0.34u)} pd={2*(wd+0.34u)}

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
* The block has no VDD pin: its code logic and its PMOS wells run from
* CMR, which the divider takes from the summer output.
.subckt tap2 DEP DEN DOP DON CKID CKIDB TAP2S TAP2_5 TAP2_4 TAP2_3 TAP2_2 TAP2_1 TAP2_0 IB_TAP
+ OUTP OUTN VSS

* output common mode for the code logic
XRCP  OUTP CMR  VSS  rppd w=0.5u l=38u b=0 m=1                                                 $ 20 k, 1% of the summer load
XRCN  OUTN CMR  VSS  rppd w=0.5u l=38u b=0 m=1
XCCM  CMR  VSS  cap_cmim w=8u l=8u                                                              $ 100 fF

* tap-2 DAC
XMD   IB_TAP IB_TAP VSS  VSS  sg13_lv_nmos w=2u  l=1u    ng=1 m=18 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ 18 units, 5.6 uA LSB
XMSI  SB   TAP2S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP2S CMR  CMR  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB5   TAP2_5 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=32 ws=9.6u wd=4.8u
XB4   TAP2_4 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=16 ws=4.8u wd=2.4u
XB3   TAP2_3 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=8  ws=2.4u wd=1.2u
XB2   TAP2_2 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=4  ws=1.2u wd=0.6u
XB1   TAP2_1 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=2  ws=0.6u wd=0.3u
XB0   TAP2_0 TAP2S SB CMR IB_TAP TP TN OUTP OUTN VSS tap2_bit m=1  ws=0.3u wd=0.3u

* selectors, DO pairs while CKID is high
XMOP  TPO  CKID  TP   VSS  sg13_lv_nmos w=6u  l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMON  TNO  CKID  TN   VSS  sg13_lv_nmos w=6u  l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMEP  TPE  CKIDB TP   VSS  sg13_lv_nmos w=6u  l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMEN  TNE  CKIDB TN   VSS  sg13_lv_nmos w=6u  l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* tap pairs; d = +1 with a positive weight pulls OUTP down
XMO1  OUTP DOP   TPO  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO2  OUTN DON   TPO  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO3  OUTN DOP   TNO  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO4  OUTP DON   TNO  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XME1  OUTP DEP   TPE  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XME2  OUTN DEN   TPE  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XME3  OUTN DEP   TNE  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XME4  OUTP DEN   TNE  VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* ---------------------------------------------------------------
* term.spice  --  100 ohm differential rppd termination
* ---------------------------------------------------------------

.subckt term INP INN VCM VSS

XRP    INP  VCM  VSS  rppd w=5u l=0.69u b=0 m=1    $ 50 ohm, contacts are a quarter of it and cut the spread
XRN    INN  VCM  VSS  rppd w=5u l=0.69u b=0 m=1    $ 50 ohm
XCVCM  VCM  VSS  cap_cmim w=36.5u l=36.5u         $ 2 pF CM decoupling

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_INP  INP  VSS  4f
Ccw_INN  INN  VSS  4f
Ccw_VCM  VCM  VSS  8f

.ends term

