* unknown transistor model
.subckt bad A Y VDD VSS
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
mn Y A VSS VSS nch w=0.3u l=0.13u
.ends bad
