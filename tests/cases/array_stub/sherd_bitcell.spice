* Stand-in of the bitcell for the array's own tests: 1 fF and 1 GOhm from its supply to VSS
.subckt sherd_bitcell BL BLB WL VDD VSS
C1 VDD VSS 1f
R1 VDD VSS 1e9
.ends sherd_bitcell
