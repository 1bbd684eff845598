* slice step response at the summer output, taps at zero
* ----------------------------------------------------------------------------
* step_tb.sp  --  whole receive slice with channel, one driver step
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include step_slice.spice
.include channel.spice
.include stimulus.inc
.include clocks.inc
.include codes.inc
.csparam stop_time = {stop_time}
.csparam max_step = {max_step}

* ----------------------------------------------------------------------------
* Deserialiser input stage
* ----------------------------------------------------------------------------
* step_slice.spice is rx_slice.spice with this cell in place of the deserialiser.
* It holds the deserialiser's own input stage (deser_input of cells.spice), so the
* slicer buffers and CKI, CKIB see their own loads, and drops the 1:8 tree behind
* it, about half of the slice's transistors, whose outputs never reach the summer.
.subckt deser_step DE DO EE EO CKI CKIB RSTN D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 E_7 E_6 E_5 E_4
+ E_3 E_2 E_1 E_0 CK200 VDD VSS
XIN        DE DO EE EO CKI CKIB RDE RDO REE REO CIN CIP CBN CBP VDD VSS deser_input
* outputs not built here, tied low for the operating point
Rtie_D_7   D_7       VSS 1meg
Rtie_D_6   D_6       VSS 1meg
Rtie_D_5   D_5       VSS 1meg
Rtie_D_4   D_4       VSS 1meg
Rtie_D_3   D_3       VSS 1meg
Rtie_D_2   D_2       VSS 1meg
Rtie_D_1   D_1       VSS 1meg
Rtie_D_0   D_0       VSS 1meg
Rtie_E_7   E_7       VSS 1meg
Rtie_E_6   E_6       VSS 1meg
Rtie_E_5   E_5       VSS 1meg
Rtie_E_4   E_4       VSS 1meg
Rtie_E_3   E_3       VSS 1meg
Rtie_E_2   E_2       VSS 1meg
Rtie_E_1   E_1       VSS 1meg
Rtie_E_0   E_0       VSS 1meg
Rtie_CK200 CK200     VSS 1meg
.ends deser_step

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
Vdd        vdd       0 {vdd}
Iref       0         iref 100u
Vcal       cal       0 0
Vrstn      rstn      0 PWL(0 0 {reset_at} 0 {reset_at + 50p} {vdd})

* ----------------------------------------------------------------------------
* Tap and trim codes, held by the logic
* ----------------------------------------------------------------------------
Vtap1s     tap1s     0 {tap1s*vdd}
Vtap1_0    tap1_0    0 {tap1_0*vdd}
Vtap1_1    tap1_1    0 {tap1_1*vdd}
Vtap1_2    tap1_2    0 {tap1_2*vdd}
Vtap1_3    tap1_3    0 {tap1_3*vdd}
Vtap1_4    tap1_4    0 {tap1_4*vdd}
Vtap1_5    tap1_5    0 {tap1_5*vdd}
Vtap2s     tap2s     0 {tap2s*vdd}
Vtap2_0    tap2_0    0 {tap2_0*vdd}
Vtap2_1    tap2_1    0 {tap2_1*vdd}
Vtap2_2    tap2_2    0 {tap2_2*vdd}
Vtap2_3    tap2_3    0 {tap2_3*vdd}
Vtap2_4    tap2_4    0 {tap2_4*vdd}
Vtap2_5    tap2_5    0 {tap2_5*vdd}
Vtap3s     tap3s     0 {tap3s*vdd}
Vtap3_0    tap3_0    0 {tap3_0*vdd}
Vtap3_1    tap3_1    0 {tap3_1*vdd}
Vtap3_2    tap3_2    0 {tap3_2*vdd}
Vtap3_3    tap3_3    0 {tap3_3*vdd}
Vtap3_4    tap3_4    0 {tap3_4*vdd}
Vtap3_5    tap3_5    0 {tap3_5*vdd}
Vtrimsde   trimsde   0 {trimsde*vdd}
Vtrimde_0  trimde_0  0 {trimde_0*vdd}
Vtrimde_1  trimde_1  0 {trimde_1*vdd}
Vtrimde_2  trimde_2  0 {trimde_2*vdd}
Vtrimde_3  trimde_3  0 {trimde_3*vdd}
Vtrimde_4  trimde_4  0 {trimde_4*vdd}
Vtrimde_5  trimde_5  0 {trimde_5*vdd}
Vtrimsdo   trimsdo   0 {trimsdo*vdd}
Vtrimdo_0  trimdo_0  0 {trimdo_0*vdd}
Vtrimdo_1  trimdo_1  0 {trimdo_1*vdd}
Vtrimdo_2  trimdo_2  0 {trimdo_2*vdd}
Vtrimdo_3  trimdo_3  0 {trimdo_3*vdd}
Vtrimdo_4  trimdo_4  0 {trimdo_4*vdd}
Vtrimdo_5  trimdo_5  0 {trimdo_5*vdd}
Vtrimsee   trimsee   0 {trimsee*vdd}
Vtrimee_0  trimee_0  0 {trimee_0*vdd}
Vtrimee_1  trimee_1  0 {trimee_1*vdd}
Vtrimee_2  trimee_2  0 {trimee_2*vdd}
Vtrimee_3  trimee_3  0 {trimee_3*vdd}
Vtrimee_4  trimee_4  0 {trimee_4*vdd}
Vtrimee_5  trimee_5  0 {trimee_5*vdd}
Vtrimseo   trimseo   0 {trimseo*vdd}
Vtrimeo_0  trimeo_0  0 {trimeo_0*vdd}
Vtrimeo_1  trimeo_1  0 {trimeo_1*vdd}
Vtrimeo_2  trimeo_2  0 {trimeo_2*vdd}
Vtrimeo_3  trimeo_3  0 {trimeo_3*vdd}
Vtrimeo_4  trimeo_4  0 {trimeo_4*vdd}
Vtrimeo_5  trimeo_5  0 {trimeo_5*vdd}

* ----------------------------------------------------------------------------
* Driver, far pads and channel
* ----------------------------------------------------------------------------
Rdrvp      drvp      farp 50
Rdrvn      drvn      farn 50
Cfarp      farp      0 200f
Cfarn      farn      0 200f
Xchp       farp      padp channel
Xchn       farn      padn channel

* ----------------------------------------------------------------------------
* Bench clocks through 50 ohm
* ----------------------------------------------------------------------------
Vckip      ckip_s    0 PULSE(0 {vdd} {ckip_delay} {clock_edge} {clock_edge} {clock_width} {clock_period})
Vckqp      ckqp_s    0 PULSE(0 {vdd} {ckqp_delay} {clock_edge} {clock_edge} {clock_width} {clock_period})
Vckin      ckin_s    0 PULSE(0 {vdd} {ckin_delay} {clock_edge} {clock_edge} {clock_width} {clock_period})
Vckqn      ckqn_s    0 PULSE(0 {vdd} {ckqn_delay} {clock_edge} {clock_edge} {clock_width} {clock_period})
Rckip      ckip_s    ckip 50
Rckqp      ckqp_s    ckqp 50
Rckin      ckin_s    ckin 50
Rckqn      ckqn_s    ckqn 50
Cckip      ckip      0 20f
Cckqp      ckqp      0 20f
Cckin      ckin      0 20f
Cckqn      ckqn      0 20f

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
Xslice padp padn ckip ckin ckqp ckqn iref cal rstn
+ tap1s tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2s tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3s tap3_5 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trimsde trimde_5 trimde_4 trimde_3 trimde_2 trimde_1 trimde_0
+ trimsdo trimdo_5 trimdo_4 trimdo_3 trimdo_2 trimdo_1 trimdo_0
+ trimsee trimee_5 trimee_4 trimee_3 trimee_2 trimee_1 trimee_0
+ trimseo trimeo_5 trimeo_4 trimeo_3 trimeo_2 trimeo_1 trimeo_0
+ d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0 e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0
+ ck200 sump sumn vdd 0 rx_slice

.control
set wr_singlescale
set wr_vecnames

* KLU breaks .noise and HBT operating points, and this deck has neither
option klu

* summer offset with both driver sides at their common mode
op
let offset_mv = 1000 * (v(sump) - v(sumn))
echo "summer_offset_mv = $&offset_mv"
destroy all

save sump sumn ckip xslice.cki
tran 10p $&stop_time 0 $&max_step
wrdata step.dat sump sumn ckip xslice.cki
rusage all
.endc
.end
