edge slicer sampling instant on the clock that clkbuf gives it
* ---------------------------------------------------------------
* slicer_aperture.sp  --  edge slicer sampling delay from CKQ
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

.param period = 1250p
.param edge   = 50p
.param first  = 0
.param vcm    = {0.70*vdd}
.param level  = 0.15
.param slope  = 0.7
.csparam period = {period}
.csparam level  = {level}
.csparam slope  = {slope}

VDD   VDD  0 {vdd}

* ---------------------------------------------------------------
* Bench clocks and clock buffer
* ---------------------------------------------------------------
* 40 ps edges through 50 ohm as in the lane, CKIP a quarter period
* ahead of CKQP
VIP   SIP  0 pulse({vdd} 0     {first+period/4} {edge} {edge} {period/2-edge} {period})
VIN   SIN  0 pulse(0     {vdd} {first+period/4} {edge} {edge} {period/2-edge} {period})
VQP   SQP  0 pulse(0     {vdd} {first}          {edge} {edge} {period/2-edge} {period})
VQN   SQN  0 pulse({vdd} 0     {first}          {edge} {edge} {period/2-edge} {period})
RIP   SIP  CKIP 50
RIN   SIN  CKIN 50
RQP   SQP  CKQP 50
RQN   SQN  CKQN 50
CIP   CKIP 0 20f
CIN   CKIN 0 20f
CQP   CKQP 0 20f
CQN   CKQN 0 20f

XCLK  CKIP CKIN CKQP CKQN CKI CKIB CKQ CKQB CKID CKIDB CKIE CKIEB VDD 0 clkbuf

* ---------------------------------------------------------------
* Edge slicer on CKQ
* ---------------------------------------------------------------
XSEE  INP INN CKQ 0 0 0 0 0 0 0 EEP EEN VDD 0 slicer

* buffer, deserialiser clock inverters and retiming flop
XBEE  EEP  EEN EEB VDD 0 slicebuf
XCI1  CKI  CIN VDD 0 deser_inv wn=1u wp=2u
XCI2  CIN  CIP VDD 0 deser_inv wn=1u wp=2u
XCB1  CKIB CBN VDD 0 deser_inv wn=1u wp=2u
XREE  EEB  CIP CIN REE VDD 0 deser_dff

* ---------------------------------------------------------------
* Summer output
* ---------------------------------------------------------------
* The summer's load resistor from a source at its output common mode.
* 0.70*VDD is within 16 mV of the summer's own at tt, ss and ff, and
* 10 mV less moves the delay 2 ps later at ss. The capacitor holds the
* other three slicers, tap2, tap3, the summer's drains and the wire.
VCMP  CMP  0    dc {vcm}
VCMN  CMN  0    dc {vcm}
VDP   SRCP CMP  pwl(0 0 10n 0)
VDN   CMN  SRCN pwl(0 0 10n 0)
XRLP  SRCP INP  0 rppd w=6u l=4.7u b=0 m=1
XRLN  SRCN INN  0 rppd w=6u l=4.7u b=0 m=1
CLP   INP  0 160f
CLN   INN  0 160f

* ---------------------------------------------------------------
* Other loads of clkbuf
* ---------------------------------------------------------------
* DE, DO and EO as their clock pins: tail, Y and X precharge gates with
* drains and sources tied, and the pin wire
XTDE  0   CKI  0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYDE  VDD CKI  VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXDE  VDD CKI  VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
XTDO  0   CKIB 0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYDO  VDD CKIB VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXDO  VDD CKIB VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
XTEO  0   CKQB 0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYEO  VDD CKQB VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXEO  VDD CKQB VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
CPDE  CKI  0 3f
CPDO  CKIB 0 3f
CPEO  CKQB 0 3f

* tap-1 selectors of the summer
XSD   0   CKID  0  0  sg13_lv_nmos w=14u l=0.13u ng=2 m=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u
XSDB  0   CKIDB 0  0  sg13_lv_nmos w=14u l=0.13u ng=2 m=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u

* tap-2 selectors and their wire in tap2, tap-3 selectors, retiming
* flops and their wire in tap3
XSE   0   CKIE  0  0  sg13_lv_nmos w=7u  l=0.13u ng=1 m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XSEB  0   CKIEB 0  0  sg13_lv_nmos w=7u  l=0.13u ng=1 m=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XSE3  0   CKIE  0  0  sg13_lv_nmos w=5u  l=0.13u ng=1 m=2 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XSEB3 0   CKIEB 0  0  sg13_lv_nmos w=5u  l=0.13u ng=1 m=2 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
CPE   CKIE  0 6f
CPEB  CKIEB 0 6f

* deserialiser wire and the CKIB inverter's load
CDI   CKI  0 2f
CDIB  CKIB 0 2f
CDN   CIN  0 4f
CDP   CIP  0 4f
CDBN  CBN  0 6f

* wires of the slice
Ccw_CKI   CKI   0 10f
Ccw_CKIB  CKIB  0 10f
Ccw_CKQ   CKQ   0 8f
Ccw_CKQB  CKQB  0 8f
Ccw_CKID  CKID  0 6f
Ccw_CKIDB CKIDB 0 6f
Ccw_CKIE  CKIE  0 6f
Ccw_CKIEB CKIEB 0 6f
Ccw_EEP   EEP   0 2f
Ccw_EEN   EEN   0 2f
Ccw_EEB   EEB   0 8f

.control
set noaskquit
setplot const
option noopiter
let supply = 0
let c50 = -1
let rise_ps = -1
let samp = vector(2)

* ---------------------------------------------------------------
* Clock edge at the slicer pin
* ---------------------------------------------------------------
tran 10p 0.55n 0 10p
let supply = v(vdd)[0]
let c10 = -1
let c90 = -1
meas tran c10 when v(ckq)=0.1*supply rise=1 > /dev/null
meas tran c50 when v(ckq)=0.5*supply rise=1 > /dev/null
meas tran c90 when v(ckq)=0.9*supply rise=1 > /dev/null
set c10_s = "$&c10"
set c50_s = "$&c50"
set c90_s = "$&c90"
destroy all
if ($c10_s < 0) | ($c50_s < 0) | ($c90_s < 0)
  echo slicer_aperture: CKQ edge not found
  quit 1
end
let c50 = $c50_s
let rise_ps = ($c90_s - $c10_s) * 1e12

* ---------------------------------------------------------------
* Sampling instant
* ---------------------------------------------------------------
* The slicer decides the low level on the first CKQ edge and is probed
* on the next, because a first decision from the operating point, with
* XP and XN fully precharged, came about 45 ps later at ss than every
* later one. The input ramps through zero between +-level, and its
* arrival is bisected over 128 ps for the flip of the decision: an early
* ramp gives the new sign, a late one the old. A probe's delay is its
* first zero crossing at the slicer pins after the CKQ 50 % point, and
* the flip lies between the last early and the last late probe. The
* decision is read on the Y nodes, which lean its way long before the
* latch output moves. Rising, the last decision agrees with the old
* sign, falling with the new one. The rising search covers 16 ps about
* the falling flip and widens to the whole span if that does not
* bracket.
*
* The lane's summer output crosses zero at 0.4 to 1.4 mV/ps at ss, and
* a 3 mV/ps ramp put the flip 18 ps later there than 0.7 mV/ps, which
* is used at every corner.
let ramp = 2 * level / (slope * 1e9)
let turn = c50 + 0.2n
let settled = c50 + 0.4n
let after = c50 + 0.5n
let probe_edge = c50 + period
let stop = probe_edge + 0.35n
let read = stop - 5p
let low = -level / 2
let high = level / 2
let flip = 0
let s = 0
while s < 2
  let lo = -80p
  let hi = 48p
  let steps = 6
  if s > 0
    let lo = flip - 8p
    let hi = flip + 8p
    let steps = 4
  end
  let done = 0
  while done < 1
    let early_delay = 1
    let late_delay = 1
    let k = 0
    while k < steps
      let mid = (lo + hi) / 2
      let t1 = probe_edge + mid - ramp / 2
      let t2 = probe_edge + mid + ramp / 2
      if s > 0
        alter @vdp[pwl] = [ 0 $&low $&t1 $&low $&t2 $&high 10n $&high ]
        alter @vdn[pwl] = [ 0 $&low $&t1 $&low $&t2 $&high 10n $&high ]
      else
        alter @vdp[pwl] = [ 0 $&low $&turn $&low $&settled $&high $&t1 $&high $&t2 $&low 10n $&low ]
        alter @vdn[pwl] = [ 0 $&low $&turn $&low $&settled $&high $&t1 $&high $&t2 $&low 10n $&low ]
      end
      tran 10p $&stop 0 10p
      let dq = v(eep) - v(een)
      let dy = v(xsee.yn) - v(xsee.yp)
      let prime = 100
      let decision = -100
      let cross = -1
      let clock = -1
      meas tran prime find dq at=$&probe_edge > /dev/null
      meas tran decision find dy at=$&read > /dev/null
      meas tran cross when v(inp)=v(inn) cross=1 td=$&after > /dev/null
      meas tran clock when v(ckq)=0.5*supply rise=2 > /dev/null
      set prime_s = "$&prime"
      set decision_s = "$&decision"
      set cross_s = "$&cross"
      set clock_s = "$&clock"
      destroy all
      if ($prime_s > -supply / 2) | ($decision_s < -50) | ($cross_s < 0) | ($clock_s < 0)
        echo slicer_aperture: sampling instant measurement failed
        quit 1
      end
      let pin_delay = $cross_s - $clock_s
      if ($decision_s > 0) = (s > 0)
        let lo = mid
        let early_delay = pin_delay
      else
        let hi = mid
        let late_delay = pin_delay
      end
      let k = k + 1
    end
    let done = 1
    if (early_delay > 0.5n) | (late_delay > 0.5n)
      if steps < 6
        let lo = -80p
        let hi = 48p
        let steps = 6
        let done = 0
      else
        echo slicer_aperture: sampling instant search did not bracket
        quit 1
      end
    end
  end
  let flip = (lo + hi) / 2
  let samp[s] = (early_delay + late_delay) / 2
  let s = s + 1
end

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let samp_fall_ps = samp[0] * 1e12
let samp_rise_ps = samp[1] * 1e12
let samp_ps = (samp[0] + samp[1]) / 2 * 1e12
echo "slicer_sampling_delay_ps = $&samp_ps"
echo "slicer_sampling_delay_fall_ps = $&samp_fall_ps"
echo "slicer_sampling_delay_rise_ps = $&samp_rise_ps"
echo "slicer_ck_rise_ps = $&rise_ps"
quit 0
.endc
.end
