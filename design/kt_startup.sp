* kt_startup: stateless, level-sensitive start-up for kt_ptat (R8)
*
* A current comparator on node S:
*   MPC pulls S up with a pfet copy of the core current (gate PG, one mirror unit, ~IU/2);
*   MS1-MS8 pull S down with an nfet copy (gate NG) of about IU/7.
* Running: the pfet copy wins, S sits at VDDB, the inverter MPI/MNI holds T at VSS and the kick
*   (MK1-MK4, a long nfet stack from PG to VSS, gate on T) has its gate at its source: off, fA.
*   (A pfet kick gated by S directly was tried: it cannot pull PG below S + |Vth|, ~1.1 V.)
* Dead or dying: PG rides up with VDDB (its bypass) so the pfet copy dies first, while NG,
*   held by its bypass to VSS, keeps MS conducting: S falls, T rises and the kick pulls PG down
*   until the pfet copy wins again. From a cold ramp (all nodes at 0) S starts low: the same kick.
*   Nothing stores state: it fires whenever the pfet copy (IU/2 capability) can no longer supply
*   the nfet copy (IU/7 at the same NG), i.e. when the mirror current falls below ~0.3 of what
*   NG asks for, and it re-arms after a brown-out.
* Quiescent current: the nfet copy, about 3 nA.
* as/ad = 0.29 W, ps/pd = 2 (W + 0.29), W and L in um.

.subckt kt_startup VDDB VSS PG NG

XMPC S   PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pfet copy: the kt_ptat mirror unit, ~IU/2 when running
XMS1 S   NG MS1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 1 of 8: W 0.5 (W 0.42 fails in the kit's ss section), L 160 in all: ~IU/7, the quiescent current
XMS2 MS1 NG MS2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 2 of 8
XMS3 MS2 NG MS3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 3 of 8
XMS4 MS3 NG MS4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 4 of 8
XMS5 MS4 NG MS5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 5 of 8
XMS6 MS5 NG MS6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 6 of 8
XMS7 MS6 NG MS7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 7 of 8
XMS8 MS7 NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 8 of 8
* inverter S -> T: the kick is an nfet (pulls PG all the way down), so its gate needs S inverted.
* Running: S at VDDB, MPI off (Vsg ~0, pA), MNI holds T at VSS: the kick gate sits at its source.
XMPI T   S  VDDB VDDB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ inverter pull-up, lvt: turns on with S up to ~1 V (a regular pfet needs S < 0.5 V at ss 0 degC: failed the brown-out)
XMNI T   S  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ inverter pull-down: weak (L 8) so the switching point sits high, near 1 V; holds T at VSS while running
XMK1 PG  T  MK1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick 1 of 4: W 0.5, L 80 in all: ~1 uA peak, fA off (gate at source)
XMK2 MK1 T  MK2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick 2 of 4
XMK3 MK2 T  MK3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick 3 of 4
XMK4 MK3 T  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick 4 of 4, source on VSS

CWS  S   VSS 2f $ estimated wire load until drawn
CWT  T   VSS 2f $ estimated wire load until drawn
* S to VSS: outweighs MPI's gate coupling to the n-well (VDDB), so on a cold ramp S stays
* low and the kick fires; it holds no DC state (the copies set S in a few us once they conduct)
XCS  S   VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ ~0.2 pF against the inverter gates' coupling to VDDB
CWM1 MS1 VSS 1f $ estimated wire load until drawn
CWM2 MS2 VSS 1f $ estimated wire load until drawn
CWM3 MS3 VSS 1f $ estimated wire load until drawn
CWM4 MS4 VSS 1f $ estimated wire load until drawn
CWM5 MS5 VSS 1f $ estimated wire load until drawn
CWM6 MS6 VSS 1f $ estimated wire load until drawn
CWM7 MS7 VSS 1f $ estimated wire load until drawn
CWK1 MK1 VSS 1f $ estimated wire load until drawn
CWK2 MK2 VSS 1f $ estimated wire load until drawn
CWK3 MK3 VSS 1f $ estimated wire load until drawn
.ends kt_startup
