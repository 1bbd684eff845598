* ---------------------------------------------------------------
* slicebuf.spice  --  slicer output buffer for the deserialiser
* ---------------------------------------------------------------
.subckt slicebuf INP INN OUT VDD VSS

* input inverters, one a side so both latch outputs see the same load
XM1   AP   INP  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM2   AP   INP  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM3   AN   INN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM4   AN   INN  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* output driver, deserialiser input and about 60 um of wire
XM5   OUT  AP   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XM6   OUT  AP   VDD  VDD  sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u

* wire loads
Ccw_AP   AP   VSS 0.5f
Ccw_AN   AN   VSS 0.5f
Ccw_OUT  OUT  VSS 2f
.ends slicebuf
