kavel-therm supply bench: reading shift as VDD steps from 1.62 to 1.98 V
* VDDB and VDD step together, because they are one rail outside the core. Two windows at
* 1.62 V, the 10 us step, then windows_after windows at 1.98 V.
.include design/kt_core.sp
.param windows_after = 7
.param run_windows = {windows_after}
.csparam step_end = {30e-6 + 2 * 8 / 32768 + 10e-6}
.csparam run_end = {30e-6 + 2 * 8 / 32768 + 10e-6 + run_windows * 8 / 32768}
VSUP rail 0 PWL(0 {vdd} 1 {vdd})
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0
.control
save v(osc) v(vreg) i(vmb)
set wr_singlescale
set wr_vecnames
set tnow = $temp
foreach tc 70 30
  set temp = $tc
  tran 100n 274.2u
  wrdata slope_$tc v(osc) i(vmb)
end

* Set maxstep to the 30 degC period over 100. With gear the shifts agree within 0.03 degC with
* the period over 500 (tt 0 degC, ss 85 degC, extracted).
let tper = 2u
meas tran tper trig v(osc) val=0.8 rise=10 targ v(osc) val=0.8 rise=11
let ms = tper / 100
set maxstep = $&ms
set temp = $tnow

* Use gear, because with trap the windows at 1.62 V wander by more than the 0.01% settle
* tolerance.
let ramp_start = step_end - 10u
alter @vsup[pwl] = [ 0 1.62 $&ramp_start 1.62 $&step_end 1.98 1 1.98 ]
option method=gear
tran 100n $&run_end 0 $maxstep
wrdata step.txt v(osc) v(vreg) i(vmb)
.endc
.end
