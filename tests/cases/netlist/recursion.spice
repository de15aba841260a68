* two cells that contain each other
.subckt ping A VSS
m1 A A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
x1 A VSS pong
.ends ping

.subckt pong A VSS
x1 A VSS ping
.ends pong
