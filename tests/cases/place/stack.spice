* two nMOS in series; their middle net has no other terminal
.subckt stack A B Y VSS
MN0 Y A MID VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 MID B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends stack
