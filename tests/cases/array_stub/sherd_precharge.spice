* Stand-in of the precharge for the array's own tests: 2 fF from VDDA to VSS
.subckt sherd_precharge BL BLB PRE_N VDDA VSS
C1 VDDA VSS 2f
.ends sherd_precharge
