kavel-therm power bench: analog power at the run's supply, level shifter included
* Mean I(VDDB) + I(VDD) over one window after 30 us of settling, OSC driving one
* sky130_fd_sc_hd__inv_1 (the counter's input), which has its own supply: its power is the
* logic's. benches/kt_read.py prints power only with f and the core current in band.
.include design/kt_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
VLOG vlog 0 {vdd}
XDUT vddb vddd 0 osc vreg kt_core
XLOAD osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1
.ic v(xdut.ro)=0
.control
save v(osc) v(rail) i(vmb) i(vmd)
tran 100n 274.2u
set wr_singlescale
set wr_vecnames
wrdata power.txt v(osc) v(rail) i(vmb) i(vmd)
.endc
.end
