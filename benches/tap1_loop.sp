tap1_loop  --  tap-1 feedback loop: clocks, data slicers, summer
* ---------------------------------------------------------------
* tap1_loop.sp  --  tap-1 loop timing through slicer and summer
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

* ---------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------
VDD    vdd    0     {vdd}
IREF   vdd    iref  100u
XBIAS  iref vdd 0 ib_ctle ib_sum ib_tap1 ib_tap2 bias
XMCT   ib_ctle ib_ctle 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------
* 800 MHz bench clocks, 40 ps edges, 50 ohm source
* ---------------------------------------------------------------
.param per=1250p tr=40p t0=200p
VIP    sip    0     pulse(0     {vdd} {t0}       {tr} {tr} {per/2-tr} {per})
VIN    sin    0     pulse({vdd} 0     {t0}       {tr} {tr} {per/2-tr} {per})
VQP    sqp    0     pulse(0     {vdd} {t0+per/4} {tr} {tr} {per/2-tr} {per})
VQN    sqn    0     pulse({vdd} 0     {t0+per/4} {tr} {tr} {per/2-tr} {per})
RIP    sip    ckip  50
RIN    sin    ckin  50
RQP    sqp    ckqp  50
RQN    sqn    ckqn  50
XCLK   ckip ckin ckqp ckqn cki ckib ckq ckqb ckid ckidb vdd 0 clkbuf

* ---------------------------------------------------------------
* Data slicer input, 30 mV differential
* ---------------------------------------------------------------
* The sign flips once a clock period, tflip after the bench CKIP edge.
* CKI lags CKIP by about 300 ps in clkbuf, so the flip falls between
* the DO and the next DE sample at every corner: every DE decision
* flips and DO repeats the DE decision before it, so the tap-1 step
* comes from the DE latch alone. A second run moves the flip between
* the DE and DO samples, so the selector edges carry steps too.
.param tflip=1230p
VDP    dinp   0     pulse(0.885 0.855 {t0+tflip} 20p 20p {per-20p} {2*per})
VDN    dinn   0     pulse(0.855 0.885 {t0+tflip} 20p 20p {per-20p} {2*per})
XSDE   dinp dinn cki  0 0 0 0 0 0 0 dep den vdd 0 slicer
XSDO   dinp dinn ckib 0 0 0 0 0 0 0 dop don vdd 0 slicer

* ---------------------------------------------------------------
* Summer at zero input, TAP1 = +63, TAP2 = 0
* ---------------------------------------------------------------
VCM    cm     0     0.87
RSP    cm     inp   300
RSN    cm     inn   300
CSP    inp    0     20f
CSN    inn    0     20f
VT1S   t1s    0     0
VT1H   t1h    0     {vdd}
VT2    t2     0     0
XSUM   inp inn dep den dop don ckid ckidb t1s t1h t1h t1h t1h t1h t1h ib_sum ib_tap1
+      sump sumn vdd 0 summer
XTAP2  dep den dop don ckid ckidb t2 t2 t2 t2 t2 t2 t2 ib_tap2 sump sumn 0 tap2

* ---------------------------------------------------------------
* Four slicers on the summer output, as in the slice
* ---------------------------------------------------------------
XL1    sump sumn cki  0 0 0 0 0 0 0 q1p q1n vdd 0 slicer
XL2    sump sumn ckib 0 0 0 0 0 0 0 q2p q2n vdd 0 slicer
XL3    sump sumn ckq  0 0 0 0 0 0 0 q3p q3n vdd 0 slicer
XL4    sump sumn ckqb 0 0 0 0 0 0 0 q4p q4n vdd 0 slicer

* ---------------------------------------------------------------
* Wires between blocks and the deserialiser inputs
* ---------------------------------------------------------------
CWSP   sump   0     12f
CWSN   sumn   0     12f
CWEP   dep    0     11f
CWEN   den    0     8f
CWOP   dop    0     11f
CWON   don    0     8f
CWI    cki    0     14f
CWIB   ckib   0     14f
CWQ    ckq    0     8f
CWQB   ckqb   0     8f
CWD    ckid   0     6f
CWDB   ckidb  0     6f

.control
set noaskquit

* ---------------------------------------------------------------
* Run 1: tap-1 step from the DE decision
* ---------------------------------------------------------------
tran 1p 10.4n 0 2p
let vh = v(vdd)[0] / 2
let vsum = v(sump) - v(sumn)
let loop = 0
let settle = 0
let edge = 100
let window = 0
foreach k 5 6 7
  let tk = -1
  let tq = -1
  let t90 = -1
  let tdep = -1
  let vb = 1e3
  let va = 1e3
  let vq = 1e3
  meas tran tk when v(cki)=$&vh rise=$k > /dev/null
  meas tran tq when v(ckq)=$&vh rise=1 td=$&tk > /dev/null
  let tlate = tk + 600p
  meas tran vb find vsum at=$&tk > /dev/null
  meas tran va find vsum at=$&tlate > /dev/null
  let v90 = vb + 0.9 * (va - vb)
  meas tran t90 when vsum=$&v90 cross=1 td=$&tk > /dev/null
  meas tran vq find vsum at=$&tq > /dev/null
  meas tran tdep when v(dep)=$&vh cross=1 td=$&tk > /dev/null
  let dstate = 1e3
  meas tran dstate find v(dep) at=$&tlate > /dev/null
  if (tk lt 0) or (tq lt 0) or (t90 lt 0) or (tdep lt 0) or (vb gt 10) or (va gt 10) or (vq gt 10) or (dstate gt 10)
    echo "cycle $k: a measurement failed"
    let va = vb + 1e-6
  end

  * d = +1 with TAP1 = +63 must pull OUTP - OUTN down
  if (dstate gt vh) ne (va lt vb)
    echo "cycle $k: tap-1 step has the wrong sign"
    let va = vb + 1e-6
  end
  let step = abs(va - vb)
  let thisloop = (t90 - tk) * 1e12
  let thissettle = (t90 - tdep) * 1e12
  let thisedge = (vq - vb) / (va - vb) * 100
  echo "cycle $k step $&step V loop $&thisloop ps"
  if step lt 0.1
    let loop = 1e6
    let edge = -100
  end
  if thisloop gt loop
    let loop = thisloop
  end
  if thissettle gt settle
    let settle = thissettle
  end
  if thisedge lt edge
    let edge = thisedge
  end
end

foreach k 5 6 7
  let ti = 1
  let tb = 1
  meas tran ti when v(cki)=$&vh rise=$k > /dev/null
  meas tran tb when v(ckib)=$&vh rise=1 td=$&ti > /dev/null
  let vref = abs(va - vb) + 1e-6
  foreach te ti tb
    let lo = $te - 10p
    let hi = $te + 20p
    let wmax = 1e3
    let wmin = -1e3
    meas tran wmax max vsum from=$&lo to=$&hi > /dev/null
    meas tran wmin min vsum from=$&lo to=$&hi > /dev/null
    let move = (wmax - wmin) / vref * 100
    if move gt window
      let window = move
    end
  end
end

set loopv = "$&loop"
set settlev = "$&settle"
set edgev = "$&edge"
set windowv = "$&window"
set vrefv = "$&vref"

* ---------------------------------------------------------------
* Run 2: flip between the DE and DO samples
* ---------------------------------------------------------------
* Every CKID edge now switches between unequal decisions, and the window
* check covers the selector steps as well.
alter @vdp[pulse] = [ 0.885 0.855 812p 20p 20p 1230p 2500p ]
alter @vdn[pulse] = [ 0.855 0.885 812p 20p 20p 1230p 2500p ]
tran 1p 10.4n 0 2p
let vh = v(vdd)[0] / 2
let vsum = v(sump) - v(sumn)
let vref = $vrefv
let window = $windowv
foreach k 5 6 7
  let ti = 1
  let tb = 1
  meas tran ti when v(cki)=$&vh rise=$k > /dev/null
  meas tran tb when v(ckib)=$&vh rise=1 td=$&ti > /dev/null
  foreach te ti tb
    let lo = $te - 10p
    let hi = $te + 20p
    let wmax = 1e3
    let wmin = -1e3
    meas tran wmax max vsum from=$&lo to=$&hi > /dev/null
    meas tran wmin min vsum from=$&lo to=$&hi > /dev/null
    let move = (wmax - wmin) / vref * 100
    if move gt window
      let window = move
    end
  end
end

echo "tap1_loop_ps = $loopv"
echo "tap1_settle_ps = $settlev"
echo "tap1_at_edge_pct = $edgev"
echo "window_move_pct = $&window"
.endc
.end
