* two unrelated cells, the last one is taken
.subckt first A VSS
m1 A A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends first

.subckt second B VSS
m1 B B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends second
