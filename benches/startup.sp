kavel-therm startup bench: start-up after a 10 us ramp from 0 to 1.62 V
* From all nodes at zero (uic), the rail ramps to 1.62 V in 10 us and holds for 3 ms.
* benches/kt_read.py takes the final core current from the last 100 us (settled: the 100 us
* before agree within 1%, and the kick is off), and t as the first time after which I(VDDB)
* stays within +-10% of it with OSC running from then to the end (R11).
.include design/kt_core.sp
VSUP rail 0 PWL(0 0 10u 1.62)
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.control
save v(osc) i(vmb) v(xdut.xstart.t)
tran 1u 3m uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(osc) i(vmb) v(xdut.xstart.t)
.endc
.end
