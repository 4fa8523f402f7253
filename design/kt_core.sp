* kt_core: kavel-therm analog core

* VDDB feeds only DC bias, so its current with the kick off is the core current. VDD feeds the
* follower's drain and the level shifter. Both tie to the 1.8 V rail outside the core, and VREG
* is a probe pin that must never be loaded.
.subckt kt_core VDDB VDD VSS OSC VREG
XPTAT VDDB VSS IU_RAIL IU_RING PG NG kt_ptat
XSTART VDDB VSS PG NG kt_startup
XRAIL VDD VSS IU_RAIL VREG kt_rail
XRING VREG VSS IU_RING RO kt_ring
XLS VREG VDD VSS RO OSC kt_lshift
.ends kt_core
