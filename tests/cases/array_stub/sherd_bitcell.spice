* Stand-in of the bitcell for the array's own tests: 1 fF and 1 GOhm from its supply to VSS, Q pulled to the
* supply and QB to VSS, whatever the cell is meant to hold
.subckt sherd_bitcell BL BLB WL VDD VSS
C1 VDD VSS 1f
R1 VDD VSS 1e9
R2 VDD q 1e6
R3 qb VSS 1e6
.ends sherd_bitcell
