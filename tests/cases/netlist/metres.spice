* width without a suffix is read in metres
.subckt bad A Y VDD VSS
mp Y A VDD VDD sg13_lv_pmos w=0.6 l=0.13u
.ends bad
