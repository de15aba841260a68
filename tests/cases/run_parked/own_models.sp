* parked bench that loads its own models
.lib cornerMOSlv.lib mos_tt
vdd vdd 0 {vdd}
xdut0 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
.tran 5p 7.5n
.end
