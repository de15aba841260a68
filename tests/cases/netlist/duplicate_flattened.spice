* two instance paths that flatten to the same device name
.subckt inv a y vdd vss
mp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends inv

.subckt buf a y vdd vss
xa a y vdd vss inv
.ends buf

.subckt top A Y VDD VSS
x1 A Y VDD VSS buf
x1_xa A Y VDD VSS inv
.ends top
