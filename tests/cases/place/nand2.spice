* two-input NAND for router tests
.subckt nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A MID VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 MID B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends nand2
