* gus_bit1r1w: DICE bit cell, one write port, one differential read port
.subckt gus_bit1r1w WWL RWL WBL WBL_B RBL RBL_B VDD VSS
*.PININFO WWL:I RWL:I WBL:I WBL_B:I RBL:T RBL_B:T VDD:B VSS:B

* DICE core: Xi has its pMOS gate on X(i-1) and its nMOS gate on X(i+1)
MP0 X0 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 X1 X0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN3 X3 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* write access
* Minimum size, equal to the pull-downs. Passing a parked high level, each is far
* weaker than its pull-down, so a low node stays under 0.3 V while WWL is high.
MA0 X0 WWL WBL VSS sg13_lv_nmos w=0.30u l=0.13u
MA1 X1 WWL WBL_B VSS sg13_lv_nmos w=0.30u l=0.13u
MA2 X2 WWL WBL VSS sg13_lv_nmos w=0.30u l=0.13u
MA3 X3 WWL WBL_B VSS sg13_lv_nmos w=0.30u l=0.13u

* read stacks: RBL falls when D is 0, RBL_B when D is 1
MR0 RBL RWL R0 VSS sg13_lv_nmos w=0.30u l=0.13u
MR1 R0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MR2 RBL_B RWL R1 VSS sg13_lv_nmos w=0.30u l=0.13u
MR3 R1 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends gus_bit1r1w
