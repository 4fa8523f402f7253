kavel-therm loop bench: small-signal gain of the PTAT loop at DC
* Every branch of kt_ptat mirrors PG, and PG is the diode node between the reference unit XP5
* (through its cascode XC5) and the copy follower's cascode XNCX, which returns the core's current
* to it. A small sink on PG (40, 20 and 0 pA) moves both sides; at PG's node,
* sink = dI(XP5) - dI(XNCX), so the return ratio of the loop broken at PG's node is
* T = dI(XNCX) / dI(XP5), from the closed loop's own operating points. The ring is held (RO at
* VSS) because the PTAT loop does not include it. A 50 us transient at no sink follows; it must
* keep the core current within 0.1% of the operating point, which a false one would not do.
.include design/kt_core.sp
.options itl1=2000 itl2=500
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core

* Ring hold and the sink on PG
VRO xdut.ro 0 0
IPG xdut.pg 0 0

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-7 abstol=1e-16
save i(vmb) v(xdut.pg) v(xdut.xstart.t)
+ @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[id]
* Sweep down from the sink's top, and never source into PG: at -20 pA gmin stepping landed on
* a dead point (PG 1.11 V, 0.4 nA at tt), which the post script rejects
dc ipg 40p 0 -20p
wrdata loop.txt i(vmb) v(xdut.pg) v(xdut.xstart.t)
+ @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1u 50u
wrdata loop_hold.txt i(vmb) v(xdut.xstart.t)
.endc
.end
