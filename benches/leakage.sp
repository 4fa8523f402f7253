kavel-therm leakage bench: stray current on the PTAT and ring nodes
* The ring is frozen partway through stage 1's slow rise, so that stage 1's input nfet and
* the kick are off as in use. The kit's MOS models carry no gate current (igcmod and igbmod
* are 0).
.include design/kt_core.sp
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core

* the frozen ring
VRO xdut.ro 0 0
VN1 xdut.xring.n1 0 0.2

.control
save i(vmb) v(vreg) v(xdut.pg) v(xdut.xptat.vx) v(xdut.xptat.vy) v(xdut.xring.n1) v(xdut.xstart.t)
+ @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat.xp1b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[isub]
+ @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[isub]
+ @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[isub]
+ @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[isub]
+ @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[igidl] @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xstart.xma.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xma.msky130_fd_pr__pfet_01v8[ibs]
+ @m.xdut.xstart.xma.msky130_fd_pr__pfet_01v8[igisl]
+ @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm4.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm4.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm4.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[isub]
+ @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[igisl]
+ @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[isub]
+ @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[igidl] @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[isub]
tran 1u 50u
set wr_singlescale
set wr_vecnames
wrdata leakage.txt all
.endc
.end
