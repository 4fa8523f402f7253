kavel-therm trim bench: one sample read at 0, 15, 20, 30, 50, 70 and 85 degC
* The temperature is changed inside the run, so the sample's mismatch draw is kept. At each
* temperature: operating point with the ring's output held low (.ic), 30 us of settling, then
* 20 whole periods of OSC. benches/kt_read.py trims at 30 and 70 degC and prints the error at
* each row temperature.
.include design/kt_core.sp
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0

* Stop each transient at the 21st rising edge of OSC after settling (autostop). A 100 kHz ring
* reaches it by 240 us; a slower or stalled one runs on to 245 us and reads no figure.
.meas tran trim_stop_s when v(osc)=0.8 rise=21 td=30u
.option autostop

.control
save v(osc) i(vmb)
set wr_singlescale
set wr_vecnames

* Use gear with a 20 ns maxstep: the default trapezoidal step reads 20 periods with about
* 0.04% of numerical scatter, gear at 20 ns with a few ppm
option method=gear
foreach tc 0 15 20 30 50 70 85
  set temp = $tc
  tran 100n 245u 0 20n
  wrdata trim_$tc v(osc) i(vmb)
end

* End here, because a stopped transient is otherwise resumed when the batch run closes
quit
.endc
.end
