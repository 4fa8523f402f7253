* kt_ptat: self-cascode PTAT current source

.subckt kt_ptat VDDB VSS IU_RAIL IU_RING PG NG

* Ratios are separate unit instances, never m, so that each unit draws its own mismatch.
* Moderate inversion in pair A holds the loop gain under 1 at the design point, so the loop is
* stable but settles slowly after a kick. IU moves about 0.01%/pA with stray current on PG and
* 9%/mV with VX - VY, so junction area on PG, VX and VY is kept small.

* pair A: S1/S2 = 2, IU set here
* Each unit is two W 1.65 L 20 devices in series, because the models stop at L 20.
XM1a1 NG NG M1A VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 1, upper half
XM1a2 M1A NG VX VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 1, lower half
XM1b1 NG NG M1B VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 2, upper half
XM1b2 M1B NG VX VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 2, lower half
XM2a VX NG M2M VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ bottom, upper half; triode at Vds = VX, sinks 1.5 IU
XM2b M2M NG VSS VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ bottom, lower half

* pair B: S3/S4 = 4, VY = UT ln 7
* Unit W 8 L 8: W/L 1 keeps both in deep weak inversion, and 64 um2 a unit holds VY's offset
* to about 0.47 mV.
XM3a NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 1 of 4
XM3b NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 2 of 4
XM3c NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 3 of 4
XM3d NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 4 of 4
XM4  VY NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ bottom, sinks 1.5 IU

* VY-to-VX copy
* Four W 3.13 L 20 units a side in series: 250 um2 for about 0.30 mV of offset, and the low W/L
* lifts Vgs so that the Y stack keeps its headroom at ff, 85 degC, 1.98 V.
XMCY1 DY NC MCY1 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, top unit, I/2
XMCY2 MCY1 NC MCY2 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, unit 2 of 4
XMCY3 MCY2 NC MCY3 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, unit 3 of 4
XMCY4 MCY3 NC VY VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, unit 4 of 4
XMCX1 DX NC MCX1 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, top unit, I/2
XMCX2 MCX1 NC MCX2 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, unit 2 of 4
XMCX3 MCX2 NC MCX3 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, unit 3 of 4
XMCX4 MCX3 NC VX VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, unit 4 of 4, holds VX at VY

* copy cascodes, gates on NG
* W/L 2 leaves the copy its Vds at the cold corners, and W 10 a side keeps XNCX's drain junction
* on PG small. Without them DIBL on MCX moved IU by 10% over 1.62 to 1.98 V. The halves are
* placed XNCYa XNCXa XNCXb XNCYb, common-centroid.
XNCYa NC NG DY VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ Y cascode, half of W 10
XNCYb NC NG DY VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ Y cascode, other half
XNCXa PG NG DX VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ X cascode, half of W 10, drives PG
XNCXb PG NG DX VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ X cascode, other half

* mirror units
* pfet_01v8 W 2 L 20 (40 um2): the copy's offset is mostly the P3/P5 current ratio, so area here
* buys copy accuracy.
XP1a PXA PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair A branch, 1 of 2
XP1b PXA PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair A branch, 2 of 2
XP2a PXB PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair B branch, 1 of 2
XP2b PXB PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair B branch, 2 of 2
XP3  PXY PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy Y branch, I/2
XP5  PX5 PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reference unit, I/2
XP4a PXR PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ IU_RING, 1 of 2
XP4b PXR PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ IU_RING, 2 of 2
* W 3 L 12 is fitted to source IU, because narrow-width and length effects make plain W scaling
* from the unit wrong. No cascode, so that the rail keeps its headroom.
XP6  IU_RAIL PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=3 L=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ IU_RAIL source, one long pfet

* self-biased cascodes, gates on PG
* The regular/lvt threshold gap gives each unit a Vsd of about 0.35 V. XC3 and XC5 are W 1.4 halves,
* placed XC3a XC5a XC5b XC3b between the XC4 pair.
XC1a NG  PG  PXA VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair A, 1 of 2
XC1b NG  PG  PXA VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair A, 2 of 2
XC2a NB  PG  PXB VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair B, 1 of 2
XC2b NB  PG  PXB VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair B, 2 of 2
XC3a NC  PG  PXY VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ copy Y, half of W 2.8
XC3b NC  PG  PXY VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ copy Y, other half
XC5a PG  PG  PX5 VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ reference diode, half of W 2.8
XC5b PG  PG  PX5 VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ reference diode, other half
XC4a IU_RING PG  PXR VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ IU_RING, 1 of 2
XC4b IU_RING PG  PXR VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ IU_RING, 2 of 2

* bypass
* The MIM generator draws at most 30 um a side, so the 2.4 pF on PG is two units.
XCPGA PG VDDB sky130_fd_pr__cap_mim_m3_1 W=25 L=24.5 $ PG to VDDB, 1 of 2
XCPGB PG VDDB sky130_fd_pr__cap_mim_m3_1 W=25 L=24.5 $ PG to VDDB, 2 of 2
XCNG NG  VSS  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ NG to VSS, about 0.2 pF

* charge return on DX
* A rise of VDDB pulls charge through PG's capacitance to VSS-side nets (wiring, XNCX's drain,
* the cascodes' overlap), and the loop, with its gain of 0.8, turns it into five times that
* charge of extra mirror current, decaying over about 0.25 ms. XCDX puts the same charge into
* DX, where it leaves through XNCX and so is taken off PG's sink. XCDXH holds DX so that the
* rail's fast edges reach XNCX's source as millivolts, not tens of millivolts.
XCDX VDDB DX sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 $ about 40 fF, matched to PG's drawn charge path
XCDXH DX VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ about 0.4 pF, DX's ripple under 10 mV

.ends kt_ptat
