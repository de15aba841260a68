* inverter with mixed case, a continuation and an inline comment
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Mn Y A vss VSS SG13_LV_NMOS
+ w=300n l = 1.3e-7 m=2 ; two in parallel
.ENDS inv
