* ---------------------------------------------------------------
* pad_esd.spice  --  signal pad with ESD diodes and pad metal
* ---------------------------------------------------------------

.subckt pad_esd PAD CORE VDD VSS

* -------------------------------------------------------------
* ESD clamps
* -------------------------------------------------------------
XDUP   VDD  PAD  VSS  diodevdd_2kv m=1            $ about 30 fF at 0.9 V
XDDN   VDD  PAD  VSS  diodevss_2kv m=1            $ about 30 fF at 0.9 V

* -------------------------------------------------------------
* Pad metal
* -------------------------------------------------------------
* The kit bondpad model is empty, so the pad metal is a MIM cap.
XCPAD  PAD  VSS  cap_cmim w=9.4u l=9.4u            $ 133 fF, tops the pad up to 200 fF

* -------------------------------------------------------------
* Series link to the core
* -------------------------------------------------------------
XRSER  PAD  CORE VSS  rppd w=30u l=0.5u b=0 m=1    $ about 7 ohm, wide for ESD current

* -------------------------------------------------------------
* Wire loads
* -------------------------------------------------------------
Ccw_PAD   PAD   VSS  5f
Ccw_CORE  CORE  VSS  5f
Ccw_VDD   VDD   VSS  5f

.ends pad_esd
