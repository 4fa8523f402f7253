kavel-therm model bench: kt_ring and kt_lshift on ideal IU_RING and VREG
* IU and VREG step about the core's operating point (iu_T, vreg_T from the PTAT and rail fits).
* ring_wiring.sp holds the extracted core's wiring capacitors on the ring and level shifter nets.
.include design/kt_ring.sp
.include design/kt_lshift.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VSUP vdd 0 {vdd}
VREGS vreg_src 0 1.0
VMREG vreg_src vreg 0
IIU vdd iu_ring 20n
XRING vreg 0 iu_ring ro kt_ring
XLS vreg vdd 0 ro osc kt_lshift
XLOAD osc 0 0 vdd vdd oscb sky130_fd_sc_hd__inv_1
.include ring_wiring.sp
.ic v(ro)=0

* Stop at the 21st rising edge after 15 us, so that each point holds 20 whole periods.
.meas tran ring_stop_s when v(osc)=0.8 rise=21 td=15u
.option autostop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) i(vmreg)
option method=gear

* step IU, then VREG, at each temperature
foreach tc 0 15 30 50 70 85
  set temp = $tc
  foreach ku 93 100 107
    let iu = iu_{$tc} * $ku / 100
    let vreg = vreg_{$tc}
    alter iiu dc = $&iu
    alter vregs dc = $&vreg
    tran 100n 200u 0 20n
    wrdata ring_{$tc}_i{$ku} v(osc) i(vmreg)
  end
  foreach dv -12 12
    let iu = iu_{$tc}
    let vreg = vreg_{$tc} + $dv / 1000
    alter iiu dc = $&iu
    alter vregs dc = $&vreg
    tran 100n 200u 0 20n
    wrdata ring_{$tc}_v{$dv} v(osc) i(vmreg)
  end
end

* Quit here, because a stopped transient is otherwise resumed when the batch run closes.
quit
.endc
.end
