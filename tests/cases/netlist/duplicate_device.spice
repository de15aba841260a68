* the same name twice, in different case
.subckt bad A Y VDD VSS
M1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
m1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bad
