* a .subckt opened inside another
.subckt outer A VSS
.subckt inner A VSS
m1 A A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends inner
.ends outer
