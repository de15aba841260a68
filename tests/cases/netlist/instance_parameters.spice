* parameters on an instance
.subckt inv a y vdd vss
mp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends inv

.subckt top A Y VDD VSS
x1 A Y VDD VSS inv w=1u
.ends top
