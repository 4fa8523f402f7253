kavel-therm brownout bench: the core starts again after a dip of the shared rail
* As the startup bench (10 us ramp to 1.62 V, uic), then at 2 ms the rail falls to 0.4 V in
* 10 us, stays 50 us, and ramps back to 1.62 V in 10 us (from 2.06 ms). The time to settle again
* is read from 2.06 ms as the startup bench reads it from 0, with the final current from the last
* 100 us of 5 ms (R8: the stateless start-up must re-arm).
.include design/kt_core.sp
VSUP rail 0 PWL(0 0 10u 1.62 2m 1.62 2.01m 0.4 2.06m 0.4 2.07m 1.62)
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.control
save v(osc) i(vmb) v(xdut.pg) v(xdut.ng) v(xdut.xstart.t)
tran 1u 5m uic
set wr_singlescale
set wr_vecnames
wrdata brownout.txt v(osc) i(vmb) v(xdut.pg) v(xdut.ng) v(xdut.xstart.t)
.endc
.end
