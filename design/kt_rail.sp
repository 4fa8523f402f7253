* kt_rail: the local ring rail near 1.0 V (VREG) for kavel-therm.
* IU_RAIL (about 20 nA, sourced from kt_ptat's long-L pfet) runs down two diode-connected
* nfet_01v8 in series; their stack sets VG, the gate of an nfet_01v8_lvt source follower whose
* drain is VDD and whose source is VREG. The follower sits in an isolated p-well (deep n-well in
* layout) with its body on VREG, so it has no body effect (R2). The follower only sources: VREG
* relaxes down through its own load (the ring, restoring inverters).
* Operating point (`signoff sim signoff/kavel_therm_dc.toml oppoint`, ss, sf and fs at 0 degC,
* 1.62 V): VG 1.374 / 1.246 / 1.404 V, VREG 0.971 / 0.890 / 0.983 V; the IU_RAIL pfet keeps
* 0.152 / 0.280 / 0.122 V beyond its knee (R2 asks 0.1 V; the fs corner is the tallest).
.subckt kt_rail VDD VSS IU_RAIL VREG
* Diode stack: narrow (W 0.6) and long L put each diode near threshold at 20 nA, so two of them
* lift VG to about 1.3 V; long L also keeps their own mismatch and leakage small. W 0.42 put VG
* at 1.432 V at fs, 0 degC, leaving the IU_RAIL pfet 0.094 V beyond its knee; W 0.6 lowers VG
* by 28 mV there.
XD1 IU_RAIL IU_RAIL MID VSS sky130_fd_pr__nfet_01v8 W=0.6 L=16 as=0.174 ad=0.174 ps=1.78 pd=1.78
XD2 MID MID VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=16 as=0.174 ad=0.174 ps=1.78 pd=1.78
* Follower: W/L = 8/8 puts it in weak inversion at the ring's 60 to 100 nA, Vgs about 0.37 V,
* so VREG sits 0.95 V at tt; L = 8 keeps DIBL to about 2 mV of VREG over the 1.62 to 1.98 V step.
XF VDD IU_RAIL VREG VREG sky130_fd_pr__nfet_01v8_lvt W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* VREG decoupling: 30 x 30 um MIM (about 1.8 pF) holds the rail against the ring's and the
* restoring inverters' switching charge; drawn over the devices, so it costs no area.
XCR VREG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* VG filter: 10 x 10 um MIM (about 0.2 pF) against the follower's Cgd coupling of VDD ripple;
* with the diodes' about 2 MOhm at 20 nA it corners near 0.4 MHz, under the 1 MHz ripple.
XCG IU_RAIL VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends kt_rail
