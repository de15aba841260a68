* the same 0.6 um width written five ways
.subckt values A VSS
m1 A A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
m2 A A VSS VSS sg13_lv_nmos w=600n l=130n
m3 A A VSS VSS sg13_lv_nmos w=6e-7 l=1.3e-7
m4 A A VSS VSS sg13_lv_nmos w=600000p l=0.13U
m5 A A VSS VSS sg13_lv_nmos w=0.0006m l=.13u
.ends values
