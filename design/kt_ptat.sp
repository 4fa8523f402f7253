* kt_ptat: subthreshold self-cascode PTAT unit current IU for kavel-therm (SKY130)
*
* Core (three current-determining branches and one copy branch, all fed by one mirror):
*   pair B (M3 top, M4 bottom, gate NB, diode): weak inversion, so
*     VY = UT ln(1 + 1.5 S3/S4)      (M4 also sinks the I/2 of copy MCY)
*   copy (MCY diode on VY, MCX on VX, common gate NC, equal currents I/2): VX = VY
*   pair A (M1 top, M2 bottom, gate NG, diode): with VX held at VY it runs in moderate
*     inversion and its current is IU = IS1 F(u), F(u+vy) - F(u) = 1.5 (S1/S2) F(u),
*     IS1 = 2 n mu Cox UT^2 S1: IU ~ mu UT^2, set by S1 and the two ratios.
*   MCX's current, mirrored from PG, feeds every branch. In weak inversion pair A alone would
*     sit at VX = UT ln 4 < VY = UT ln 7, so MCX out-conducts MCY and the current grows (loop
*     gain ~1.4); moderate inversion in pair A brings the gain to 1 at the design point. The
*     gain stays near 1 there, so the loop settles slowly (~150 us after a kick).
*   IU moves ~9%/mV with VX - VY, and ~0.01%/pA with any stray current on PG (the reference
*     node): junction leakage on PG, VX and VY is what R6 has to bound at ff, 85 degC.
* Mirror: pfet_01v8 units (W 2 L 20, I/2 each) under pfet_01v8_lvt cascodes whose gates sit on
*   PG: the regular/lvt threshold gap is the cascode bias and puts each unit ~0.35 V from VDDB.
*   (A separate bias diode was tried first: its node, bypassed to VDDB, made a second dead state.)
* Branch currents: A = I, B = I, copy Y = I/2, copy X (PG) = I/2, ring = I, rail = I:
*   5 I from VDDB.
* Ratios are separate unit instances (no m, no mult) so each draws its own mismatch.
* as/ad = 0.29 W, ps/pd = 2 (W + 0.29), W and L in um.

.subckt kt_ptat VDDB VSS IU_RAIL IU_RING PG NG

* ---- pair A: M1 top (2 units), M2 bottom (1 unit); a unit is two W 1.65 L 20 devices in series
* (effective W/L 0.041, 66 um2, bin W[1,3) L[8,20]): M2 near IC 1 at IU 20 nA, so IU ~ mu UT^2
XM1a1 NG NG M1A VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 1 of 2, upper half: S1/S2 = 2 sets u
XM1a2 M1A NG VX VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 1 of 2, lower half
XM1b1 NG NG M1B VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 2 of 2, upper half
XM1b2 M1B NG VX VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ top unit 2 of 2, lower half
XM2a VX NG M2M VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ bottom, upper half: triode at Vds = VX, sinks I + I/2
XM2b M2M NG VSS VSS sky130_fd_pr__nfet_01v8 W=1.65 L=20 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 $ bottom, lower half

* ---- pair B: M3 top (4 units), M4 bottom (1 unit); unit W 8 L 8 (64 um2), bin W[7,..) L[8,20]:
* M3/M4 threshold mismatch lands on VY directly, sigma 3.356 mV x sqrt(1/256 + 1/64) = 0.47 mV
* unit W/L 1 keeps M3 at IC ~0.01 and M4 at ~0.06: deep weak inversion, VY independent of I
XM3a NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 1 of 4: S3/S4 = 4 -> VY = UT ln 7
XM3b NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 2 of 4
XM3c NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 3 of 4
XM3d NB NB VY VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ top unit 4 of 4
XM4  VY NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ bottom: sinks I + I/2

* ---- VY-to-VX copy: each side four W 3.13 L 20 units in series (250 um2 a side, as before, so
* sigma(Vos) = sqrt2 x 3.356 mV/sqrt(250) = 0.30 mV, R7). W/L 0.039 lifts Vgs by about 0.14 V over
* one W 12.5 L 20 device: that is the Y stack's headroom when hot (R15). With one device, ff 85 degC
* 1.98 V left XNCY 0.022 V beyond its knee (NC - VY = 0.363 V for both stack devices); now about 0.26
* and 0.24 V of Vds for XNCY and the copy (scratch operating point at ff, ss, sf, fs)
XMCY1 DY NC MCY1 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, top unit (gate on NC, above its cascode), I/2
XMCY2 MCY1 NC MCY2 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, unit 2 of 4
XMCY3 MCY2 NC MCY3 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, unit 3 of 4
XMCY4 MCY3 NC VY VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy diode, unit 4 of 4: NC = VY + Vgs
XMCX1 DX NC MCX1 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, top unit, I/2
XMCX2 MCX1 NC MCX2 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, unit 2 of 4
XMCX3 MCX2 NC MCX3 VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, unit 3 of 4
XMCX4 MCX3 NC VX VSS sky130_fd_pr__nfet_01v8 W=3.13 L=20 as=0.9077 ad=0.9077 ps=6.84 pd=6.84 $ copy follower, unit 4 of 4: holds VX at VY
* copy cascodes, nfet_01v8_lvt W 10 L 5, gates on NG: DX = DY = NG - Vgs(lvt). W/L 2 (W 16 L 16
* before) lowers their Vgs, so the copy keeps about 0.22 V of Vds at the cold corners and MCX's Vds
* no longer follows PG (without cascodes DIBL on MCX moved VX by 1.2 mV and IU by 10% over 1.62-1.98 V).
* W 10 rather than 20 cuts XNCX's drain junction on PG (leakage, R6); W 5 L 2.5 left the copy 0.103 V.
* Each is drawn as two W 5 halves in one row, XNCYa XNCXa XNCXb XNCYb, so the pair is common-centroid.
XNCYa NC NG DY VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ copy Y cascode, half of W 10: split for common-centroid matching
XNCYb NC NG DY VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ copy Y cascode, other half
XNCXa PG NG DX VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ copy X cascode, half of W 10: drives PG, matched to XNCY, split likewise
XNCXb PG NG DX VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ copy X cascode, other half

* ---- pfet_01v8 mirror units: W 2 L 20 (bin W[1,3) L[8,20]), 40 um2: sigma(Vth) 0.9 mV; the copy's
* offset is mostly the P3/P5 current ratio (nUT x dI/I), so area here buys copy accuracy (R7)
XP1a PXA PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair A branch unit 1 of 2
XP1b PXA PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair A branch unit 2 of 2
XP2a PXB PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair B branch unit 1 of 2
XP2b PXB PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair B branch unit 2 of 2
XP3  PXY PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy Y branch, I/2
XP5  PX5 PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reference unit (PG diode via cascode), I/2
XP4a PXR PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ IU_RING unit 1 of 2
XP4b PXR PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ IU_RING unit 2 of 2
* IU_RAIL: one long-L pfet (R2), W 3 L 12 (bin W[3,5) L[8,20]), fitted to source IU: narrow-width and length effects make plain W scaling from the unit wrong
XP6  IU_RAIL PG VDDB VDDB sky130_fd_pr__pfet_01v8 W=3 L=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ rail source: no cascode, Vsd >= 0.17 V with the pin at 1.45 V

* ---- pfet_01v8_lvt cascodes W 2.8 L 4, gates on PG (self-biased cascode): each unit then has
* Vsd = Vsg(pfet_01v8) - Vsg(pfet_01v8_lvt) ~ 0.35 V, the threshold gap; L 4 for low DIBL.
* XC3 and XC5 are W 1.4 halves, drawn XC3a XC5a XC5b XC3b between the XC4 pair.
XC1a NG  PG  PXA VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair A cascode 1 of 2
XC1b NG  PG  PXA VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair A cascode 2 of 2
XC2a NB  PG  PXB VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair B cascode 1 of 2
XC2b NB  PG  PXB VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ pair B cascode 2 of 2
XC3a NC  PG  PXY VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ copy Y cascode, half of W 2.8: split for common-centroid matching with XC5
XC3b NC  PG  PXY VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ copy Y cascode, other half
XC5a PG  PG  PX5 VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ reference cascode, diode, half of W 2.8: PG on its drain and gate, P5 sees the same Vsd as every unit
XC5b PG  PG  PX5 VDDB sky130_fd_pr__pfet_01v8_lvt W=1.4 L=4 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ reference cascode, other half
XC4a IU_RING PG  PXR VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ IU_RING cascode 1 of 2: rout
XC4b IU_RING PG  PXR VDDB sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ IU_RING cascode 2 of 2

* ---- bypass (R5): MIM, about 2 fF/um2; the pfet gates (8 x 40 um2) add their own capacitance to VDDB
XCPGA PG VDDB sky130_fd_pr__cap_mim_m3_1 W=25 L=24.5 $ PG to VDDB, unit 1 of 2: the generator draws at most 30 um a side (R18), so the ~2.4 pF bypass is two 612.5 um2 units; 0.8 pF let the ripple shift reach 0.53 degC at ss (doc/attempts.md, ripple_shift)
XCPGB PG VDDB sky130_fd_pr__cap_mim_m3_1 W=25 L=24.5 $ PG to VDDB, unit 2 of 2
XCNG NG  VSS  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ NG to VSS, ~0.2 pF

.ends kt_ptat
