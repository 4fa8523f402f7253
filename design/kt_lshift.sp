* kt_lshift: squares the ring output RO on VREG and shifts it to VDD (kavel-therm)
*
* RO (slow starved edges, 0 to VREG) -> INV1 -> A -> INV2 -> AB, both on VREG with pfet_01v8_lvt
* pull-ups (R3). A and AB pull a cross-coupled pfet_01v8 latch on VDD through nfet_01v8; the
* nfets (gate at VREG only) are sized at least 2x stronger than the pfets at fs (slow nfet, fast
* pfet), VDD 1.98 V, 0 degC (R4). An inverter on VDD buffers X into OSC (one inv_1 input).
* OSC is high while RO is low.
*
.subckt kt_lshift VREG VDD VSS RO OSC
* --- restoring inverters on VREG
* INV1 nfet: W min, L=1 keeps the gate on RO small (INV1 adds about 10 fF to RO, lowering the
* ring from 196 to 179 kHz at tt) and limits crowbar current on RO's slow edges
XN1 A RO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* INV1 pfet: lvt (R3); W min, L=4 weakens it against XN1 so INV1 switches near mid-rail
* (OSC duty 52% tt, 55% fs)
XP1 A RO VREG VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* INV2 nfet: A is already square; W min, L=0.5 drives the latch nfet gate fast enough
XN2 AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* INV2 pfet: lvt (R3); as XN2
XP2 AB A VREG VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
*
* --- cross-coupled level shifter on VDD
* pull-down nfets: gate swing only VREG; W=1 L=0.5 gives at least 2x the pull-up current at
* fs 1.98 V 0 degC (R4) while keeping Cgd kickback onto A/AB small
XN3 X A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as XN3 (matched, separate instance)
XN4 Y AB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pull-up pfets: W min, L=4 weak against the nfets at fs 1.98 V and limits the fight current
XP3 X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as XP3 (matched, separate instance)
XP4 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
*
* --- output inverter on VDD
* nfet: W min, L=0.5 drives about 3 fF (inv_1 input and wire) in ns; longer L limits crowbar
* current while X rises through the weak pull-up
XN5 OSC X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* pfet: W=0.84 with L=0.5 balances XN5 for a symmetric OSC edge
XP5 OSC X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* dummy inverter input on Y: matches X's load so both latch sides flip alike (duty)
XN6 VSS Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* dummy as XP5, drain and source on VDD
XP6 VDD Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends kt_lshift
