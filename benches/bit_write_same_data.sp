* gus_bit1r1w write of the stored value: WWL high for 5 ns with WBL and WBL_B at the value each cell holds

.param vdd=1.2

vdd vdd 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vrbl_b rbl_b 0 {vdd}

* xdut0 holds D=0 and takes 0, xdut1 holds D=1 and takes 1
vwbl0 wbl0 0 0
vwbl0_b wbl0_b 0 {vdd}
vwbl1 wbl1 0 {vdd}
vwbl1_b wbl1_b 0 0

* WWL at 50% from 0.5 ns to 5.5 ns, the low half of a 10 ns clock
vwwl wwl 0 pulse(0 {vdd} 0.475n 50p 50p 4.95n 100n)

xdut0 wwl rwl wbl0 wbl0_b rbl rbl_b vdd 0 gus_bit1r1w
xdut1 wwl rwl wbl1 wbl1_b rbl rbl_b vdd 0 gus_bit1r1w

* The DICE has no power-up state, so each instance is started in its own.
.ic v(xdut0.x0)=0 v(xdut0.x1)={vdd} v(xdut0.x2)=0 v(xdut0.x3)={vdd}
.ic v(xdut1.x0)={vdd} v(xdut1.x1)=0 v(xdut1.x2)={vdd} v(xdut1.x3)=0

.tran 5p 7.5n

* low and high nodes from the start of the WWL rise to 0.1 ns after its fall ends
.meas tran low_d0_x0 max v(xdut0.x0) from=0.475n to=5.625n
.meas tran low_d0_x2 max v(xdut0.x2) from=0.475n to=5.625n
.meas tran low_d1_x1 max v(xdut1.x1) from=0.475n to=5.625n
.meas tran low_d1_x3 max v(xdut1.x3) from=0.475n to=5.625n
.meas tran high_d0_x1 min v(xdut0.x1) from=0.475n to=5.625n
.meas tran high_d0_x3 min v(xdut0.x3) from=0.475n to=5.625n
.meas tran high_d1_x0 min v(xdut1.x0) from=0.475n to=5.625n
.meas tran high_d1_x2 min v(xdut1.x2) from=0.475n to=5.625n

* shares of VDD
.meas tran low_d0 param='max(low_d0_x0, low_d0_x2) / vdd'
.meas tran low_d1 param='max(low_d1_x1, low_d1_x3) / vdd'
.meas tran high_d0 param='min(high_d0_x1, high_d0_x3) / vdd'
.meas tran high_d1 param='min(high_d1_x0, high_d1_x2) / vdd'

* both node pairs 1.9 ns after WWL falls, positive while the value is kept
.meas tran hold_d0_a find par('v(xdut0.x1) - v(xdut0.x0)') at=7.4n
.meas tran hold_d0_b find par('v(xdut0.x3) - v(xdut0.x2)') at=7.4n
.meas tran hold_d1_a find par('v(xdut1.x0) - v(xdut1.x1)') at=7.4n
.meas tran hold_d1_b find par('v(xdut1.x2) - v(xdut1.x3)') at=7.4n
.meas tran hold_d0 param='min(hold_d0_a, hold_d0_b)'
.meas tran hold_d1 param='min(hold_d1_a, hold_d1_b)'

.end
