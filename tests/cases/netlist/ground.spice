* node 0 is global and keeps its name inside an instance
.subckt tie A
m1 A A 0 0 sg13_lv_nmos w=0.3u l=0.13u
.ends tie

.subckt top A
x1 A tie
.ends top
