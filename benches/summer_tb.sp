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
* Tap codes from two swept values
* ---------------------------------------------------------------
* code1 and code2 run from -63 to 63; each bit source turns the
* magnitude and sign into the 0 / VDD levels the logic would drive.
VC1    code1  0     0
VC2    code2  0     0
BS1    t1s    0     v = {vdd} * (v(code1) < -0.5 ? 1 : 0)
B15    t1_5   0     v = {vdd} * floor(floor(abs(v(code1)) + 0.5) / 32 - 2 * floor(floor(abs(v(code1)) + 0.5) / 64))
B14    t1_4   0     v = {vdd} * floor(floor(abs(v(code1)) + 0.5) / 16 - 2 * floor(floor(abs(v(code1)) + 0.5) / 32))
B13    t1_3   0     v = {vdd} * floor(floor(abs(v(code1)) + 0.5) / 8  - 2 * floor(floor(abs(v(code1)) + 0.5) / 16))
B12    t1_2   0     v = {vdd} * floor(floor(abs(v(code1)) + 0.5) / 4  - 2 * floor(floor(abs(v(code1)) + 0.5) / 8))
B11    t1_1   0     v = {vdd} * floor(floor(abs(v(code1)) + 0.5) / 2  - 2 * floor(floor(abs(v(code1)) + 0.5) / 4))
B10    t1_0   0     v = {vdd} * floor(floor(abs(v(code1)) + 0.5) / 1  - 2 * floor(floor(abs(v(code1)) + 0.5) / 2))
BS2    t2s    0     v = {vdd} * (v(code2) < -0.5 ? 1 : 0)
B25    t2_5   0     v = {vdd} * floor(floor(abs(v(code2)) + 0.5) / 32 - 2 * floor(floor(abs(v(code2)) + 0.5) / 64))
B24    t2_4   0     v = {vdd} * floor(floor(abs(v(code2)) + 0.5) / 16 - 2 * floor(floor(abs(v(code2)) + 0.5) / 32))
B23    t2_3   0     v = {vdd} * floor(floor(abs(v(code2)) + 0.5) / 8  - 2 * floor(floor(abs(v(code2)) + 0.5) / 16))
B22    t2_2   0     v = {vdd} * floor(floor(abs(v(code2)) + 0.5) / 4  - 2 * floor(floor(abs(v(code2)) + 0.5) / 8))
B21    t2_1   0     v = {vdd} * floor(floor(abs(v(code2)) + 0.5) / 2  - 2 * floor(floor(abs(v(code2)) + 0.5) / 4))
B20    t2_0   0     v = {vdd} * floor(floor(abs(v(code2)) + 0.5) / 1  - 2 * floor(floor(abs(v(code2)) + 0.5) / 2))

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
* Operating point at code 0
* ---------------------------------------------------------------
op
let cm0 = (v(outp) + v(outn)) / 2
let isup = -i(vsum) * 1000
echo "summer_cm_code0_v = $&cm0"
echo "summer_supply_ma = $&isup"

* ---------------------------------------------------------------
* Tap-1 sweep, then tap-2 sweep
* ---------------------------------------------------------------
* With d = +1 a rising code must lower OUTP - OUTN by one LSB a step.
save outp outn
+ @n.xsum.xmt.nsg13_lv_nmos[vds] @n.xsum.xmt.nsg13_lv_nmos[vdss]
+ @n.xsum.xb5.xmc.nsg13_lv_nmos[vds] @n.xsum.xb5.xmc.nsg13_lv_nmos[vdss]
+ @n.xsum.xb4.xmc.nsg13_lv_nmos[vds] @n.xsum.xb4.xmc.nsg13_lv_nmos[vdss]
+ @n.xsum.xb3.xmc.nsg13_lv_nmos[vds] @n.xsum.xb3.xmc.nsg13_lv_nmos[vdss]
+ @n.xsum.xb2.xmc.nsg13_lv_nmos[vds] @n.xsum.xb2.xmc.nsg13_lv_nmos[vdss]
+ @n.xsum.xb1.xmc.nsg13_lv_nmos[vds] @n.xsum.xb1.xmc.nsg13_lv_nmos[vdss]
+ @n.xsum.xb0.xmc.nsg13_lv_nmos[vds] @n.xsum.xb0.xmc.nsg13_lv_nmos[vdss]
+ @n.xtap2.xb5.xmc.nsg13_lv_nmos[vds] @n.xtap2.xb5.xmc.nsg13_lv_nmos[vdss]
+ @n.xtap2.xb4.xmc.nsg13_lv_nmos[vds] @n.xtap2.xb4.xmc.nsg13_lv_nmos[vdss]
+ @n.xtap2.xb3.xmc.nsg13_lv_nmos[vds] @n.xtap2.xb3.xmc.nsg13_lv_nmos[vdss]
+ @n.xtap2.xb2.xmc.nsg13_lv_nmos[vds] @n.xtap2.xb2.xmc.nsg13_lv_nmos[vdss]
+ @n.xtap2.xb1.xmc.nsg13_lv_nmos[vds] @n.xtap2.xb1.xmc.nsg13_lv_nmos[vdss]
+ @n.xtap2.xb0.xmc.nsg13_lv_nmos[vds] @n.xtap2.xb0.xmc.nsg13_lv_nmos[vdss]
set cmmin = 10
set cmmax = -10
set hrmin = 10
foreach tap 1 2
  dc vc$tap -63 63 1
  let vd = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  let lsb = (vd[0] - vd[126]) / 126
  let step = (vd[0,125] - vd[1,126]) / lsb
  let monotonic = vecmin(step) > 0
  let dnl = vecmax(abs(step - 1))
  let lsbmv = lsb * 1000
  echo "tap$tap""_lsb_mv = $&lsbmv"
  echo "tap$tap""_monotonic = $&monotonic"
  echo "tap$tap""_dnl_lsb = $&dnl"
  let lo = vecmin(cm)
  let hi = vecmax(cm)
  if lo < $cmmin
    set cmmin = "$&lo"
  end
  if hi > $cmmax
    set cmmax = "$&hi"
  end
  let hr = 10
let h = vecmin(@n.xsum.xmt.nsg13_lv_nmos[vds] - @n.xsum.xmt.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xsum.xb5.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb5.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xsum.xb4.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb4.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xsum.xb3.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb3.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xsum.xb2.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb2.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xsum.xb1.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb1.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xsum.xb0.xmc.nsg13_lv_nmos[vds] - @n.xsum.xb0.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xtap2.xb5.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb5.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xtap2.xb4.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb4.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xtap2.xb3.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb3.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xtap2.xb2.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb2.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xtap2.xb1.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb1.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
let h = vecmin(@n.xtap2.xb0.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb0.xmc.nsg13_lv_nmos[vdss])
if h < hr
  let hr = h
end
  if hr < $hrmin
    set hrmin = "$&hr"
  end
end
echo "summer_cm_min_v = $cmmin"
echo "summer_cm_max_v = $cmmax"
let hrmv = $hrmin * 1000
echo "summer_tail_headroom_mv = $&hrmv"

* ---------------------------------------------------------------
* Small-signal gain and bandwidth at code 0
* ---------------------------------------------------------------
ac dec 40 1e6 40e9
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gdb = db(gain)
let glf = gdb[0]
let glin = gain[0]
let target = glf - 3
meas ac gain800 find gdb at=800e6
meas ac f3db when gdb=target fall=1
let bw = f3db / 1e9
echo "summer_gain_db = $&glf"
echo "summer_gain = $&glin"
echo "summer_gain_800m_db = $&gain800"
echo "summer_bw_ghz = $&bw"
.endc
.end
