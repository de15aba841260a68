* a resistor
.subckt bad A Y VDD VSS
mp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
r1 Y VSS 10k
.ends bad
