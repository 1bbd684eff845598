* ---------------------------------------------------------------
* term.spice  --  100 ohm differential rppd termination
* ---------------------------------------------------------------

.subckt term INP INN VCM VSS

XRP    INP  VCM  VSS  rppd w=5u l=0.69u b=0 m=1    $ 50 ohm, contacts are a quarter of it and cut the spread
XRN    INN  VCM  VSS  rppd w=5u l=0.69u b=0 m=1    $ 50 ohm
XCVCM  VCM  VSS  cap_cmim w=36.5u l=36.5u         $ 2 pF CM decoupling

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_INP  INP  VSS  4f
Ccw_INN  INN  VSS  4f
Ccw_VCM  VCM  VSS  8f

.ends term
