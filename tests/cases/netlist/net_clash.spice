* an outer net named like a flattened inner one
.subckt buf a y vdd vss
mp mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
mn y mid vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends buf

.subckt top A Y VDD VSS
mn X1_MID A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
x1 A Y VDD VSS buf
.ends top
