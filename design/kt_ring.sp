* kt_ring: three-stage current-starved ring

.subckt kt_ring VREG VSS IU_RING RO

* Each stage is a current comparator. Its output rises at Ip/C until the next stage's input nfet
* carries Ip, at Vin = Vm, the weak-inversion Vgs of a 4/0.5 nfet (about 0.42 V, -1.2 mV/K).
* The falls are about 50 times faster, so f ~ Ip / (3 C (Vm + dV)) and the CTAT Vm gives the
* slope. The pfet threshold never sets a trip, and VREG enters only through dV.

* bias
* The diode is lvt, so that a regular copy on its gate grows with T (about +0.7 %/K). Narrow W
* keeps that ratio, and a 1/8 diode gives 1 %/K with more curvature. XMD and XMC have four
* times the area of 0.42/8 to cut their flicker noise, which reaches every stage through PB.
XMD  IU_RING IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt diode on IU_RING, area for flicker noise
XCNB IU_RING VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 200 fF, against kickback from the starve gates
XMC  PB IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=16 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt copy, matched to XMD, IU into PB
* W/L sets the regular copy's share of Ip. On a 0.42/8 diode, W 0.5 L 12 gave 0.38 %/K at tt and
* L 6 gave 0.43 %/K with 2.4 degC of curvature. The 0.84/16 diode's Vgs is about 12 mV lower,
* and W 0.6 L 8 keeps about 0.40 %/K on it.
XMR  PB IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=8 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ regular copy, 2.0 to 4.2 nA over 0 to 85 degC
XMPD PB PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt pfet diode, Ip = 1.1 to 1.2 IU; L 8 for the starve copies' output resistance
XCPB PB VREG sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 200 fF, holds the starve pfets' Vsg against VREG ripple

* stage 1, RO to N1
XSP1 P1 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ starve pfet, 1:1 copy of XMPD
XIP1 N1 RO P1 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input pfet, lvt, a switch only; 1/1 passes Ip at Vm down to sf, 0 degC
* At 4/0.5 the input nfet is deep in weak inversion. Off at ff, 85 degC it leaks 0.06% of IU,
* against 0.23% for 16/0.5.
XIN1 N1 RO S1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input nfet, its Vgs at Ip is Vm
XSN1 S1 IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ starve nfet, about 55 IU, so the fast edge adds little to the period
* The MIM load is linear. The drawn wiring adds about 8 fF on N1 and N2 and 21 fF on RO, and
* the load is centred with it so that the mismatch samples stay inside 100 to 500 kHz.
XCL1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ stage load, about 32 fF

* stage 2, N1 to N2
XSP2 P2 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIP2 N2 N1 P2 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN2 N2 N1 S2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN2 S2 IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XCL2 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* stage 3, N2 to RO
XSP3 P3 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIP3 RO N2 P3 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN3 RO N2 S3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSN3 S3 IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XCL3 RO VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ kt_lshift's input adds to this load

.ends kt_ring
