* 0.28 um is narrower than a contact with its Activ enclosure
.subckt narrow A Y VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.28u l=0.13u
.ends narrow
