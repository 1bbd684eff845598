* ---------------------------------------------------------------
* ctle.spice  --  source-degenerated CTLE with CAL input switches
* ---------------------------------------------------------------
* Fingered devices: outer diffusion strips as for ng=1, inner strips
* shared with area wf*0.34u and perimeter 0.68u, drain on the inner
* strips (wf is the finger width).

.subckt ctle INP INN VCM CAL OUTP OUTN IB VDD VSS

* -------------------------------------------------------------
* CAL inverter
* -------------------------------------------------------------
XMCN   CALB  CAL   VSS   VSS  sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP   CALB  CAL   VDD   VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -------------------------------------------------------------
* Input switches
* -------------------------------------------------------------
* PMOS because the line sits at 0.9 V, where an NMOS gate at VDD
* has almost no overdrive at ss.
XMSP   GP    CAL   INP   VDD  sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=22.04u pd=1.36u   $ about 200 ohm, pole above 20 GHz
XMSN   GN    CAL   INN   VDD  sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=22.04u pd=1.36u
XMTP   GP    CALB  VCM   VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ DC tie only
XMTN   GN    CALB  VCM   VDD  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -------------------------------------------------------------
* Input pair and degeneration
* -------------------------------------------------------------
XM1    OUTN  GP    SP    VSS  sg13_lv_nmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=27.4u  pd=2.72u  $ 48u for a low VGS, which leaves the tail 67 mV with ss devices on bcs resistors
XM2    OUTP  GN    SN    VSS  sg13_lv_nmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=27.4u  pd=2.72u
XRS    SP    SN    VSS   rppd w=2u l=18u b=0 m=1                   $ 2.4 k sets a DC gain of -9.6 dB and 13.7 dB of boost at 800 MHz
XCS    SP    SN    cap_cmim w=25.5u l=25.5u                        $ 0.96 pF puts the zero near 120 MHz to take out the channel's long tail

* -------------------------------------------------------------
* Loads
* -------------------------------------------------------------
XRLP   VDD   OUTP  VSS   rppd w=4u l=3.95u b=0 m=1                 $ 270 ohm, 0.3 V drop at 1.1 mA
XRLN   VDD   OUTN  VSS   rppd w=4u l=3.95u b=0 m=1

* -------------------------------------------------------------
* Tail mirror, 12 to 1
* -------------------------------------------------------------
XMB    IB    IB    VSS   VSS  sg13_lv_nmos w=16u  l=0.5u ng=4  as=4.08p  ad=2.72p  ps=18.04u pd=1.36u
XMT1   SP    IB    VSS   VSS  sg13_lv_nmos w=192u l=0.5u ng=48 as=34p  ad=32.64p ps=33.0u  pd=16.32u  $ 1.1 mA, wide for a low VDSAT
XMT2   SN    IB    VSS   VSS  sg13_lv_nmos w=192u l=0.5u ng=48 as=34p  ad=32.64p ps=33.0u  pd=16.32u

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_INP   INP   VSS  4f
Ccw_INN   INN   VSS  4f
Ccw_VCM   VCM   VSS  6f
Ccw_CAL   CAL   VSS  6f
Ccw_CALB  CALB  VSS  2f
Ccw_GP    GP    VSS  2f
Ccw_GN    GN    VSS  2f
Ccw_SP    SP    VSS  6f
Ccw_SN    SN    VSS  6f
Ccw_OUTP  OUTP  VSS  10f
Ccw_OUTN  OUTN  VSS  10f
Ccw_IB    IB    VSS  20f
Ccw_VDD   VDD   VSS  10f

.ends ctle
