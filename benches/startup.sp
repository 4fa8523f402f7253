kavel-therm startup bench: start-up after a 10 us ramp to 1.62 V
* Every node starts at zero (uic). The run ends at 2.3 ms, so that a ring started by the 2000 us
* limit still runs over the whole last window (244 us) that the reading checks.
.include design/kt_core.sp
VSUP rail 0 PWL(0 0 10u 1.62)
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.control
save v(osc) i(vmb) v(xdut.xstart.t)
tran 1u 2.3m uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(osc) i(vmb) v(xdut.xstart.t)
.endc
.end
