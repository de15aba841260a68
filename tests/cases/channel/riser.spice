* A rises from the nMOS row inside the span of B, and B falls from the pMOS row inside the span of A
.subckt riser RWL WBL VDD VSS
*.PININFO RWL:I WBL:B VDD:B VSS:B
MN0 A B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 A RWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 WBL A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 X B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 B RWL X VDD sg13_lv_pmos w=0.30u l=0.13u
MP2 B A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends riser
