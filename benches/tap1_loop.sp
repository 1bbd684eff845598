tap1_loop  --  tap-1, tap-2 and tap-3 timing through clocks, data slicers, summer
* ---------------------------------------------------------------
* tap1_loop.sp  --  tap timing through slicer latch and summer
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

* ---------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------
VDD    vdd    0     {vdd}
IREF   vdd    iref  100u
XBIAS  iref vdd 0 ib_ctle ib_sum ib_tap1 ib_tap2 ib_tap3 bias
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
XCLK   ckip ckin ckqp ckqn cki ckib ckq ckqb ckid ckidb ckie ckieb vdd 0 clkbuf

* ---------------------------------------------------------------
* Data slicer input
* ---------------------------------------------------------------
* The input changes 1230 ps after each bench CKIP edge, between the DO
* sample and the next DE sample at every corner, so DO repeats the DE
* decision before it and every DE decision flips. Cycle by cycle the
* DE inputs are +30, -30, +150, -10 and +30 mV, the first cycle being
* warm-up.
.param cm=0.87 tf={t0+1230p} te=20p
.param a0=0.015 a1=-0.015 a2=0.075 a3=-0.005 a4=0.015
VDP    srcp   0     pwl(0 {cm+a0} {tf} {cm+a0} {tf+te} {cm+a1} {tf+per} {cm+a1} {tf+per+te} {cm+a2}
+                       {tf+2*per} {cm+a2} {tf+2*per+te} {cm+a3} {tf+3*per} {cm+a3} {tf+3*per+te} {cm+a4})
VDN    srcn   0     pwl(0 {cm-a0} {tf} {cm-a0} {tf+te} {cm-a1} {tf+per} {cm-a1} {tf+per+te} {cm-a2}
+                       {tf+2*per} {cm-a2} {tf+2*per+te} {cm-a3} {tf+3*per} {cm-a3} {tf+3*per+te} {cm-a4})
RDP    srcp   dinp  200
RDN    srcn   dinn  200
CDP    dinp   0     20f
CDN    dinn   0     20f
XSDE   dinp dinn cki  0 0 0 0 0 0 0 dep den vdd 0 slicer
XSDO   dinp dinn ckib 0 0 0 0 0 0 0 dop don vdd 0 slicer

* deserialiser and tap-3 take the latches through their buffers
XBDE   dep den de vdd 0 slicebuf
XBDO   dop don do vdd 0 slicebuf
CDE    de     0     10f
CDO    do     0     10f

* ---------------------------------------------------------------
* Summer at zero input, TAP1 = TAP2 = +63 and TAP3 = 0, then each tap alone
* ---------------------------------------------------------------
VCM    cm     0     {cm}
RSP    cm     inp   300
RSN    cm     inn   300
CSP    inp    0     20f
CSN    inn    0     20f
VT0    t0     0     0
VT3    t3     0     0
VM25   m25    0     {vdd}
VM24   m24    0     {vdd}
VM23   m23    0     {vdd}
VM22   m22    0     {vdd}
VM21   m21    0     {vdd}
VM20   m20    0     {vdd}
VS1    s1     0     0
VM15   m15    0     {vdd}
VM14   m14    0     {vdd}
VM13   m13    0     {vdd}
VM12   m12    0     {vdd}
VM11   m11    0     {vdd}
VM10   m10    0     {vdd}
XSUM   inp inn dep den dop don ckid ckidb s1 m15 m14 m13 m12 m11 m10 ib_sum ib_tap1
+      sump sumn vdd 0 summer

* tap-2 output current is read through the two meters
XTAP2  dep den dop don ckie ckieb t0 m25 m24 m23 m22 m21 m20 ib_tap2 t2p t2n vdd 0 tap2
VT2P   sump   t2p   0
VT2N   sumn   t2n   0
XTAP3  de do ckie ckieb t0 t3 t3 t3 t3 t3 t3 ib_tap3 sump sumn vdd 0 tap3

* ---------------------------------------------------------------
* Four slicers on the summer output, as in the slice
* ---------------------------------------------------------------
XL1    sump sumn cki  0 0 0 0 0 0 0 q1p q1n vdd 0 slicer
XL2    sump sumn ckib 0 0 0 0 0 0 0 q2p q2n vdd 0 slicer
XL3    sump sumn ckq  0 0 0 0 0 0 0 q3p q3n vdd 0 slicer
XL4    sump sumn ckqb 0 0 0 0 0 0 0 q4p q4n vdd 0 slicer

* ---------------------------------------------------------------
* Probes of tap-1's TNE selector and pair
* ---------------------------------------------------------------
* Copies of the devices on buffered copies of their terminals carry the
* same currents as the summer's own, whose names the extraction changes.
* The pair is copied as drawn, four 3 um fingers a side. The schematic's
* two 6 um fingers carry about 16 % less at the same bias.
ERCK   rck    0     ckid      0  1
ERTN   rtn    0     xsum.tn   0  1
ERTNE  rtne   0     xsum.tne  0  1
ERDP   rdp    0     dep       0  1
ERDN   rdn    0     den       0  1
ERSP   rsp    0     sump      0  1
ERSN   rsn    0     sumn      0  1
XRSEL  rtne   rck   rtn   0  sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u
XRP3   rsn    rdp   rtne  0  sg13_lv_nmos w=12u l=0.13u ng=4 as=2.28p ad=2.28p ps=13.52u pd=13.52u
XRP4   rsp    rdn   rtne  0  sg13_lv_nmos w=12u l=0.13u ng=4 as=2.28p ad=2.28p ps=13.52u pd=13.52u

* ---------------------------------------------------------------
* Wires between blocks
* ---------------------------------------------------------------
CWSP   sump   0     12f
CWSN   sumn   0     12f
CWEP   dep    0     8f
CWEN   den    0     8f
CWOP   dop    0     8f
CWON   don    0     8f
CWI    cki    0     10f
CWIB   ckib   0     10f
CWQ    ckq    0     8f
CWQB   ckqb   0     8f
CWD    ckid   0     6f
CWDB   ckidb  0     6f
CWE    ckie   0     6f
CWEB   ckieb  0     6f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vdd) v(cki) v(ckib) v(ckq) v(ckqb) v(ckid) v(ckidb) v(ckie) v(ckieb) v(dep) v(den) v(dop) v(don) v(sump) v(sumn) i(vt2p) i(vt2n)
+    v(xsum.tpe) v(xtap2.tp) v(xtap3.re) v(xtap3.reb) v(xtap3.ro) v(xtap3.rob)
+    @n.xrsel.nsg13_lv_nmos[ids] @n.xrp3.nsg13_lv_nmos[ids] @n.xrp4.nsg13_lv_nmos[ids]
tran 2p 7.1n 0 4p
let vh = v(vdd)[0] / 2
let vsum = v(sump) - v(sumn)
let vde = v(dep) - v(den)
let vdo = v(dop) - v(don)
let itap2 = i(vt2p) - i(vt2n)
compose amps values 30 (-30) 150 (-10) 30
let fail = 0

* ---------------------------------------------------------------
* Each measured cycle, CKI rising edges 2 to 5
* ---------------------------------------------------------------
let latch10 = 0
let latch30 = 0
let latch150 = 0
let lagmin = 1
let lagmax = -1
let edge30 = 1e3
let edge10 = 1e3
let edge150 = 1e3
let loop = 0
let edge2 = 1e3
let edge2_10 = 1e3
let edge2_150 = 1e3
let glitch30 = 0
let glitch150 = 0
let window = 0
let node1 = 0
let settle1 = 0
let node2 = 0
foreach k 2 3 4 5
  let idx = $k - 1
  let amp = amps[idx]
  let tk = -1
  let tb = -1
  let tq = -1
  let tqb = -1
  let tde = -1
  let tdo = -1
  let tid = -1
  let tidb = -1
  let t90 = -1
  let vb = 1e3
  let va = 1e3
  let vq = 1e3
  let vb2 = 1e3
  let va2 = 1e3
  let vq2 = 1e3
  let ib2 = 1e3
  let ia2 = 1e3
  let imax = 1e3
  let imin = -1e3
  meas tran tk   when v(cki)=$&vh   rise=$k > /dev/null
  meas tran tb   when v(ckib)=$&vh  rise=1 td=$&tk > /dev/null
  meas tran tq   when v(ckq)=$&vh   rise=1 td=$&tk > /dev/null
  meas tran tqb  when v(ckqb)=$&vh  rise=1 td=$&tb > /dev/null
  meas tran tde  when vde=0 cross=1 td=$&tk > /dev/null
  meas tran tdo  when vdo=0 cross=1 td=$&tb > /dev/null
  meas tran tid  when v(ckid)=$&vh  rise=1 td=$&tk > /dev/null
  meas tran tidb when v(ckidb)=$&vh rise=1 td=$&tb > /dev/null
  let ta = tk + 600p
  let ta2 = tb + 600p
  meas tran vb   find vsum at=$&tk > /dev/null
  meas tran va   find vsum at=$&ta > /dev/null
  meas tran vq   find vsum at=$&tq > /dev/null
  meas tran vb2  find vsum at=$&tb > /dev/null
  meas tran va2  find vsum at=$&ta2 > /dev/null
  meas tran vq2  find vsum at=$&tqb > /dev/null
  meas tran ib2  find itap2 at=$&tb > /dev/null
  meas tran ia2  find itap2 at=$&ta2 > /dev/null
  let v90 = vb + 0.9 * (va - vb)
  meas tran t90  when vsum=$&v90 cross=1 td=$&tk > /dev/null
  meas tran imax max itap2 from=$&tde to=$&ta > /dev/null
  meas tran imin min itap2 from=$&tde to=$&ta > /dev/null

  * a failed meas keeps its sentinel
  let bad = (tk lt 0) + (tb lt 0) + (tq lt 0) + (tqb lt 0) + (tde lt 0) + (tdo lt 0)
  let bad = bad + (tid lt 0) + (tidb lt 0) + (t90 lt 0)
  let bad = bad + (vb gt 10) + (va gt 10) + (vq gt 10) + (vb2 gt 10) + (va2 gt 10) + (vq2 gt 10)
  let bad = bad + (ib2 gt 10) + (ia2 gt 10) + (imax gt 10) + (imin lt -10)
  if bad gt 0
    echo "tap1_loop: cycle $k: $&bad measurements failed"
    let fail = 1
  end

  * d = +1 with positive codes pulls OUTP - OUTN down
  if ((amp gt 0) ne (va lt vb)) or ((amp gt 0) ne (va2 lt vb2))
    echo "tap1_loop: cycle $k: a tap step has the wrong sign"
    let fail = 1
  end
  if (abs(va - vb) lt 0.05) or (abs(va2 - vb2) lt 0.02)
    echo "tap1_loop: cycle $k: a tap step is missing"
    let fail = 1
  end

  let latch = (tde - tk) * 1e12
  let share = (vq - vb) / (va - vb) * 100
  let share2 = (vq2 - vb2) / (va2 - vb2) * 100
  let thisloop = (t90 - tk) * 1e12
  let glitch = (imax - imin) / abs(ia2 - ib2) * 100
  echo "cycle $k: $&amp mV, latch $&latch ps, CKID $&tid, tap-1 at edge $&share %, tap-2 at edge $&share2 %"
  if abs(amp) lt 20
    let latch10 = latch
    let edge10 = share
    let edge2_10 = share2
  end
  if abs(amp) gt 100
    let latch150 = latch
    let edge150 = share
    let edge2_150 = share2
    let glitch150 = glitch
  end
  if (abs(amp) gt 20) and (abs(amp) lt 100)
    let latch30 = max(latch30, latch)
    let edge30 = min(edge30, share)
    let edge2 = min(edge2, share2)
    let glitch30 = max(glitch30, glitch)
    let lagmin = min(lagmin, min(tid - tde, tidb - tdo))
    let lagmax = max(lagmax, max(tid - tde, tidb - tdo))

    * Tap-1's DE source node floats while DO is selected and is pulled
    * back to its selected level once CKID selects it again. Tap-2's pairs
    * share their source nodes, which only dip while CKIE hands over.
    let vfl = 1e3
    let vsl = 1e3
    let tsl = -1
    meas tran vfl find v(xsum.tpe) at=$&tid > /dev/null
    meas tran vsl find v(xsum.tpe) at=$&ta > /dev/null
    let vth = vsl + 0.1 * (vfl - vsl)
    meas tran tsl when v(xsum.tpe)=$&vth fall=1 td=$&tid > /dev/null
    let e2 = tk + 60p
    let e2b = tk + 400p
    let tmax = -1e3
    let tmin = 1e3
    meas tran tmax max v(xtap2.tp) from=$&e2 to=$&e2b > /dev/null
    meas tran tmin min v(xtap2.tp) from=$&e2 to=$&e2b > /dev/null
    if (vfl gt 10) or (vsl gt 10) or (tsl lt 0) or (tmax lt -10) or (tmin gt 10)
      echo "tap1_loop: cycle $k: a source node measurement failed"
      let fail = 1
    end
    let node1 = max(node1, (vfl - vsl) * 1e3)
    let settle1 = max(settle1, (tsl - tid) * 1e12)
    let node2 = max(node2, (tmax - tmin) * 1e3)
  end
  let loop = max(loop, thisloop)

  * summer output inside the data slicers' aperture
  let vref = abs(va - vb)
  foreach te tk tb
    let lo = $te - 10p
    let hi = $te + 20p
    let wmax = 1e3
    let wmin = -1e3
    meas tran wmax max vsum from=$&lo to=$&hi > /dev/null
    meas tran wmin min vsum from=$&lo to=$&hi > /dev/null
    let window = max(window, (wmax - wmin) / vref * 100)
  end
end

let lagmin = lagmin * 1e12
let lagmax = lagmax * 1e12
echo "latch_10mv_ps = $&latch10"
echo "latch_30mv_ps = $&latch30"
echo "latch_150mv_ps = $&latch150"
echo "ckid_lag_min_ps = $&lagmin"
echo "ckid_lag_max_ps = $&lagmax"
echo "tap1_at_edge_pct = $&edge30"
echo "tap1_at_edge_10mv_pct = $&edge10"
echo "tap1_at_edge_150mv_pct = $&edge150"
echo "tap1_loop_ps = $&loop"
echo "tap2_at_edge_pct = $&edge2"
echo "tap2_at_edge_10mv_pct = $&edge2_10"
echo "tap2_at_edge_150mv_pct = $&edge2_150"
echo "tap2_stale_30mv_pct = $&glitch30"
echo "tap2_stale_150mv_pct = $&glitch150"
echo "window_move_pct = $&window"
echo "tap1_node_excursion_mv = $&node1"
echo "tap1_node_settle_ps = $&settle1"
echo "tap2_node_excursion_mv = $&node2"
if fail gt 0
  echo "tap1_loop: measurement failed"
  quit 1
end

* ---------------------------------------------------------------
* Tap-3 alone, TAP3 = +63
* ---------------------------------------------------------------
* Tap-1 and tap-2 go to code 0, so the summer output carries tap-3's
* step alone. After each CKI edge tap-3 steps to the DE decision of the
* cycle before, so cycles 3, 4 and 5 carry -30, +150 and -10 mV. Every
* decision flips, so each retiming flop changes on every edge of its
* clock: RO on CKIE after CKI, RE on CKIEB after CKIB.
let vdd0 = v(vdd)[0]
alter vm25 0
alter vm24 0
alter vm23 0
alter vm22 0
alter vm21 0
alter vm20 0
alter vm15 0
alter vm14 0
alter vm13 0
alter vm12 0
alter vm11 0
alter vm10 0
alter vt3 $&vdd0
tran 2p 7.1n 0 4p
wrdata tap3_wave.dat v(sump)-v(sumn) v(cki) v(ckib) v(ckq) v(ckqb)
let vh = v(vdd)[0] / 2
let vsum = v(sump) - v(sumn)
let fail = 0
compose carried values 30 (-30) 150 (-10)
let edge3 = 1e3
let edge3_10 = 1e3
let edge3_150 = 1e3
let retime = -1e3
let margin = 1e3
let select = -1e3
foreach k 3 4 5
  let idx = $k - 2
  let amp = carried[idx]
  let tk = -1
  let tb = -1
  let tq = -1
  let tei = -1
  let teif = -1
  let teb = -1
  let tebf = -1
  let tre = -1
  let treb = -1
  let tro = -1
  let trob = -1
  let vb = 1e3
  let va = 1e3
  let vq = 1e3
  meas tran tk   when v(cki)=$&vh   rise=$k > /dev/null
  meas tran tb   when v(ckib)=$&vh  rise=1 td=$&tk > /dev/null
  meas tran tq   when v(ckq)=$&vh   rise=1 td=$&tk > /dev/null
  meas tran tei  when v(ckie)=$&vh  rise=1 td=$&tk > /dev/null
  meas tran tebf when v(ckieb)=$&vh fall=1 td=$&tk > /dev/null
  meas tran teb  when v(ckieb)=$&vh rise=1 td=$&tb > /dev/null
  meas tran teif when v(ckie)=$&vh  fall=1 td=$&tb > /dev/null
  meas tran tro  when v(xtap3.ro)=$&vh  cross=1 td=$&tk > /dev/null
  meas tran trob when v(xtap3.rob)=$&vh cross=1 td=$&tk > /dev/null
  meas tran tre  when v(xtap3.re)=$&vh  cross=1 td=$&tb > /dev/null
  meas tran treb when v(xtap3.reb)=$&vh cross=1 td=$&tb > /dev/null
  let ta = tk + 600p
  meas tran vb   find vsum at=$&tk > /dev/null
  meas tran va   find vsum at=$&ta > /dev/null
  meas tran vq   find vsum at=$&tq > /dev/null

  let bad = (tk lt 0) + (tb lt 0) + (tq lt 0) + (tei lt 0) + (teif lt 0) + (teb lt 0) + (tebf lt 0)
  let bad = bad + (tre lt 0) + (treb lt 0) + (tro lt 0) + (trob lt 0)
  let bad = bad + (vb gt 10) + (va gt 10) + (vq gt 10)
  if bad gt 0
    echo "tap1_loop: tap-3 cycle $k: $&bad measurements failed"
    let fail = 1
  end

  * A retimed bit that stays put would be read at a later edge.
  let late = max(max(tro - tei, trob - tei), max(tre - teb, treb - teb))
  if late gt 300p
    echo "tap1_loop: tap-3 cycle $k: a retimed bit did not change on its edge"
    let fail = 1
  end
  if (amp gt 0) ne (va lt vb)
    echo "tap1_loop: tap-3 cycle $k: the tap-3 step has the wrong sign"
    let fail = 1
  end
  if abs(va - vb) lt 0.02
    echo "tap1_loop: tap-3 cycle $k: the tap-3 step is missing"
    let fail = 1
  end

  let share = (vq - vb) / (va - vb) * 100
  let thisretime = late * 1e12
  let thismargin = min(min(tro - tebf, trob - tebf), min(tre - teif, treb - teif)) * 1e12
  let thisselect = max(tei - tk, teb - tb) * 1e12
  echo "tap-3 cycle $k: carries $&amp mV, at edge $&share %, retimed $&thisretime ps, margin $&thismargin ps"
  if abs(amp) lt 20
    let edge3_10 = share
  end
  if abs(amp) gt 100
    let edge3_150 = share
  end
  if (abs(amp) gt 20) and (abs(amp) lt 100)
    let edge3 = min(edge3, share)
  end
  let retime = max(retime, thisretime)
  let margin = min(margin, thismargin)
  let select = max(select, thisselect)
end
echo "tap3_at_edge_pct = $&edge3"
echo "tap3_at_edge_10mv_pct = $&edge3_10"
echo "tap3_at_edge_150mv_pct = $&edge3_150"
echo "tap3_retime_ps = $&retime"
echo "tap3_select_ps = $&select"
echo "tap3_retime_margin_ps = $&margin"
if margin le 0
  echo "tap1_loop: a retimed tap-3 bit changes before its pairs are deselected"
  let fail = 1
end
if fail gt 0
  echo "tap1_loop: measurement failed"
  quit 1
end

* ---------------------------------------------------------------
* Tap-1 alone at TAP1 = -23, the smallest code in use
* ---------------------------------------------------------------
* The charge that the TNE node takes from the DAC once it is selected
* again, over the settled current, is the time by which the node holds
* back the tap current. A kick that overshoots gives a negative time,
* which counts by its size. The pair's copy is scaled to the selector's
* once settled, so that a small difference between a copy and its device
* is not summed over 600 ps.
let vdd0 = v(vdd)[0]
alter vt3 0
alter vs1 $&vdd0
alter vm14 $&vdd0
alter vm12 $&vdd0
alter vm11 $&vdd0
alter vm10 $&vdd0
tran 2p 7.1n 0 4p
wrdata tap1_wave.dat v(sump)-v(sumn) v(cki) v(ckib) v(ckq) v(ckqb)
let vh = v(vdd)[0] / 2
let isel = @n.xrsel.nsg13_lv_nmos[ids]
let ipair = @n.xrp3.nsg13_lv_nmos[ids] + @n.xrp4.nsg13_lv_nmos[ids]
let hold = -1e3
foreach k 2 5
  let tk = -1
  let iset = -1
  let ipset = -1
  let qnode = 1e3
  meas tran tk when v(cki)=$&vh rise=$k > /dev/null
  let ta = tk + 600p
  meas tran iset find isel at=$&ta > /dev/null
  meas tran ipset find ipair at=$&ta > /dev/null
  let inode = isel - ipair * iset / ipset
  meas tran qnode integ inode from=$&tk to=$&ta > /dev/null
  if (tk lt 0) or (iset lt 100u) or (ipset lt 100u) or (abs(ipset / iset - 1) gt 0.25) or (qnode gt 10)
    echo "tap1_loop: TAP1 = -23 cycle $k: a source node measurement failed"
    let fail = 1
  else
    let thishold = qnode / iset * 1e12
    let scale = ipset / iset
    echo "TAP1 = -23 cycle $k: settled $&iset A, pair copy $&scale of it, held back $&thishold ps"
    let hold = max(hold, abs(thishold))
  end
end
echo "tap1_source_node_ps = $&hold"

if fail gt 0
  echo "tap1_loop: measurement failed"
  quit 1
end

* ---------------------------------------------------------------
* Tap-2 alone at TAP2 = -23
* ---------------------------------------------------------------
* Tap-2 repeats after CKI edges 2 and 3 and takes the new DE decision
* after the CKIB edges that follow them, down after edge 2 and up after
* edge 3. These four responses are all that the model needs, so the
* transient stops about 0.35 ns after the model's window of the last one
* closes at ss. The sign input is shared with tap-3, which stays at
* code 0.
let vdd0 = v(vdd)[0]
alter vs1 0
alter vm14 0
alter vm12 0
alter vm11 0
alter vm10 0
alter vt0 $&vdd0
alter vm24 $&vdd0
alter vm22 $&vdd0
alter vm21 $&vdd0
alter vm20 $&vdd0
tran 2p 4.8n 0 4p
wrdata tap2_wave.dat v(sump)-v(sumn) v(cki) v(ckib) v(ckq) v(ckqb)
let vh = v(vdd)[0] / 2
let vsum = v(sump) - v(sumn)
compose taken values (-30) 150
foreach k 2 3
  let idx = $k - 2
  let amp = taken[idx]
  let tk = -1
  let tb = -1
  let vb = 1e3
  let va = 1e3
  meas tran tk when v(cki)=$&vh  rise=$k > /dev/null
  meas tran tb when v(ckib)=$&vh rise=1 td=$&tk > /dev/null
  let ta = tb + 600p
  meas tran vb find vsum at=$&tb > /dev/null
  meas tran va find vsum at=$&ta > /dev/null
  if (tk lt 0) or (tb lt 0) or (vb gt 10) or (va gt 10)
    echo "tap1_loop: TAP2 = -23 cycle $k: a measurement failed"
    let fail = 1
  else
    * d = +1 with negative codes pulls OUTP - OUTN up
    if (amp gt 0) ne (va gt vb)
      echo "tap1_loop: TAP2 = -23 cycle $k: the tap-2 step has the wrong sign"
      let fail = 1
    end
    if abs(va - vb) lt 0.02
      echo "tap1_loop: TAP2 = -23 cycle $k: the tap-2 step is missing"
      let fail = 1
    end
    let step = (va - vb) * 1e3
    echo "TAP2 = -23 cycle $k: step after CKIB $&step mV"
  end
end

if fail gt 0
  echo "tap1_loop: measurement failed"
  quit 1
end
quit 0
.endc
.end
