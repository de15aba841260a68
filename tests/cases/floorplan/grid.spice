* three rows of four devices in series, each named by row and place
.subckt grid A B C D E F G H VDD VSS
M00 A1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M01 A2 B A1 VSS sg13_lv_nmos w=0.30u l=0.13u
M02 A3 C A2 VSS sg13_lv_nmos w=0.30u l=0.13u
M03 VSS D A3 VSS sg13_lv_nmos w=0.30u l=0.13u
M10 B1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
M11 B2 B B1 VSS sg13_lv_nmos w=0.30u l=0.13u
M12 B3 E B2 VSS sg13_lv_nmos w=0.30u l=0.13u
M13 VSS D B3 VSS sg13_lv_nmos w=0.30u l=0.13u
M20 C1 F VDD VDD sg13_lv_pmos w=0.30u l=0.13u
M21 C2 G C1 VDD sg13_lv_pmos w=0.30u l=0.13u
M22 C3 C C2 VDD sg13_lv_pmos w=0.30u l=0.13u
M23 VDD H C3 VDD sg13_lv_pmos w=0.30u l=0.13u
.ends grid
