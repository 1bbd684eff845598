clock buffer random jitter from its own device noise
* ---------------------------------------------------------------
* clkbuf_jitter.sp  --  random jitter of CKI and CKQ
* ---------------------------------------------------------------
.include header.spice
.include cells.spice

VDD   vdd  0 {vdd}

* bench clocks as in the lane, 40 ps edges through 50 ohm
.param per=1250p edge=50p t0=200p
VIP  sip 0 pulse(0     {vdd} {t0}            {edge} {edge} {per/2-edge} {per})
VIN  sin 0 pulse({vdd} 0     {t0}            {edge} {edge} {per/2-edge} {per})
VQP  sqp 0 pulse(0     {vdd} {t0+per/4}      {edge} {edge} {per/2-edge} {per})
VQN  sqn 0 pulse({vdd} 0     {t0+per/4}      {edge} {edge} {per/2-edge} {per})
RIP  sip ckip 50
RIN  sin ckin 50
RQP  sqp ckqp 50
RQN  sqn ckqn 50
CIP  ckip 0 20f
CIN  ckin 0 20f
CQP  ckqp 0 20f
CQN  ckqn 0 20f

XDUT ckip ckin ckqp ckqn cki ckib ckq ckqb ckid ckidb ckie ckieb vdd 0 clkbuf

* ---------------------------------------------------------------
* Loads as in the slice
* ---------------------------------------------------------------
* One slicer on each phase. Its clock pin drives the tail and the
* precharge gates of slicer.spice, which stand here with their drains and
* sources tied. Whole slicers took three times the deck's time and moved
* the jitter by less than 0.1 % at tt.
XTCKI   0   cki   0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYCKI   vdd cki   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXCKI   vdd cki   vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
CWCKI   cki   0 3f
XTCKIB  0   ckib  0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYCKIB  vdd ckib  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXCKIB  vdd ckib  vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
CWCKIB  ckib  0 3f
XTCKQ   0   ckq   0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYCKQ   vdd ckq   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXCKQ   vdd ckq   vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
CWCKQ   ckq   0 3f
XTCKQB  0   ckqb  0   0   sg13_lv_nmos w=24u  l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XYCKQB  vdd ckqb  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XXCKQB  vdd ckqb  vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.44p ad=0.44p ps=3.28u  pd=3.28u
CWCKQB  ckqb  0 3f

* deserialiser clock inputs, tap-1 selectors, tap-2 and tap-3 gating
CLDI  cki   0 4f
CLDIB ckib  0 4f
CLD   ckid  0 30f
CLDB  ckidb 0 30f
CLE   ckie  0 33f
CLEB  ckieb 0 33f

* wires of the slice
Ccw_CKI   cki   0 10f
Ccw_CKIB  ckib  0 10f
Ccw_CKQ   ckq   0 8f
Ccw_CKQB  ckqb  0 8f
Ccw_CKID  ckid  0 6f
Ccw_CKIDB ckidb 0 6f
Ccw_CKIE  ckie  0 6f
Ccw_CKIEB ckieb 0 6f

* ---------------------------------------------------------------
* Node holds
* ---------------------------------------------------------------
* Every node of the two main paths can be held by a source. The resistors
* stay open (1T) in the transient and close (1m) for the operating point
* of one stage's crossing. They are noiseless, so the noise current of a
* held node is the current of its source, read through an H source.
RHCKIP  ckip      hckip   1e12 noisy=0
RHCKIN  ckin      hckin   1e12 noisy=0
RHI1P   xdut.i1p  hi1p    1e12 noisy=0
RHI1N   xdut.i1n  hi1n    1e12 noisy=0
RHI2P   xdut.i2p  hi2p    1e12 noisy=0
RHI2N   xdut.i2n  hi2n    1e12 noisy=0
RHI3P   xdut.i3p  hi3p    1e12 noisy=0
RHI3N   xdut.i3n  hi3n    1e12 noisy=0
RHI4P   xdut.i4p  hi4p    1e12 noisy=0
RHI4N   xdut.i4n  hi4n    1e12 noisy=0
RHI5P   xdut.i5p  hi5p    1e12 noisy=0
RHI5N   xdut.i5n  hi5n    1e12 noisy=0
RHCKI   cki       hcki    1e12 noisy=0
RHCKIB  ckib      hckib   1e12 noisy=0
RHCKQP  ckqp      hckqp   1e12 noisy=0
RHCKQN  ckqn      hckqn   1e12 noisy=0
RHQ1P   xdut.q1p  hq1p    1e12 noisy=0
RHQ1N   xdut.q1n  hq1n    1e12 noisy=0
RHQ2P   xdut.q2p  hq2p    1e12 noisy=0
RHQ2N   xdut.q2n  hq2n    1e12 noisy=0
RHQ3P   xdut.q3p  hq3p    1e12 noisy=0
RHQ3N   xdut.q3n  hq3n    1e12 noisy=0
RHQ4P   xdut.q4p  hq4p    1e12 noisy=0
RHQ4N   xdut.q4n  hq4n    1e12 noisy=0
RHQ5P   xdut.q5p  hq5p    1e12 noisy=0
RHQ5N   xdut.q5n  hq5n    1e12 noisy=0
RHCKQ   ckq       hckq    1e12 noisy=0
RHCKQB  ckqb      hckqb   1e12 noisy=0
VHCKIP  hckip   0 0
VHCKIN  hckin   0 0
VHI1P   hi1p    0 0
VHI1N   hi1n    0 0
VHI2P   hi2p    0 0
VHI2N   hi2n    0 0
VHI3P   hi3p    0 0
VHI3N   hi3n    0 0
VHI4P   hi4p    0 0
VHI4N   hi4n    0 0
VHI5P   hi5p    0 0
VHI5N   hi5n    0 0
VHCKI   hcki    0 0
VHCKIB  hckib   0 0
VHCKQP  hckqp   0 0
VHCKQN  hckqn   0 0
VHQ1P   hq1p    0 0
VHQ1N   hq1n    0 0
VHQ2P   hq2p    0 0
VHQ2N   hq2n    0 0
VHQ3P   hq3p    0 0
VHQ3N   hq3n    0 0
VHQ4P   hq4p    0 0
VHQ4N   hq4n    0 0
VHQ5P   hq5p    0 0
VHQ5N   hq5n    0 0
VHCKQ   hckq    0 0
VHCKQB  hckqb   0 0
HNI1P   ni1p    0 VHI1P   1
HNI2P   ni2p    0 VHI2P   1
HNI3P   ni3p    0 VHI3P   1
HNI4P   ni4p    0 VHI4P   1
HNI5P   ni5p    0 VHI5P   1
HNCKI   ncki    0 VHCKI   1
HNQ1P   nq1p    0 VHQ1P   1
HNQ2P   nq2p    0 VHQ2P   1
HNQ3P   nq3p    0 VHQ3P   1
HNQ4P   nq4p    0 VHQ4P   1
HNQ5P   nq5p    0 VHQ5P   1
HNCKQ   nckq    0 VHCKQ   1
* noise input of the noise runs, which only read output noise
VNZ   nz 0 dc 0 ac 1
RNZ   nz 0 1k noisy=0

* copies of the held nodes under the names of their holds
ECCKIP  cckip   0 ckip      0 1
ECCKIN  cckin   0 ckin      0 1
ECI1P   ci1p    0 xdut.i1p  0 1
ECI1N   ci1n    0 xdut.i1n  0 1
ECI2P   ci2p    0 xdut.i2p  0 1
ECI2N   ci2n    0 xdut.i2n  0 1
ECI3P   ci3p    0 xdut.i3p  0 1
ECI3N   ci3n    0 xdut.i3n  0 1
ECI4P   ci4p    0 xdut.i4p  0 1
ECI4N   ci4n    0 xdut.i4n  0 1
ECI5P   ci5p    0 xdut.i5p  0 1
ECI5N   ci5n    0 xdut.i5n  0 1
ECCKI   ccki    0 cki       0 1
ECCKIB  cckib   0 ckib      0 1
ECCKQP  cckqp   0 ckqp      0 1
ECCKQN  cckqn   0 ckqn      0 1
ECQ1P   cq1p    0 xdut.q1p  0 1
ECQ1N   cq1n    0 xdut.q1n  0 1
ECQ2P   cq2p    0 xdut.q2p  0 1
ECQ2N   cq2n    0 xdut.q2n  0 1
ECQ3P   cq3p    0 xdut.q3p  0 1
ECQ3N   cq3n    0 xdut.q3n  0 1
ECQ4P   cq4p    0 xdut.q4p  0 1
ECQ4N   cq4n    0 xdut.q4n  0 1
ECQ5P   cq5p    0 xdut.q5p  0 1
ECQ5N   cq5n    0 xdut.q5n  0 1
ECCKQ   cckq    0 ckq       0 1
ECCKQB  cckqb   0 ckqb      0 1

.control
set noaskquit
* KLU breaks .noise
option sparse
setplot const
let fail = 0
let j = 0
let m = 0
let tau = 0
let rj_i = 0
let rj_q = 0
let cross = vector(14) * 0 - 1
let slew = vector(14) * 0
let drive = vector(14) * 0
let charge = vector(14) * 0
let levels = vector(392) * 0

* ---------------------------------------------------------------
* Crossings of the first rising CKI and CKQ edges
* ---------------------------------------------------------------
* The main path of each clock is the bench clock's pin and six inverters,
* i1p (falling) to cki (rising) and q1p to ckq. The chain is static, so
* the first edge is like every later one. Every held node is read at each
* stage's crossing.
set chain = ( ckip i1p i2p i3p i4p i5p cki ckqp q1p q2p q3p q4p q5p ckq )
set held = ( ckip ckin i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n cki ckib ckqp ckqn q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n ckq ckqb )
tran 5p 1.2n 0 5p
let vmid = v(vdd)[0] / 2
let j = 0
foreach node $chain
  let t = -1
  let rate = 0
  meas tran t when v(c$node)=vmid cross=1 > /dev/null
  let dvdt = deriv(v(c$node))
  meas tran rate find dvdt at=$&t > /dev/null
  let cross[j] = t
  let slew[j] = abs(rate)
  let m = 0
  foreach each $held
    let level = -1
    meas tran level find v(c$each) at=$&t > /dev/null
    let levels[28 * j + m] = level
    let m = m + 1
  end
  let j = j + 1
end
destroy all
if vecmin(cross) < 0
  echo clkbuf_jitter: a crossing of the main paths was not found
  quit 1
end

* ---------------------------------------------------------------
* Noise of each stage at its crossing
* ---------------------------------------------------------------
* A stage gathers noise charge on its output from the input's crossing,
* when its drive changes hands, to its own crossing. That charge moves the
* crossing by charge / drive, where the drive is the current that charges
* the output there. Every node is held at its value at that instant, so
* the held output's source carries the drive as its DC current and the
* stage's noise current as its noise. The charge gathered over tau weights
* the current noise by tau^2 sinc^2(pi f tau). Beyond the first null the
* weight is taken at its mean over each lobe, 1/(2 (pi f)^2), because the
* sweep does not resolve the lobes. Noise below 1 MHz is left to the
* host's clock recovery. Above 100 GHz the current noise of a held node
* rises through the devices' series resistances, and the part up to the
* sweep's 1 THz adds about 5 % to the jitter at tt. The stages' jitters
* add in power along a path. The complement path's jitter, which reaches
* this one only through the weak cross-coupled inverters, is not added.
foreach node $held
  alter rh$node = 1m
end
let j = 0
foreach node $chain
  if (j ne 0) & (j ne 7)
    let m = 0
    foreach each $held
      let level = levels[28 * j + m]
      alter vh$each dc = $&level
      let m = m + 1
    end
    op
    let drive[j] = abs(i(vh$node))
    destroy all

    let tau = cross[j] - cross[j - 1]
    noise v(n$node) vnz dec 20 1meg 1t
    setplot previous
    let arg = pi * frequency * tau
    let lobe = arg lt pi
    let window = lobe * (sin(arg) / arg) ^ 2 + (1 - lobe) * 0.5 / arg ^ 2
    let gathered = integ(onoise_spectrum ^ 2 * window * tau ^ 2)
    let charge[j] = sqrt(gathered[length(gathered) - 1])
    destroy all
  end
  let j = j + 1
end

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let j = 0
foreach node $chain
  if (j ne 0) & (j ne 7)
    if (drive[j] <= 0) | (charge[j] <= 0)
      echo clkbuf_jitter: no drive or no noise at the crossing of $node
      let fail = 1
    else
      let sigma = charge[j] / drive[j]
      let delay_ps = (cross[j] - cross[j - 1]) * 1e12
      let drive_ua = drive[j] * 1e6
      let cap_ff = drive[j] / slew[j] * 1e15
      let sigma_fs = sigma * 1e15
      echo "clkbuf_jitter: stage $node delay $&delay_ps ps, drive $&drive_ua uA, drive over slew $&cap_ff fF, jitter $&sigma_fs fs rms"
      if j < 7
        let rj_i = rj_i + sigma ^ 2
      else
        let rj_q = rj_q + sigma ^ 2
      end
    end
  end
  let j = j + 1
end
let rj_i_ps = sqrt(rj_i) * 1e12
let rj_q_ps = sqrt(rj_q) * 1e12
if (rj_i_ps <= 0) | (rj_q_ps <= 0)
  echo clkbuf_jitter: no noise found
  let fail = 1
end
echo "clk_rj_cki_ps = $&rj_i_ps"
echo "clk_rj_ckq_ps = $&rj_q_ps"
if fail > 0
  echo clkbuf_jitter: measurement failed
  quit 1
end
quit 0
.endc
.end
