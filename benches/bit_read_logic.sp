* gus_bit1r1w read port in the read-mux fixture: driven levels while RWL is high, undriven bitlines while it is low

.param vdd=1.2
.param pull=2e-4

vdd vdd 0 {vdd}
xdut wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w

* the sign-off fixture: the read mux's restorer pair and three more cells of the column
XRP0 rbl rbl_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XRP1 rbl_b rbl vdd vdd sg13_lv_pmos w=0.15u l=0.13u
CCOLUMN rbl 0 5.78f
CCOLUMN_B rbl_b 0 5.43f

* write 0, read, release; write 1 with RWL high (write-through), read, release
vwwl wwl 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 31n 0 31.05n {vdd} 33n {vdd} 33.05n 0)
vwbl wbl 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 30.5n 0 30.55n {vdd})
vwbl_b wbl_b 0 pwl(0 0 0.5n 0 0.55n {vdd} 30.5n {vdd} 30.55n 0)
vrwl rwl 0 pwl(0 0 4n 0 4.05n {vdd} 9n {vdd} 9.05n 0 29n 0 29.05n {vdd} 39n {vdd} 39.05n 0)

* one bitline at a time is pulled while RWL is low; the pair must follow, since the cell lets go
vup_rbl gup_rbl 0 pwl(0 0 10n 0 10.05n {pull} 13n {pull} 13.05n 0 40n 0 40.05n {pull} 43n {pull} 43.05n 0)
vdown_rbl_b gdown_rbl_b 0 pwl(0 0 14n 0 14.05n {pull} 17n {pull} 17.05n 0 44n 0 44.05n {pull} 47n {pull} 47.05n 0)
vup_rbl_b gup_rbl_b 0 pwl(0 0 18n 0 18.05n {pull} 21n {pull} 21.05n 0 48n 0 48.05n {pull} 51n {pull} 51.05n 0)
vdown_rbl gdown_rbl 0 pwl(0 0 22n 0 22.05n {pull} 25n {pull} 25.05n 0 52n 0 52.05n {pull} 55n {pull} 55.05n 0)
bpull_rbl rbl 0 i=v(gdown_rbl)*v(rbl) + v(gup_rbl)*(v(rbl)-vdd)
bpull_rbl_b rbl_b 0 i=v(gdown_rbl_b)*v(rbl_b) + v(gup_rbl_b)*(v(rbl_b)-vdd)

.tran 10p 56n

* D=0: read, then the four undriven pulls
.meas tran rd0_rbl find v(rbl) at=8.9n
.meas tran rd0_rbl_b find v(rbl_b) at=8.9n
.meas tran z0_rbl_up find v(rbl) at=12.9n
.meas tran z0_rbl_b_down find v(rbl_b) at=16.9n
.meas tran z0_rbl_b_up find v(rbl_b) at=20.9n
.meas tran z0_rbl_down find v(rbl) at=24.9n

* D=1 written while RWL is high, read, then the same pulls
.meas tran wt1_rbl find v(rbl) at=34n
.meas tran wt1_rbl_b find v(rbl_b) at=34n
.meas tran rd1_rbl find v(rbl) at=38.9n
.meas tran rd1_rbl_b find v(rbl_b) at=38.9n
.meas tran z1_rbl_up find v(rbl) at=42.9n
.meas tran z1_rbl_b_down find v(rbl_b) at=46.9n
.meas tran z1_rbl_b_up find v(rbl_b) at=50.9n
.meas tran z1_rbl_down find v(rbl) at=54.9n

* shares of VDD: the highest low and the lowest high of each group
.meas tran driven_low param='max(max(rd0_rbl, rd1_rbl_b), wt1_rbl_b)/vdd'
.meas tran driven_high param='min(min(rd0_rbl_b, rd1_rbl), wt1_rbl)/vdd'
.meas tran undriven_low param='max(max(z0_rbl_b_down, z0_rbl_down), max(z1_rbl_b_down, z1_rbl_down))/vdd'
.meas tran undriven_high param='min(min(z0_rbl_up, z0_rbl_b_up), min(z1_rbl_up, z1_rbl_b_up))/vdd'

.end
