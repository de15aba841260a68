* gus_bit1r1w parked write bitlines: WWL high for 2 ns with WBL and WBL_B at VDD

.param vdd=1.2

vdd vdd 0 {vdd}
vwbl wbl 0 {vdd}
vwbl_b wbl_b 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vrbl_b rbl_b 0 {vdd}

* WWL at 50% from 0.5 ns to 2.5 ns
vwwl wwl 0 pulse(0 {vdd} 0.475n 50p 50p 1.95n 100n)

* xdut0 holds D=0, xdut1 holds D=1
xdut0 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
xdut1 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w

* The DICE has no power-up state, so each instance is started in its own.
.ic v(xdut0.x0)=0 v(xdut0.x1)={vdd} v(xdut0.x2)=0 v(xdut0.x3)={vdd}
.ic v(xdut1.x0)={vdd} v(xdut1.x1)=0 v(xdut1.x2)={vdd} v(xdut1.x3)=0

.tran 5p 4.5n

* low nodes while WWL is high
.meas tran low_d0_x0 max v(xdut0.x0) from=0.5n to=2.5n
.meas tran low_d0_x2 max v(xdut0.x2) from=0.5n to=2.5n
.meas tran low_d1_x1 max v(xdut1.x1) from=0.5n to=2.5n
.meas tran low_d1_x3 max v(xdut1.x3) from=0.5n to=2.5n
.meas tran low_d0 param='max(low_d0_x0, low_d0_x2)'
.meas tran low_d1 param='max(low_d1_x1, low_d1_x3)'

* stored state 1.9 ns after WWL falls, positive while the value is kept
.meas tran hold_d0 find par('v(xdut0.x1)-v(xdut0.x0)') at=4.4n
.meas tran hold_d1 find par('v(xdut1.x0)-v(xdut1.x1)') at=4.4n

.end
