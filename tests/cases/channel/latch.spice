* cross-coupled inverters: Q and QB each need a track of the channel between the rows
.subckt latch VDD VSS
*.PININFO VDD:B VSS:B
MN0 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends latch
