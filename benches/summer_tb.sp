summer_tb  --  summer and tap2: gain, bandwidth, common mode, tap DACs
* ---------------------------------------------------------------
* summer_tb.sp  --  summer and tap2 small-signal and DAC bench
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

* ---------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------
VDD    vdd    0     {vdd}
VSUM   vdd    vdds  0
IREF   vdd    iref  100u
XBIAS  iref vdd 0 ib_ctle ib_sum ib_tap1 ib_tap2 bias
XMCT   ib_ctle ib_ctle 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------
* CTLE-like source, CM 0.87 V through 300 ohm
* ---------------------------------------------------------------
VCM    cm     0     0.87
VINP   srcp   cm    dc 0 ac 0.5
VINN   srcn   cm    dc 0 ac -0.5
RSP    srcp   inp   300
RSN    srcn   inn   300
CSP    inp    0     20f
CSN    inn    0     20f

* ---------------------------------------------------------------
* Tap codes
* ---------------------------------------------------------------
* The codes are VC1 and VC2 at DC. With VSW at 1 a transient also adds
* a staircase that walks tap-1 and then tap-2 from -63 to 63, one code
* every tstep, with ten steps at -63 before tap-2 starts. A DC sweep
* would need gmin stepping at every code. The bit levels reach the
* block through 40 ps RC edges. The small bits settle slowly, since
* their source nodes move with only a few unit currents, so each code
* is held for 1 ns and sampled 20 ps before the next.
.param tstep=1n
.func stair1(t) = t < 127 * tstep ? floor(t / tstep) - 63 : 0
.func stair2(t) = t < 127 * tstep ? 0 : (t < 137 * tstep ? -63 : (t < 264 * tstep ? floor(t / tstep) - 200 : 0))
.func mag(c) = floor(abs(c) + 0.5)
.func bit(c, n) = floor(mag(c) / pow(2, n)) - 2 * floor(mag(c) / pow(2, n + 1))
VC1    code1  0     0
VC2    code2  0     0
VSW    sweep  0     0
BC1    c1     0     v = v(code1) + v(sweep) * stair1(time)
BC2    c2     0     v = v(code2) + v(sweep) * stair2(time)
BS1    t1sr   0     v = {vdd} * (v(c1) < -0.5 ? 1 : 0)
B15    t1_5r  0     v = {vdd} * bit(v(c1), 5)
B14    t1_4r  0     v = {vdd} * bit(v(c1), 4)
B13    t1_3r  0     v = {vdd} * bit(v(c1), 3)
B12    t1_2r  0     v = {vdd} * bit(v(c1), 2)
B11    t1_1r  0     v = {vdd} * bit(v(c1), 1)
B10    t1_0r  0     v = {vdd} * bit(v(c1), 0)
BS2    t2sr   0     v = {vdd} * (v(c2) < -0.5 ? 1 : 0)
B25    t2_5r  0     v = {vdd} * bit(v(c2), 5)
B24    t2_4r  0     v = {vdd} * bit(v(c2), 4)
B23    t2_3r  0     v = {vdd} * bit(v(c2), 3)
B22    t2_2r  0     v = {vdd} * bit(v(c2), 2)
B21    t2_1r  0     v = {vdd} * bit(v(c2), 1)
B20    t2_0r  0     v = {vdd} * bit(v(c2), 0)
Rt1s    t1sr    t1s    2k
Ct1s    t1s    0      20f
Rt1_5   t1_5r   t1_5   2k
Ct1_5   t1_5   0      20f
Rt1_4   t1_4r   t1_4   2k
Ct1_4   t1_4   0      20f
Rt1_3   t1_3r   t1_3   2k
Ct1_3   t1_3   0      20f
Rt1_2   t1_2r   t1_2   2k
Ct1_2   t1_2   0      20f
Rt1_1   t1_1r   t1_1   2k
Ct1_1   t1_1   0      20f
Rt1_0   t1_0r   t1_0   2k
Ct1_0   t1_0   0      20f
Rt2s    t2sr    t2s    2k
Ct2s    t2s    0      20f
Rt2_5   t2_5r   t2_5   2k
Ct2_5   t2_5   0      20f
Rt2_4   t2_4r   t2_4   2k
Ct2_4   t2_4   0      20f
Rt2_3   t2_3r   t2_3   2k
Ct2_3   t2_3   0      20f
Rt2_2   t2_2r   t2_2   2k
Ct2_2   t2_2   0      20f
Rt2_1   t2_1r   t2_1   2k
Ct2_1   t2_1   0      20f
Rt2_0   t2_0r   t2_0   2k
Ct2_0   t2_0   0      20f

* ---------------------------------------------------------------
* Decisions and selection held with d = +1 on both taps
* ---------------------------------------------------------------
* CKID high selects DE for tap-1 and DO for tap-2.
VDEP   dep    0     {vdd}
VDEN   den    0     0
VDOP   dop    0     {vdd}
VDON   don    0     0
VCKD   ckid   0     {vdd}
VCKDB  ckidb  0     0

* ---------------------------------------------------------------
* Device under test and four slicer loads
* ---------------------------------------------------------------
XSUM   inp inn dep den dop don ckid ckidb t1s t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 ib_sum ib_tap1
+      outp outn vdds 0 summer
XTAP2  dep den dop don ckid ckidb t2s t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 ib_tap2 outp outn 0 tap2
XL1    outp outn 0 0 0 0 0 0 0 0 q1p q1n vdd 0 slicer
XL2    outp outn 0 0 0 0 0 0 0 0 q2p q2n vdd 0 slicer
XL3    outp outn 0 0 0 0 0 0 0 0 q3p q3n vdd 0 slicer
XL4    outp outn 0 0 0 0 0 0 0 0 q4p q4n vdd 0 slicer
CWP    outp   0     12f
CWN    outn   0     12f

.control
set noaskquit

* ---------------------------------------------------------------
* Tail headroom at the code extremes
* ---------------------------------------------------------------
set hrmin = 10
foreach code 63 -63
  alter vc1 $code
  op
  let h = @n.xsum.xmt.nsg13_lv_nmos[vds] - @n.xsum.xmt.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb5.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb5.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb4.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb4.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb3.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb3.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb2.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb2.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb1.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb1.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb0.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb0.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb5.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb5.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb4.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb4.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb3.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb3.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb2.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb2.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb1.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb1.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb0.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb0.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  alter vc1 0
  alter vc2 $code
  op
  let h = @n.xsum.xmt.nsg13_lv_nmos[vds] - @n.xsum.xmt.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb5.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb5.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb4.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb4.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb3.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb3.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb2.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb2.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb1.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb1.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb0.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb0.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb5.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb5.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb4.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb4.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb3.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb3.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb2.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb2.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb1.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb1.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb0.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb0.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  alter vc2 0
end
op
let cm0 = (v(outp) + v(outn)) / 2
let isup = i(vsum) * 1000
echo "summer_cm_code0_v = $&cm0"
echo "summer_supply_ma = $&isup"
  let h = @n.xsum.xmt.nsg13_lv_nmos[vds] - @n.xsum.xmt.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb5.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb5.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb4.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb4.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb3.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb3.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb2.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb2.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb1.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb1.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xsum.xb0.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb0.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb5.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb5.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb4.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb4.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb3.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb3.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb2.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb2.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb1.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb1.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
  let h = @n.xtap2.xb0.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb0.xmc.nsg13_lv_nmos[vdss]
  if h lt $hrmin
    set hrmin = "$&h"
  end
let hrmv = $hrmin * 1000
echo "summer_tail_headroom_mv = $&hrmv"

* ---------------------------------------------------------------
* Tap-1 and tap-2 staircase
* ---------------------------------------------------------------
* With d = +1 a rising code must lower OUTP - OUTN by one LSB a step.
alter vsw 1
save outp outn inp inn
tran 5p 264n 0 20p
linearize outp outn
let ntot = 254
let vd = vector(ntot)
let cm = vector(ntot)
let i = 0
while i lt ntot
  let slot = i + 1 + 10 * (i ge 127)
  let idx = slot * 200 - 4
  let vd[i] = v(outp)[idx] - v(outn)[idx]
  let cm[i] = (v(outp)[idx] + v(outn)[idx]) / 2
  let i = i + 1
end
let cmmin = vecmin(cm)
let cmmax = vecmax(cm)
echo "summer_cm_min_v = $&cmmin"
echo "summer_cm_max_v = $&cmmax"
let lsb = (vd[0] - vd[126]) / 126
let step = (vd[0,125] - vd[1,126]) / lsb
let monotonic = vecmin(step) gt 0
let dnl = vecmax(abs(step - 1))
let lsbmv = lsb * 1000
set lsb1 = "$&lsbmv"
set mono1 = "$&monotonic"
set dnl1 = "$&dnl"
let lsb = (vd[127] - vd[253]) / 126
let step = (vd[127,252] - vd[128,253]) / lsb
let monotonic = vecmin(step) gt 0
let dnl = vecmax(abs(step - 1))
let lsbmv = lsb * 1000
set lsb2 = "$&lsbmv"
set mono2 = "$&monotonic"
set dnl2 = "$&dnl"
echo "tap1_lsb_mv = $lsb1"
echo "tap2_lsb_mv = $lsb2"
echo "tap1_monotonic = $mono1"
echo "tap2_monotonic = $mono2"
echo "tap1_dnl_lsb = $dnl1"
echo "tap2_dnl_lsb = $dnl2"
alter vsw 0

* ---------------------------------------------------------------
* Small-signal gain and bandwidth at code 0
* ---------------------------------------------------------------
ac dec 100 1e6 40e9
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gdb = db(gain)
let glf = gdb[0]
let glin = gain[0]
let target = glf - 3
let k = mean(gdb ge target) * length(gdb)
let f1 = real(frequency[k - 1])
let f2 = real(frequency[k])
let bw = (f1 + (f2 - f1) * (gdb[k - 1] - target) / (gdb[k - 1] - gdb[k])) / 1e9
echo "summer_gain_db = $&glf"
echo "summer_gain = $&glin"
echo "summer_bw_ghz = $&bw"
ac lin 1 800e6 800e6
let g800 = db(abs((v(outp) - v(outn)) / (v(inp) - v(inn))))
echo "summer_gain_800m_db = $&g800"
.endc
.end
