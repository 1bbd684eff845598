* ---------------------------------------------------------------
* bias.spice  --  replica rppd bias for CTLE and summer tails
* ---------------------------------------------------------------
* The output current is VREF / RREP with VREF at half of VDD, so the
* drop of any rppd load fed from it follows VDD and the sheet.

.subckt bias IREF VDD VSS IB_CTLE IB_SUM IB_TAP1 IB_TAP2 IB_TAP3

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
XMP9   IB_TAP3  GATE VDD    VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ the other outputs' device, a 10u one gave 0.65 of this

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
Ccw_IB_TAP3  IB_TAP3  VSS  40f

.ends bias
