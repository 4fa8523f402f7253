kavel-therm noise bench: the reading's noise, estimated from .noise on the core's DC bias
* ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
* ring's jitter is estimated. .noise gives the voltage noise of the starve pfets' gate drive,
* VREG - PB, with the ring held (RO switched to VSS, so stage 3's starve pfet sources Ip into it
* as at the start of its slow edge). A transient then gives the frequency's sensitivity to that
* voltage: a 0.4 nA sink on PB, stepped between two windows, moves Vsg and f together. The
* slope runs at 30 and 70 degC turn counts into degC. benches/kt_read.py combines them.
.include design/kt_core.sp

* Sparse solver: KLU breaks .noise. The held ring's operating point needs more iterations
.options sparse itl1=2000

VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0

* Ring hold, on only for the operating point and .noise
VHOLD hold 0 1
SHOLD xdut.ro 0 hold 0 ringhold
.model ringhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Sensitivity step on PB, at 275 us (after the first window), and the .noise input
IPB xdut.xring.pb 0 dc 0 ac 1 PWL(0 0 275u 0 276u 0.4n)

.control
set wr_singlescale
set wr_vecnames

* Bias and its noise, ring held
save @m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(vreg) v(xdut.xring.pb) i(vmb) v(xdut.xstart.t)
op
wrdata noise_op.txt @m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] v(vreg) v(xdut.xring.pb) i(vmb) v(xdut.xstart.t)
delete all
noise v(vreg,xdut.xring.pb) ipb dec 20 0.01 10meg 1
setplot noise1
wrdata noise_spec.txt onoise_spectrum onoise.m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt.id

* Slope runs, ring free, PB sink off
alter vhold dc = 0
save v(osc) v(vreg) v(xdut.xring.pb) i(vmb)
set tnow = $temp
foreach tc 70 30
  set temp = $tc
  tran 100n 274.2u
  wrdata slope_$tc v(osc) i(vmb)
end
set temp = $tnow

* Sensitivity run: gear, because trap's windows wander by up to 0.016%
option method=gear
tran 100n 545u
wrdata noise_step.txt v(osc) v(vreg) v(xdut.xring.pb) i(vmb)
.endc
.end
