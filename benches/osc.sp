kavel-therm osc bench: ring frequency of kt_core over one window, at the run's temp and vdd
* One run: operating point with the ring's output held low (.ic), 30 us of settling, then one
* window of 8 cycles of 32.768 kHz (244.14 us). benches/kt_read.py reads N whole periods of OSC
* over the window and gates the figure on the edge count and the core current (R9).
.include design/kt_core.sp
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0
.control
save v(osc) v(vreg) i(vmb)
tran 100n 274.2u
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc) v(vreg) i(vmb)
.endc
.end
