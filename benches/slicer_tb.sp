slicer testbench: clock to Q, offset, trim, noise, input capacitance, power
* ---------------------------------------------------------------
* slicer_tb.sp  --  slicer timing, offset, trim, noise and power
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

.param vcm  = 0.80
.param tper = 1.25n
.param rsrc = 400

* ---------------------------------------------------------------
* Clocked slicer
* ---------------------------------------------------------------
VDD   VDD  0 dc {vdd}

* clock, 35 ps edges through 50 ohm
VCK   CKS  0 pulse(0 {vdd} 0.3n 35p 35p {tper/2-35p} {tper})
RCK   CKS  CK 50

* input: common mode, threshold search levels, alternating data
VCMP  CMP  0    dc {vcm}
VCMN  CMN  0    dc {vcm}
VOFP  OFP  CMP  dc 0 pwl(0 0 10n 0)
VOFN  CMN  OFN  dc 0 pwl(0 0 10n 0)
VDP   SRCP OFP  pulse(0.015 -0.015 1.2n 50p 50p 1.2n 2.5n) ac 0.5
VDN   OFN  SRCN pulse(0.015 -0.015 1.2n 50p 50p 1.2n 2.5n) ac 0.5
RSP   SRCP INP  {rsrc} noisy=0
RSN   SRCN INN  {rsrc} noisy=0
VIP   INP  INPS dc 0
VIN   INN  INNS dc 0

* other three slicers and wire on the summer output
CLP   INP  0 15f
CLN   INN  0 15f

* trim code
VTS   TS   0 dc 0
VT5   T5   0 dc 0
VT4   T4   0 dc 0
VT3   T3   0 dc 0
VT2   T2   0 dc 0
VT1   T1   0 dc 0
VT0   T0   0 dc 0

XS    INPS INNS CK TS T5 T4 T3 T2 T1 T0 QP QN VDD 0 slicer

* Outputs loaded as in the slice: the tap-1 and tap-2 pair gates, held
* near the selected tail level, the deserialiser buffer and the wire. The
* buffer drives the deserialiser and tap-3's retiming flop.
VTS2  TSRC 0 dc 0.3
XG1P  TSRC QP   TSRC 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XG2P  TSRC QP   TSRC 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XG3P  TSRC QP   TSRC 0 sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XG4P  TSRC QP   TSRC 0 sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XG1N  TSRC QN   TSRC 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XG2N  TSRC QN   TSRC 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XG3N  TSRC QN   TSRC 0 sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XG4N  TSRC QN   TSRC 0 sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XBUF  QP   QN   QB   VDD 0 slicebuf
CQB   QB   0 13f
CQP   QP   0 14f
CQN   QN   0 14f

* ---------------------------------------------------------------
* Integration hold for noise
* ---------------------------------------------------------------
* For the noise run the clock is held high and XP, XN, YP and YN are tied
* to 0.7*VDD through the R*H resistors, so the regenerating pair is off and
* the pair noise is read as the current in VHXP and VHXN. The resistors
* stay open (1T) in every transient and are noiseless.
RHXP  XS.XP HXP 1e12 noisy=0
RHXN  XS.XN HXN 1e12 noisy=0
RHYP  XS.YP HY  1e12 noisy=0
RHYN  XS.YN HY  1e12 noisy=0
VHXP  HXP  0 dc {0.7*vdd}
VHXN  HXN  0 dc {0.7*vdd}
VHY   HY   0 dc {0.7*vdd}
HOP   NOP  0 VHXP 1k
HON   NON  0 VHXN 1k

.control
set noaskquit
setplot const

* every operating point here ends in gmin stepping, so the plain Newton start is skipped
option noopiter
let vdd = 1.2
let fail = 0

* corner supply from the deck
op
let vdd = v(vdd)
destroy all

* ---------------------------------------------------------------
* Threshold search over trim codes
* ---------------------------------------------------------------
* The slicer keeps a little memory of its last decision, so every step
* runs four cycles: +100 mV, level A, -100 mV, level B. Search A finds the
* threshold after a one, search B after a zero, and both run in the same
* transient. The offset is their mean and the hysteresis half their gap.
* Code 0 and both full scales are searched over +-150 mV. The codes next
* to a major carry are searched only when full is 1 (make slicer-dnl), in
* a window around the threshold that the average LSB predicts, falling
* back to the full span when the window does not bracket. Both ends of a
* span must have been seen, or the search counts as failed.
set full = 0
alter @vdp[pulse] = [ 0 0 1.2n 50p 50p 1.2n 2.5n ]
alter @vdn[pulse] = [ 0 0 1.2n 50p 50p 1.2n 2.5n ]
let codes = vector(9)
let signs = vector(9)
compose codes values 0 63 63 1 31 32 1 31 32
compose signs values 0 0  1  0 0  0  1 1  1
let thr = vector(9)
let hys = vector(9)
let ncodes = 3
if $full > 0
  let ncodes = 9
end
let kick = 0
let resolution = 100u
let prime = 0.05
let n = 0
while n < ncodes
  let code = codes[n]
  let sgn = signs[n]
  let b5 = floor(code / 32)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  let vb = sgn * vdd
  alter @vts[dc] = vb
  let vb = b5 * vdd
  alter @vt5[dc] = vb
  let vb = b4 * vdd
  alter @vt4[dc] = vb
  let vb = b3 * vdd
  alter @vt3[dc] = vb
  let vb = b2 * vdd
  alter @vt2[dc] = vb
  let vb = b1 * vdd
  alter @vt1[dc] = vb
  let vb = b0 * vdd
  alter @vt0[dc] = vb

  * window
  let full = 1
  let start_lo = -0.15
  let start_hi = 0.15
  if n > 2
    let lsb_pos = (thr[0] - thr[1]) / 63
    let lsb_neg = (thr[2] - thr[0]) / 63
    if n = 3
      let centre = thr[0] - lsb_pos
      let width = abs(lsb_pos)
    end
    if n = 4
      let centre = thr[0] - 31 * lsb_pos
      let width = 4 * abs(lsb_pos)
    end
    if n = 5
      let centre = thr[4] - lsb_pos
      let width = abs(lsb_pos)
    end
    if n = 6
      let centre = thr[0] + lsb_neg
      let width = abs(lsb_neg)
    end
    if n = 7
      let centre = thr[0] + 31 * lsb_neg
      let width = 4 * abs(lsb_neg)
    end
    if n = 8
      let centre = thr[7] + lsb_neg
      let width = abs(lsb_neg)
    end
    let width = width + hys[0] + 0.5m
    let full = 0
    let start_lo = centre - width
    let start_hi = centre + width
  end

  let done = 0
  while done < 1
    let span = start_hi - start_lo
    let steps = 0
    while span > resolution
      let span = span / 2
      let steps = steps + 1
    end
    let lo_a = start_lo
    let hi_a = start_hi
    let lo_b = start_lo
    let hi_b = start_hi
    let seen = vector(4) * 0
    let k = 0
    while k < steps
      let half_a = (lo_a + hi_a) / 4
      let half_b = (lo_b + hi_b) / 4
      let half_p = prime
      let half_m = -prime
      alter @vofp[pwl] = [ 0 $&half_p 1.0n $&half_p 1.05n $&half_a 2.2n $&half_a 2.25n $&half_m 3.45n $&half_m 3.5n $&half_b 10n $&half_b ]
      alter @vofn[pwl] = [ 0 $&half_p 1.0n $&half_p 1.05n $&half_a 2.2n $&half_a 2.25n $&half_m 3.45n $&half_m 3.5n $&half_b 10n $&half_b ]
      tran 100p 5.15n
      let qa = -100
      let qb = -100
      meas tran qa find v(qp) at=2.65n > /dev/null
      meas tran qb find v(qp) at=5.1n > /dev/null
      let kq = -1
      let kdev = abs(v(inp) - v(srcp))
      meas tran kq max kdev from=1.25n to=2.5n > /dev/null
      set qa_s = "$&qa"
      set qb_s = "$&qb"
      set kq_s = "$&kq"
      destroy all
      if ($qa_s < -50) | ($qb_s < -50) | ($kq_s < 0)
        echo slicer_tb: threshold search measurement failed
        let fail = 1
      end
      if $kq_s > kick
        let kick = $kq_s
      end
      if $qa_s > vdd / 2
        let hi_a = (lo_a + hi_a) / 2
        let seen[0] = 1
      else
        let lo_a = (lo_a + hi_a) / 2
        let seen[1] = 1
      end
      if $qb_s > vdd / 2
        let hi_b = (lo_b + hi_b) / 2
        let seen[2] = 1
      else
        let lo_b = (lo_b + hi_b) / 2
        let seen[3] = 1
      end
      let k = k + 1
    end
    let done = 1
    if vecmin(seen) < 1
      if full > 0
        echo slicer_tb: threshold search did not bracket at code $&code sign $&sgn
        let fail = 1
      else
        let full = 1
        let start_lo = -0.15
        let start_hi = 0.15
        let done = 0
      end
    end
  end
  let thr[n] = (lo_a + hi_a + lo_b + hi_b) / 4
  let hys[n] = abs(lo_b + hi_b - lo_a - hi_a) / 4
  let n = n + 1
end

* ---------------------------------------------------------------
* Clock to Q, power, integration time
* ---------------------------------------------------------------
* The input steps around the trim 0 threshold, so an offset larger than
* the step does not flip the decision.
let vb = 0
alter @vts[dc] = vb
alter @vt5[dc] = vb
alter @vt4[dc] = vb
alter @vt3[dc] = vb
alter @vt2[dc] = vb
alter @vt1[dc] = vb
alter @vt0[dc] = vb
let half = thr[0] / 2
alter @vofp[pwl] = [ 0 $&half 10n $&half ]
alter @vofn[pwl] = [ 0 $&half 10n $&half ]
let ckq30 = 0
let ckq10 = 0
let tint = 1
let pwr = 0
let pck = 0
foreach cm 0.80 0.95
  alter @vcmp[dc] = $cm
  alter @vcmn[dc] = $cm
  foreach amp 0.030 0.010
    let half = $amp / 2
    alter @vdp[pulse] = [ $&half -$&half 1.2n 50p 50p 1.2n 2.5n ]
    alter @vdn[pulse] = [ $&half -$&half 1.2n 50p 50p 1.2n 2.5n ]
    tran 5p 5.2n 0 10p
    let vmid = vdd / 2
    let xcm = (v(xs.xp) + v(xs.xn)) / 2
    let c3 = -1
    let c4 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let tx = -1
    let iavg = 1
    let ckpin = 1
    meas tran c3 when v(ck)=vmid rise=3 > /dev/null
    meas tran c4 when v(ck)=vmid rise=4 > /dev/null
    meas tran t1 when v(qp)=vmid rise=1 td=2.75n > /dev/null
    meas tran t2 when v(qn)=vmid fall=1 td=2.75n > /dev/null
    meas tran t3 when v(qp)=vmid fall=1 td=4.0n > /dev/null
    meas tran t4 when v(qn)=vmid rise=1 td=4.0n > /dev/null
    meas tran tx when xcm=vmid fall=1 td=2.75n > /dev/null
    meas tran iavg avg i(vdd) from=2.55n to=5.05n > /dev/null
    let pin = -v(ck) * i(vck)
    meas tran ckpin avg pin from=2.55n to=5.05n > /dev/null
    if (c3 < 0) | (c4 < 0) | (t1 < c3) | (t2 < c3) | (t3 < c4) | (t4 < c4) | (tx < c3)
      echo slicer_tb: clock to Q measurement failed at cm $cm amp $amp
      let fail = 1
    end
    if (t1 > c4) | (t2 > c4) | (t3 > c4 + 1.25e-9) | (t4 > c4 + 1.25e-9)
      echo slicer_tb: wrong decision at cm $cm amp $amp
      let fail = 1
    end
    let worst = t1 - c3
    if t2 - c3 > worst
      let worst = t2 - c3
    end
    if t3 - c4 > worst
      let worst = t3 - c4
    end
    if t4 - c4 > worst
      let worst = t4 - c4
    end
    set worst_s = "$&worst"
    set tx_s = "$&tx"
    set c3_s = "$&c3"
    set iavg_s = "$&iavg"
    set ckpin_s = "$&ckpin"
    destroy all
    let worst = $worst_s * 1e12
    if $amp > 0.02
      if worst > ckq30
        let ckq30 = worst
      end
      if $cm < 0.9
        let tint = $tx_s - $c3_s
        let pwr = -$iavg_s * vdd * 1e6
        let pck = $ckpin_s * 1e6
      end
    else
      if worst > ckq10
        let ckq10 = worst
      end
    end
  end
end

* ---------------------------------------------------------------
* Input capacitance, reset and integration state
* ---------------------------------------------------------------
* input at rest on a 0.80 V common mode
alter @vdp[pulse] = [ 0.005 -0.005 1.2n 50p 50p 1.2n 2.5n ]
alter @vdn[pulse] = [ 0.005 -0.005 1.2n 50p 50p 1.2n 2.5n ]
alter @vcmp[dc] = 0.80
alter @vcmn[dc] = 0.80
alter @vofp[pwl] = [ 0 0 10n 0 ]
alter @vofn[pwl] = [ 0 0 10n 0 ]

ac lin 1 1g 1g
let cin_reset = imag(i(vip) / v(inp)) / (2 * pi * 1e9)
set cr_s = "$&cin_reset"
destroy all

alter @vck[pulse] = [ $&vdd $&vdd 0 35p 35p 1n 2n ]
alter rhxp = 1m
alter rhxn = 1m
alter rhyp = 1m
alter rhyn = 1m
ac lin 1 1g 1g
let cin_eval = imag(i(vip) / v(inp)) / (2 * pi * 1e9)
set ce_s = "$&cin_eval"
destroy all
let cin = $cr_s
if $ce_s > cin
  let cin = $ce_s
end

* ---------------------------------------------------------------
* Input-referred noise
* ---------------------------------------------------------------
* The input is driven straight from VDP for this run. The decision averages
* the input over the integration time tint (clock edge to the mean of XP
* and XN at VDD/2), so the input noise is weighted by sinc^2(pi f tint)
* before it is summed.
alter rsp = 1m
alter rsn = 1m
alter @vdp[acmag] = 1
alter @vdn[acmag] = 0
noise v(nop, non) vdp lin 1000 50meg 200g
setplot noise1
let fstep = frequency[1] - frequency[0]
let arg = pi * frequency * tint
let window = (sin(arg) / arg) ^ 2
let var = mean(inoise_spectrum ^ 2 * window) * length(frequency) * fstep
set var_s = "$&var"
destroy all
let sigma = sqrt($var_s)

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
* The LSB is the average over 63 codes of the weaker sign. The DNL is the
* step from code 0 to 1 and from 31 to 32 of each sign, worst first.
let offset = thr[0] * 1e3
let range_pos = (thr[0] - thr[1]) * 1e3
let range_neg = (thr[0] - thr[2]) * 1e3
let lsb_pos = range_pos / 63
let lsb_neg = -range_neg / 63
let lsb = lsb_pos
if lsb_neg > lsb
  let lsb = lsb_neg
end
if abs(lsb_pos) < 1u
  let lsb_pos = 1u
end
if abs(lsb_neg) < 1u
  let lsb_neg = 1u
end
if $full > 0
  let dnls = vector(4)
  let dnls[0] = (thr[0] - thr[3]) * 1e3 / lsb_pos - 1
  let dnls[1] = (thr[4] - thr[5]) * 1e3 / lsb_pos - 1
  let dnls[2] = (thr[6] - thr[0]) * 1e3 / lsb_neg - 1
  let dnls[3] = (thr[8] - thr[7]) * 1e3 / lsb_neg - 1
  let dnl = dnls[0]
  let m = 1
  while m < 4
    if abs(dnls[m]) > abs(dnl)
      let dnl = dnls[m]
    end
    let m = m + 1
  end
end
let cover = -thr[1] * 1e3
if thr[2] * 1e3 < cover
  let cover = thr[2] * 1e3
end
let tint_ps = tint * 1e12
let noise_mv = sigma * 1e3
let cin_ff = cin * 1e15
let kick_mv = kick * 1e3
let hys_mv = hys[0] * 1e3
echo "slicer_clk_to_q_ps = $&ckq30"
echo "slicer_clk_to_q_10mv_ps = $&ckq10"
echo "slicer_offset_mv = $&offset"
echo "slicer_hysteresis_mv = $&hys_mv"
echo "slicer_trim_lsb_mv = $&lsb"
if $full > 0
  echo "slicer_trim_dnl_lsb = $&dnl"
end
echo "slicer_trim_range_pos_mv = $&range_pos"
echo "slicer_trim_range_neg_mv = $&range_neg"
echo "slicer_trim_cover_mv = $&cover"
echo "slicer_noise_sigma_mv = $&noise_mv"
echo "slicer_integration_ps = $&tint_ps"
echo "slicer_input_cap_ff = $&cin_ff"
echo "slicer_kickback_mv = $&kick_mv"
echo "slicer_power_uw = $&pwr"
echo "slicer_clock_pin_power_uw = $&pck"
if fail > 0
  echo slicer_tb: measurement failed
  quit 1
end
quit 0
.endc
.end
