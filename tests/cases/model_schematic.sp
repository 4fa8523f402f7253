* model bench test schematic: the core's block calls
.subckt kt_core VDDB VDD VSS OSC VREG
XPTAT VDDB VSS IU_RAIL IU_RING PG NG kt_ptat
XRING VREG VSS IU_RING RO kt_ring
XLS VREG VDD VSS RO OSC kt_lshift
.ends kt_core
