* sherd_bitcell
.subckt sherd_bitcell BL BLB WL VDD VSS
XPD0 Q QB VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XPD1 QB Q VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XPU0 Q QB VDD VDD sg13_lv_pmos w=0.150u l=0.130u ng=1
XPU1 QB Q VDD VDD sg13_lv_pmos w=0.150u l=0.130u ng=1
XAX0 BL WL Q VSS sg13_lv_nmos w=0.200u l=0.130u ng=1
XAX1 BLB WL QB VSS sg13_lv_nmos w=0.200u l=0.130u ng=1
.ends sherd_bitcell
