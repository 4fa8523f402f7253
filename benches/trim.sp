kavel-therm trim bench: one sample read at 0, 15, 20, 30, 50, 70 and 85 degC
* The temperature is changed inside the run, so the sample's mismatch draw is kept. At each
* temperature: operating point with the ring's output held low (.ic), 30 us of settling, then a
* window of 244.14 us (at least 24 whole periods at 100 kHz). benches/kt_read.py trims at 30 and
* 70 degC and prints the error at each row temperature.
.include design/kt_core.sp
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0
.control
save v(osc) i(vmb)
set wr_singlescale
set wr_vecnames
foreach tc 0 15 20 30 50 70 85
  set temp = $tc
  tran 100n 274.2u
  wrdata trim_$tc v(osc) i(vmb)
  destroy
end
.endc
.end
