* kt_rail: local ring rail

.subckt kt_rail VDD VSS IU_RAIL VREG

* diode stack for the follower's gate
* W 0.6 L 16 puts each diode near threshold at 20 nA, so two of them set VG near 1.3 V. W 0.42
* left the IU_RAIL pfet 0.094 V beyond its knee at fs, 0 degC.
XD1 IU_RAIL IU_RAIL MID VSS sky130_fd_pr__nfet_01v8 W=0.6 L=16 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ upper diode
XD2 MID MID VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=16 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ lower diode

* source follower
* The follower sits in its own p-well with its body on VREG, so it has no body effect. W 8 L 8
* keeps it in weak inversion at the ring's 60 to 100 nA, and L 8 keeps its DIBL to about 2 mV
* of VREG over the supply range. It only sources, so VREG relaxes down through the ring.
XF VDD IU_RAIL VREG VREG sky130_fd_pr__nfet_01v8_lvt W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ nfet_01v8_lvt follower, VREG near 0.95 V at tt

* decoupling
XCR VREG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ VREG to VSS, about 1.8 pF, holds the rail against the ring's switching charge
XCG IU_RAIL VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ VG to VSS, about 0.2 pF, corners near 0.4 MHz with the diodes against VDD ripple

.ends kt_rail
