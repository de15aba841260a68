* buffer chain, two levels of instances
.subckt inv a y vdd vss
mp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
mn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends inv

.subckt buf in out vdd vss
xa in mid vdd vss inv
xb mid out vdd vss inv
.ends buf

.subckt chain A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
X1 A LINK VDD VSS buf
X2 LINK Z VDD VSS buf
.ends chain
