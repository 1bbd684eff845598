summer_tap1  --  tap-1 settling of the summer between its real neighbours
* ---------------------------------------------------------------
* summer_tap1.sp  --  tap-1 step of the summer, data slicers driving
* ---------------------------------------------------------------
.include header.spice
.include cells.spice
.include neighbours.spice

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
* The input changes once a UI, 605 ps after each bench CKIP edge and
* 1230 ps after it, between the slicers' samples at every corner.
* A tap-1 step needs a flip of the selected latch and a value other
* than the one just presented, so the steps come at DE in cycles 2
* to 4 (-30, +30, -150 mV) and at DO in cycles 5 to 7 (the same).
* Cycle 1 is warm-up.
.param cm=0.87 tf={t0+605p} ui={per/2} te=20p
.param a1=0.015 a2=0.015 a3=-0.015 a4=-0.015 a5=0.015 a6=0.015 a7=-0.075
.param a8=0.015 a9=0.015 a10=-0.015 a11=-0.015 a12=0.015 a13=0.015 a14=-0.075
VDP    srcp   0     pwl(0 {cm+a1} {tf} {cm+a1} {tf+te} {cm+a2} {tf+1*ui} {cm+a2} {tf+1*ui+te} {cm+a3}
+                       {tf+2*ui} {cm+a3} {tf+2*ui+te} {cm+a4} {tf+3*ui} {cm+a4} {tf+3*ui+te} {cm+a5}
+                       {tf+4*ui} {cm+a5} {tf+4*ui+te} {cm+a6} {tf+5*ui} {cm+a6} {tf+5*ui+te} {cm+a7}
+                       {tf+6*ui} {cm+a7} {tf+6*ui+te} {cm+a8} {tf+7*ui} {cm+a8} {tf+7*ui+te} {cm+a9}
+                       {tf+8*ui} {cm+a9} {tf+8*ui+te} {cm+a10} {tf+9*ui} {cm+a10} {tf+9*ui+te} {cm+a11}
+                       {tf+10*ui} {cm+a11} {tf+10*ui+te} {cm+a12} {tf+11*ui} {cm+a12} {tf+11*ui+te} {cm+a13}
+                       {tf+12*ui} {cm+a13} {tf+12*ui+te} {cm+a14})
VDN    srcn   0     pwl(0 {cm-a1} {tf} {cm-a1} {tf+te} {cm-a2} {tf+1*ui} {cm-a2} {tf+1*ui+te} {cm-a3}
+                       {tf+2*ui} {cm-a3} {tf+2*ui+te} {cm-a4} {tf+3*ui} {cm-a4} {tf+3*ui+te} {cm-a5}
+                       {tf+4*ui} {cm-a5} {tf+4*ui+te} {cm-a6} {tf+5*ui} {cm-a6} {tf+5*ui+te} {cm-a7}
+                       {tf+6*ui} {cm-a7} {tf+6*ui+te} {cm-a8} {tf+7*ui} {cm-a8} {tf+7*ui+te} {cm-a9}
+                       {tf+8*ui} {cm-a9} {tf+8*ui+te} {cm-a10} {tf+9*ui} {cm-a10} {tf+9*ui+te} {cm-a11}
+                       {tf+10*ui} {cm-a11} {tf+10*ui+te} {cm-a12} {tf+11*ui} {cm-a12} {tf+11*ui+te} {cm-a13}
+                       {tf+12*ui} {cm-a13} {tf+12*ui+te} {cm-a14})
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
* Summer at zero input, TAP1 = +63
* ---------------------------------------------------------------
VCM    cm     0     {cm}
RSP    cm     inp   300
RSN    cm     inn   300
CSP    inp    0     20f
CSN    inn    0     20f
VLO    lo     0     0
VHI    hi     0     {vdd}
XSUM   inp inn dep den dop don ckid ckidb lo hi hi hi hi hi hi ib_sum ib_tap1
+      sump sumn vdd 0 summer

* Tap-2 and tap-3 load the outputs at code 0. At +63 their own steps,
* on the CKIE edges, would land inside the tap-1 measurement.
XTAP2  dep den dop don ckie ckieb lo lo lo lo lo lo lo ib_tap2 sump sumn vdd 0 tap2
XTAP3  de do ckie ckieb lo lo lo lo lo lo lo ib_tap3 sump sumn vdd 0 tap3

* ---------------------------------------------------------------
* Four slicers on the summer output, as in the slice
* ---------------------------------------------------------------
XL1    sump sumn cki  0 0 0 0 0 0 0 q1p q1n vdd 0 slicer
XL2    sump sumn ckib 0 0 0 0 0 0 0 q2p q2n vdd 0 slicer
XL3    sump sumn ckq  0 0 0 0 0 0 0 q3p q3n vdd 0 slicer
XL4    sump sumn ckqb 0 0 0 0 0 0 0 q4p q4n vdd 0 slicer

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
save v(vdd) v(cki) v(ckib) v(ckid) v(ckidb) v(dep) v(den) v(dop) v(don) v(sump) v(sumn)
* A 10 ps step cap moves tap1_settle by under 0.5 ps against 4 ps and halves the run.
tran 2p 9.6n 0 10p
let stop = time[length(time) - 1]
if stop lt 9.59e-9
  echo "summer_tap1: transient stopped at $&stop s, measurement failed"
  quit 1
end
wrdata summer_tap1.dat v(vdd) v(cki) v(ckib) v(ckid) v(ckidb) v(dep) v(den) v(dop) v(don) v(sump) v(sumn)
quit 0
.endc
.end
