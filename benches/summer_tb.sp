summer_tb  --  summer, tap2 and tap3: gain, bandwidth, common mode, tap DACs
* ---------------------------------------------------------------
* summer_tb.sp  --  summer, tap2 and tap3 small-signal and DAC bench
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

* ---------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------
VDD    vdd    0     {vdd}
VSUM   vdd    vdds  0
IREF   vdd    iref  100u
XBIAS  iref vdd 0 ib_ctle ib_sum ib_tap1 ib_tap2 ib_tap3 bias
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
* VC1, VC2 and VC3 hold the signed codes. Each bit source turns the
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
VC3    code3  0     0
BS3    t3s    0     v = {vdd} * (v(code3) < -0.5 ? 1 : 0)
B35    t3_5   0     v = {vdd} * bit(v(code3), 5)
B34    t3_4   0     v = {vdd} * bit(v(code3), 4)
B33    t3_3   0     v = {vdd} * bit(v(code3), 3)
B32    t3_2   0     v = {vdd} * bit(v(code3), 2)
B31    t3_1   0     v = {vdd} * bit(v(code3), 1)
B30    t3_0   0     v = {vdd} * bit(v(code3), 0)

* ---------------------------------------------------------------
* Decisions and selection held with d = +1 on every tap
* ---------------------------------------------------------------
* CKID high selects DE for tap-1, CKIE high selects DO for tap-2 and
* the retimed DE for tap-3.
VDEP   dep    0     {vdd}
VDEN   den    0     0
VDOP   dop    0     {vdd}
VDON   don    0     0
VDEB   deb    0     {vdd}
VDOB   dob    0     {vdd}
VCKD   ckid   0     {vdd}
VCKDB  ckidb  0     0
VCKE   ckie   0     {vdd}
VCKEB  ckieb  0     0

* ---------------------------------------------------------------
* Device under test and four slicer loads
* ---------------------------------------------------------------
XSUM   inp inn dep den dop don ckid ckidb t1s t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 ib_sum ib_tap1
+      outp outn vdds 0 summer
XTAP2  dep den dop don ckie ckieb t2s t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 ib_tap2 outp outn vdds 0 tap2
XTAP3  deb dob ckie ckieb t3s t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 ib_tap3 outp outn vdds 0 tap3
* With the clocks at rest one latch of each retiming flop holds, and a
* nodeset did not keep it at ff, so the held decision is forced on the
* latch node. Its keeper then agrees, and the source carries no current.
VRE    xtap3.re     0  {vdd}
VXO    xtap3.xfo.x  0  {vdd}
* The slicers are held in reset, with CK low, for the small-signal load.
XL1    outp outn 0 0 0 0 0 0 0 0 q1p q1n vdd 0 slicer
XL2    outp outn 0 0 0 0 0 0 0 0 q2p q2n vdd 0 slicer
XL3    outp outn 0 0 0 0 0 0 0 0 q3p q3n vdd 0 slicer
XL4    outp outn 0 0 0 0 0 0 0 0 q4p q4n vdd 0 slicer
CWP    outp   0     12f
CWN    outn   0     12f

* ---------------------------------------------------------------
* Replica units for the headroom readings
* ---------------------------------------------------------------
* The drawn summer's devices are renumbered, so the tail and DAC
* headroom is read on a replica of one unit: same gate, source at
* ground, drain held at the unit's drain by a VCVS.
ERT    rt     0     xsum.tail 0  1
XRT    rt     ib_sum  0 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
ERB5   rb5    0     xsum.b5   0  1
ERB4   rb4    0     xsum.b4   0  1
ERB3   rb3    0     xsum.b3   0  1
ERB2   rb2    0     xsum.b2   0  1
ERB1   rb1    0     xsum.b1   0  1
ERB0   rb0    0     xsum.b0   0  1
XRB5   rb5    ib_tap1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB4   rb4    ib_tap1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB3   rb3    ib_tap1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB2   rb2    ib_tap1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB1   rb1    ib_tap1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRB0   rb0    ib_tap1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set noaskquit

* every operating point here ends in gmin stepping, so the plain Newton start is skipped
option noopiter

* Codes of the block figures. Setting sweep to 1 runs every code of the
* three taps for monotonicity and DNL (make summer-sweep). Setting model
* to 1 keeps the end codes alone, whose LSBs are all that the model
* reads, for the lane bench.
set sweep = 0
set model = 0
set codes = ( -63 -1 0 1 63 )
set steps = ( 1 2 4 3 )
if $model > 0
  set codes = ( -63 63 )
  set steps = ( 1 2 4 )
end
if $sweep > 0
  set codes = ( )
  let c = -63
  while c <= 63
    set codes = ( $codes "$&c" )
    let c = c + 1
  end
end

* ---------------------------------------------------------------
* Operating points
* ---------------------------------------------------------------
* Each tap's codes with the others at 0, then all three at full scale
* of each sign, the extremes of the CM.
set cmmin = 10
set cmmax = -10
set hsum = 10
set hdac1 = 10
set hdac2 = 10
set hdac3 = 10
set list1 = ( )
set list2 = ( )
set list3 = ( )
set cm0 = -1
set fail = 0
foreach step $steps
  if $step = 3
    set steplist = ( 63 -63 )
  else
    set steplist = ( $codes )
  end
  foreach code $steplist
    if $step = 1
      alter vc1 $code
      alter vc2 0
      alter vc3 0
    end
    if $step = 2
      alter vc1 0
      alter vc2 $code
      alter vc3 0
    end
    if $step = 3
      alter vc1 $code
      alter vc2 $code
      alter vc3 $code
    end
    if $step = 4
      alter vc1 0
      alter vc2 0
      alter vc3 $code
    end
    op
    if v(xtap3.gep) lt 0.5
      echo "summer_tb: tap-3's retimed decision was not held at code $code"
      set fail = 1
    end
    let vdiff = v(outp) - v(outn)
    if $step = 1
      set list1 = ( $list1 "$&vdiff" )
    end
    if $step = 2
      set list2 = ( $list2 "$&vdiff" )
    end
    if $step = 4
      set list3 = ( $list3 "$&vdiff" )
    end
    let cm = (v(outp) + v(outn)) / 2
    if ($step = 1) and ($code = 0)
      set cm0 = "$&cm"
      let isup = i(vsum) * 1000
      set isup = "$&isup"
    end
    if cm lt $cmmin
      set cmmin = "$&cm"
    end
    if cm gt $cmmax
      set cmmax = "$&cm"
    end

    * tails, VDS - VDSAT, summer on its replicas
    let h = @n.xrt.nsg13_lv_nmos[vds] - @n.xrt.nsg13_lv_nmos[vdss]
    if h lt $hsum
      set hsum = "$&h"
    end
    let h = @n.xrb5.nsg13_lv_nmos[vds] - @n.xrb5.nsg13_lv_nmos[vdss]
    if h lt $hdac1
      set hdac1 = "$&h"
    end
    let h = @n.xrb4.nsg13_lv_nmos[vds] - @n.xrb4.nsg13_lv_nmos[vdss]
    if h lt $hdac1
      set hdac1 = "$&h"
    end
    let h = @n.xrb3.nsg13_lv_nmos[vds] - @n.xrb3.nsg13_lv_nmos[vdss]
    if h lt $hdac1
      set hdac1 = "$&h"
    end
    let h = @n.xrb2.nsg13_lv_nmos[vds] - @n.xrb2.nsg13_lv_nmos[vdss]
    if h lt $hdac1
      set hdac1 = "$&h"
    end
    let h = @n.xrb1.nsg13_lv_nmos[vds] - @n.xrb1.nsg13_lv_nmos[vdss]
    if h lt $hdac1
      set hdac1 = "$&h"
    end
    let h = @n.xrb0.nsg13_lv_nmos[vds] - @n.xrb0.nsg13_lv_nmos[vdss]
    if h lt $hdac1
      set hdac1 = "$&h"
    end
    let h = @n.xtap2.xb5.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb5.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac2
      set hdac2 = "$&h"
    end
    let h = @n.xtap2.xb4.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb4.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac2
      set hdac2 = "$&h"
    end
    let h = @n.xtap2.xb3.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb3.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac2
      set hdac2 = "$&h"
    end
    let h = @n.xtap2.xb2.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb2.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac2
      set hdac2 = "$&h"
    end
    let h = @n.xtap2.xb1.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb1.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac2
      set hdac2 = "$&h"
    end
    let h = @n.xtap2.xb0.xmc.nsg13_lv_nmos[vds] - @n.xtap2.xb0.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac2
      set hdac2 = "$&h"
    end
    let h = @n.xtap3.xb5.xmc.nsg13_lv_nmos[vds] - @n.xtap3.xb5.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac3
      set hdac3 = "$&h"
    end
    let h = @n.xtap3.xb4.xmc.nsg13_lv_nmos[vds] - @n.xtap3.xb4.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac3
      set hdac3 = "$&h"
    end
    let h = @n.xtap3.xb3.xmc.nsg13_lv_nmos[vds] - @n.xtap3.xb3.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac3
      set hdac3 = "$&h"
    end
    let h = @n.xtap3.xb2.xmc.nsg13_lv_nmos[vds] - @n.xtap3.xb2.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac3
      set hdac3 = "$&h"
    end
    let h = @n.xtap3.xb1.xmc.nsg13_lv_nmos[vds] - @n.xtap3.xb1.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac3
      set hdac3 = "$&h"
    end
    let h = @n.xtap3.xb0.xmc.nsg13_lv_nmos[vds] - @n.xtap3.xb0.xmc.nsg13_lv_nmos[vdss]
    if h lt $hdac3
      set hdac3 = "$&h"
    end
    destroy $curplot
  end
end
alter vc1 0
alter vc2 0
alter vc3 0

* ---------------------------------------------------------------
* LSB
* ---------------------------------------------------------------
* With d = +1 a rising code lowers OUTP - OUTN. The LSB is the full
* range over 126 codes, the small-code LSB the step from -1 to +1.
let ncode = 0
foreach code $codes
  let ncode = ncode + 1
end
let last = ncode - 1
let mid = (ncode - 1) / 2
let vd1 = vector(ncode)
let vd2 = vector(ncode)
let vd3 = vector(ncode)
let i = 0
foreach val $list1
  let vd1[i] = $val
  let i = i + 1
end
let n1 = i
let i = 0
foreach val $list2
  let vd2[i] = $val
  let i = i + 1
end
let n2 = i
let i = 0
foreach val $list3
  let vd3[i] = $val
  let i = i + 1
end
let n3 = i
let lsb1 = (vd1[0] - vd1[last]) / 126 * 1000
let lsb2 = (vd2[0] - vd2[last]) / 126 * 1000
let lsb3 = (vd3[0] - vd3[last]) / 126 * 1000
if (n1 ne ncode) or (n2 ne ncode) or (n3 ne ncode) or (lsb1 le 0) or (lsb2 le 0) or (lsb3 le 0)
  echo "summer_tb: a tap DAC has the wrong sign or a missing code"
  set fail = 1
end
echo "tap1_lsb_mv = $&lsb1"
echo "tap2_lsb_mv = $&lsb2"
echo "tap3_lsb_mv = $&lsb3"
if $model > 0
  if $fail > 0
    quit 1
  end
  quit 0
end
let small1 = (vd1[mid - 1] - vd1[mid + 1]) / 2 * 1000
let small2 = (vd2[mid - 1] - vd2[mid + 1]) / 2 * 1000
let small3 = (vd3[mid - 1] - vd3[mid + 1]) / 2 * 1000
if (small1 le 0) or (small2 le 0) or (small3 le 0)
  echo "summer_tb: a tap DAC has the wrong sign about code 0"
  set fail = 1
end
echo "tap1_lsb_small_mv = $&small1"
echo "tap2_lsb_small_mv = $&small2"
echo "tap3_lsb_small_mv = $&small3"
if $sweep > 0
  let step1 = (vd1[0,last - 1] - vd1[1,last]) / lsb1 * 1000
  let step2 = (vd2[0,last - 1] - vd2[1,last]) / lsb2 * 1000
  let step3 = (vd3[0,last - 1] - vd3[1,last]) / lsb3 * 1000
  let mono1 = vecmin(step1) gt 0
  let mono2 = vecmin(step2) gt 0
  let mono3 = vecmin(step3) gt 0
  let dnl1 = vecmax(abs(step1 - 1))
  let dnl2 = vecmax(abs(step2 - 1))
  let dnl3 = vecmax(abs(step3 - 1))
  echo "tap1_monotonic = $&mono1"
  echo "tap1_dnl_lsb = $&dnl1"
  echo "tap2_monotonic = $&mono2"
  echo "tap2_dnl_lsb = $&dnl2"
  echo "tap3_monotonic = $&mono3"
  echo "tap3_dnl_lsb = $&dnl3"
end

let hsum = $hsum * 1000
let hdac1 = $hdac1 * 1000
let hdac2 = $hdac2 * 1000
let hdac3 = $hdac3 * 1000
echo "summer_cm_code0_v = $cm0"
echo "summer_cm_min_v = $cmmin"
echo "summer_cm_max_v = $cmmax"
echo "summer_supply_ma = $isup"
echo "summer_tail_headroom_mv = $&hsum"
echo "tap1_dac_headroom_mv = $&hdac1"
echo "tap2_dac_headroom_mv = $&hdac2"
echo "tap3_dac_headroom_mv = $&hdac3"

* ---------------------------------------------------------------
* Small-signal gain and bandwidth at code 0
* ---------------------------------------------------------------
ac dec 20 1e8 40e9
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
if $fail > 0
  echo "summer_tb: measurement failed"
  quit 1
end
quit 0
.endc
.end
