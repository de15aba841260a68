* an inverter with a second pull-up one grid step longer
.subckt lengths A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=130n
MP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.135u
.ends lengths
