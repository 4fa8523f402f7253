kavel-therm osc bench: ring frequency over one window
* The ring starts from its output held low and is read after 10 us of settling. OSC drives the
* counter's first cell, one sky130_fd_sc_hd__inv_1, as in the typ and power decks; osc_load adds
* wiring on OSC for the datasheet's load run.
.include design/kt_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param osc_load = 0
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
VLOG vlog 0 {vdd}
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0

* counter input and extra load
XLOAD osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1
CLOADB oscb 0 2.3f
COSC osc 0 {osc_load}

.control
save v(osc) v(vreg) i(vmb)

* Use gear with a 25 ns maxstep, and relax the truncation-error control (chgtol, trtol) so that
* the maxstep alone sets the step, because trap at its default 100 ns step reads up to 0.3% high.
* The window then reads within 0.05% of gear at 5 or 10 ns, in about 0.6 times the iterations.
option method=gear chgtol=1e-13 trtol=30
tran 100n 254.2u 0 25n
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(osc) v(vreg) i(vmb)
.endc
.end
