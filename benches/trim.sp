kavel-therm trim bench: one sample from 0 to 85 degC
* The temperature changes inside the run, so that the sample keeps its mismatch draw.
.include design/kt_core.sp
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0

* Stop at the 21st rising edge after 10 us of settling, so that each reading holds 20 whole
* periods. A ring under 100 kHz runs on to 225 us and reads no figure.
.meas tran trim_stop_s when v(osc)=0.8 rise=21 td=10u
.option autostop

.control
save v(osc) i(vmb)
set wr_singlescale
set wr_vecnames

* Use trap with a 25 ns maxstep and reltol 3e-4, which read within 0.06 degC of gear at 5 ns
* in about two thirds of the CPU time of gear at 20 ns. KLU is left out, because with it the
* operating point of one ff sample at 20 degC failed and the ring started late.
option method=trap reltol=3e-4
foreach tc 0 15 20 30 50 70 85
  set temp = $tc
  tran 100n 225u 0 25n
  wrdata trim_$tc v(osc) i(vmb)
end

* Quit here, because a stopped transient is otherwise resumed when the batch run closes.
quit
.endc
.end
