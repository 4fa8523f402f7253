* kt_ring: three-stage current-starved ring on the local rail VREG (kavel-therm)
*
* Each stage is a current comparator. Its pfet side sources Ip (IU plus 11 to 25%); its nfet side
* sinks In, about 70 IU. The output rises at Ip/C from VSS until the next stage's input nfet
* carries Ip. That happens at Vin = Vm, the Vgs of a 4/0.5 nfet_01v8 in weak inversion at Ip
* (about 0.42 V at tt, 30 degC, -1.2 mV/K). That stage's output then falls from VREG to the trip
* of the stage after it, 60 times faster than the rise. So the slow edges set the period:
*     f ~ Ip / (3 C (Vm + dV)),  dV ~ nUT ln((VREG - Vm)/nUT) + (VREG - Vm) Ip/In
* Vm is the CTAT switching threshold (R1). The pfet threshold never sets a trip, so the lvt pfet's
* +-0.15 V corner spread does not reach f. VREG enters only through dV: with an ideal IU and VREG,
* df/f is about -0.005 %/mV at 30 degC and +0.005 %/mV at 85 degC.
* Ip is IU from an lvt nfet copy plus a regular nfet on the same lvt diode gate. Because the
* nfet_01v8/nfet_01v8_lvt threshold gap falls with T, that regular copy grows about 0.65 %/K. It
* lifts the slope by about 0.07 %/K at the cost of about 0.7 degC of curvature at 0 degC.
* Load per stage: a 4 x 4 um MIM (about 32 fF), the next stage's gates and the drawn wiring.
*
* Figures of each row, schematic and extracted, are in README.md (results at tt) and the CI run.
* Off-state current at ff, 85 degC is the leakage row of signoff/kavel_therm_dc.toml (R6).
*
.subckt kt_ring VREG VSS IU_RING RO
* --- bias: lvt nfet diode on IU_RING; lvt and regular nfet copies into the lvt pfet diode PB
* diode: nfet_01v8_lvt 0.42/8, Vgs 0.49 V at 0 degC to 0.44 V at 85 degC (tt, IU 20 nA). It is lvt
* so that a regular copy on its gate grows with T. Narrow W keeps that copy's ratio at 0.65 %/K;
* a 1/8 diode gives 1 %/K and more curvature. Long L gives the starve copies output resistance.
XMD  IU_RING IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* about 200 fF: bypasses the diode gate to VSS (R5) against kickback from the 3 starve gates
XCNB IU_RING VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* lvt copy, matched to XMD: IU into the pfet diode
XMC  PB IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* regular copy on the lvt gate: 2.5 nA at 0 degC to 4.3 nA at 85 degC (tt), +0.65 %/K. L sets
* its share: L 12 gives slope 0.38 %/K at tt and 1.7 degC of curvature; L 6 gives 0.43 %/K (0.40
* at fs) and 2.4 degC
XMR  PB IU_RING VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
* lvt pfet diode (R3): carries Ip, 1.1 to 1.25 IU over corners and 0..85 degC; L=8 for the
* starve copies' output resistance
XMPD PB PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* about 200 fF: holds the starve pfets' Vsg against VREG ripple and kickback
XCPB PB VREG sky130_fd_pr__cap_mim_m3_1 W=10 L=10
*
* --- stage 1: input RO, output N1
* starve pfet: 1:1 copy of XMPD, sources Ip
XSP1 P1 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pfet, lvt (R3): a switch, never a threshold. At 1/1 it passes Ip with its input at Vm
* down to sf, 0 degC; its gate adds little load (a 4/0.5 pfet cut the ring's own slope by a sixth)
XIP1 N1 RO P1 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input nfet: its Vgs at Ip is the threshold Vm. At 4/0.5 it is deep in weak inversion, and Vm
* falls about 0.3 %/K. Off at ff, 85 degC it leaks 0.06% of IU; 8/0.5 leaks 0.11% and 16/0.5
* 0.23% (R6)
XIN1 N1 RO S1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* starve nfet: lvt 16/8 on the narrow diode's gate sinks In, about 1.4 uA at tt (about 70 IU).
* The fast edge then adds little to the period; with 4/8 (14 IU) the slope drops 0.015 %/K
XSN1 S1 IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
* stage load: a 4 x 4 um MIM (about 32 fF), linear. The drawn wiring adds about 8 fF on N1 and N2
* and 21 fF on RO (extracted), which the schematic does not carry; with it, f sits near 170 kHz at
* ss, 0 degC and 330 kHz at ff, 85 degC, so that the mismatch samples stay inside 100 to 500 kHz
* (R14; CI run: 102.5 to 237.1 kHz at ss, 0 degC, at most 411.6 kHz at ff, 85 degC)
XCL1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
*
* --- stage 2: input N1, output N2
* starve pfet: as stage 1
XSP2 P2 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pfet: as stage 1
XIP2 N2 N1 P2 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input nfet: as stage 1
XIN2 N2 N1 S2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* starve nfet: as stage 1
XSN2 S2 IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
* stage load: as stage 1
XCL2 N2 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
*
* --- stage 3: input N2, output RO
* starve pfet: as stage 1
XSP3 P3 PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pfet: as stage 1
XIP3 RO N2 P3 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input nfet: as stage 1
XIN3 RO N2 S3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* starve nfet: as stage 1
XSN3 S3 IU_RING VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
* stage load: as stage 1 (kt_lshift's input adds to it)
XCL3 RO VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends kt_ring
