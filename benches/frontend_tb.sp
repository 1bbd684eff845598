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
XBIAS  IREF  VDD 0 BO_CTLE BO_SUM BO_TAP1 BO_TAP2 BO_TAP3 bias
VPB1   BO_CTLE IB_CTLE 0
VPB2   BO_SUM  IB_SUM  0
VPB3   BO_TAP1 IB_TAP1 0
VPB4   BO_TAP2 IB_TAP2 0
VPB5   BO_TAP3 IB_TAP3 0
XCTLE  INP   INN VCM CAL OUTP OUTN IB_CTLE VDD VSSC ctle

* summer as the load, taps at code 0, clocks and latches held
VCKID  CKID  0  {vdd}
VCKIDB CKIDB 0  0
VDEP   DEP   0  {vdd}
VDEN   DEN   0  0
VDOP   DOP   0  0
VDON   DON   0  {vdd}
VT1S   TAP1S 0  0
VT1B   TAP1B 0  0
XSUM   OUTP  OUTN DEP DEN DOP DON CKID CKIDB TAP1S TAP1B TAP1B TAP1B TAP1B TAP1B TAP1B
+      IB_SUM IB_TAP1 SUMP SUMN VDD 0 summer
Ccw_LOADP OUTP 0 6f
Ccw_LOADN OUTN 0 6f

* slicers, tap2 and wire on the summer output
CSUMP  SUMP  0  40f
CSUMN  SUMN  0  40f

* tap-2 and tap-3 bias outputs into receiver diodes
XML4   IB_TAP2 IB_TAP2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML5   IB_TAP3 IB_TAP3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
XBIASC IREFC VDD 0 CIB CIB_SUM CIB_TAP1 CIB_TAP2 CIB_TAP3 bias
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
let ib5 = i(VPB5)*1e6
echo "bias_ib_ctle_ua = $&ib1"
echo "bias_ib_sum_ua = $&ib2"
echo "bias_ib_tap1_ua = $&ib3"
echo "bias_ib_tap2_ua = $&ib4"
echo "bias_ib_tap3_ua = $&ib5"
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
let cal_offset = (v(COUTP)-v(COUTN))*1e3
echo "ctle_cal_gate_offset_mv = $&gate_offset"
echo "ctle_cal_out_offset_mv = $&cal_offset"

* CTLE transfer from the termination nodes
ac lin 201 0 2g
let h = (v(OUTP)-v(OUTN))/(v(INP)-v(INN))
let gain = db(h)
let gain_dc = gain[0]
let gain_400m = gain[40]
let gain_800m = gain[80]
let gain_1g6 = gain[160]
let boost = gain_800m - gain_dc
echo "ctle_dc_gain_db = $&gain_dc"
echo "ctle_gain_400m_db = $&gain_400m"
echo "ctle_gain_800m_db = $&gain_800m"
echo "ctle_boost_db = $&boost"
echo "ctle_gain_1g6_db = $&gain_1g6"

* zero and pole fit
* Levy's linear least-squares fit of a0 (1 + s/wz) / (1 + b1 s + b2 s^2) up to
* 2 GHz, with a0 taken at DC. Frequencies are in GHz to keep the sums scaled.
let x = real(frequency)/1e9
let hn = h/h[0]
let hr = real(hn)
let hi = imag(hn)
let fu = x*hi
let fw = x*x*hr
let fr = hr - 1
let suu = mean(fu*fu)
let suw = mean(fu*fw)
let sww = mean(fw*fw)
let sur = mean(fu*fr)
let swr = mean(fw*fr)
let det = suu*sww - suw*suw
let b1 = (sur*sww - swr*suw)/det
let b2 = (suu*swr - suw*sur)/det
let a1 = mean(x*(hi*(1 - b2*x*x) + b1*x*hr))/mean(x*x)
let f_zero = 1e3/a1
let disc = b1*b1 - 4*b2
let f_pole1 = 1e3/sqrt(b2)
let f_pole2 = f_pole1
if disc >= 0
  let root = (b1 + sqrt(disc))/2
  let f_pole1 = 1e3/root
  let f_pole2 = 1e3*root/b2
end
let pole_q = sqrt(b2)/b1
let peak_ratio = f_pole1/f_zero
echo "ctle_zero_mhz = $&f_zero"
echo "ctle_pole1_mhz = $&f_pole1"
echo "ctle_pole2_mhz = $&f_pole2"
echo "ctle_pole_q = $&pole_q"
echo "ctle_pole_zero_ratio = $&peak_ratio"
* end of fit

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
let peak_over_dc = gain[k_peak] - gain[0]
echo "ctle_peak_freq_ghz = $&f_peak"
echo "ctle_peak_over_dc_db = $&peak_over_dc"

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
