kavel-therm model bench: the drawn core at the six row temperatures
* The temperature changes inside the run, as in the trim bench.
.include design/kt_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
XLOAD osc 0 0 rail rail oscb sky130_fd_sc_hd__inv_1
.ic v(xdut.ro)=0

* Stop at the 21st rising edge after settling, so that each reading holds 20 whole periods.
.meas tran core_stop_s when v(osc)=0.8 rise=21 td=30u
.option autostop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(vreg) i(vmb)

* Use gear with a 20 ns maxstep, because trap scatters 20 periods by about 0.04%.
option method=gear
foreach tc 0 15 30 50 70 85
  set temp = $tc
  tran 100n 245u 0 20n
  wrdata core_$tc v(osc) v(vreg) i(vmb)
end

* Quit here, because a stopped transient is otherwise resumed when the batch run closes.
quit
.endc
.end
