* transistor with three terminals
.subckt bad A Y VDD VSS
mp Y A VDD sg13_lv_pmos w=0.6u l=0.13u
.ends bad
