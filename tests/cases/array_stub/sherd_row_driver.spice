* Stand-in of the row driver for the array's own tests: 5 fF from VDDA to VSS
.subckt sherd_row_driver A0 A1 A2 WLE_N WL VDDA VSS
C1 VDDA VSS 5f
.ends sherd_row_driver
