* transistor without a length
.subckt bad A Y VDD VSS
mp Y A VDD VDD sg13_lv_pmos w=0.6u
.ends bad
