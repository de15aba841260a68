* the top cell comes before the cells it uses
.subckt chain A Z VDD VSS
X1 A LINK VDD VSS buf
X2 LINK Z VDD VSS buf
.ends chain

.subckt buf in out vdd vss
mp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
mn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends buf
