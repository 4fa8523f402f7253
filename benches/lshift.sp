kavel-therm lshift bench: level shifter pull-down to pull-up ratio
* VREG is held at 0.95 V, under kt_rail's 0.98 V at fs, 0 degC, so that the latch nfets get
* no more gate drive than in the core.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vreg_v = 0.95
VSUP vdd 0 {vdd}
VRG vreg 0 {vreg_v}
VLOG vlog 0 {vdd}

* ring output and its load
VRO rosrc 0 PULSE(0 {vreg_v} 1u 2.7u 50n 100n 4.6u)
RRO rosrc ro 1meg
XCRO ro 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* the driven level shifter and the counter's input
XDUT vreg vdd 0 ro osc kt_lshift
XLOAD osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1

* X falls: A at VREG (RO at VSS), X at VDD/2, Y at VSS
XFX vreg vdd 0 0 oscfx kt_lshift
VFXX xfx.x 0 {vdd / 2}
VFXY xfx.y 0 0

* Y falls: AB at VREG (RO at VREG), Y at VDD/2, X at VSS
XFY vreg vdd 0 vreg oscfy kt_lshift
VFYY xfy.y 0 {vdd / 2}
VFYX xfy.x 0 0

.control
save v(vdd) v(vreg) v(ro) v(osc) v(xfx.a) v(xfy.ab)
+ @m.xfx.xn3.msky130_fd_pr__nfet_01v8[id] @m.xfx.xp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xfy.xn4.msky130_fd_pr__nfet_01v8[id] @m.xfy.xp4.msky130_fd_pr__pfet_01v8[id]
tran 5n 28.6u
set wr_singlescale
set wr_vecnames
wrdata lshift.txt v(vdd) v(vreg) v(ro) v(osc) v(xfx.a) v(xfy.ab)
+ @m.xfx.xn3.msky130_fd_pr__nfet_01v8[id] @m.xfx.xp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xfy.xn4.msky130_fd_pr__nfet_01v8[id] @m.xfy.xp4.msky130_fd_pr__pfet_01v8[id]
.endc
.end
