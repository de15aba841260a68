* gus_bit1r1w least WWL pulse that writes, width at 50% of VDD: D=0 written with 1 and D=1 written with 0

.param vdd=1.2
.param width0=1n
.param width1=1n

* Edges of 10 ps keep the figure the cell's own. With the 50 ps edges of the parked
* benches the least pulse on the schematic at tt is barely longer than the edge itself.
.param edge=10p

vdd vdd 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vrbl_b rbl_b 0 {vdd}

* xdut0 holds D=0 and takes 1, xdut1 holds D=1 and takes 0
vwbl0 wbl0 0 {vdd}
vwbl0_b wbl0_b 0 0
vwbl1 wbl1 0 0
vwbl1_b wbl1_b 0 {vdd}

* WWL crosses 50% at 0.5 ns and again one width later
vwwl0 wwl0 0 pulse(0 {vdd} {0.5n - edge / 2} {edge} {edge} {width0 - edge} 100n)
vwwl1 wwl1 0 pulse(0 {vdd} {0.5n - edge / 2} {edge} {edge} {width1 - edge} 100n)

xdut0 wwl0 rwl wbl0 wbl0_b rbl rbl_b vdd 0 gus_bit1r1w
xdut1 wwl1 rwl wbl1 wbl1_b rbl rbl_b vdd 0 gus_bit1r1w

* The DICE has no power-up state, so each instance is started in its own.
.ic v(xdut0.x0)=0 v(xdut0.x1)={vdd} v(xdut0.x2)=0 v(xdut0.x3)={vdd}
.ic v(xdut1.x0)={vdd} v(xdut1.x1)=0 v(xdut1.x2)={vdd} v(xdut1.x3)=0

.control
* search range in s, the longest being the 2 ns pulse of design review L1
let shortest = 12e-12
let longest = 2e-9
let low0 = shortest
let high0 = longest
let low1 = shortest
let high1 = longest
let short_writes0 = 0
let short_writes1 = 0
let long_fails0 = 0
let long_fails1 = 0

* Steps 0 and 1 try the two ends, and the ten after them halve the range to 1.9 ps.
* A write counts once both node pairs hold the new value to 90% of VDD 1.5 ns after
* WWL falls, so a write that is still resolving then counts as none.
let step = 0
repeat 12
  if step eq 0
    let try0 = low0
    let try1 = low1
  else
    if step eq 1
      let try0 = high0
      let try1 = high1
    else
      let try0 = (low0 + high0) / 2
      let try1 = (low1 + high1) / 2
    end
  end
  alterparam width0 = $&try0
  alterparam width1 = $&try1
  reset
  let stop = 2.1e-9 + max(try0, try1)
  tran 2p $&stop

  * both pairs 1.5 ns after each WWL fall
  let judged0 = 2e-9 + try0
  let judged1 = 2e-9 + try1
  let pair0_a = v(xdut0.x0) - v(xdut0.x1)
  let pair0_b = v(xdut0.x2) - v(xdut0.x3)
  let pair1_a = v(xdut1.x1) - v(xdut1.x0)
  let pair1_b = v(xdut1.x3) - v(xdut1.x2)
  meas tran new0_a find pair0_a at=$&judged0
  meas tran new0_b find pair0_b at=$&judged0
  meas tran new1_a find pair1_a at=$&judged1
  meas tran new1_b find pair1_b at=$&judged1
  let full = 0.9 * v(vdd)[0]
  let written0 = (new0_a gt full) and (new0_b gt full)
  let written1 = (new1_a gt full) and (new1_b gt full)

  * range ends, then the bisection
  if step eq 0
    let short_writes0 = written0
    let short_writes1 = written1
  else
    if step eq 1
      let long_fails0 = not written0
      let long_fails1 = not written1
    else
      if written0
        let high0 = try0
      else
        let low0 = try0
      end
      if written1
        let high1 = try1
      else
        let low1 = try1
      end
    end
  end
  let step = step + 1
end

* least widths that write, in ps
if short_writes0
  echo "the shortest pulse already writes D=0"
end
if long_fails0
  echo "the longest pulse does not write D=0"
end
if short_writes0 or long_fails0
  echo "least_d0 = unbracketed"
else
  let least_d0 = high0 * 1e12
  print least_d0
end
if short_writes1
  echo "the shortest pulse already writes D=1"
end
if long_fails1
  echo "the longest pulse does not write D=1"
end
if short_writes1 or long_fails1
  echo "least_d1 = unbracketed"
else
  let least_d1 = high1 * 1e12
  print least_d1
end
.endc

.end
