front-end noise at the slicer inputs and the summer output in CAL
* ---------------------------------------------------------------
* frontend_noise.sp  --  front-end noise at the slicer inputs
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

.param vcm_line = 0.9
.param tper     = 1.25n

VDD    VDD   0  {vdd}
IREF   0     IREF  100u

* ---------------------------------------------------------------
* Channel and front end as in the slice
* ---------------------------------------------------------------
* The channel is a matched 50 ohm line, so it stands here as 50 ohm a
* side, noisy at the corner temperature like the line and driver.
VLINE  LINE  0  {vcm_line}
VHP    SRCP  LINE  dc 0 ac 0.5
EHN    SRCN  LINE  LINE SRCP 1
RSP    SRCP  PADP  50
RSN    SRCN  PADN  50
XPADP  PADP  RXP   VDD 0 pad_esd
XPADN  PADN  RXN   VDD 0 pad_esd
XTERM  RXP   RXN   VCM 0 term
XBIAS  IREF  VDD 0 IB_CTLE IB_SUM IB_TAP1 IB_TAP2 IB_TAP3 bias

VCAL   CAL   0  {vdd}
XCTLE  RXP   RXN VCM CAL CTP CTN IB_CTLE VDD 0 ctle

* taps at code 0, selections held
VCKID  CKID  0  {vdd}
VCKIDB CKIDB 0  0
VCKIE  CKIE  0  {vdd}
VCKIEB CKIEB 0  0
VDEP   DEP   0  {vdd}
VDEN   DEN   0  0
VDOP   DOP   0  0
VDON   DON   0  {vdd}
VDEB   DEB   0  {vdd}
VDOB   DOB   0  0
VZERO  ZERO  0  0
XSUM   CTP CTN DEP DEN DOP DON CKID CKIDB ZERO ZERO ZERO ZERO ZERO ZERO ZERO
+      IB_SUM IB_TAP1 SUMP SUMN VDD 0 summer
XTAP2  DEP DEN DOP DON CKIE CKIEB ZERO ZERO ZERO ZERO ZERO ZERO ZERO IB_TAP2 SUMP SUMN VDD 0 tap2
XTAP3  DEB DOB CKIE CKIEB ZERO ZERO ZERO ZERO ZERO ZERO ZERO IB_TAP3 SUMP SUMN VDD 0 tap3

* Four slicers at trim code 0. The DE slicer is clocked for its
* integration time and held in reset for the noise run, where its input
* pair carries no current, so the slicers' own noise is not counted twice.
VCK    CKS   0  pulse(0 {vdd} 0.05n 35p 35p 115p {tper/2+150p})
RCK    CKS   CK 50
XSDE   SUMP SUMN CK   ZERO ZERO ZERO ZERO ZERO ZERO ZERO QDEP QDEN VDD 0 slicer
XSDO   SUMP SUMN ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO QDOP QDON VDD 0 slicer
XSEE   SUMP SUMN ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO QEEP QEEN VDD 0 slicer
XSEO   SUMP SUMN ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO QEOP QEON VDD 0 slicer
CQDEP  QDEP  0  20f
CQDEN  QDEN  0  20f

* wires of the slice
Ccw_RXP    RXP     0 4f
Ccw_RXN    RXN     0 4f
Ccw_CTP    CTP     0 6f
Ccw_CTN    CTN     0 6f
Ccw_SUMP   SUMP    0 12f
Ccw_SUMN   SUMN    0 12f
Ccw_IBCT   IB_CTLE 0 10f
Ccw_IBSUM  IB_SUM  0 10f
Ccw_IBT1   IB_TAP1 0 10f
Ccw_IBT2   IB_TAP2 0 10f
Ccw_IBT3   IB_TAP3 0 10f
Ccw_VCM    VCM     0 4f

.control
set noaskquit
* KLU breaks .noise
option sparse
let fail = 0

* ---------------------------------------------------------------
* Summer output in CAL, slicer integration time
* ---------------------------------------------------------------
* The run starts from the operating point in CAL, the summer output that
* every slicer sees while its trim is searched. XP and XN start fully
* precharged there, which lengthens the first decision, so the DE slicer
* decides once, is reset for half a clock period, and its integration
* time is measured on the second clock edge as in the slicer deck: from
* the clock's mid-rise to the mean of XP and XN falling through VDD/2.
tran 10p 0.9n 0 10p
let vdd = v(vdd)[0]
let cal_offset = (v(sump)[0] - v(sumn)[0]) * 1e3
let vmid = vdd / 2
let xcm = (v(xsde.xp) + v(xsde.xn)) / 2
let ck1 = -1
let tx = -1
meas tran ck1 when v(ck)=vmid rise=2 > /dev/null
meas tran tx when xcm=vmid fall=1 td=0.7n > /dev/null
if (ck1 < 0) | (tx < ck1)
  echo frontend_noise: integration time measurement failed
  let fail = 1
end
set cal_offset_s = "$&cal_offset"
set tint_s = "$&tx"
set ck1_s = "$&ck1"
destroy all
let tint = $tint_s - $ck1_s
let vb = 0
alter @vcal[dc] = vb
alter @vck[pulse] = [ 0 0 0.05n 35p 35p 0.59n 1.25n ]

* ---------------------------------------------------------------
* Output noise, weighted by the slicer's integration
* ---------------------------------------------------------------
* The slicer averages its input over tint, which weights the noise by
* sinc^2(pi f tint), as its own input noise is weighted in the slicer
* deck. Flicker noise below the sweep adds about 0.1 % to the variance
* a decade at tt and is left out.
noise v(sump, sumn) vhp dec 40 1meg 500g
setplot noise1
let arg = pi * frequency * tint
let window = (sin(arg) / arg) ^ 2
let density = onoise_spectrum ^ 2
let weighted = integ(density * window)
let flat = integ(density)
let points = length(frequency)
let var_w = weighted[points - 1]
let var_f = flat[points - 1]
let at_1g = onoise_spectrum[120]
set var_w_s = "$&var_w"
set var_f_s = "$&var_f"
set at_1g_s = "$&at_1g"
destroy all

let noise_mv = sqrt($var_w_s) * 1e3
let flat_mv = sqrt($var_f_s) * 1e3
let density_1g = $at_1g_s * 1e9
let tint_ps = tint * 1e12
if (noise_mv <= 0) | (density_1g <= 0)
  echo frontend_noise: noise run gave no output noise
  let fail = 1
end
echo "summer_cal_offset_mv = $cal_offset_s"
echo "frontend_noise_window_ps = $&tint_ps"
echo "frontend_noise_mv = $&noise_mv"
echo "frontend_noise_unweighted_mv = $&flat_mv"
echo "frontend_noise_1g_nv_rthz = $&density_1g"
if fail > 0
  echo frontend_noise: measurement failed
  quit 1
end
quit 0
.endc
.end
