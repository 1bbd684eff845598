clkbuf_tb  --  I/Q clock buffer, quadrature, duty, CKIE and CKID delay, power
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
XDUT ckip ckin ckqp ckqn cki ckib ckq ckqb ckid ckidb ckie ckieb vdd 0 clkbuf

* loads
* one slicer on each phase, as in the slice, inputs held apart by 20 mV
* through the summer's output resistance
VSL   vdds 0 {vdd}
VINP  sinp 0 0.86
VINN  sinn 0 0.84
RINP  sinp inp 200
RINN  sinn inn 200
CINP  inp  0 20f
CINN  inn  0 20f
XSI1  inp inn cki  0 0 0 0 0 0 0 qi1  qni1  vdds 0 slicer
XSB1  inp inn ckib 0 0 0 0 0 0 0 qb1  qnb1  vdds 0 slicer
XSQ1  inp inn ckq  0 0 0 0 0 0 0 qq1  qnq1  vdds 0 slicer
XSR1  inp inn ckqb 0 0 0 0 0 0 0 qr1  qnr1  vdds 0 slicer

* deser clock input on CKI and CKIB
CLDI  cki   0 4f
CLDIB ckib  0 4f

* tap-1 selectors, 28 um of gate a phase, and tap-2 gating stages, two
* clock inputs and their wire a phase. Tap-3's gating stages and
* retiming flops draw the charge of 18 fF a phase with their wire.
CLD   ckid  0 30f
CLDB  ckidb 0 30f
CLE   ckie  0 26f
CLEB  ckieb 0 26f

.control
set noaskquit
save v(vref) v(cki) v(ckib) v(ckq) v(ckqb) v(ckid) v(ckidb) v(ckie) v(ckieb) i(VDD)
tran 2p 4.7n 0 5p
let vh = v(vref)[0]/2
let period = 1250e-12

* quadrature, duty, CKIE and CKID delays over cycles 2 and 3
let quad = 0
let duty = 50
let ckie_worst = 70e-12
let ckid_late = 0
let k = 2
let bad = 0
while k <= 3
  let ti = -1
  let tib = -1
  let tq = -1
  let tqb = -1
  let fi = -1
  let fib = -1
  let fq = -1
  let fqb = -1
  let tel = -1
  let telb = -1
  let fel = -1
  let tdl = -1
  let tdlb = -1
  meas tran ti   when v(cki)=$&vh   rise=$&k > /dev/null
  meas tran tib  when v(ckib)=$&vh  rise=$&k > /dev/null
  meas tran tq   when v(ckq)=$&vh   rise=1 td=$&ti > /dev/null
  meas tran tqb  when v(ckqb)=$&vh  rise=1 td=$&tib > /dev/null
  meas tran fi   when v(cki)=$&vh   fall=1 td=$&ti > /dev/null
  meas tran fib  when v(ckib)=$&vh  fall=1 td=$&tib > /dev/null
  meas tran fq   when v(ckq)=$&vh   fall=1 td=$&tq > /dev/null
  meas tran fqb  when v(ckqb)=$&vh  fall=1 td=$&tqb > /dev/null
  meas tran tel  when v(ckie)=$&vh  rise=1 td=$&ti > /dev/null
  meas tran telb when v(ckieb)=$&vh rise=1 td=$&tib > /dev/null
  meas tran fel  when v(ckie)=$&vh  fall=1 td=$&fi > /dev/null
  meas tran tdl  when v(ckid)=$&vh  rise=1 td=$&ti > /dev/null
  meas tran tdlb when v(ckidb)=$&vh rise=1 td=$&tib > /dev/null

  * a failed meas keeps its old value, so count the sentinels left
  let bad = bad + (ti lt 0) + (tib lt 0) + (tq lt 0) + (tqb lt 0) + (fi lt 0)
  let bad = bad + (fib lt 0) + (fq lt 0) + (fqb lt 0) + (tel lt 0) + (telb lt 0) + (fel lt 0)
  let bad = bad + (tdl lt 0) + (tdlb lt 0)

  * quadrature error, worst of the two pairs
  let quad = max(quad, abs(tq - ti - period/4))
  let quad = max(quad, abs(tqb - tib - period/4))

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

  * CKIE delay on both edges, worst distance from 70 ps
  let c1 = tel - ti
  let c2 = telb - tib
  let c3 = fel - fi
  echo "cycle $&k: CKIE rise $&c1 CKIEB rise $&c2 CKIE fall $&c3"
  if abs(c1 - 70e-12) gt abs(ckie_worst - 70e-12)
    let ckie_worst = c1
  end
  if abs(c2 - 70e-12) gt abs(ckie_worst - 70e-12)
    let ckie_worst = c2
  end
  if abs(c3 - 70e-12) gt abs(ckie_worst - 70e-12)
    let ckie_worst = c3
  end

  * CKID follows the replica latch, latest of both phases
  let ckid_late = max(ckid_late, max(tdl - ti, tdlb - tib))
  let k = k + 1
end

* supply power over two whole cycles
let ivdd = 1
let tp0 = ti - period
meas tran ivdd avg i(VDD) from=$&tp0 to=$&ti > /dev/null
let bad = bad + (ivdd gt 0)

if bad gt 0
  echo "clkbuf_tb: $&bad measurements failed"
  quit 1
end

let quad_ps   = quad*1e12
let ckie_ps   = ckie_worst*1e12
let ckid_ps   = ckid_late*1e12
let power_uw  = -ivdd*v(vref)[0]*1e6
echo "clk_quad_error_ps = $&quad_ps"
echo "clk_duty_pct = $&duty"
echo "ckie_delay_ps = $&ckie_ps"
echo "ckid_delay_ps = $&ckid_ps"
echo "clkbuf_power_uw = $&power_uw"
quit 0
.endc
.end
