kavel-therm model bench: kt_ptat and its start-up on their next stages' DC loads
* IU moves about 0.01%/pA with stray current on PG, so the start-up stays in.
.include design/kt_ptat.sp
.include design/kt_startup.sp
.include design/kt_rail.sp
VSUP vddb 0 {vdd}
XPTAT vddb 0 rail_pin ring_pin pg ng kt_ptat
XSTART vddb 0 pg ng kt_startup

* loads behind their meters: the rail, and a diode equal to the ring's XMD
VMRAIL rail_pin iu_rail 0
XRAIL vddb 0 iu_rail vreg kt_rail
ILOAD vreg 0 80n
VMRING ring_pin iu_ring 0
XMD iu_ring iu_ring 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmrail) i(vmring) v(xstart.t)

* sweep temperature at each supply
foreach vd 1.62 1.8 1.98
  alter vsup dc = $vd
  dc temp 0 85 5
  wrdata ptat_dc_$vd i(vmrail) i(vmring) v(xstart.t)
end

* Hold both ends of the range for 20 us at the run's supply, because a failed operating point
* falls back to a transient one and drifts from there.
alter vsup dc = $&vdd
foreach tc 0 85
  set temp = $tc
  tran 200n 20u
  wrdata ptat_tran_$tc i(vmrail) i(vmring) v(xstart.t)
end
quit
.endc
.end
