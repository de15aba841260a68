* continuation at the top of the file
+ w=0.6u
.subckt bad A Y VDD VSS
.ends bad
