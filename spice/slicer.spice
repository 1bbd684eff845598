* ---------------------------------------------------------------
* slicer.spice  --  StrongARM slicer, NAND SR latch, signed trim
* ---------------------------------------------------------------
* YP falls when INP > INN, which sets QP. TRIMS low steers the trim current
* to the INP side and adds +code*LSB to INP - INN, so the threshold moves to
* -code*LSB. TRIMS high does the opposite.
* Diffusions with ng fingers: drains take the inner strips, sources the
* outer ones, and each strip counts wf*0.34u of area and 2*(wf+0.34u) of
* perimeter (wf = w/ng).
.subckt slicer INP INN CK TRIMS TRIM_5 TRIM_4 TRIM_3 TRIM_2 TRIM_1 TRIM_0 QP QN VDD VSS

* ---------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------

* clocked tail, a 16u tail was 5 to 10 ps slower at ss
XMT   TAIL CK     VSS  VSS  sg13_lv_nmos w=24u   l=0.13u ng=4 as=6.12p  ad=4.08p  ps=38.04u pd=25.36u

* input pair, half of this core size was about 40 ps slower at ss
XM1   XP   INP    TAIL VSS  sg13_lv_nmos w=16u   l=0.13u ng=4 as=4.08p  ad=2.72p  ps=26.04u pd=17.36u
XM2   XN   INN    TAIL VSS  sg13_lv_nmos w=16u   l=0.13u ng=4 as=4.08p  ad=2.72p  ps=26.04u pd=17.36u

* NMOS half of the regenerating pair carries the early gain
XM3   YP   YN     XP   VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM4   YN   YP     XN   VSS  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u

* PMOS half kept small, it only restores the losing side
XM5   YP   YN     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM6   YN   YP     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* output precharge, 2u because 1u left the scaled core partly reset
XM7   YP   CK     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM8   YN   CK     VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* Weak X precharge and an equaliser. XP and XN start only partly above
* VDD - VT, so the regeneration begins earlier, and the equaliser clears
* the memory of the last decision.
XM9   XP   CK     VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM10  XN   CK     VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM11  XP   CK     XN   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------
* Every unit is a minimum switch on top of a minimum current device whose
* gate sits at one NMOS VGS (TBIAS), so the integrating nodes see only
* small junctions. The units draw from the clocked tail, so the trim current
* flows only while the pair integrates.

* bias, PMOS source into an NMOS diode
XM30  TBIAS VSS   VDD  VDD  sg13_lv_pmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM31  TBIAS TBIAS VSS  VSS  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XC1   TBIAS VSS   cap_cmim w=5u l=5u

* sign
XM12  TRIMSB TRIMS  VDD VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM13  TRIMSB TRIMS  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM14  TA   TRIMSB TAIL VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM15  TB   TRIMS  TAIL VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* binary units, INP side
XMAS5 XP   TRIM_5 A5   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC5 A5   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS4 XP   TRIM_4 A4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC4 A4   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS3 XP   TRIM_3 A3   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC3 A3   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS2 XP   TRIM_2 A2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC2 A2   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS1 XP   TRIM_1 A1   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC1 A1   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAS0 XP   TRIM_0 A0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAC0 A0   TBIAS  TA   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary units, INN side
XMBS5 XN   TRIM_5 B5   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC5 B5   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS4 XN   TRIM_4 B4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC4 B4   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS3 XN   TRIM_3 B3   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC3 B3   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS2 XN   TRIM_2 B2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC2 B2   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS1 XN   TRIM_1 B1   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC1 B1   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBS0 XN   TRIM_0 B0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBC0 B0   TBIAS  TB   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------

* Inverters with a threshold near 0.55 V, below the dip of the losing Y
* node, drive a pull-down on the opposite output. Without them the falling
* output waits for the slow recovery of the losing Y node.
XM16  AP   YP     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM17  AP   YP     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM18  AN   YN     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM19  AN   YN     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM20  QN   AP     VSS  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM21  QP   AN     VSS  VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* NAND SR latch, late input (the other output) next to the output node
XM22  QP   YP     VDD  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM23  QP   QN     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM24  QP   QN     SP   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM25  SP   YP     VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM26  QN   YN     VDD  VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM27  QN   QP     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM28  QN   QP     SN   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM29  SN   YN     VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------
Ccw_INP    INP    VSS 2f
Ccw_INN    INN    VSS 2f
Ccw_CK     CK     VSS 3f
Ccw_TRIMS  TRIMS  VSS 1f
Ccw_TRIM_5 TRIM_5 VSS 1f
Ccw_TRIM_4 TRIM_4 VSS 1f
Ccw_TRIM_3 TRIM_3 VSS 1f
Ccw_TRIM_2 TRIM_2 VSS 1f
Ccw_TRIM_1 TRIM_1 VSS 1f
Ccw_TRIM_0 TRIM_0 VSS 1f
Ccw_QP     QP     VSS 2f
Ccw_QN     QN     VSS 2f
Ccw_VDD    VDD    VSS 2f
Ccw_TAIL   TAIL   VSS 1f
Ccw_XP     XP     VSS 1.5f
Ccw_XN     XN     VSS 1.5f
Ccw_YP     YP     VSS 1.5f
Ccw_YN     YN     VSS 1.5f
Ccw_AP     AP     VSS 0.5f
Ccw_AN     AN     VSS 0.5f
Ccw_SP     SP     VSS 0.5f
Ccw_SN     SN     VSS 0.5f
Ccw_TA     TA     VSS 1f
Ccw_TB     TB     VSS 1f
Ccw_TRIMSB TRIMSB VSS 0.5f
Ccw_TBIAS  TBIAS  VSS 1f
Ccw_A5    A5     VSS 0.5f
Ccw_A4    A4     VSS 0.5f
Ccw_A3    A3     VSS 0.5f
Ccw_A2    A2     VSS 0.5f
Ccw_A1    A1     VSS 0.5f
Ccw_A0    A0     VSS 0.5f
Ccw_B5    B5     VSS 0.5f
Ccw_B4    B4     VSS 0.5f
Ccw_B3    B3     VSS 0.5f
Ccw_B2    B2     VSS 0.5f
Ccw_B1    B1     VSS 0.5f
Ccw_B0    B0     VSS 0.5f
.ends slicer
