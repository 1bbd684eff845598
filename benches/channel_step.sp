* fitted channel, one side, driver step into the termination
* ----------------------------------------------------------------------------
* channel_step.sp  --  low-frequency step of the fitted channel
* ----------------------------------------------------------------------------
.include channel.spice
.include channel_step.inc
.csparam stop_time = {stop_time}
.csparam max_step = {max_step}

* ----------------------------------------------------------------------------
* Driver, far pad, channel and termination
* ----------------------------------------------------------------------------
* The driver's common mode is left out, so the pad swings about 0 V.
Vdrv       drv       0    PWL(0 {-swing} {launch} {-swing} {launch + edge} {swing})
Rdrv       drv       far  50
Cfar       far       0    200f
Xch        far       pad  channel
* per-side resistor of the termination, its centre an AC ground for a differential step
Rterm      pad       0    50

.control
set wr_singlescale
set wr_vecnames
save pad
tran 10p $&stop_time 0 $&max_step
wrdata channel_step.dat pad
rusage all
.endc
.end
