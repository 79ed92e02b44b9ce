* Stand-in of the write driver for the array's own tests: 3 fF from VDDA to VSS
.subckt sherd_write_driver BL BLB DIN WRITE VDDA VSS
C1 VDDA VSS 3f
.ends sherd_write_driver
