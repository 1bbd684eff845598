frontend_tb.sp  --  pad, termination, bias and CTLE checks
* ---------------------------------------------------------------
* frontend_tb.sp  --  pad, termination, bias and CTLE checks
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

.param vcm_line=0.9

VDD    VDD   0  {vdd}
IREF   0     IREF  100u

* -------------------------------------------------------------
* Pad capacitance and termination resistance
* -------------------------------------------------------------
VPADT  PADT  0  dc {vcm_line} ac 1
XPADT  PADT  PADTC VDD 0 pad_esd

VCMT   CMT   0  {vcm_line}
RCMT   CMT   VCMT  1meg
ITP    0     TTP   dc 0 ac 1
ITN    TTN   0     dc 0 ac 1
XTERMT TTP   TTN   VCMT 0 term

* -------------------------------------------------------------
* Lane front end in normal run
* -------------------------------------------------------------
VLINE  LINE  0  {vcm_line}
VHP    SRCP  LINE  dc 0 ac 0.5
EHN    SRCN  LINE  LINE SRCP 1
RSP    SRCP  PADP  50
RSN    SRCN  PADN  50
XPADP  PADP  INP   VDD 0 pad_esd
XPADN  PADN  INN   VDD 0 pad_esd
XTERM  INP   INN   VCM 0 term

VCAL   CAL   0  0
VSSC   VSSC  0  0
XBIAS  IREF  VDD 0 BO_CTLE BO_SUM BO_TAP1 BO_TAP2 bias
VPB1   BO_CTLE IB_CTLE 0
VPB2   BO_SUM  IB_SUM  0
VPB3   BO_TAP1 IB_TAP1 0
VPB4   BO_TAP2 IB_TAP2 0
XCTLE  INP   INN VCM CAL OUTP OUTN IB_CTLE VDD VSSC ctle

* summer input gates and their wire
CLP    OUTP  0  30f
CLN    OUTN  0  30f
Ccw_LOADP OUTP 0 10f
Ccw_LOADN OUTN 0 10f

* other bias outputs into receiver diodes
XML2   IB_SUM  IB_SUM  0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML3   IB_TAP1 IB_TAP1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML4   IB_TAP2 IB_TAP2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* -------------------------------------------------------------
* Second lane front end held in CAL with 200 mV DC on the line
* -------------------------------------------------------------
VLINEC LINEC 0  {vcm_line}
VHPC   SRCPC LINEC dc 0.2
EHNC   SRCNC LINEC LINEC SRCPC 1
RSPC   SRCPC CINP  50
RSNC   SRCNC CINN  50
XTERMC CINP  CINN  CVCM 0 term
VCALC  CALC  0  {vdd}
IREFC  0     IREFC 100u
XBIASC IREFC VDD 0 CIB CIB_SUM CIB_TAP1 CIB_TAP2 bias
XCTLEC CINP  CINN CVCM CALC COUTP COUTN CIB VDD 0 ctle

.control
* pad and termination
ac lin 10 0.1g 1g
let cpad = imag(-i(VPADT))/(2*pi*frequency)*1e15
let pad_c100m = cpad[0]
let pad_c1g = cpad[9]
let zdiff = real(v(TTP)-v(TTN))
let term_r = zdiff[0]
echo "pad_cap_100m_ff = $&pad_c100m"
echo "pad_cap_1g_ff = $&pad_c1g"
echo "term_diff_ohm = $&term_r"

* operating point
op
let ib1 = i(VPB1)*1e6
let ib2 = i(VPB2)*1e6
let ib3 = i(VPB3)*1e6
let ib4 = i(VPB4)*1e6
echo "bias_ib_ctle_ua = $&ib1"
echo "bias_ib_sum_ua = $&ib2"
echo "bias_ib_tap1_ua = $&ib3"
echo "bias_ib_tap2_ua = $&ib4"
let ixr = v(xbias.rep)/v(VDD)
echo "bias_ixr_over_vdd = $&ixr"

let out_cm = (v(OUTP)+v(OUTN))/2
let supply = i(VSSC)*1e3
let head1 = (@n.xctle.xmt1.nsg13_lv_nmos[vds] - @n.xctle.xmt1.nsg13_lv_nmos[vdss])*1e3
let head2 = (@n.xctle.xmt2.nsg13_lv_nmos[vds] - @n.xctle.xmt2.nsg13_lv_nmos[vdss])*1e3
let headroom = min(head1, head2)
echo "ctle_out_cm_v = $&out_cm"
echo "ctle_supply_ma = $&supply"
echo "ctle_tail_headroom_mv = $&headroom"
let gofp = abs(v(xctlec.gp)-v(CVCM))*1e3
let gofn = abs(v(xctlec.gn)-v(CVCM))*1e3
let gate_offset = max(gofp, gofn)
echo "ctle_cal_gate_offset_mv = $&gate_offset"

* CTLE transfer from the termination nodes
ac lin 3 0 1.6g
let gain = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
let gain_dc = gain[0]
let gain_800m = gain[1]
let gain_1g6 = gain[2]
let boost = gain_800m - gain_dc
echo "ctle_dc_gain_db = $&gain_dc"
echo "ctle_gain_800m_db = $&gain_800m"
echo "ctle_boost_db = $&boost"
echo "ctle_gain_1g6_db = $&gain_1g6"

ac dec 100 1meg 20g
let gain = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
let k = 0
let k_peak = 0
let points = length(gain)
while k < points
  if gain[k] > gain[k_peak]
    let k_peak = k
  end
  let k = k + 1
end
let f_peak = real(frequency[k_peak])/1e9
echo "ctle_peak_freq_ghz = $&f_peak"

* large signal at 300 mV differential
dc VHP -0.4 0.4 0.01
let vin = v(INP)-v(INN)
let vout = v(OUTP)-v(OUTN)
let slope = (vout[42]-vout[38])/(vin[42]-vin[38])
let swing = (vout[70]-vout[10])/(vin[70]-vin[10])
let linear = swing/slope*100
echo "ctle_lin_300mv_pct = $&linear"
.endc
.end
