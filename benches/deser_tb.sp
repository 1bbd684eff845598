deser_tb  --  deserialiser words, edge alignment, setup and power with swept reset release
* ---------------------------------------------------------------
* deser_tb.sp  --  deserialiser bench behind the real clkbuf
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

* ---------------------------------------------------------------
* Supplies and clocks
* ---------------------------------------------------------------
VCLK  vddc 0 {vdd}
VDS1  vdd1 0 {vdd}
VDSX  vddx 0 {vdd}
VREF  vref 0 {vdd}

.param per=1250p tr=40p t0=200p

* 800 MHz bench clocks, 40 ps edges, 50 ohm source
VIP  sip 0 pulse(0     {vdd} {t0}       {tr} {tr} {per/2-tr} {per})
VIN  sin 0 pulse({vdd} 0     {t0}       {tr} {tr} {per/2-tr} {per})
VQP  sqp 0 pulse(0     {vdd} {t0+per/4} {tr} {tr} {per/2-tr} {per})
VQN  sqn 0 pulse({vdd} 0     {t0+per/4} {tr} {tr} {per/2-tr} {per})
RIP  sip ckip 50
RIN  sin ckin 50
RQP  sqp ckqp 50
RQN  sqn ckqn 50

XCLK ckip ckin ckqp ckqn cki ckib ckq ckqb ckid ckidb ckie ckieb vddc 0 clkbuf

* slicer clocks and tap selectors
CLI   cki   0 60f
CLIB  ckib  0 60f
CLQ   ckq   0 60f
CLQB  ckqb  0 60f
CLD   ckid  0 40f
CLDB  ckidb 0 40f

* ---------------------------------------------------------------
* Slicer-like decisions
* ---------------------------------------------------------------
* Each decision lands tdec after its buffered clock edge (180 ps at ss,
* 120 ps at tt, 60 ps at ff) and holds for one cycle. tlat is the clkbuf
* latency, measured in a short first run. Data is PRBS7 (x^7 + x^6 + 1) and
* the edges carry x^7 + x^4 + 1, both from seed 0x7F as in deser_check.py.
.param tdec={120p - (vdd - 1.2)*1n}
.param tlat=300p

VDE de 0 pwl(
+ 0 0 3.75n 0 3.79n {vdd} 5n {vdd} 5.04n 0 7.5n 0 7.54n {vdd} 8.75n {vdd} 8.79n 0 11.25n 0
+ 11.29n {vdd} 13.75n {vdd} 13.79n 0 15n 0 15.04n {vdd} 17.5n {vdd} 17.54n 0 18.75n 0
+ 18.79n {vdd} 20n {vdd} 20.04n 0 21.25n 0 21.29n {vdd} 23.75n {vdd} 23.79n 0 25n 0 25.04n {vdd}
+ 30n {vdd} 30.04n 0 31.25n 0 31.29n {vdd} 33.75n {vdd} 33.79n 0 37.5n 0 37.54n {vdd} 40n {vdd}
+ 40.04n 0 41.25n 0 41.29n {vdd} 42.5n {vdd} 42.54n 0 45n 0 45.04n {vdd} 46.25n {vdd} 46.29n 0
+ 47.5n 0 47.54n {vdd} 51.25n {vdd} 51.29n 0 52.5n 0 52.54n {vdd} 56.25n {vdd} 56.29n 0 58.75n 0
+ 58.79n {vdd} 61.25n {vdd} 61.29n 0 63.75n 0 63.79n {vdd} 65n {vdd} 65.04n 0 66.25n 0
+ 66.29n {vdd} 67.5n {vdd} 67.54n 0 68.75n 0 68.79n {vdd} 70n {vdd} 70.04n 0 71.25n 0
+ 71.29n {vdd} 80n {vdd} 80.04n 0 ) td={t0+tlat+tdec}
VDO do 0 pwl(
+ 0 0 7.5n 0 7.54n {vdd} 8.75n {vdd} 8.79n 0 15n 0 15.04n {vdd} 17.5n {vdd} 17.54n 0 22.5n 0
+ 22.54n {vdd} 23.75n {vdd} 23.79n 0 25n 0 25.04n {vdd} 26.25n {vdd} 26.29n 0 30n 0 30.04n {vdd}
+ 35n {vdd} 35.04n 0 37.5n 0 37.54n {vdd} 38.75n {vdd} 38.79n 0 42.5n 0 42.54n {vdd}
+ 43.75n {vdd} 43.79n 0 45n 0 45.04n {vdd} 47.5n {vdd} 47.54n 0 50n 0 50.04n {vdd} 53.75n {vdd}
+ 53.79n 0 55n 0 55.04n {vdd} 56.25n {vdd} 56.29n 0 57.5n 0 57.54n {vdd} 58.75n {vdd} 58.79n 0
+ 61.25n 0 61.29n {vdd} 67.5n {vdd} 67.54n 0 68.75n 0 68.79n {vdd} 70n {vdd} 70.04n 0 75n 0
+ 75.04n {vdd} 78.75n {vdd} 78.79n 0 82.5n 0 82.54n {vdd} 83.75n {vdd} 83.79n 0 ) td={t0+per/2+tlat+tdec}
VEE ee 0 pwl(
+ 0 0 2.5n 0 2.54n {vdd} 7.5n {vdd} 7.54n 0 8.75n 0 8.79n {vdd} 11.25n {vdd} 11.29n 0 12.5n 0
+ 12.54n {vdd} 13.75n {vdd} 13.79n 0 18.75n 0 18.79n {vdd} 20n {vdd} 20.04n 0 21.25n 0
+ 21.29n {vdd} 22.5n {vdd} 22.54n 0 23.75n 0 23.79n {vdd} 25n {vdd} 25.04n 0 26.25n 0
+ 26.29n {vdd} 32.5n {vdd} 32.54n 0 33.75n 0 33.79n {vdd} 35n {vdd} 35.04n 0 37.5n 0
+ 37.54n {vdd} 38.75n {vdd} 38.79n 0 40n 0 40.04n {vdd} 41.25n {vdd} 41.29n 0 45n 0 45.04n {vdd}
+ 47.5n {vdd} 47.54n 0 48.75n 0 48.79n {vdd} 52.5n {vdd} 52.54n 0 56.25n 0 56.29n {vdd}
+ 65n {vdd} 65.04n 0 70n 0 70.04n {vdd} 73.75n {vdd} 73.79n 0 75n 0 75.04n {vdd} 80n {vdd}
+ 80.04n 0 82.5n 0 82.54n {vdd} 83.75n {vdd} 83.79n 0 ) td={t0+per/4+tlat+tdec}
VEO eo 0 pwl(
+ 0 0 2.5n 0 2.54n {vdd} 3.75n {vdd} 3.79n 0 5n 0 5.04n {vdd} 7.5n {vdd} 7.54n 0 10n 0
+ 10.04n {vdd} 11.25n {vdd} 11.29n 0 13.75n 0 13.79n {vdd} 15n {vdd} 15.04n 0 22.5n 0
+ 22.54n {vdd} 23.75n {vdd} 23.79n 0 27.5n 0 27.54n {vdd} 28.75n {vdd} 28.79n 0 31.25n 0
+ 31.29n {vdd} 33.75n {vdd} 33.79n 0 37.5n 0 37.54n {vdd} 38.75n {vdd} 38.79n 0 40n 0
+ 40.04n {vdd} 43.75n {vdd} 43.79n 0 45n 0 45.04n {vdd} 46.25n {vdd} 46.29n 0 47.5n 0
+ 47.54n {vdd} 50n {vdd} 50.04n 0 51.25n 0 51.29n {vdd} 53.75n {vdd} 53.79n 0 60n 0 60.04n {vdd}
+ 62.5n {vdd} 62.54n 0 65n 0 65.04n {vdd} 67.5n {vdd} 67.54n 0 68.75n 0 68.79n {vdd} 70n {vdd}
+ 70.04n 0 71.25n 0 71.29n {vdd} 72.5n {vdd} 72.54n 0 75n 0 75.04n {vdd} 78.75n {vdd} 78.79n 0
+ 81.25n 0 81.29n {vdd} ) td={t0+3*per/4+tlat+tdec}

* ---------------------------------------------------------------
* Four deserialisers, reset released at four CKI phases
* At tt the releases fall 50, 400, 800 and 1200 ps after a CKI edge.
* ---------------------------------------------------------------
VR1  rstn1 0 pwl(0 0 1.79n 0 1.83n {vdd})
VR2  rstn2 0 pwl(0 0 3.39n 0 3.43n {vdd})
VR3  rstn3 0 pwl(0 0 3.79n 0 3.83n {vdd})
VR4  rstn4 0 pwl(0 0 5.44n 0 5.48n {vdd})

XDS1 de do ee eo cki ckib rstn1 d_7_1 d_6_1 d_5_1 d_4_1 d_3_1 d_2_1 d_1_1 d_0_1
+ e_7_1 e_6_1 e_5_1 e_4_1 e_3_1 e_2_1 e_1_1 e_0_1 ck200_1 vdd1 0 deser
XDS2 de do ee eo cki ckib rstn2 d_7_2 d_6_2 d_5_2 d_4_2 d_3_2 d_2_2 d_1_2 d_0_2
+ e_7_2 e_6_2 e_5_2 e_4_2 e_3_2 e_2_2 e_1_2 e_0_2 ck200_2 vddx 0 deser
XDS3 de do ee eo cki ckib rstn3 d_7_3 d_6_3 d_5_3 d_4_3 d_3_3 d_2_3 d_1_3 d_0_3
+ e_7_3 e_6_3 e_5_3 e_4_3 e_3_3 e_2_3 e_1_3 e_0_3 ck200_3 vddx 0 deser
XDS4 de do ee eo cki ckib rstn4 d_7_4 d_6_4 d_5_4 d_4_4 d_3_4 d_2_4 d_1_4 d_0_4
+ e_7_4 e_6_4 e_5_4 e_4_4 e_3_4 e_2_4 e_1_4 e_0_4 ck200_4 vddx 0 deser

* logic inputs and the CK200 tree
Cd7_1 d_7_1 0 10f
Cd6_1 d_6_1 0 10f
Cd5_1 d_5_1 0 10f
Cd4_1 d_4_1 0 10f
Cd3_1 d_3_1 0 10f
Cd2_1 d_2_1 0 10f
Cd1_1 d_1_1 0 10f
Cd0_1 d_0_1 0 10f
Ce7_1 e_7_1 0 10f
Ce6_1 e_6_1 0 10f
Ce5_1 e_5_1 0 10f
Ce4_1 e_4_1 0 10f
Ce3_1 e_3_1 0 10f
Ce2_1 e_2_1 0 10f
Ce1_1 e_1_1 0 10f
Ce0_1 e_0_1 0 10f
CK1 ck200_1 0 50f
Cd7_2 d_7_2 0 10f
Cd6_2 d_6_2 0 10f
Cd5_2 d_5_2 0 10f
Cd4_2 d_4_2 0 10f
Cd3_2 d_3_2 0 10f
Cd2_2 d_2_2 0 10f
Cd1_2 d_1_2 0 10f
Cd0_2 d_0_2 0 10f
Ce7_2 e_7_2 0 10f
Ce6_2 e_6_2 0 10f
Ce5_2 e_5_2 0 10f
Ce4_2 e_4_2 0 10f
Ce3_2 e_3_2 0 10f
Ce2_2 e_2_2 0 10f
Ce1_2 e_1_2 0 10f
Ce0_2 e_0_2 0 10f
CK2 ck200_2 0 50f
Cd7_3 d_7_3 0 10f
Cd6_3 d_6_3 0 10f
Cd5_3 d_5_3 0 10f
Cd4_3 d_4_3 0 10f
Cd3_3 d_3_3 0 10f
Cd2_3 d_2_3 0 10f
Cd1_3 d_1_3 0 10f
Cd0_3 d_0_3 0 10f
Ce7_3 e_7_3 0 10f
Ce6_3 e_6_3 0 10f
Ce5_3 e_5_3 0 10f
Ce4_3 e_4_3 0 10f
Ce3_3 e_3_3 0 10f
Ce2_3 e_2_3 0 10f
Ce1_3 e_1_3 0 10f
Ce0_3 e_0_3 0 10f
CK3 ck200_3 0 50f
Cd7_4 d_7_4 0 10f
Cd6_4 d_6_4 0 10f
Cd5_4 d_5_4 0 10f
Cd4_4 d_4_4 0 10f
Cd3_4 d_3_4 0 10f
Cd2_4 d_2_4 0 10f
Cd1_4 d_1_4 0 10f
Cd0_4 d_0_4 0 10f
Ce7_4 e_7_4 0 10f
Ce6_4 e_6_4 0 10f
Ce5_4 e_5_4 0 10f
Ce4_4 e_4_4 0 10f
Ce3_4 e_3_4 0 10f
Ce2_4 e_2_4 0 10f
Ce1_4 e_1_4 0 10f
Ce0_4 e_0_4 0 10f
CK4 ck200_4 0 50f

* words are compared once every instance has left reset and filled its pipeline
VVAL  valid 0 pwl(0 0 18n 0 18.04n {vdd})

* Full-swing logic only, so a looser relative tolerance keeps the run short.
* KLU in place of Sparse 1.3, because at ss and -40 C some pivots fall under
* Sparse's 1e-13 threshold and each factorisation then costs about 200 times
* as much (a 4 minute operating point against 10 s).
.options interp reltol=2e-3 klu
.save v(cki) i(VDS1)
.save v(vref) v(valid) v(ck200_1) v(d_7_1) v(d_6_1) v(d_5_1) v(d_4_1) v(d_3_1) v(d_2_1) v(d_1_1)
.save v(d_0_1) v(e_7_1) v(e_6_1) v(e_5_1) v(e_4_1) v(e_3_1) v(e_2_1) v(e_1_1) v(e_0_1) v(ck200_2)
.save v(d_7_2) v(d_6_2) v(d_5_2) v(d_4_2) v(d_3_2) v(d_2_2) v(d_1_2) v(d_0_2) v(e_7_2) v(e_6_2)
.save v(e_5_2) v(e_4_2) v(e_3_2) v(e_2_2) v(e_1_2) v(e_0_2) v(ck200_3) v(d_7_3) v(d_6_3) v(d_5_3)
.save v(d_4_3) v(d_3_3) v(d_2_3) v(d_1_3) v(d_0_3) v(e_7_3) v(e_6_3) v(e_5_3) v(e_4_3) v(e_3_3)
.save v(e_2_3) v(e_1_3) v(e_0_3) v(ck200_4) v(d_7_4) v(d_6_4) v(d_5_4) v(d_4_4) v(d_3_4) v(d_2_4)
.save v(d_1_4) v(d_0_4) v(e_7_4) v(e_6_4) v(e_5_4) v(e_4_4) v(e_3_4) v(e_2_4) v(e_1_4) v(e_0_4)
.control
set noaskquit

* clkbuf latency, bench clock to CKI at mid-swing
tran 20p 3n
let vh = v(vref)[0]/2
let tci = -1
meas tran tci when v(cki)=$&vh rise=2 >> meas.log
if tci lt 0
  echo "Error: no CKI edge"
  quit
end
* the second bench clock edge is at mid-swing at t0 + tr/2 + per
let latency = tci - 1.47e-9
alterparam tlat = $&latency
reset

tran 20p 38n
let ids = -1
meas tran ids avg i(VDS1) from=20n to=35n >> meas.log
if ids gt 0
  echo "Error: deser supply current not measured"
  quit
end
let power_uw = -ids*v(vref)[0]*1e6
echo "deser_power_uw = $&power_uw"

set wr_singlescale
set wr_vecnames
wrdata deser_tb.dat v(vref) v(valid) v(ck200_1) v(d_7_1) v(d_6_1) v(d_5_1) v(d_4_1) v(d_3_1) v(d_2_1) v(d_1_1) v(d_0_1) v(e_7_1) v(e_6_1) v(e_5_1) v(e_4_1) v(e_3_1) v(e_2_1) v(e_1_1) v(e_0_1) v(ck200_2) v(d_7_2) v(d_6_2) v(d_5_2) v(d_4_2) v(d_3_2) v(d_2_2) v(d_1_2) v(d_0_2) v(e_7_2) v(e_6_2) v(e_5_2) v(e_4_2) v(e_3_2) v(e_2_2) v(e_1_2) v(e_0_2) v(ck200_3) v(d_7_3) v(d_6_3) v(d_5_3) v(d_4_3) v(d_3_3) v(d_2_3) v(d_1_3) v(d_0_3) v(e_7_3) v(e_6_3) v(e_5_3) v(e_4_3) v(e_3_3) v(e_2_3) v(e_1_3) v(e_0_3) v(ck200_4) v(d_7_4) v(d_6_4) v(d_5_4) v(d_4_4) v(d_3_4) v(d_2_4) v(d_1_4) v(d_0_4) v(e_7_4) v(e_6_4) v(e_5_4) v(e_4_4) v(e_3_4) v(e_2_4) v(e_1_4) v(e_0_4)
.endc
.end
