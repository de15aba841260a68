* two pull-downs whose drains are a sensitive pair, both sourced from VSS
.subckt pair A B X0 X2 VSS
MN0 X0 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 X2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends pair
