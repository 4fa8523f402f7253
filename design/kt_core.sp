* kt_core: kavel-therm analog core

* VDDB feeds only DC bias, so its current with the kick off is the core current. VDD feeds the
* follower's drain and the level shifter. Both tie to the 1.8 V rail outside the core, and VREG
* is a probe pin that must never be loaded.
.subckt kt_core VDDB VDD VSS OSC VREG
XPTAT VDDBF VSS IU_RAIL IU_RING PG NG kt_ptat
XSTART VDDBF VSS PG NG kt_startup
XRAIL VDD VSS IU_RAIL VREG kt_rail
XRING VREG VSS IU_RING RO kt_ring
XLS VREG VDD VSS RO OSC kt_lshift

* bias supply filter
* Rail edges kick the start-up's S node, which holds PG back through MPC's gate, and the PTAT's
* slow loop turns the kicks into a lasting shift of IU. XRF and XCF smooth VDDBF to a time
* constant of about 1.3 us. XRF drops about 15 mV, which comes off XP6's headroom at fs, so it
* must not be made longer.
XRF VDDBF VSS VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 0.2 Mohm, gate on VSS
XCFA VDDBF VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 $ VDDBF to VSS, 1 of 4
XCFB VDDBF VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 $ VDDBF to VSS, 2 of 4
XCFC VDDBF VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 $ VDDBF to VSS, 3 of 4
XCFD VDDBF VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 $ VDDBF to VSS, 4 of 4
.ends kt_core
