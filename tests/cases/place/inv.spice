* small inverter for solver tests
.subckt inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends inv
