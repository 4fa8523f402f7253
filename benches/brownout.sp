kavel-therm brownout bench: start-up again after a dip of the shared rail
* The rail falls from 1.62 to 0.4 V at 50 us, holds 50 us, and ramps back from 110 us. The run
* ends 1.3 ms after that, so it reads a restart of up to about 1,000 us. A slower restart, though
* within the row's 2,000 us, prints no figure and fails the row.
.include design/kt_core.sp
VSUP rail 0 PWL(0 1.62 50u 1.62 60u 0.4 110u 0.4 120u 1.62)
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0
.control
save v(osc) i(vmb) v(xdut.xstart.t)
tran 1u 1.41m
set wr_singlescale
set wr_vecnames
wrdata brownout.txt v(osc) i(vmb) v(xdut.xstart.t)
.endc
.end
