* instance with one net too few
.subckt inv a y vdd vss
mp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
mn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends inv

.subckt top A Y VDD VSS
x1 A Y VDD inv
.ends top
