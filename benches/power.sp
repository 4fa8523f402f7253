kavel-therm power bench: analog power with the level shifter
* OSC drives one sky130_fd_sc_hd__inv_1 on its own supply, whose power is the logic's.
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
