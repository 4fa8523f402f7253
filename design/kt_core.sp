* kt_core: the kavel-therm analog core, the five blocks joined.
* VDDB feeds only DC bias (PTAT source, start-up, the rail's diode stack): its current, with the
* kick off, is the core current. VDD feeds the rail follower's drain and the level shifter. Both
* tie to the one 1.8 V rail outside; benches meter each through its own 0 V source. VREG is a
* probe pin, never loaded.
.subckt kt_core VDDB VDD VSS OSC VREG
XPTAT VDDB VSS IU_RAIL IU_RING PG NG kt_ptat
XSTART VDDB VSS PG NG kt_startup
XRAIL VDD VSS IU_RAIL VREG kt_rail
XRING VREG VSS IU_RING RO kt_ring
XLS VREG VDD VSS RO OSC kt_lshift
.ends kt_core
