* kt_startup: stateless start-up for kt_ptat

.subckt kt_startup VDDB VSS PG NG

* The kick runs whenever a pfet copy of the core current (MPC on PG) is weaker than an nfet
* copy on NG plus half the kick. It holds no state, so it fires again after a brown-out, and
* the kick is current-limited by the series pfet stack ML1-ML20 (about 17 nA, the only
* absolute current in the block).

* sense node S
* MPC sits in triode with S held by CS, so its gate capacitance to S keeps PG from following
* VDDB ripple. W 0.8 L 16 carries 1.03 to 1.22 units of mirror current at 0 degC over the
* corners; a smaller copy carries up to 5 units and releases the kick too early.
XMPC S PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.8 L=16 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ pfet copy of the core current
* W 0.5 because W 0.42 fails in the kit's ss section; L 160 in all gives about IU/7.
XMS1 S NG MS1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, quiescent current
XMS2 MS1 NG MS2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 2 of 8
XMS3 MS2 NG MS3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 3 of 8
XMS4 MS3 NG MS4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 4 of 8
XMS5 MS4 NG MS5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 5 of 8
XMS6 MS5 NG MS6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 6 of 8
XMS7 MS6 NG MS7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 7 of 8
XMS8 MS7 NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nfet copy, 8 of 8
* 1.5 kick units: with 2 the threshold grew faster than the kicked core and stuck at ff 1.98 V.
XMSKA S T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ release threshold, one kick unit
XMSKB1 S T MSKB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ release threshold, half unit (two in series)
XMSKB2 MSKB T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ release threshold, half unit
* CS outweighs MPI's gate coupling to the n-well, so S starts low on a cold ramp.
XCS  S   VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ S to VSS, about 0.2 pF

* kick enable E = not S
XMPI E S VDDB VDDB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt, so that it turns on with S up to about 1 V (brown-out)
XMNI E S EN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down switch
* The NG copy MG1-MG8 bounds what a stuck-high E draws through MNI to a few nA.
XMG1 EN NG MG1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 1 of 8
XMG2 MG1 NG MG2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 2 of 8
XMG3 MG2 NG MG3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 3 of 8
XMG4 MG3 NG MG4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 4 of 8
XMG5 MG4 NG MG5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 5 of 8
XMG6 MG5 NG MG6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 6 of 8
XMG7 MG6 NG MG7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 7 of 8
XMG8 MG7 NG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pull-down limit, 8 of 8

* EB = not E
XMP2 EB E VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L 4: a few uA at most while E crosses mid-rail
XMN2 EB E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58

* limiter into the kick diode T
* Twenty W 0.42 L 20 pfets in series carry about 17 nA, within 15% over the corners at 1.62 V.
XML1 ML1 EB VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 1 of 20
XML2 ML2 EB ML1 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 2 of 20
XML3 ML3 EB ML2 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 3 of 20
XML4 ML4 EB ML3 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 4 of 20
XML5 ML5 EB ML4 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 5 of 20
XML6 ML6 EB ML5 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 6 of 20
XML7 ML7 EB ML6 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 7 of 20
XML8 ML8 EB ML7 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 8 of 20
XML9 ML9 EB ML8 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 9 of 20
XML10 ML10 EB ML9 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 10 of 20
XML11 ML11 EB ML10 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 11 of 20
XML12 ML12 EB ML11 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 12 of 20
XML13 ML13 EB ML12 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 13 of 20
XML14 ML14 EB ML13 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 14 of 20
XML15 ML15 EB ML14 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 15 of 20
XML16 ML16 EB ML15 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 16 of 20
XML17 ML17 EB ML16 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 17 of 20
XML18 ML18 EB ML17 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 18 of 20
XML19 ML19 EB ML18 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 19 of 20
XML20 T EB ML19 VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ limiter, 20 of 20
* Five diode units, so that the kick MK carries I_R/5 (about 3.4 nA).
XMD1 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode, 1 of 5
XMD2 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode, 2 of 5
XMD3 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode, 3 of 5
XMD4 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode, 4 of 5
XMD5 T T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick diode, 5 of 5
XMKD T EB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ holds T at VSS while running, so the kick's gate sits at its source

* kick and assist
* Held on, the kick raises I(VDDB) to about 2.2 times its running value at tt 0 degC.
XMK PG T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ kick, one diode unit, long
* The assist pulls PG down to about |Vth| while NG is dead, then turns off (Vsg < 0).
XMA AX NG PG VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ assist pfet, source on PG, gate on NG
XMAS AX E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ assist switch, open whenever the kick is off

.ends kt_startup
