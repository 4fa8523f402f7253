* model bench test netlist: a flat core with wiring capacitors, and two ring blocks
.subckt kt_core VDDB VDD VSS OSC VREG
X1 xring_n1 ro xring_s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Cw1 xring_n1 VSS 4e-15
Cw2 ro VREG 2e-15
Cw3 xring_n2 xls_a 1f
Cw4 pg VDDB 5e-15
Cw5 xls_x VDD 3e-15
Cw6 xring_pb pg 1e-15
Cw7 iu_ring VDDB 0.5e-15
.ends kt_core
.subckt kt_ring VREG VSS IU_RING RO
XIN1 N1 RO S1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5
XIN2 N2 N1 S2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5
XMPD PB PB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=8
+ as=0.29 ad=0.29
XCL1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends kt_ring
.subckt kt_lshift VREG VDD VSS RO OSC
XN1 A RO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XN3 X A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
XN5 OSC X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
.ends kt_lshift
