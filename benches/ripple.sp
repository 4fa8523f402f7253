kavel-therm ripple bench: reading shift with 100 mVpp, 1 MHz square ripple about 1.8 V
* The rail is 1.8 V plus a square wave (2 ns edges, 1 MHz) through 20 ohm, as switching logic on
* the shared rail makes it. The square wave runs from t=0 at zero amplitude, so clean and rippled
* windows share the same breakpoints (R9); its amplitude steps to ripple_vpp at 518.3 us. First
* the slope at 30 and 70 degC (clean); then at the run's temperature two clean windows (they must
* agree within 0.01%) and four rippled windows, the first opening with the ripple (R13). The step
* run's maxstep is the ring period at 30 degC over 500. ripple_vpp = 0 is the bench's own zero
* check (reads below 0.05 degC).
.include design/kt_core.sp
.param ripple_vpp = 0.1
VSQ sq 0 PULSE(-0.5 0.5 0 2n 2n 498n 1u)
VEN en 0 PWL(0 0 1 0)
BSUP src 0 V = 1.8 + {ripple_vpp} * v(en) * v(sq)
RSUP src rail 20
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
alter @ven[pwl] = [ 0 0 518.3u 0 518.302u 1 1 1 ]
tran 100n 1495u 0 $maxstep
wrdata ripple.txt v(osc) v(vreg) i(vmb)
.endc
.end
