* ---------------------------------------------------------------
* deser.spice  --  1:8 data and edge deserialiser, /4 divider
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------
.subckt deser_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends deser_inv

* ---------------------------------------------------------------
* Flip-flop, rising edge of CK, CKB its complement
* ---------------------------------------------------------------
.subckt deser_dff D CK CKB Q VDD VSS
* master, transparent while CK is low
* pass gate, DE..EO see only this
XM1   X   CKB D   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2   X   CK  D   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3   XB  X   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4   XB  X   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak keeper, overdriven by the pass gate
XM5   X   CK  N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6   N2  XB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7   X   CKB P2  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8   P2  XB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XS1   Y   CK  XB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2   Y   CKB XB  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* drives 10 fF plus wire
XS3   Q   Y   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS4   Q   Y   VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* weak keeper
XS5   Y   CKB N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6   N4  Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7   Y   CK  P4  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8   P4  Q   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Ccw_X    X   VSS 0.5f
Ccw_XB   XB  VSS 0.5f
Ccw_Y    Y   VSS 0.5f
Ccw_N2   N2  VSS 0.2f
Ccw_P2   P2  VSS 0.2f
Ccw_N4   N4  VSS 0.2f
Ccw_P4   P4  VSS 0.2f
.ends deser_dff

* ---------------------------------------------------------------
* Flip-flop with asynchronous clear, R high clears Q
* ---------------------------------------------------------------
.subckt deser_dffr D CK CKB R RB Q VDD VSS
* master, transparent while CK is low
* pass gate, DE..EO see only this
XM1   X   CKB D   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2   X   CK  D   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND with RB holds XB high in reset
* stacked pair at twice the width
XM3   XB  X   N1  VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3R  N1  RB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   XB  X   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4R  XB  RB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak keeper, overdriven by the pass gate
XM5   X   CK  N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6   N2  XB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7   X   CKB P2  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8   P2  XB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XS1   Y   CK  XB  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2   Y   CKB XB  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NOR with R holds Q low in reset
XS3   Q   Y   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS3R  Q   R   VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* stacked pair at twice the width
XS4   Q   Y   P3  VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4R  P3  R   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak keeper
XS5   Y   CKB N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6   N4  Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7   Y   CK  P4  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8   P4  Q   VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Ccw_X    X   VSS 0.5f
Ccw_XB   XB  VSS 0.5f
Ccw_Y    Y   VSS 0.5f
Ccw_N1   N1  VSS 0.2f
Ccw_N2   N2  VSS 0.2f
Ccw_P2   P2  VSS 0.2f
Ccw_P3   P3  VSS 0.2f
Ccw_N4   N4  VSS 0.2f
Ccw_P4   P4  VSS 0.2f
.ends deser_dffr

* ---------------------------------------------------------------
* Input stage, local clocks and retiming
* ---------------------------------------------------------------
* The step deck runs this stage alone in place of the deserialiser, so every
* load that the slicer buffers and CKI, CKIB see is placed here.
.subckt deser_input DE DO EE EO CKI CKIB RDE RDO REE REO CIN CIP CBN CBP VDD VSS

* local clocks from CKI and CKIB, one small gate each on the clkbuf
XCI1     CKI     CIN     VDD VSS deser_inv wn=1u wp=2u
XCI2     CIN     CIP     VDD VSS deser_inv wn=1u wp=2u
XCB1     CKIB    CBN     VDD VSS deser_inv wn=1u wp=2u
* nine flops in the deserialiser
XCB2     CBN     CBP     VDD VSS deser_inv wn=1.5u wp=3u

* retiming, DE and EO on CKIB, DO and EE on CKI
XRDE     DE      CBP   CBN   RDE     VDD VSS deser_dff
XRDO     DO      CIP   CIN   RDO     VDD VSS deser_dff
XREE     EE      CIP   CIN   REE     VDD VSS deser_dff
XREO     EO      CBP   CBN   REO     VDD VSS deser_dff

* wire loads
Ccw_DE      DE     VSS 2f
Ccw_DO      DO     VSS 2f
Ccw_EE      EE     VSS 2f
Ccw_EO      EO     VSS 2f
Ccw_CKI     CKI    VSS 2f
Ccw_CKIB    CKIB   VSS 2f
Ccw_CIN     CIN    VSS 4f
Ccw_CIP     CIP    VSS 4f
Ccw_CBN     CBN    VSS 6f
Ccw_CBP     CBP    VSS 6f
Ccw_RDE     RDE    VSS 1f
Ccw_RDO     RDO    VSS 1f
Ccw_REE     REE    VSS 1f
Ccw_REO     REO    VSS 1.5f
.ends deser_input

* ---------------------------------------------------------------
* Deserialiser
* ---------------------------------------------------------------
.subckt deser DE DO EE EO CKI CKIB RSTN D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 E_7 E_6 E_5 E_4 E_3 E_2 E_1 E_0 CK200 VDD VSS

* local clocks and retiming, DE and EO on CKIB, DO and EE on CKI
XIN      DE DO EE EO CKI CKIB RDE RDO REE S_E1 CIN CIP CBN CBP VDD VSS deser_input

* reset retimer, RSTN clears it at once and is released by two CKI edges
XRS1     RSTN    RST     VDD VSS deser_inv wn=0.5u wp=1u
XSYN1    VDD     CIP   CIN   RST   RSTN  SYN1    VDD VSS deser_dffr
XSYN2    SYN1    CIP   CIN   RST   RSTN  SYN2    VDD VSS deser_dffr
XRS2     SYN2    DRST    VDD VSS deser_inv wn=0.5u wp=1u

* /2 on CKI, /4 on the falling edge of the /2
* The /4 toggles on the other edge of the /2, so that each 1:2 stage
* captures half a period away from its data launch.
XDIV2    C4N     CIP   CIN   DRST  SYN2  Q400    VDD VSS deser_dffr
* 17 flops and the /2 feedback
XC41     Q400    C4N     VDD VSS deser_inv wn=1.5u wp=3u
XC42     C4N     C4P     VDD VSS deser_inv wn=1.5u wp=3u
XDIV4    C2N     C4N   C4P   DRST  SYN2  Q200    VDD VSS deser_dffr
* also the /4 feedback
XC21     Q200    C2N     VDD VSS deser_inv wn=1u wp=2u
* 16 output flops
XC22     C2N     C2P     VDD VSS deser_inv wn=1.5u wp=3u
XC24     C2P     C2O     VDD VSS deser_inv wn=1u wp=2u
* 50 fF of logic clock plus wire
XC25     C2O     CK200   VDD VSS deser_inv wn=4u wp=8u

* one more CKIB register on DE, DO and EE
* Without it the EO of the same CKI cycle would sit beside the next DE, and
* every second edge bit would be the edge before D[0], two UI stale.
XADE     RDE     CBP   CBN   S_D0    VDD VSS deser_dff
XADO     RDO     CBP   CBN   S_D1    VDD VSS deser_dff
XAEE     REE     CBP   CBN   S_E0    VDD VSS deser_dff

* previous CKI cycle
XPD0     S_D0    CBP   CBN   P_D0    VDD VSS deser_dff
XPD1     S_D1    CBP   CBN   P_D1    VDD VSS deser_dff
XPE0     S_E0    CBP   CBN   P_E0    VDD VSS deser_dff
XPE1     S_E1    CBP   CBN   P_E1    VDD VSS deser_dff

* first 1:2, four bits at 400 MHz, earliest first
XWD0     P_D0    C4P   C4N   W_D0    VDD VSS deser_dff
XWD1     P_D1    C4P   C4N   W_D1    VDD VSS deser_dff
XWD2     S_D0    C4P   C4N   W_D2    VDD VSS deser_dff
XWD3     S_D1    C4P   C4N   W_D3    VDD VSS deser_dff
XWE0     P_E0    C4P   C4N   W_E0    VDD VSS deser_dff
XWE1     P_E1    C4P   C4N   W_E1    VDD VSS deser_dff
XWE2     S_E0    C4P   C4N   W_E2    VDD VSS deser_dff
XWE3     S_E1    C4P   C4N   W_E3    VDD VSS deser_dff

* previous 400 MHz word
XVD0     W_D0    C4P   C4N   V_D0    VDD VSS deser_dff
XVE0     W_E0    C4P   C4N   V_E0    VDD VSS deser_dff
XVD1     W_D1    C4P   C4N   V_D1    VDD VSS deser_dff
XVE1     W_E1    C4P   C4N   V_E1    VDD VSS deser_dff
XVD2     W_D2    C4P   C4N   V_D2    VDD VSS deser_dff
XVE2     W_E2    C4P   C4N   V_E2    VDD VSS deser_dff
XVD3     W_D3    C4P   C4N   V_D3    VDD VSS deser_dff
XVE3     W_E3    C4P   C4N   V_E3    VDD VSS deser_dff

* second 1:2, launched on the falling edge of CK200
XOD0     V_D0    C2N   C2P   D_0     VDD VSS deser_dff
XOD1     V_D1    C2N   C2P   D_1     VDD VSS deser_dff
XOD2     V_D2    C2N   C2P   D_2     VDD VSS deser_dff
XOD3     V_D3    C2N   C2P   D_3     VDD VSS deser_dff
XOD4     W_D0    C2N   C2P   D_4     VDD VSS deser_dff
XOD5     W_D1    C2N   C2P   D_5     VDD VSS deser_dff
XOD6     W_D2    C2N   C2P   D_6     VDD VSS deser_dff
XOD7     W_D3    C2N   C2P   D_7     VDD VSS deser_dff
XOE0     V_E0    C2N   C2P   E_0     VDD VSS deser_dff
XOE1     V_E1    C2N   C2P   E_1     VDD VSS deser_dff
XOE2     V_E2    C2N   C2P   E_2     VDD VSS deser_dff
XOE3     V_E3    C2N   C2P   E_3     VDD VSS deser_dff
XOE4     W_E0    C2N   C2P   E_4     VDD VSS deser_dff
XOE5     W_E1    C2N   C2P   E_5     VDD VSS deser_dff
XOE6     W_E2    C2N   C2P   E_6     VDD VSS deser_dff
XOE7     W_E3    C2N   C2P   E_7     VDD VSS deser_dff

* wire loads
Ccw_RSTN    RSTN   VSS 2f
Ccw_D_7     D_7    VSS 4f
Ccw_D_6     D_6    VSS 4f
Ccw_D_5     D_5    VSS 4f
Ccw_D_4     D_4    VSS 4f
Ccw_D_3     D_3    VSS 4f
Ccw_D_2     D_2    VSS 4f
Ccw_D_1     D_1    VSS 4f
Ccw_D_0     D_0    VSS 4f
Ccw_E_7     E_7    VSS 4f
Ccw_E_6     E_6    VSS 4f
Ccw_E_5     E_5    VSS 4f
Ccw_E_4     E_4    VSS 4f
Ccw_E_3     E_3    VSS 4f
Ccw_E_2     E_2    VSS 4f
Ccw_E_1     E_1    VSS 4f
Ccw_E_0     E_0    VSS 4f
Ccw_CK200   CK200  VSS 10f
Ccw_VDD     VDD    VSS 2f
Ccw_RST     RST    VSS 1f
Ccw_SYN1    SYN1   VSS 1f
Ccw_SYN2    SYN2   VSS 1f
Ccw_DRST    DRST   VSS 1f
Ccw_Q400    Q400   VSS 1f
Ccw_Q200    Q200   VSS 1f
Ccw_C2O     C2O    VSS 1f
Ccw_C4N     C4N    VSS 8f
Ccw_C4P     C4P    VSS 8f
Ccw_C2N     C2N    VSS 8f
Ccw_C2P     C2P    VSS 8f
Ccw_S_D0    S_D0   VSS 1.5f
Ccw_S_D1    S_D1   VSS 1.5f
Ccw_S_E0    S_E0   VSS 1.5f
Ccw_P_D0    P_D0   VSS 1f
Ccw_P_D1    P_D1   VSS 1f
Ccw_P_E0    P_E0   VSS 1f
Ccw_P_E1    P_E1   VSS 1f
Ccw_W_D0    W_D0   VSS 1.5f
Ccw_W_D1    W_D1   VSS 1.5f
Ccw_W_D2    W_D2   VSS 1.5f
Ccw_W_D3    W_D3   VSS 1.5f
Ccw_W_E0    W_E0   VSS 1.5f
Ccw_W_E1    W_E1   VSS 1.5f
Ccw_W_E2    W_E2   VSS 1.5f
Ccw_W_E3    W_E3   VSS 1.5f
Ccw_V_D0    V_D0   VSS 1.5f
Ccw_V_D1    V_D1   VSS 1.5f
Ccw_V_D2    V_D2   VSS 1.5f
Ccw_V_D3    V_D3   VSS 1.5f
Ccw_V_E0    V_E0   VSS 1.5f
Ccw_V_E1    V_E1   VSS 1.5f
Ccw_V_E2    V_E2   VSS 1.5f
Ccw_V_E3    V_E3   VSS 1.5f
.ends deser
