* ---------------------------------------------------------------
* slicer.spice  --  StrongARM slicer, NAND SR latch, signed trim
* ---------------------------------------------------------------
* YP falls when INP > INN, which sets QP.
* TRIMS = 0 adds +code*LSB to the effective INP - INN (threshold at -code*LSB).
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
* VDD - VT, so the regeneration begins earlier. The equaliser clears the
* memory of the last decision. At 0.5u it left a 10 mV hysteresis at ss,
* and 2u pushed clock to Q at ss past 185 ps.
XM9   XP   CK     VDD  VDD  sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM10  XN   CK     VDD  VDD  sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XM11  XP   CK     XN   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------
* Binary-weighted copies of the input pair share the clocked tail and the
* integrating nodes, and every copy conducts at every code. A bit that is
* off holds both gates at VM, and a bit that is on moves them to GP and
* GN, half a step either side of VM. A copy's own offset is then the same
* at every code and is trimmed out with the rest, so it cannot make the
* transfer non-monotonic.

* The step is set at the input common mode that the summer gives (0.843 V
* at ss, 0.909 V at ff), where the LSB is 0.735 mV at ss and 1.447 mV at
* ff. An input common mode 80 mV lower leaves the copies more overdriven
* than the pair and raises the LSB by about half.

* Reference ladder, about 25 uA. VM sits at 0.733*VDD, where the summer
* holds its output common mode at every corner. A tenth of each step is
* rsil, whose rise with temperature makes the step, as a share of VDD,
* 6 % wider at ss than at ff. With rppd alone the LSB was 2.1 times apart
* from ss to ff, all that the range and LSB budgets allow.
XR1   VDD  VH   VSS  rppd w=1u   l=40.9u  b=0 m=1
XR2   VH   VHA  VSS  rppd w=1u   l=3.27u  b=0 m=1
XS2   VHA  VH2  VSS  rsil w=0.5u l=12u    b=0 m=1
XR3   VH2  VHB  VSS  rppd w=1u   l=3.27u  b=0 m=1
XS3   VHB  VM   VSS  rsil w=0.5u l=12u    b=0 m=1
XR4   VM   VLB  VSS  rppd w=1u   l=3.27u  b=0 m=1
XS4   VLB  VL2  VSS  rsil w=0.5u l=12u    b=0 m=1
XR5   VL2  VLA  VSS  rppd w=1u   l=3.27u  b=0 m=1
XS5   VLA  VL   VSS  rsil w=0.5u l=12u    b=0 m=1
XR6   VL   VSS  VSS  rppd w=1u   l=127.4u b=0 m=1

* sign inverter
XM12  TRIMSB TRIMS  VDD VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM13  TRIMSB TRIMS  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* sign switches, TRIMS low puts VH on the XP side (GP) and VL on the XN
* side (GN), and the half step VH2 - VL2 on the LSB (GP0, GN0)
XM14  GP   TRIMS  VH   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM15  GP   TRIMSB VH   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM16  GP   TRIMSB VL   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM17  GP   TRIMS  VL   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM18  GN   TRIMS  VL   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM19  GN   TRIMSB VL   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM20  GN   TRIMSB VH   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM21  GN   TRIMS  VH   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM22  GP0  TRIMS  VH2  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM23  GP0  TRIMSB VH2  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM24  GP0  TRIMSB VL2  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM25  GP0  TRIMS  VL2  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM26  GN0  TRIMS  VL2  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM27  GN0  TRIMSB VL2  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM28  GN0  TRIMSB VH2  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM29  GN0  TRIMS  VH2  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* The unit sources follow the tail down at every decision and would pull
* the shared gates with them, so these carry their own decoupling.
XC1   GP   VSS  cap_cmim w=12u l=12u
XC2   GN   VSS  cap_cmim w=12u l=12u
XC3   GP0  VSS  cap_cmim w=5u  l=5u
XC4   GN0  VSS  cap_cmim w=5u  l=5u
XC5   VM   VSS  cap_cmim w=12u l=12u

* Every bit is built from identical 0.3u fingers at minimum length like
* the pair, with the sources on the tail, so the trim tracks its gm.
* Narrow devices are far weaker per width than wide ones here, so wider
* fingers would break the binary weights. The LSB is one finger on the
* half step. The gate switches are PMOS only, since every level they
* pass lies within 0.05*VDD of VM. They scale with the bit, because the
* tail drags every gate during a decision, and a bit whose switch was
* half as strong gave 17 % less than its binary weight.

* bit 5
XMU5P  XP   GP5    TAIL VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=16 as=0.918p ad=0.816p ps=11.52u pd=10.24u
XMU5N  XN   GN5    TAIL VSS  sg13_lv_nmos w=4.8u   l=0.13u ng=16 as=0.918p ad=0.816p ps=11.52u pd=10.24u
XMI5P  TB5  TRIM_5 VDD  VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMI5N  TB5  TRIM_5 VSS  VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG5A  GP5  TB5    GP   VDD  sg13_lv_pmos w=4.8u   l=0.13u ng=4  as=1.224p ad=0.816p ps=6.84u pd=1.36u
XMG5B  GN5  TB5    GN   VDD  sg13_lv_pmos w=4.8u   l=0.13u ng=4  as=1.224p ad=0.816p ps=6.84u pd=1.36u
XMG5C  GP5  TRIM_5 VM   VDD  sg13_lv_pmos w=4.8u   l=0.13u ng=4  as=1.224p ad=0.816p ps=6.84u pd=1.36u
XMG5D  GN5  TRIM_5 VM   VDD  sg13_lv_pmos w=4.8u   l=0.13u ng=4  as=1.224p ad=0.816p ps=6.84u pd=1.36u

* bit 4
XMU4P  XP   GP4    TAIL VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=8  as=0.510p ad=0.408p ps=6.40u pd=5.12u
XMU4N  XN   GN4    TAIL VSS  sg13_lv_nmos w=2.4u   l=0.13u ng=8  as=0.510p ad=0.408p ps=6.40u pd=5.12u
XMI4P  TB4  TRIM_4 VDD  VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMI4N  TB4  TRIM_4 VSS  VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG4A  GP4  TB4    GP   VDD  sg13_lv_pmos w=2.4u   l=0.13u ng=2  as=0.816p ad=0.408p ps=6.16u pd=0.68u
XMG4B  GN4  TB4    GN   VDD  sg13_lv_pmos w=2.4u   l=0.13u ng=2  as=0.816p ad=0.408p ps=6.16u pd=0.68u
XMG4C  GP4  TRIM_4 VM   VDD  sg13_lv_pmos w=2.4u   l=0.13u ng=2  as=0.816p ad=0.408p ps=6.16u pd=0.68u
XMG4D  GN4  TRIM_4 VM   VDD  sg13_lv_pmos w=2.4u   l=0.13u ng=2  as=0.816p ad=0.408p ps=6.16u pd=0.68u

* bit 3
XMU3P  XP   GP3    TAIL VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=4  as=0.306p ad=0.204p ps=3.84u pd=2.56u
XMU3N  XN   GN3    TAIL VSS  sg13_lv_nmos w=1.2u   l=0.13u ng=4  as=0.306p ad=0.204p ps=3.84u pd=2.56u
XMI3P  TB3  TRIM_3 VDD  VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMI3N  TB3  TRIM_3 VSS  VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG3A  GP3  TB3    GP   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMG3B  GN3  TB3    GN   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMG3C  GP3  TRIM_3 VM   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMG3D  GN3  TRIM_3 VM   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u

* bit 2
XMU2P  XP   GP2    TAIL VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2  as=0.204p ad=0.102p ps=2.56u pd=1.28u
XMU2N  XN   GN2    TAIL VSS  sg13_lv_nmos w=0.6u   l=0.13u ng=2  as=0.204p ad=0.102p ps=2.56u pd=1.28u
XMI2P  TB2  TRIM_2 VDD  VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMI2N  TB2  TRIM_2 VSS  VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG2A  GP2  TB2    GP   VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG2B  GN2  TB2    GN   VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG2C  GP2  TRIM_2 VM   VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMG2D  GN2  TRIM_2 VM   VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 1
XMU1P  XP   GP1    TAIL VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU1N  XN   GN1    TAIL VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1P  TB1  TRIM_1 VDD  VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMI1N  TB1  TRIM_1 VSS  VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG1A  GP1  TB1    GP   VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG1B  GN1  TB1    GN   VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG1C  GP1  TRIM_1 VM   VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG1D  GN1  TRIM_1 VM   VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 0
XMU0P  XP   GPB0   TAIL VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMU0N  XN   GNB0   TAIL VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI0P  TB0  TRIM_0 VDD  VDD  sg13_lv_pmos w=0.5u   l=0.13u ng=1  as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMI0N  TB0  TRIM_0 VSS  VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG0A  GPB0 TB0    GP0  VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG0B  GNB0 TB0    GN0  VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG0C  GPB0 TRIM_0 VM   VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMG0D  GNB0 TRIM_0 VM   VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------

* Inverters with a threshold near 0.55 V, below the dip of the losing Y
* node, drive a pull-down on the opposite output. Without them the falling
* output waits for the slow recovery of the losing Y node. The outputs
* drive the tap-1 pairs, tap-2's and the deserialiser's buffers, and
* clkbuf holds a copy of this latch for CKID, so a change here must be
* made there too.
XM30  AP   YP     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM31  AP   YP     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM32  AN   YN     VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM33  AN   YN     VDD  VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM34  QN   AP     VSS  VSS  sg13_lv_nmos w=6u    l=0.13u ng=2 as=2.04p  ad=1.02p  ps=13.36u pd=6.68u   $ 4u left the output about 15 ps later at ss
XM35  QP   AN     VSS  VSS  sg13_lv_nmos w=6u    l=0.13u ng=2 as=2.04p  ad=1.02p  ps=13.36u pd=6.68u

* NAND SR latch, late input (the other output) next to the output node
XM36  QP   YP     VDD  VDD  sg13_lv_pmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u  $ tap-1 pairs, 24 um of gate
XM37  QP   QN     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM38  QP   QN     SP   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ holds only, at 2u it fought XM36 for 10 ps at ss
XM39  SP   YP     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM40  QN   YN     VDD  VDD  sg13_lv_pmos w=8u    l=0.13u ng=2 as=2.72p  ad=1.36p  ps=17.36u pd=8.68u
XM41  QN   QP     VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM42  QN   QP     SN   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XM43  SN   YN     VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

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
Ccw_TRIMSB TRIMSB VSS 0.5f
Ccw_VH     VH     VSS 2f
Ccw_VL     VL     VSS 2f
Ccw_VM     VM     VSS 2f
Ccw_VHA    VHA    VSS 0.5f
Ccw_VHB    VHB    VSS 0.5f
Ccw_VLB    VLB    VSS 0.5f
Ccw_VLA    VLA    VSS 0.5f
Ccw_VH2    VH2    VSS 1f
Ccw_VL2    VL2    VSS 1f
Ccw_GP     GP     VSS 2f
Ccw_GN     GN     VSS 2f
Ccw_GP0    GP0    VSS 1f
Ccw_GN0    GN0    VSS 1f
Ccw_GP5    GP5    VSS 1f
Ccw_GN5    GN5    VSS 1f
Ccw_TB5    TB5    VSS 0.5f
Ccw_GP4    GP4    VSS 1f
Ccw_GN4    GN4    VSS 1f
Ccw_TB4    TB4    VSS 0.5f
Ccw_GP3    GP3    VSS 1f
Ccw_GN3    GN3    VSS 1f
Ccw_TB3    TB3    VSS 0.5f
Ccw_GP2    GP2    VSS 1f
Ccw_GN2    GN2    VSS 1f
Ccw_TB2    TB2    VSS 0.5f
Ccw_GP1    GP1    VSS 1f
Ccw_GN1    GN1    VSS 1f
Ccw_TB1    TB1    VSS 0.5f
Ccw_GPB0   GPB0   VSS 1f
Ccw_GNB0   GNB0   VSS 1f
Ccw_TB0    TB0    VSS 0.5f
.ends slicer
