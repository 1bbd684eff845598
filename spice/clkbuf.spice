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

* CKID delay
* rppd and MIM spread less over the corners (about 1.5x from ff to ss) than
* these slow-edged inverters (about 2x). The RC therefore sets CKID late and
* the main path's spare delay is taken off it, so the spreads nearly cancel.
* The rppd length trims the delay (about 12 ps per um at tt).
* RC driver, well below the rppd in resistance
XDAP  I1P  DAP  VDD VSS clkbuf_inv wn=4u   wp=8u
XDAN  I1N  DAN  VDD VSS clkbuf_inv wn=4u   wp=8u
XRDP  DAP  DLP  VSS rppd w=1u l=11.5u b=0 m=1
XRDN  DAN  DLN  VSS rppd w=1u l=11.5u b=0 m=1
XCDP  DLP  VSS  cap_cmim w=5u l=5u
XCDN  DLN  VSS  cap_cmim w=5u l=5u
* P/N ratio sets equal rise and fall delays on the slow RC edge
XD1P  DLP  D1P  VDD VSS clkbuf_inv wn=2u   wp=3.6u
XD1N  DLN  D1N  VDD VSS clkbuf_inv wn=2u   wp=3.6u
* summer and tap-2 selectors, 40 fF plus wire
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
