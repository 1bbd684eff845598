* ---------------------------------------------------------------
* clkbuf.spice  --  I/Q clock receivers, drivers, CKID and CKIE
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------
.subckt clkbuf_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkbuf_inv

* ---------------------------------------------------------------
* Two-finger inverter
* ---------------------------------------------------------------
.subckt clkbuf_inv2 A Y VDD VSS wn=4u wp=8u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2 as={wn*0.34u} ad={wn*0.17u} ps={2*wn+1.36u} pd={wn+0.68u}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2 as={wp*0.34u} ad={wp*0.17u} ps={2*wp+1.36u} pd={wp+0.68u}
.ends clkbuf_inv2

* ---------------------------------------------------------------
* Replica of the slicer core
* ---------------------------------------------------------------
* Same devices as the StrongARM core in slicer.spice. The trim copies
* conduct at every code with their gates near the input common mode, so
* they are lumped into one device a side on the upper divider tap. The
* Y precharge is four times the slicer's, because the other phase's core
* must be reset before this one decides, or it holds the latch.
.subckt clkbuf_core CK INP INN YP YN VDD VSS
XMT   TAIL CK     VSS  VSS  sg13_lv_nmos w=24u   l=0.13u ng=4 as=6.12p  ad=4.08p  ps=38.04u pd=25.36u
XM1   XP   INP    TAIL VSS  sg13_lv_nmos w=16u   l=0.13u ng=4 as=4.08p  ad=2.72p  ps=26.04u pd=17.36u
XM2   XN   INN    TAIL VSS  sg13_lv_nmos w=16u   l=0.13u ng=4 as=4.08p  ad=2.72p  ps=26.04u pd=17.36u
XM3   YP   YN     XP   VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM4   YN   YP     XN   VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM5   YP   YN     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM6   YN   YP     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM7   YP   CK     VDD  VDD  sg13_lv_pmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM8   YN   CK     VDD  VDD  sg13_lv_pmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM9   XP   CK     VDD  VDD  sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM10  XN   CK     VDD  VDD  sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM11  XP   CK     XN   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMUP  XP   INP    TAIL VSS  sg13_lv_nmos w=9.6u  l=0.13u ng=32 as=2.142p ad=1.734p ps=26.88u pd=21.76u
XMUN  XN   INP    TAIL VSS  sg13_lv_nmos w=9.6u  l=0.13u ng=32 as=2.142p ad=1.734p ps=26.88u pd=21.76u
Ccw_CK    CK    VSS 3f
Ccw_TAIL  TAIL  VSS 1f
Ccw_XP    XP    VSS 1.5f
Ccw_XN    XN    VSS 1.5f
Ccw_YP    YP    VSS 1.5f
Ccw_YN    YN    VSS 1.5f
.ends clkbuf_core

* ---------------------------------------------------------------
* Replica of the slicer output latch
* ---------------------------------------------------------------
.subckt clkbuf_latch YP YN QP QN VDD VSS
XM30  AP   YP     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM31  AP   YP     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM32  AN   YN     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM33  AN   YN     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM34  QN   AP     VSS  VSS  sg13_lv_nmos w=6u    l=0.13u ng=2 as=2.04p  ad=1.02p  ps=13.36u pd=6.68u
XM35  QP   AN     VSS  VSS  sg13_lv_nmos w=6u    l=0.13u ng=2 as=2.04p  ad=1.02p  ps=13.36u pd=6.68u
XM36  QP   YP     VDD  VDD  sg13_lv_pmos w=12u   l=0.13u ng=4 as=3.06p  ad=2.04p  ps=20.04u pd=13.36u  $ 12u: CKID carries the two kick capacitors
XM37  QP   QN     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM38  QP   QN     SP   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM39  SP   YP     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM40  QN   YN     VDD  VDD  sg13_lv_pmos w=12u   l=0.13u ng=4 as=3.06p  ad=2.04p  ps=20.04u pd=13.36u
XM41  QN   QP     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM42  QN   QP     SN   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM43  SN   YN     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Ccw_AP    AP    VSS 0.5f
Ccw_AN    AN    VSS 0.5f
Ccw_SP    SP    VSS 0.5f
Ccw_SN    SN    VSS 0.5f
Ccw_QP    QP    VSS 2f
Ccw_QN    QN    VSS 2f
.ends clkbuf_latch

* ---------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------
.subckt clkbuf CKIP CKIN CKQP CKQN CKI CKIB CKQ CKQB CKID CKIDB CKIE CKIEB VDD VSS

* input stage, small gates on the 50 ohm source
XI1P  CKIP I1P  VDD VSS clkbuf_inv wn=2u   wp=4u
XI1N  CKIN I1N  VDD VSS clkbuf_inv wn=2u   wp=4u
XQ1P  CKQP Q1P  VDD VSS clkbuf_inv wn=2u   wp=4u
XQ1N  CKQN Q1N  VDD VSS clkbuf_inv wn=2u   wp=4u

* cross-coupled pairs pull each complement pair to 180 degrees
XI1X  I1P  I1N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XI1Y  I1N  I1P  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ1X  Q1P  Q1N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ1Y  Q1N  Q1P  VDD VSS clkbuf_inv wn=0.5u wp=1u

* second stage, kept small to leave the main path its spare delay
XI2P  I1P  I2P  VDD VSS clkbuf_inv wn=1u   wp=2u
XI2N  I1N  I2N  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ2P  Q1P  Q2P  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ2N  Q1N  Q2N  VDD VSS clkbuf_inv wn=1u   wp=2u

XI2X  I2P  I2N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XI2Y  I2N  I2P  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ2X  Q2P  Q2N  VDD VSS clkbuf_inv wn=0.5u wp=1u
XQ2Y  Q2N  Q2P  VDD VSS clkbuf_inv wn=0.5u wp=1u

* spare delay in the main path
XI3P  I2P  I3P  VDD VSS clkbuf_inv wn=1u   wp=2u
XI3N  I2N  I3N  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ3P  Q2P  Q3P  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ3N  Q2N  Q3N  VDD VSS clkbuf_inv wn=1u   wp=2u
XI4P  I3P  I4P  VDD VSS clkbuf_inv wn=1u   wp=2u
XI4N  I3N  I4N  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ4P  Q3P  Q4P  VDD VSS clkbuf_inv wn=1u   wp=2u
XQ4N  Q3N  Q4N  VDD VSS clkbuf_inv wn=1u   wp=2u

* pre-driver, fanout of about 3
XI5P  I4P  I5P  VDD VSS clkbuf_inv wn=3u   wp=6u
XI5N  I4N  I5N  VDD VSS clkbuf_inv wn=3u   wp=6u
XQ5P  Q4P  Q5P  VDD VSS clkbuf_inv wn=3u   wp=6u
XQ5N  Q4N  Q5N  VDD VSS clkbuf_inv wn=3u   wp=6u

* drivers, two slicer clocks plus 30 fF of wire each
XI6P  I5P  CKI  VDD VSS clkbuf_inv wn=8u   wp=16u
XI6N  I5N  CKIB VDD VSS clkbuf_inv wn=8u   wp=16u
XQ6P  Q5P  CKQ  VDD VSS clkbuf_inv wn=8u   wp=16u
XQ6N  Q5N  CKQB VDD VSS clkbuf_inv wn=8u   wp=16u

* ---------------------------------------------------------------
* CKIE delay for tap-2 and tap-3
* ---------------------------------------------------------------
* Most of the delay is an rppd charging the gate of the second stage. The
* chain branches from I2, and the main path's four stages from I2 to CKI
* are taken off the chain's own, so the MOS corner largely cancels and the
* spread left is mainly the sheet's (+-10 %). Three inverters from the
* pre-driver gave 44 ps at ff and 93 ps at ss.
XE0P  I2N  E0P   VDD VSS clkbuf_inv  wn=1u  wp=1.8u          $ ratio sets the rise and fall spread over the corners
XE0N  I2P  E0N   VDD VSS clkbuf_inv  wn=1u  wp=1.8u
XERP  E0P  E1P   VSS rppd w=0.5u l=14.5u b=0 m=1             $ 7.5 k, 1 um moves CKIE by about 6 ps
XERN  E0N  E1N   VSS rppd w=0.5u l=14.5u b=0 m=1
XE1P  E1P  E2P   VDD VSS clkbuf_inv  wn=2u  wp=3.1u          $ the RC's capacitor, ratio evens rise and fall
XE1N  E1N  E2N   VDD VSS clkbuf_inv  wn=2u  wp=3.1u
XE2P  E2P  E3P   VDD VSS clkbuf_inv  wn=2u  wp=4u            $ small, so the slow edge above has little to drive
XE2N  E2N  E3N   VDD VSS clkbuf_inv  wn=2u  wp=4u
XE3P  E3P  E4P   VDD VSS clkbuf_inv2 wn=5u  wp=10u           $ fanout of about 2.5 each way
XE3N  E3N  E4N   VDD VSS clkbuf_inv2 wn=5u  wp=10u
* tap-2 and tap-3 gating stages, about 40 fF a phase with their wire
XE4P  E4P  CKIE  VDD VSS clkbuf_inv2 wn=12u wp=24u
XE4N  E4N  CKIEB VDD VSS clkbuf_inv2 wn=12u wp=24u

* dummy gates, Q2 against the chain's first stage, I5 against the Q5 dummies
XQDP  Q2P  QDP   VDD VSS clkbuf_inv  wn=1u  wp=1.8u
XQDN  Q2N  QDN   VDD VSS clkbuf_inv  wn=1u  wp=1.8u
XEDP  I5P  EDP   VDD VSS clkbuf_inv  wn=1u  wp=2u
XEDN  I5N  EDN   VDD VSS clkbuf_inv  wn=1u  wp=2u

Ccw_E0P   E0P   VSS 0.5f
Ccw_E0N   E0N   VSS 0.5f
Ccw_E3P   E3P   VSS 1f
Ccw_E3N   E3N   VSS 1f
Ccw_E4P   E4P   VSS 1.5f
Ccw_E4N   E4N   VSS 1.5f
Ccw_QDP   QDP   VSS 0.5f
Ccw_QDN   QDN   VSS 0.5f
Ccw_EDP   EDP   VSS 0.5f
Ccw_EDN   EDN   VSS 0.5f

* ---------------------------------------------------------------
* CKID from a replica of the data slicers' latch path
* ---------------------------------------------------------------
* Two copies of the slicer core, on CKI and CKIB, take a fixed decision
* from the divider. A copy of the slicer's output latch, set by the CKI
* core and reset by the CKIB core, drives the tap-1 selectors, so CKID
* rises when the DE latch output would and CKIDB when the DO output would.
* The divider step is about 100 mV, so the copies resolve early and alike
* at every corner, and the rppd in each Y line adds the delay that puts
* CKID 2 to 8 ps after a 30 mV decision of the data slicer.
XRR1  VDD  RA   VSS rppd w=0.5u l=23u  b=0 m=1
XRR2  RA   RB   VSS rppd w=0.5u l=7u   b=0 m=1
XRR3  RB   VSS  VSS rppd w=0.5u l=54u  b=0 m=1
* kickback of the two cores
XCRA  RA   VSS  cap_cmim w=10u l=10u
XCRB  RB   VSS  cap_cmim w=10u l=10u

XRE   CKI  RA RB YPE YNE VDD VSS clkbuf_core
XRO   CKIB RA RB YPO YNO VDD VSS clkbuf_core
XRYE  YPE  YPED VSS rppd w=1u l=0.6u b=0 m=1                    $ 1 um trims the lag by about 8 ps
XRYO  YPO  YPOD VSS rppd w=1u l=0.6u b=0 m=1
XLD   YPED YPOD CKID CKIDB VDD VSS clkbuf_latch
* the losing side of each core sees the load of a real latch input
XLX   YNE  YNO DUP  DUN   VDD VSS clkbuf_latch

* dummy gates on the Q side, Q5 against XEDP and XEDN on I5, CKQ and CKQB
* against the deser clock inputs
XQEP  Q5P  QEP  VDD VSS clkbuf_inv wn=1u   wp=2u
XQEN  Q5N  QEN  VDD VSS clkbuf_inv wn=1u   wp=2u
XQGP  CKQ  QGP  VDD VSS clkbuf_inv wn=1u   wp=2u
XQGN  CKQB QGN  VDD VSS clkbuf_inv wn=1u   wp=2u
* dummy gates on CKQ and CKQB for the replica cores' tail and precharge
XQTP  VSS  CKQ  VSS  VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XQTN  VSS  CKQB VSS  VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XQPP  VDD  CKQ  VDD  VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XQPN  VDD  CKQB VDD  VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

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
Ccw_I3P   I3P   VSS 1f
Ccw_I3N   I3N   VSS 1f
Ccw_Q3P   Q3P   VSS 1f
Ccw_Q3N   Q3N   VSS 1f
Ccw_I4P   I4P   VSS 1f
Ccw_I4N   I4N   VSS 1f
Ccw_Q4P   Q4P   VSS 1f
Ccw_Q4N   Q4N   VSS 1f
Ccw_I5P   I5P   VSS 1.5f
Ccw_I5N   I5N   VSS 1.5f
Ccw_Q5P   Q5P   VSS 1.5f
Ccw_Q5N   Q5N   VSS 1.5f
Ccw_CKI   CKI   VSS 30f
Ccw_CKIB  CKIB  VSS 30f
Ccw_CKQ   CKQ   VSS 30f
Ccw_CKQB  CKQB  VSS 30f
Ccw_E1P   E1P   VSS 0.5f
Ccw_E1N   E1N   VSS 0.5f
Ccw_E2P   E2P   VSS 1f
Ccw_E2N   E2N   VSS 1f
Ccw_CKID  CKID  VSS 4f
Ccw_CKIDB CKIDB VSS 4f
Ccw_CKIE  CKIE  VSS 4f
Ccw_CKIEB CKIEB VSS 4f
Ccw_RA    RA    VSS 2f
Ccw_RB    RB    VSS 2f
Ccw_YPE   YPE   VSS 1.5f
Ccw_YNE   YNE   VSS 1.5f
Ccw_YPO   YPO   VSS 1.5f
Ccw_YNO   YNO   VSS 1.5f
Ccw_YPED  YPED  VSS 0.5f
Ccw_YPOD  YPOD  VSS 0.5f
Ccw_DUP   DUP   VSS 2f
Ccw_DUN   DUN   VSS 2f
Ccw_QEP   QEP   VSS 0.5f
Ccw_QEN   QEN   VSS 0.5f
Ccw_QGP   QGP   VSS 0.5f
Ccw_QGN   QGN   VSS 0.5f
Ccw_VDD   VDD   VSS 2f
.ends clkbuf
