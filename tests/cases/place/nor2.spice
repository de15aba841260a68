* two-input NOR: the pull-downs share both their nets, so either can face the other with Y or VSS
.subckt nor2 A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 MID A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 Y B MID VDD sg13_lv_pmos w=0.30u l=0.13u
.ends nor2
