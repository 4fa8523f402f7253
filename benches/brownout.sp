kavel-therm brownout bench: the core starts again after a dip of the shared rail
* The core starts live at 1.62 V, from its operating point with the ring's output held low
* (.ic); benches/kt_read.py checks that it runs from 10 to 50 us. At 50 us the rail falls to
* 0.4 V in 10 us, stays there 50 us, and ramps back to 1.62 V in 10 us (from 110 us). The time
* to settle again is read from 110 us as the startup bench reads it from the start of its ramp,
* with the final current from the last 100 us, 3 ms after the ramp back (R8: the stateless
* start-up must re-arm).
.include design/kt_core.sp
VSUP rail 0 PWL(0 1.62 50u 1.62 60u 0.4 110u 0.4 120u 1.62)
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0
.control
save v(osc) i(vmb) v(xdut.xstart.t)
tran 1u 3.11m
set wr_singlescale
set wr_vecnames
wrdata brownout.txt v(osc) i(vmb) v(xdut.xstart.t)
.endc
.end
