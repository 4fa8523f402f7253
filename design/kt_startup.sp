* kt_startup: stateless, level-sensitive, current-limited start-up for kt_ptat (R8)
*
* Sense (node S, a current comparator):
*   MPC pulls S up with a pfet copy of the core current (gate PG, a small mirror unit, ~I/2
*     at tt 0 degC; while kicking it also carries the kick's current, which P5 supplies);
*   MS1-MS8 pull S down with an nfet copy on NG (~IU/7, ~2.8 nA): the quiescent current;
*   MSK (1.5 units, gate T) pulls S down only while the kick runs, by 1.5 x the kick current.
*   Kick off when MPC > MS + MSK, i.e. when the core's own pull on PG exceeds MS + 0.5 x kick:
*   the kick holds until the core carries about 60% of its running current, then S snaps high
*   (MSK dies with T), so the release has hysteresis but no stored state.
* Dead or dying: PG rides up with VDDB (its bypass) so the pfet copy dies first, while NG, held
*   by its bypass to VSS, keeps MS conducting: S falls and the kick fires. From a cold ramp (all
*   nodes at 0) S starts low (CS): the same kick. It re-arms after a brown-out.
* Kick (limited): E = S inverted (MPI/MNI), EB = E inverted (MP2/MN2). EB low turns on ML1-ML20,
*   a pfet_01v8 stack whose current I_R (~17 nA at 1.62 V, 0 to 85 degC, all corners; x2.5 at
*   ff 1.98 V) is the only absolute current here. It feeds the diode MD (5 units) on T; the kick
*   MK (1 unit, gate T) sinks I_R/5 ~ 3.4 nA from PG. Held on for good (planted fault kick_late),
*   I(VDDB) at tt 0 degC is ~2.2 x its running value, not the 30 to 100 x of an unlimited kick.
*   Assist MA (pfet, source PG, gate NG): while NG is dead and PG near VDDB it pulls PG down to
*   about |Vth| (~1 V), then turns off (Vsg = PG - NG < 0 once NG is up): PG reaches 1 V in ~40 us, not ~200 us
*   (with PG bypassed by 0.8 pF; it is about 2.4 pF now).
* Running: S at VDDB, E at VSS, EB at VDDB: ML off (Vsg 0), MKD holds T at VSS (the kick's gate at
*   its source, R6), MAS (gate E at VSS) breaks the assist path, MSK is off.
* Quiescent current: the nfet copy MS, about 3 nA (2.9 nA tt 27 degC, 3.8 nA ff 85 degC).
* as/ad = 0.29 W, ps/pd = 2 (W + 0.29), W and L in um.

.subckt kt_startup VDDB VSS PG NG

* ---- sense: the comparator on S
XMPC S PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.8 L=16 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ pfet copy, a third of a mirror unit's area:
* it sits in triode with S held by CS to VSS, so its gate capacitance to S keeps PG from following
* VDDB ripple; at W 2 L 20 that stray raised every mirror output 0.27% within 10 us of 100 mVpp
* (R13). W 0.8 L 16 carries 1.03 to 1.22 x a unit's current at 0 degC over the corners; shorter
* copies of smaller area carry up to 5 x and release the kick too early (start-up 2004 us at sf)
XMS1 S NG MS1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 1 of 8: W 0.5 (W 0.42 fails in the kit's ss section), L 160 in all: ~IU/7, the quiescent current
XMS2 MS1 NG MS2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 2 of 8
XMS3 MS2 NG MS3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 3 of 8
XMS4 MS3 NG MS4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 4 of 8
XMS5 MS4 NG MS5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 5 of 8
XMS6 MS5 NG MS6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 6 of 8
XMS7 MS6 NG MS7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 7 of 8
XMS8 MS7 NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy 8 of 8, source on VSS
XMSKA S T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ release threshold, 1 of 1.5 units: a copy of the kick unit MK (I_R/5), on while T is up
XMSKB1 S T MSKB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ release threshold, the half unit (two in series): MSK = 1.5 x kick, so release needs I_X > MS + kick/2
XMSKB2 MSKB T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ (1.5 not 2: with 2 the threshold grew with I_R faster than the kicked core, stuck at ff 1.98 V)
* S to VSS: outweighs MPI's gate coupling to the n-well (VDDB), so on a cold ramp S stays
* low and the kick fires; it holds no DC state (the copies set S once they conduct)
XCS  S   VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ ~0.2 pF against the inverter gates' coupling to VDDB

* ---- E = S inverted (kick enable); its pull-down is starved by an NG copy
XMPI E S VDDB VDDB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-up, lvt: turns on with S up to ~1 V (a regular pfet needs S < 0.5 V at ss 0 degC: failed the brown-out)
XMNI E S EN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down switch, L 8: holds E at VSS while running
XMG1 EN NG MG1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 1 of 8, an NG copy (~IU/7): it need only beat MPI's leakage, and bounds to a few nA what a stuck-high E draws through MNI
XMG2 MG1 NG MG2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 2 of 8
XMG3 MG2 NG MG3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 3 of 8
XMG4 MG3 NG MG4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 4 of 8
XMG5 MG4 NG MG5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 5 of 8
XMG6 MG5 NG MG6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 6 of 8
XMG7 MG6 NG MG7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 7 of 8
XMG8 MG7 NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit 8 of 8, source on VSS

* ---- EB = E inverted: gates the limiter, holds T at VSS while running
XMP2 EB E VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L 4: a few uA at most while E crosses mid-rail, never static
XMN2 EB E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ L 4, as MP2

* ---- limiter: I_R from VDDB into the diode T, only while EB is low
XML1 ML1 EB VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 1 of 20: pfet_01v8 W 0.42 L 20 at Vsg = VDDB carries ~350 nA alone at 1.62 V; 20 in series ~17 nA, within 15% over the corners at 1.62 V (high Vth, strong inversion)
XML2 ML2 EB ML1 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 2 of 20
XML3 ML3 EB ML2 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 3 of 20
XML4 ML4 EB ML3 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 4 of 20
XML5 ML5 EB ML4 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 5 of 20
XML6 ML6 EB ML5 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 6 of 20
XML7 ML7 EB ML6 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 7 of 20
XML8 ML8 EB ML7 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 8 of 20
XML9 ML9 EB ML8 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 9 of 20
XML10 ML10 EB ML9 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 10 of 20
XML11 ML11 EB ML10 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 11 of 20
XML12 ML12 EB ML11 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 12 of 20
XML13 ML13 EB ML12 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 13 of 20
XML14 ML14 EB ML13 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 14 of 20
XML15 ML15 EB ML14 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 15 of 20
XML16 ML16 EB ML15 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 16 of 20
XML17 ML17 EB ML16 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 17 of 20
XML18 ML18 EB ML17 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 18 of 20
XML19 ML19 EB ML18 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 19 of 20
XML20 T EB ML19 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter 20 of 20, drain on T
XMD1 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode 1 of 5 (units in parallel): T ~0.6 V at I_R; 5 units so MK carries I_R/5
XMD2 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode 2 of 5
XMD3 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode 3 of 5
XMD4 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode 4 of 5
XMD5 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode 5 of 5
XMKD T EB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ holds T at VSS while running (EB high): the kick's gate at its source, fA (R6)

* ---- the kick and its assist
XMK PG T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick: one diode unit, I_R/5 ~ 3.4 nA from PG (tt 0 degC), long; 5.3 nA (I_R/4) held on gave 2.7 x
XMA AX NG PG VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ assist: on only while PG - NG > |Vth| (NG dead, PG near VDDB), off at every running point (Vsg < 0)
XMAS AX E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ assist switch: breaks the path whenever the kick is off (gate E at its source)

.ends kt_startup
