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

* input: common mode, offset search step, alternating data
VCMP  CMP  0    dc {vcm}
VCMN  CMN  0    dc {vcm}
VOFP  OFP  CMP  dc 0
VOFN  CMN  OFN  dc 0
VDP   SRCP OFP  pulse(0.015 -0.015 1.2n 50p 50p 1.2n 2.5n) ac 0.5
VDN   OFN  SRCN pulse(0.015 -0.015 1.2n 50p 50p 1.2n 2.5n) ac 0.5
RSP   SRCP INP  {rsrc}
RSN   SRCN INN  {rsrc}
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

* deserialiser flop, tap selector and wire
CQP   QP   0 10f
CQN   QN   0 10f

* ---------------------------------------------------------------
* Integration phase copy for noise
* ---------------------------------------------------------------
* The clock is held high and XP, XN, YP and YN are held at 0.7*VDD by
* ideal sources, so the regenerating pair is off and the pair noise is
* read as the current in the XP and XN sources.
VDDH  VDDH 0 dc {vdd}
VCKH  CKH  0 dc {vdd}
VNCM  NCM  0 dc {vcm}
VNSE  NIP  NCM dc 0 ac 1
XH    NIP  NCM CKH 0 0 0 0 0 0 0 HQP HQN VDDH 0 slicer
VHXP  XH.XP 0 dc {0.7*vdd}
VHXN  XH.XN 0 dc {0.7*vdd}
VHYP  XH.YP 0 dc {0.7*vdd}
VHYN  XH.YN 0 dc {0.7*vdd}
HOP   NOP  0 VHXP 1k
HON   NON  0 VHXN 1k

.control
set noaskquit
setplot const
let vdd = 1.2
let fail = 0

* corner supply from the deck
op
let vdd = v(vdd)
destroy all

* ---------------------------------------------------------------
* Clock to Q, power, integration time
* ---------------------------------------------------------------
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
    tran 2p 5.2n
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
alter @vcmp[dc] = 0.80
alter @vcmn[dc] = 0.80
alter @vdp[pulse] = [ 0 0 1.2n 50p 50p 1.2n 2.5n ]
alter @vdn[pulse] = [ 0 0 1.2n 50p 50p 1.2n 2.5n ]

* ---------------------------------------------------------------
* Threshold search over trim codes
* ---------------------------------------------------------------
* Each step runs two clock cycles at a fixed input and reads QP after the
* second decision. Thirteen halvings of +-150 mV give 0.04 mV.
let codes = vector(9)
let signs = vector(9)
compose codes values 0 1 31 32 63 1 31 32 63
compose signs values 0 0 0  0  0  1 1  1  1
let thr = vector(9)
let kick = 0
let n = 0
while n < 9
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
  let lo = -0.15
  let hi = 0.15
  let k = 0
  while k < 13
    let mid = (lo + hi) / 2
    let half = mid / 2
    alter @vofp[dc] = half
    alter @vofn[dc] = half
    tran 4p 2.7n
    let qv = -100
    meas tran qv find v(qp) at=2.65n > /dev/null
    let kq = -1
    let kdev = abs(v(inp) - v(srcp))
    meas tran kq max kdev from=1.25n to=2.5n > /dev/null
    set qv_s = "$&qv"
    set kq_s = "$&kq"
    destroy all
    if ($qv_s < -50) | ($kq_s < 0)
      echo slicer_tb: threshold search measurement failed
      let fail = 1
    end
    if $kq_s > kick
      let kick = $kq_s
    end
    if $qv_s > vdd / 2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let thr[n] = (lo + hi) / 2
  let n = n + 1
end

* ---------------------------------------------------------------
* Input capacitance, reset and integration state
* ---------------------------------------------------------------
ac lin 1 1g 1g
let cin_reset = imag(i(vip) / v(inp)) / (2 * pi * 1e9)
let cin_eval = imag(-i(vnse) / v(nip)) / (2 * pi * 1e9)
set cr_s = "$&cin_reset"
set ce_s = "$&cin_eval"
destroy all
let cin = $cr_s
if $ce_s > cin
  let cin = $ce_s
end

* ---------------------------------------------------------------
* Input-referred noise
* ---------------------------------------------------------------
* The pair current noise is read at the held XP and XN nodes and referred
* to the input by ngspice. The decision averages the input over the
* integration time tint (clock edge to the mean of XP and XN at VDD/2),
* so the input noise is weighted by sinc^2(pi f tint) before it is summed.
noise v(nop, non) vnse lin 4000 50meg 200g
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
let offset = thr[0] * 1e3
let range_pos = (thr[0] - thr[4]) * 1e3
let range_neg = (thr[0] - thr[8]) * 1e3
let lsb = range_pos / 63
if -range_neg / 63 > lsb
  let lsb = -range_neg / 63
end
let step = 0
let steps = vector(4)
let steps[0] = abs(thr[0] - thr[1]) * 1e3
let steps[1] = abs(thr[2] - thr[3]) * 1e3
let steps[2] = abs(thr[0] - thr[5]) * 1e3
let steps[3] = abs(thr[6] - thr[7]) * 1e3
let step = vecmax(steps)
let cover = -thr[4] * 1e3
if thr[8] * 1e3 < cover
  let cover = thr[8] * 1e3
end
if (range_pos <= 0) | (range_neg >= 0)
  echo slicer_tb: trim moves the threshold the wrong way
  let fail = 1
end
let tint_ps = tint * 1e12
let noise_mv = sigma * 1e3
let cin_ff = cin * 1e15
let kick_mv = kick * 1e3
echo "slicer_clk_to_q_ps = $&ckq30"
echo "slicer_clk_to_q_10mv_ps = $&ckq10"
echo "slicer_offset_mv = $&offset"
echo "slicer_trim_lsb_mv = $&lsb"
echo "slicer_trim_step_max_mv = $&step"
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
  echo slicer_tb: failed
  quit 1
end
quit 0
.endc
.end
