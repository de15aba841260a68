* cell left open
.subckt inv A Y VDD VSS
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
mn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
