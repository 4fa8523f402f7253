* kt_lshift: restoring inverters and level shifter

.subckt kt_lshift VREG VDD VSS RO OSC

* OSC is high while RO is low.

* restoring inverters on VREG
XN1 A RO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INV1, L 1 keeps RO's load small and limits crowbar current on its slow edges
XP1 A RO VREG VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INV1, lvt, L 4 so that INV1 switches near mid-rail
XN2 AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INV2, A is already square
XP2 AB A VREG VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ INV2, lvt

* cross-coupled level shifter on VDD
* The pull-downs see only VREG on their gates. W 1 L 0.5 gives them at least twice the pull-up
* current at fs, 1.98 V, 0 degC while keeping Cgd kickback onto A and AB small.
XN3 X A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down
XN4 Y AB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down, matched to XN3
XP3 X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-up, weak and long, limits the fight current
XP4 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-up, matched to XP3

* output inverter on VDD
XN5 OSC X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives one inv_1 input and its wire
XP5 OSC X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ W 0.84, balanced against XN5
XN6 VSS Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy on Y, matches X's load so that both latch sides flip alike
XP6 VDD Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ dummy on Y

.ends kt_lshift
