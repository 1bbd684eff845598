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
* VC1 and VC2 hold the signed codes. Each bit source turns the
* magnitude and sign into the 0 or VDD level the logic would drive.
.func mag(c) = floor(abs(c) + 0.5)
.func bit(c, n) = floor(mag(c) / pow(2, n)) - 2 * floor(mag(c) / pow(2, n + 1))
VC1    code1  0     0
VC2    code2  0     0
BS1    t1s    0     v = {vdd} * (v(code1) < -0.5 ? 1 : 0)
B15    t1_5   0     v = {vdd} * bit(v(code1), 5)
B14    t1_4   0     v = {vdd} * bit(v(code1), 4)
B13    t1_3   0     v = {vdd} * bit(v(code1), 3)
B12    t1_2   0     v = {vdd} * bit(v(code1), 2)
B11    t1_1   0     v = {vdd} * bit(v(code1), 1)
B10    t1_0   0     v = {vdd} * bit(v(code1), 0)
BS2    t2s    0     v = {vdd} * (v(code2) < -0.5 ? 1 : 0)
B25    t2_5   0     v = {vdd} * bit(v(code2), 5)
B24    t2_4   0     v = {vdd} * bit(v(code2), 4)
B23    t2_3   0     v = {vdd} * bit(v(code2), 3)
B22    t2_2   0     v = {vdd} * bit(v(code2), 2)
B21    t2_1   0     v = {vdd} * bit(v(code2), 1)
B20    t2_0   0     v = {vdd} * bit(v(code2), 0)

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
* The slicers are held in reset, with CK low, for the small-signal load.
XL1    outp outn 0 0 0 0 0 0 0 0 q1p q1n vdd 0 slicer
XL2    outp outn 0 0 0 0 0 0 0 0 q2p q2n vdd 0 slicer
XL3    outp outn 0 0 0 0 0 0 0 0 q3p q3n vdd 0 slicer
XL4    outp outn 0 0 0 0 0 0 0 0 q4p q4n vdd 0 slicer
CWP    outp   0     12f
CWN    outn   0     12f

.control
set noaskquit

* ---------------------------------------------------------------
* Code 0
* ---------------------------------------------------------------
op
let cm0 = (v(outp) + v(outn)) / 2
let isup = i(vsum) * 1000
echo "summer_cm_code0_v = $&cm0"
echo "summer_supply_ma = $&isup"

* ---------------------------------------------------------------
* Every code of each tap, the other at 0
* ---------------------------------------------------------------
* One operating point per code: a DC sweep needs gmin stepping at
* every code anyway, and a staircase in time would show the slow
* settling of the small bits instead of the static DAC.
set hrmin = 10
set cmmin = 10
set cmmax = -10
set list1 = ( )
foreach code -63 -62 -61 -60 -59 -58 -57 -56 -55 -54 -53 -52 -51 -50 -49 -48 -47 -46 -45 -44 -43 -42 -41 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vc1 $code
  op
  let vdiff = v(outp) - v(outn)
  set list1 = ( $list1 $&vdiff )
  let cm = (v(outp) + v(outn)) / 2
  if cm lt $cmmin
    set cmmin = "$&cm"
  end
  if cm gt $cmmax
    set cmmax = "$&cm"
  end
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
  destroy $curplot
end
alter vc1 0

set list2 = ( )
foreach code -63 -62 -61 -60 -59 -58 -57 -56 -55 -54 -53 -52 -51 -50 -49 -48 -47 -46 -45 -44 -43 -42 -41 -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vc2 $code
  op
  let vdiff = v(outp) - v(outn)
  set list2 = ( $list2 $&vdiff )
  let cm = (v(outp) + v(outn)) / 2
  if cm lt $cmmin
    set cmmin = "$&cm"
  end
  if cm gt $cmmax
    set cmmax = "$&cm"
  end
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
  destroy $curplot
end
alter vc2 0

* both taps at full scale, the lowest output
foreach code 63 -63
  alter vc1 $code
  alter vc2 $code
  op
  let cm = (v(outp) + v(outn)) / 2
  if cm lt $cmmin
    set cmmin = "$&cm"
  end
  if cm gt $cmmax
    set cmmax = "$&cm"
  end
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
  destroy $curplot
end
alter vc1 0
alter vc2 0

* ---------------------------------------------------------------
* LSB, monotonicity and DNL
* ---------------------------------------------------------------
* With d = +1 a rising code must lower OUTP - OUTN by one LSB a step.
let vd = vector(127)
let i = 0
foreach val $list1
  let vd[i] = $val
  let i = i + 1
end
let lsb = (vd[0] - vd[126]) / 126
let step = (vd[0,125] - vd[1,126]) / lsb
let monotonic = (vecmin(step) gt 0) and (i eq 127)
let dnl = vecmax(abs(step - 1))
let lsbmv = lsb * 1000
echo "tap1_lsb_mv = $&lsbmv"
echo "tap1_monotonic = $&monotonic"
echo "tap1_dnl_lsb = $&dnl"
let vd = vector(127)
let i = 0
foreach val $list2
  let vd[i] = $val
  let i = i + 1
end
let lsb = (vd[0] - vd[126]) / 126
let step = (vd[0,125] - vd[1,126]) / lsb
let monotonic = (vecmin(step) gt 0) and (i eq 127)
let dnl = vecmax(abs(step - 1))
let lsbmv = lsb * 1000
echo "tap2_lsb_mv = $&lsbmv"
echo "tap2_monotonic = $&monotonic"
echo "tap2_dnl_lsb = $&dnl"
echo "summer_cm_min_v = $cmmin"
echo "summer_cm_max_v = $cmmax"
let hrmv = $hrmin * 1000
echo "summer_tail_headroom_mv = $&hrmv"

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
