* transistor without a width
.subckt bad A Y VDD VSS
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
mn Y A VSS VSS sg13_lv_nmos
+ l=0.13u
.ends bad
