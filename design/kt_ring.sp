* kt_ring: three-stage current-starved ring on the local rail VREG (kavel-therm)
*
* IU_RING (about 20 nA, tt 27 degC) flows into the nfet diode XMD. Starve nfets copy it 1:1; an
* nfet copy XMC feeds the lvt pfet diode XMPD, which the starve pfets copy 1:1. Each stage charges
* its node with IU until the next stage's input device can carry IU (Vsn rising, Vsp falling), so
* f ~ IU / (3 C (Vsn + Vsp)) while Vsn + Vsp > VREG. Every pfet on VREG is pfet_01v8_lvt (R3).
* Load per stage: the next stage's two gates (about 25 fF) plus a 2x2 um MIM (about 9 fF).
*
* FIRST CUT, KNOWN SHORT: at VREG 0.95 V, Vsn + Vsp (0.42/4 nfet_01v8 plus 0.42/8 pfet_01v8_lvt:
* 1.08 V tt 30 degC, 0.86 V ff 70 degC) falls to or below VREG, both branches of a stage conduct
* IU at once and f follows VREG - Vs instead of Vs: the slope is -0.26 to +0.12 %/K, not >= 0.4.
* The off lvt inverter pfet leaks 0.45% of IU at ff 85 degC (R6 asks 0.08% in all).
* See /work/scratch/ring/failures.md.
*
.subckt kt_ring VREG VSS IU_RING RO
* --- bias: nfet diode, nfet copy, lvt pfet diode
* unit nfet: L=8 for mirror match and output resistance; W=1 keeps Vgs near 0.55 V at 20 nA
XMD  IU_RING IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* about 200 fF: bypasses the diode gate NB to VSS (R5) against ring kickback through Cgd
XCNB IU_RING VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* nfet copy of IU (unit) feeding the pfet diode
XMC  PB IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* lvt pfet diode (R3): Vsg near 0.5 V leaves the starve pfets headroom on 0.95 V
XMPD PB PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* about 200 fF: holds Vsg of the starve pfets against VREG ripple and kickback
XCPB PB VREG sky130_fd_pr__cap_mim_m3_1 W=10 L=10
*
* --- stage 1: input RO, output N1
* starve pfet: unit copy of XMPD, sources IU
XSP1 P1 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* inverter pfet: W min, L=8 raises Vsp (about 0.54 V tt) so Vsn+Vsp stays near VREG; off leakage small (R6)
XIP1 N1 RO P1 VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* inverter nfet: W min, L=4 gives Vsn about 0.53 V tt at IU; gate (1.7 um2) is part of the load; off leakage small (R6)
XIN1 N1 RO S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* starve nfet: unit copy of XMD, sinks IU
XSN1 S1 IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* stage load, about 9 fF: with the next stage's gates (about 25 fF) sets f near 200 kHz at tt 27 degC, IU = 20 nA
XCL1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* estimated wire load until drawn
CW1 N1 VSS 2f
*
* --- stage 2: input N1, output N2
* starve pfet: unit copy of XMPD
XSP2 P2 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* inverter pfet: as stage 1
XIP2 N2 N1 P2 VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* inverter nfet: as stage 1
XIN2 N2 N1 S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* starve nfet: unit copy of XMD
XSN2 S2 IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* stage load: as stage 1
XCL2 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* estimated wire load until drawn
CW2 N2 VSS 2f
*
* --- stage 3: input N2, output RO
* starve pfet: unit copy of XMPD
XSP3 P3 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* inverter pfet: as stage 1
XIP3 RO N2 P3 VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* inverter nfet: as stage 1
XIN3 RO N2 S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* starve nfet: unit copy of XMD
XSN3 S3 IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* stage load: as stage 1 (kt_lshift's input adds to it)
XCL3 RO VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2
* estimated wire load until drawn
CW3 RO VSS 2f
.ends kt_ring
