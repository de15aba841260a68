.subckt gus_bit1r1w WWL RWL WBL WBL_B RBL RBL_B VDD VSS
MP0 X0 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
C0 X0 VSS 0.1f
.ends gus_bit1r1w
