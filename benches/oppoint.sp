kavel-therm oppoint bench: headroom of the bias devices
* The core runs as a transient, so that the ring loads VREG as in use.
.include design/kt_core.sp
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0
.control
save v(osc) v(vreg) v(xdut.iu_rail) v(xdut.xring.n1) i(vmb)
+ @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat.xp1a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xptat.xp2a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat.xp2a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xptat.xp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat.xp3.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat.xp5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xptat.xp4a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat.xp4a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xptat.xp6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat.xp6.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xptat.xc1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xptat.xc2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xptat.xc3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xptat.xc4a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xptat.xc4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcx1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcx2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcx3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcx4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcy1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcy2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcy3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xptat.xmcy4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xptat.xncxa.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xptat.xncya.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xrail.xf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrail.xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xring.xmc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xring.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xring.xmr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xring.xmr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xring.xsp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xring.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 20n 60u
set wr_singlescale
set wr_vecnames
wrdata oppoint.txt all
.endc
.end
