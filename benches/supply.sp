kavel-therm supply bench: reading shift as VDD steps from 1.62 to 1.98 V
* First the same corner's slope: one window each at 30 and 70 degC at the corner's supply. Then,
* at the run's temperature: four windows at 1.62 V (the last two must agree within 0.01%), a 10 us
* step to 1.98 V, then seven windows at 1.98 V, the first opening as the step ends. VDDB and VDD step together: they are one rail
* outside. The step run's maxstep is the ring period at 30 degC over 500 (R9).
.include design/kt_core.sp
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
* the 30 degC run is the current plot: its period sets maxstep (4 ns if the measure fails)
let tper = 2u
meas tran tper trig v(osc) val=0.8 rise=10 targ v(osc) val=0.8 rise=11
let ms = tper / 500
set maxstep = $&ms
set temp = $tnow
alter @vsup[pwl] = [ 0 1.62 1006.6u 1.62 1016.6u 1.98 1 1.98 ]
* gear: with trap the windows at 1.62 V wander by up to 0.016% (the settle tolerance is 0.01%);
* with gear they agree within 0.0002% at fs, 85 degC, for 35% more run time
option method=gear
tran 100n 2726u 0 $maxstep
wrdata step.txt v(osc) v(vreg) i(vmb)
.endc
.end
