* Stand-in of the sense for the array's own tests: 4 fF from VDDA to VSS
.subckt sherd_sense BL DOUT SLEEP VDDA VDD VSS
C1 VDDA VSS 4f
.ends sherd_sense
