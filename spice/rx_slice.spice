* ----------------------------------------------------------------------------
* rx_slice.spice  --  receive slice top level, wiring of the leaf blocks
* ----------------------------------------------------------------------------
* Included by benches only: listing this parent as a cell would hide its leaves.

.subckt rx_slice PADP PADN CKIP CKIN CKQP CKQN IREF CAL RSTN TAP1S TAP1_5 TAP1_4 TAP1_3 TAP1_2
+ TAP1_1 TAP1_0 TAP2S TAP2_5 TAP2_4 TAP2_3 TAP2_2 TAP2_1 TAP2_0 TAP3S TAP3_5 TAP3_4 TAP3_3 TAP3_2
+ TAP3_1 TAP3_0 TRIMSDE TRIMDE_5 TRIMDE_4 TRIMDE_3 TRIMDE_2 TRIMDE_1 TRIMDE_0 TRIMSDO TRIMDO_5
+ TRIMDO_4 TRIMDO_3 TRIMDO_2 TRIMDO_1 TRIMDO_0 TRIMSEE TRIMEE_5 TRIMEE_4 TRIMEE_3 TRIMEE_2
+ TRIMEE_1 TRIMEE_0 TRIMSEO TRIMEO_5 TRIMEO_4 TRIMEO_3 TRIMEO_2 TRIMEO_1 TRIMEO_0 D_7 D_6 D_5 D_4
+ D_3 D_2 D_1 D_0 E_7 E_6 E_5 E_4 E_3 E_2 E_1 E_0 CK200 SUMP SUMN VDD VSS

* ---- pads, termination, bias
XPADP PADP RXP VDD VSS pad_esd
XPADN PADN RXN VDD VSS pad_esd
XTERM RXP RXN VCM VSS term
XBIAS IREF VDD VSS IB_CTLE IB_SUM IB_TAP1 IB_TAP2 IB_TAP3 bias

* ---- equaliser and DFE summer
XCTLE RXP RXN VCM CAL CTP CTN IB_CTLE VDD VSS ctle
XSUM CTP CTN DEP DEN DOP DON CKID CKIDB TAP1S TAP1_5 TAP1_4 TAP1_3 TAP1_2 TAP1_1 TAP1_0 IB_SUM
+ IB_TAP1 SUMP SUMN VDD VSS summer
XTAP2 DEP DEN DOP DON CKIE CKIEB TAP2S TAP2_5 TAP2_4 TAP2_3 TAP2_2 TAP2_1 TAP2_0 IB_TAP2 SUMP
+ SUMN VDD VSS tap2
XTAP3 DEB DOB CKIE CKIEB TAP3S TAP3_5 TAP3_4 TAP3_3 TAP3_2 TAP3_1 TAP3_0 IB_TAP3 SUMP SUMN VDD VSS
+ tap3

* ---- clocks
XCLK CKIP CKIN CKQP CKQN CKI CKIB CKQ CKQB CKID CKIDB CKIE CKIEB VDD VSS clkbuf

* ---- slicers: data on CKI and CKIB, edges on CKQ and CKQB
XSDE SUMP SUMN CKI  TRIMSDE TRIMDE_5 TRIMDE_4 TRIMDE_3 TRIMDE_2 TRIMDE_1 TRIMDE_0 DEP DEN VDD VSS slicer
XSDO SUMP SUMN CKIB TRIMSDO TRIMDO_5 TRIMDO_4 TRIMDO_3 TRIMDO_2 TRIMDO_1 TRIMDO_0 DOP DON VDD VSS slicer
XSEE SUMP SUMN CKQ  TRIMSEE TRIMEE_5 TRIMEE_4 TRIMEE_3 TRIMEE_2 TRIMEE_1 TRIMEE_0 EEP EEN VDD VSS slicer
XSEO SUMP SUMN CKQB TRIMSEO TRIMEO_5 TRIMEO_4 TRIMEO_3 TRIMEO_2 TRIMEO_1 TRIMEO_0 EOP EON VDD VSS slicer

* ---- deserialiser, behind buffers so that the data latches drive only the tap pairs
XBDE DEP DEN DEB VDD VSS slicebuf
XBDO DOP DON DOB VDD VSS slicebuf
XBEE EEP EEN EEB VDD VSS slicebuf
XBEO EOP EON EOB VDD VSS slicebuf
XDES DEB DOB EEB EOB CKI CKIB RSTN D_7 D_6 D_5 D_4 D_3 D_2 D_1 D_0 E_7 E_6 E_5 E_4 E_3 E_2 E_1
+ E_0 CK200 VDD VSS deser

* ---- wires between blocks
* The summer output runs about 60 um past four slicers. The data slicer
* outputs run to the tap pairs and a local buffer, the buffers on to the
* deserialiser and to tap-3's retiming flops.
Ccw_RXP    RXP    VSS 4f
Ccw_RXN    RXN    VSS 4f
Ccw_CTP    CTP    VSS 6f
Ccw_CTN    CTN    VSS 6f
Ccw_SUMP   SUMP   VSS 12f
Ccw_SUMN   SUMN   VSS 12f
Ccw_DEP    DEP    VSS 8f
Ccw_DEN    DEN    VSS 8f
Ccw_DOP    DOP    VSS 8f
Ccw_DON    DON    VSS 8f
Ccw_EEP    EEP    VSS 2f
Ccw_EEN    EEN    VSS 2f
Ccw_EOP    EOP    VSS 2f
Ccw_EON    EON    VSS 2f
Ccw_DEB    DEB    VSS 10f
Ccw_DOB    DOB    VSS 10f
Ccw_EEB    EEB    VSS 6f
Ccw_EOB    EOB    VSS 6f
Ccw_CKI    CKI    VSS 10f
Ccw_CKIB   CKIB   VSS 10f
Ccw_CKQ    CKQ    VSS 8f
Ccw_CKQB   CKQB   VSS 8f
Ccw_CKID   CKID   VSS 6f
Ccw_CKIDB  CKIDB  VSS 6f
Ccw_CKIE   CKIE   VSS 6f
Ccw_CKIEB  CKIEB  VSS 6f
Ccw_IBCT   IB_CTLE VSS 10f
Ccw_IBSUM  IB_SUM  VSS 10f
Ccw_IBT1   IB_TAP1 VSS 10f
Ccw_IBT2   IB_TAP2 VSS 10f
Ccw_IBT3   IB_TAP3 VSS 10f
Ccw_VCM    VCM    VSS 4f
.ends rx_slice
