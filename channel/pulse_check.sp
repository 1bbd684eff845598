channel pulse check against the Touchstone S21

* ---------------------------------------------------------------------------
* pulse_check.sp  --  fitted channel pulse and loss, 50 ohm ends
* ---------------------------------------------------------------------------
.include channel.spice

* 625 ps at 50 %, 80 ps edges, 1 V open circuit
Vsrc    src 0 DC 0 AC 1 PULSE(0 1 1n 80p 80p 545p 1)
Rsrc    src A 50
Xtrace  A B channel
Rload   B 0 50

.control
tran 5p 100n
wrdata pulse_tran.txt v(B)
ac lin 400 12.5meg 5g
wrdata pulse_ac.txt v(B)
.endc
.end
