clkbuf_tb  --  I/Q clock buffer, quadrature, duty, CKID delay and power
* ---------------------------------------------------------------
* clkbuf_tb.sp  --  clock buffer timing and power bench
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

* supplies
VDD   vdd  0 {vdd}
VDDL  vddl 0 {vdd}
VREF  vref 0 {vdd}

* 800 MHz bench clocks, 40 ps edges, 50 ohm source
.param per=1250p tr=40p t0=200p
VIP  sip 0 pulse(0     {vdd} {t0}            {tr} {tr} {per/2-tr} {per})
VIN  sin 0 pulse({vdd} 0     {t0}            {tr} {tr} {per/2-tr} {per})
VQP  sqp 0 pulse(0     {vdd} {t0+per/4}      {tr} {tr} {per/2-tr} {per})
VQN  sqn 0 pulse({vdd} 0     {t0+per/4}      {tr} {tr} {per/2-tr} {per})
RIP  sip ckip 50
RIN  sin ckin 50
RQP  sqp ckqp 50
RQN  sqn ckqn 50

* device under test
XDUT ckip ckin ckqp ckqn cki ckib ckq ckqb ckid ckidb vdd 0 clkbuf

* loads
* two slicers on each phase, inputs held apart by 20 mV
VSL   vdds 0 {vdd}
VINP  inp  0 0.86
VINN  inn  0 0.84
XSI1  inp inn cki  0 0 0 0 0 0 0 qi1  qni1  vdds 0 slicer
XSI2  inp inn cki  0 0 0 0 0 0 0 qi2  qni2  vdds 0 slicer
XSB1  inp inn ckib 0 0 0 0 0 0 0 qb1  qnb1  vdds 0 slicer
XSB2  inp inn ckib 0 0 0 0 0 0 0 qb2  qnb2  vdds 0 slicer
XSQ1  inp inn ckq  0 0 0 0 0 0 0 qq1  qnq1  vdds 0 slicer
XSQ2  inp inn ckq  0 0 0 0 0 0 0 qq2  qnq2  vdds 0 slicer
XSR1  inp inn ckqb 0 0 0 0 0 0 0 qr1  qnr1  vdds 0 slicer
XSR2  inp inn ckqb 0 0 0 0 0 0 0 qr2  qnr2  vdds 0 slicer

* deser clock input on CKI and CKIB
CLDI  cki   0 4f
CLDIB ckib  0 4f

* summer and tap-2 selectors, 20 fF each
CLD   ckid  0 40f
CLDB  ckidb 0 40f

.control
set noaskquit
tran 1p 12.5n
let vh = v(vref)[0]/2
let period = 1250e-12

* quadrature, duty and CKID delay over cycles 4 to 8
let quad = 0
let duty = 50
let ckid_worst = 70e-12
let k = 4
let bad = 0
while k <= 8
  let ti = -1
  let tib = -1
  let tq = -1
  let tqb = -1
  let fi = -1
  let fib = -1
  let fq = -1
  let fqb = -1
  let tdl = -1
  let tdlb = -1
  let fdl = -1
  meas tran ti   when v(cki)=$&vh   rise=$&k >> meas.log
  meas tran tib  when v(ckib)=$&vh  rise=$&k >> meas.log
  meas tran tq   when v(ckq)=$&vh   rise=1 td=$&ti >> meas.log
  meas tran tqb  when v(ckqb)=$&vh  rise=1 td=$&tib >> meas.log
  meas tran fi   when v(cki)=$&vh   fall=1 td=$&ti >> meas.log
  meas tran fib  when v(ckib)=$&vh  fall=1 td=$&tib >> meas.log
  meas tran fq   when v(ckq)=$&vh   fall=1 td=$&tq >> meas.log
  meas tran fqb  when v(ckqb)=$&vh  fall=1 td=$&tqb >> meas.log
  meas tran tdl  when v(ckid)=$&vh  rise=1 td=$&ti >> meas.log
  meas tran tdlb when v(ckidb)=$&vh rise=1 td=$&tib >> meas.log
  meas tran fdl  when v(ckid)=$&vh  fall=1 td=$&fi >> meas.log

  * a failed meas keeps its old value, so count the sentinels left
  let bad = bad + (ti lt 0) + (tib lt 0) + (tq lt 0) + (tqb lt 0) + (fi lt 0)
  let bad = bad + (fib lt 0) + (fq lt 0) + (fqb lt 0) + (tdl lt 0) + (tdlb lt 0) + (fdl lt 0)

  * quadrature error, worst of the two pairs
  let e1 = abs(tq - ti - period/4)
  let e2 = abs(tqb - tib - period/4)
  if e1 gt quad
    let quad = e1
  end
  if e2 gt quad
    let quad = e2
  end

  * duty, worst distance from 50 %
  let d1 = 100*(fi - ti)/period
  let d2 = 100*(fib - tib)/period
  let d3 = 100*(fq - tq)/period
  let d4 = 100*(fqb - tqb)/period
  if abs(d1 - 50) gt abs(duty - 50)
    let duty = d1
  end
  if abs(d2 - 50) gt abs(duty - 50)
    let duty = d2
  end
  if abs(d3 - 50) gt abs(duty - 50)
    let duty = d3
  end
  if abs(d4 - 50) gt abs(duty - 50)
    let duty = d4
  end

  * CKID delay on both edges, worst distance from 70 ps
  let c1 = tdl - ti
  let c2 = tdlb - tib
  if abs(c1 - 70e-12) gt abs(ckid_worst - 70e-12)
    let ckid_worst = c1
  end
  if abs(c2 - 70e-12) gt abs(ckid_worst - 70e-12)
    let ckid_worst = c2
  end
  let c3 = fdl - fi
  if abs(c3 - 70e-12) gt abs(ckid_worst - 70e-12)
    let ckid_worst = c3
  end
  let k = k + 1
end

* supply power over four whole cycles
let ivdd = 1
meas tran ivdd avg i(VDD) from=5n to=10n >> meas.log
let bad = bad + (ivdd gt 0)

if bad gt 0
  echo "Error: $&bad measurements failed"
  quit
end

let quad_ps   = quad*1e12
let ckid_ps   = ckid_worst*1e12
let power_uw  = -ivdd*v(vref)[0]*1e6
echo "clk_quad_error_ps = $&quad_ps"
echo "clk_duty_pct = $&duty"
echo "ckid_delay_ps = $&ckid_ps"
echo "clkbuf_power_uw = $&power_uw"
.endc
.end
