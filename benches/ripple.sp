kavel-therm ripple bench: reading shift with 100 mVpp, 1 MHz ripple on the rail
* The square wave runs from t = 0 at zero amplitude, so that clean and rippled windows share
* the same breakpoints. ripple_vpp = 0 checks the bench itself. Two clean windows, then three
* with the ripple.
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
* set maxstep from the 30 degC period
let tper = 2u
meas tran tper trig v(osc) val=0.8 rise=10 targ v(osc) val=0.8 rise=11
let ms = tper / 1000
set maxstep = $&ms
set temp = $tnow
* The ripple runs with Gear, a charge tolerance of 1e-17 C and a maxstep of a thousandth of the
* period. The trapezoidal rule rings on the rail edges, and the default tolerance lets the step
* grow across the bias nodes' kicks of a few femtocoulombs. Either moves the shift by more than
* 0.1 degC, and a maxstep of period/500 reads 0.07 degC high at ss.
option method=gear chgtol=1e-17
alter @ven[pwl] = [ 0 0 518.3u 0 518.302u 1 1 1 ]
tran 100n 1251u 0 $maxstep
wrdata ripple.txt v(osc) v(vreg) i(vmb)
.endc
.end
