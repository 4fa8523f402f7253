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
* IU, the checks on the run, then each summed node's terminals in the order of LEAK_NODES in
* benches/kt_read.py (every node of the PTAT loop, then ring stage 1), each node its own save
save i(vmb) v(vreg) v(xdut.pg) v(xdut.xptat.vx) v(xdut.xptat.vy) v(xdut.xring.n1) v(xdut.xstart.t)
+ @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xptat.xp1b.msky130_fd_pr__pfet_01v8[id]
* PG
save @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[isub] @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[igidl] @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[isub]
+ @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[isub] @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[igidl] @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[isub]
+ @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[igidl] @m.xdut.xstart.xmk.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xstart.xma.msky130_fd_pr__pfet_01v8[id] @m.xdut.xstart.xma.msky130_fd_pr__pfet_01v8[ibs]
+ @m.xdut.xstart.xma.msky130_fd_pr__pfet_01v8[igisl]
* NG
save @m.xdut.xptat.xm1a1.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm1a1.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm1a1.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xm1b1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xptat.xm1b1.msky130_fd_pr__nfet_01v8[igidl] @m.xdut.xptat.xm1b1.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[isub] @m.xdut.xptat.xc1b.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xptat.xc1b.msky130_fd_pr__pfet_01v8_lvt[igidl] @m.xdut.xptat.xc1b.msky130_fd_pr__pfet_01v8_lvt[isub]
* NB
save @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[igidl] @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[igidl] @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[isub]
+ @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[isub] @m.xdut.xptat.xc2b.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xptat.xc2b.msky130_fd_pr__pfet_01v8_lvt[igidl] @m.xdut.xptat.xc2b.msky130_fd_pr__pfet_01v8_lvt[isub]
* NC
save @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[isub] @m.xdut.xptat.xncyb.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xdut.xptat.xncyb.msky130_fd_pr__nfet_01v8_lvt[igidl] @m.xdut.xptat.xncyb.msky130_fd_pr__nfet_01v8_lvt[isub]
+ @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[isub] @m.xdut.xptat.xc3b.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xdut.xptat.xc3b.msky130_fd_pr__pfet_01v8_lvt[igidl] @m.xdut.xptat.xc3b.msky130_fd_pr__pfet_01v8_lvt[isub]
* VX
save @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[igisl]
* VY
save @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3a.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3b.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3c.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm3d.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm4.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm4.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm4.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[igisl]
* DX
save @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[igisl] @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xncxb.msky130_fd_pr__nfet_01v8_lvt[igisl]
* DY
save @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[isub] @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[igisl] @m.xdut.xptat.xncyb.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xncyb.msky130_fd_pr__nfet_01v8_lvt[igisl]
* M1A
save @m.xdut.xptat.xm1a1.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm1a1.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm1a2.msky130_fd_pr__nfet_01v8[isub]
* M1B
save @m.xdut.xptat.xm1b1.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm1b1.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm1b2.msky130_fd_pr__nfet_01v8[isub]
* M2M
save @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xm2a.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xm2b.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xm2b.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xm2b.msky130_fd_pr__nfet_01v8[isub]
* MCX1
save @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[isub]
* MCX2
save @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[isub]
* MCX3
save @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[isub]
* MCY1
save @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[isub]
* MCY2
save @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[isub]
* MCY3
save @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[ibs] @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[igisl]
+ @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[isub]
* PXA
save @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[igidl]
+ @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[isub] @m.xdut.xptat.xp1b.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xdut.xptat.xp1b.msky130_fd_pr__pfet_01v8[igidl] @m.xdut.xptat.xp1b.msky130_fd_pr__pfet_01v8[isub]
+ @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[igisl]
+ @m.xdut.xptat.xc1b.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xdut.xptat.xc1b.msky130_fd_pr__pfet_01v8_lvt[igisl]
* PXB
save @m.xdut.xptat.xp2a.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xptat.xp2a.msky130_fd_pr__pfet_01v8[igidl]
+ @m.xdut.xptat.xp2a.msky130_fd_pr__pfet_01v8[isub] @m.xdut.xptat.xp2b.msky130_fd_pr__pfet_01v8[ibd]
+ @m.xdut.xptat.xp2b.msky130_fd_pr__pfet_01v8[igidl] @m.xdut.xptat.xp2b.msky130_fd_pr__pfet_01v8[isub]
+ @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[igisl]
+ @m.xdut.xptat.xc2b.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xdut.xptat.xc2b.msky130_fd_pr__pfet_01v8_lvt[igisl]
* PXY
save @m.xdut.xptat.xp3.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xptat.xp3.msky130_fd_pr__pfet_01v8[igidl]
+ @m.xdut.xptat.xp3.msky130_fd_pr__pfet_01v8[isub] @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[igisl] @m.xdut.xptat.xc3b.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xc3b.msky130_fd_pr__pfet_01v8_lvt[igisl]
* PX5
save @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[igidl]
+ @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[isub] @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xc5a.msky130_fd_pr__pfet_01v8_lvt[igisl] @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xdut.xptat.xc5b.msky130_fd_pr__pfet_01v8_lvt[igisl]
* P1
save @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[isub] @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[igisl]
* N1
save @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[igidl]
+ @m.xdut.xring.xip1.msky130_fd_pr__pfet_01v8_lvt[isub] @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[ibd] @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[igidl]
+ @m.xdut.xring.xin1.msky130_fd_pr__nfet_01v8[isub]
tran 1u 50u
set wr_singlescale
set wr_vecnames
wrdata leakage.txt all
.endc
.end
