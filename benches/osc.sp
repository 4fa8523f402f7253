kavel-therm osc bench: ring frequency over one window
* The ring starts from its output held low and is read after 30 us of settling.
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
