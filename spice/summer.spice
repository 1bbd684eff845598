* ---------------------------------------------------------------
* summer.spice  --  CML summer with signed tap-1 generator
* ---------------------------------------------------------------
* Drawn by layout/summer.py, so the netlist is flat and every
* device is written out: no wire loads, no parameter expressions.
* Single-finger diffusions are 0.34u long: as=ad=w*0.34u,
* ps=pd=2*(w+0.34u). Two-finger devices (ng=2) share the drain
* between the fingers: ad=w*0.17u, pd=w+0.68u, as=w*0.34u,
* ps=2*w+1.36u, which halves the drain load on OUTP and OUTN.

.subckt summer INP INN DEP DEN DOP DON CKID CKIDB TAP1S TAP1_5 TAP1_4 TAP1_3 TAP1_2 TAP1_1
+ TAP1_0 IB_SUM IB_TAP OUTP OUTN VDD VSS

* ---------------------------------------------------------------
* Loads, input pair and tail
* ---------------------------------------------------------------
XRLP  VDD  OUTP VSS  rppd w=6u l=4.7u b=0 m=1                    $ 216 ohm: CM near 0.88 V at 3.1 mA, 2 mV for 11 uA
XRLN  VDD  OUTN VSS  rppd w=6u l=4.7u b=0 m=1

XMB   IB_SUM IB_SUM VSS  VSS sg13_lv_nmos w=12u l=0.5u  ng=1      as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ wide, so the tail VDSAT fits at ss
XMT   TAIL   IB_SUM VSS  VSS sg13_lv_nmos w=12u l=0.5u  ng=1 m=20 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ x20, 2 mA
XM1   OUTN   INP    TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=6  as=3.4p  ad=1.7p  ps=21.36u pd=10.68u  $ 60u: low VGS leaves the tail 0.29 V
XM2   OUTP   INN    TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=6  as=3.4p  ad=1.7p  ps=21.36u pd=10.68u

* ---------------------------------------------------------------
* Dump gate level
* ---------------------------------------------------------------
* The dump gates ND swing to VDG, about 0.8 VDD, not to VDD, so the
* dump halves stay saturated at the lowest output and split the
* unused current equally between OUTP and OUTN. The lower leg is
* four 9.5u sections in series, drawn as one column.
XRG1  VDD  VDG  VSS  rppd w=1u l=9u b=0 m=1                      $ 2.5 k over 10 k, VDG near 0.8 VDD
XRG2A VDG  RG1  VSS  rppd w=1u l=9.5u b=0 m=1
XRG2B RG1  RG2  VSS  rppd w=1u l=9.5u b=0 m=1
XRG2C RG2  RG3  VSS  rppd w=1u l=9.5u b=0 m=1
XRG2D RG3  VSS  VSS  rppd w=1u l=9.5u b=0 m=1
XCG   VDG  VSS  cap_cmim w=24u l=24u                             $ 0.9 pF, holds VDG while dump gates switch

* ---------------------------------------------------------------
* Tap-1 DAC, 11 uA a unit
* ---------------------------------------------------------------
* Code logic per bit: NB = !TAP, P = TAP & !S, N = TAP & S, ND = !TAP
* at VDG. Wide PMOS make each switch close before the other opens.
* The current sources are W/L 4, so the DAC keeps 50 mV of headroom at
* ss under the 3u fingers of the drawn tap pairs.
XMD   IB_TAP IB_TAP VSS VSS  sg13_lv_nmos w=4u  l=1u    ng=1 m=9  as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 9 units, 11 uA LSB
XMSI  SB   TAP1S VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSJ  SB   TAP1S VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 5: 32 units, 352 uA
XMIN5 NB5  TAP1_5 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP5 NB5  TAP1_5 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA5 P5   NB5   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB5 P5   TAP1S  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC5 PM5  NB5   VDD  VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPD5 P5   TAP1S  PM5  VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNA5 N5   NB5   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB5 N5   SB     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC5 NM5  NB5   VDD  VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMND5 N5   SB     NM5  VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMJN5 ND5  TAP1_5 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP5 ND5  TAP1_5 VDG  VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMC5  B5   IB_TAP VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m=32 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP5 TP   P5    B5   VSS  sg13_lv_nmos w=14.4u l=0.13u ng=1 as=4.896p ad=4.896p ps=29.48u pd=29.48u
XMSN5 TN   N5    B5   VSS  sg13_lv_nmos w=14.4u l=0.13u ng=1 as=4.896p ad=4.896p ps=29.48u pd=29.48u
XMDP5 OUTP ND5   B5   VSS  sg13_lv_nmos w=9.6u l=0.13u ng=2 as=3.264p ad=1.632p ps=20.56u pd=10.28u
XMDN5 OUTN ND5   B5   VSS  sg13_lv_nmos w=9.6u l=0.13u ng=2 as=3.264p ad=1.632p ps=20.56u pd=10.28u

* bit 4: 16 units, 176 uA
XMIN4 NB4  TAP1_4 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP4 NB4  TAP1_4 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA4 P4   NB4   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB4 P4   TAP1S  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC4 PM4  NB4   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPD4 P4   TAP1S  PM4  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNA4 N4   NB4   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB4 N4   SB     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC4 NM4  NB4   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMND4 N4   SB     NM4  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMJN4 ND4  TAP1_4 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP4 ND4  TAP1_4 VDG  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMC4  B4   IB_TAP VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP4 TP   P4    B4   VSS  sg13_lv_nmos w=7.2u l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XMSN4 TN   N4    B4   VSS  sg13_lv_nmos w=7.2u l=0.13u ng=1 as=2.448p ad=2.448p ps=15.08u pd=15.08u
XMDP4 OUTP ND4   B4   VSS  sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u
XMDN4 OUTN ND4   B4   VSS  sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u

* bit 3: 8 units, 88 uA
XMIN3 NB3  TAP1_3 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP3 NB3  TAP1_3 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA3 P3   NB3   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB3 P3   TAP1S  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC3 PM3  NB3   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD3 P3   TAP1S  PM3  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA3 N3   NB3   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB3 N3   SB     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC3 NM3  NB3   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND3 N3   SB     NM3  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJN3 ND3  TAP1_3 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP3 ND3  TAP1_3 VDG  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC3  B3   IB_TAP VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP3 TP   P3    B3   VSS  sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMSN3 TN   N3    B3   VSS  sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMDP3 OUTP ND3   B3   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u
XMDN3 OUTN ND3   B3   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u

* bit 2: 4 units, 44 uA
XMIN2 NB2  TAP1_2 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 NB2  TAP1_2 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA2 P2   NB2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB2 P2   TAP1S  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC2 PM2  NB2   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD2 P2   TAP1S  PM2  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2 N2   NB2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB2 N2   SB     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC2 NM2  NB2   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND2 N2   SB     NM2  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJN2 ND2  TAP1_2 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP2 ND2  TAP1_2 VDG  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC2  B2   IB_TAP VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP2 TP   P2    B2   VSS  sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMSN2 TN   N2    B2   VSS  sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMDP2 OUTP ND2   B2   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.204p ps=3.76u pd=1.88u
XMDN2 OUTN ND2   B2   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.204p ps=3.76u pd=1.88u

* bit 1: 2 units, 22 uA
XMIN1 NB1  TAP1_1 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 NB1  TAP1_1 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA1 P1   NB1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB1 P1   TAP1S  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC1 PM1  NB1   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD1 P1   TAP1S  PM1  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA1 N1   NB1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB1 N1   SB     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC1 NM1  NB1   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND1 N1   SB     NM1  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJN1 ND1  TAP1_1 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP1 ND1  TAP1_1 VDG  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC1  B1   IB_TAP VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP1 TP   P1    B1   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN1 TN   N1    B1   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP1 OUTP ND1   B1   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.102p ps=2.56u pd=1.28u
XMDN1 OUTN ND1   B1   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.102p ps=2.56u pd=1.28u

* bit 0: 1 units, 11 uA
XMIN0 NB0  TAP1_0 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP0 NB0  TAP1_0 VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA0 P0   NB0   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB0 P0   TAP1S  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC0 PM0  NB0   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD0 P0   TAP1S  PM0  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA0 N0   NB0   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB0 N0   SB     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC0 NM0  NB0   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND0 N0   SB     NM0  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMJN0 ND0  TAP1_0 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJP0 ND0  TAP1_0 VDG  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC0  B0   IB_TAP VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSP0 TP   P0    B0   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN0 TN   N0    B0   VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP0 OUTP ND0   B0   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
XMDN0 OUTN ND0   B0   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
* ---------------------------------------------------------------
* Selectors and tap pairs
* ---------------------------------------------------------------
* DE pairs while CKID is high
XMEP  TPE  CKID  TP   VSS  sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u  $ low drop, so the DAC keeps its headroom at ss
XMEN  TNE  CKID  TN   VSS  sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u
XMOP  TPO  CKIDB TP   VSS  sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u
XMON  TNO  CKIDB TN   VSS  sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.38p ps=29.36u pd=14.68u

* charge kick onto each deselected source node
* The opposite clock falls as a node is selected again and takes back
* the charge that the node gained while it floated behind its pair, so
* the DAC current goes straight to the loads. The clock is on the top
* plate, the node on the Metal5 plate.
XCKEP CKIDB TPE cap_cmim w=3.95u l=3.95u                         $ about 24 fF, sized between hold-back and tap1_at_edge
XCKEN CKIDB TNE cap_cmim w=3.95u l=3.95u
XCKOP CKID  TPO cap_cmim w=3.95u l=3.95u
XCKON CKID  TNO cap_cmim w=3.95u l=3.95u

* tap pairs, driven straight from the slicer latches
* d = +1 with a positive weight pulls OUTP down.
XME1  OUTP DEP   TPE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  $ 60 uA/um at full scale, 19 fF on the latch
XME2  OUTN DEN   TPE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XME3  OUTN DEP   TNE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XME4  OUTP DEN   TNE  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO1  OUTP DOP   TPO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO2  OUTN DON   TPO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO3  OUTN DOP   TNO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMO4  OUTP DON   TNO  VSS  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

.ends summer
