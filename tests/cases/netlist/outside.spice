* a device before any .subckt
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.subckt bad A Y VDD VSS
.ends bad
