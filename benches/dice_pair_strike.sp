* gus_bit1r1w DICE pair strike: least charge that flips the cell, tt 1.20 V 25 C

.lib cornerMOSlv.lib mos_tt
* The kit's MOS models are subcircuits, so this copy of the schematic has its
* M cards written as X cards. doc/dice_pairs.rst gives the command.
.include gus_bit1r1w.spice
.temp 25
.param vdd=1.2 rise=5p fall=50p start=100p

vdd vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 {vdd}
vwbl_b wbl_b 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
vrbl_b rbl_b 0 {vdd}

* strike shape exp(-t/fall) - exp(-t/rise) from start, whose integral is fall - rise
ishape 0 shape exp(0 1 {start} {rise} {start} {fall})
rshape shape 0 1

* One cell a case, so every case of a bisection step shares one transient. v(qN) is
* the charge of case N in fC, the same on each struck junction. A pMOS drain strike
* pushes current from VDD into the node, an nMOS drain strike pulls it to VSS.
* v(keptN) is the smaller storage differential of the value first stored, so it
* goes negative once either half of the cell is upset.

* single junctions
xc0 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq0 q0 0 0
b0p0 vdd xc0.x0 i={1e-15/(fall-rise)}*v(q0)*v(shape)
b0kept kept0 0 v=min(v(xc0.x1)-v(xc0.x0), v(xc0.x3)-v(xc0.x2))
.ic v(xc0.x0)=0 v(xc0.x1)={vdd} v(xc0.x2)=0 v(xc0.x3)={vdd}
xc1 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq1 q1 0 0
b1n1 xc1.x1 0 i={1e-15/(fall-rise)}*v(q1)*v(shape)
b1kept kept1 0 v=min(v(xc1.x1)-v(xc1.x0), v(xc1.x3)-v(xc1.x2))
.ic v(xc1.x0)=0 v(xc1.x1)={vdd} v(xc1.x2)=0 v(xc1.x3)={vdd}
xc2 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq2 q2 0 0
b2p2 vdd xc2.x2 i={1e-15/(fall-rise)}*v(q2)*v(shape)
b2kept kept2 0 v=min(v(xc2.x1)-v(xc2.x0), v(xc2.x3)-v(xc2.x2))
.ic v(xc2.x0)=0 v(xc2.x1)={vdd} v(xc2.x2)=0 v(xc2.x3)={vdd}
xc3 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq3 q3 0 0
b3n3 xc3.x3 0 i={1e-15/(fall-rise)}*v(q3)*v(shape)
b3kept kept3 0 v=min(v(xc3.x1)-v(xc3.x0), v(xc3.x3)-v(xc3.x2))
.ic v(xc3.x0)=0 v(xc3.x1)={vdd} v(xc3.x2)=0 v(xc3.x3)={vdd}
xc4 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq4 q4 0 0
b4n0 xc4.x0 0 i={1e-15/(fall-rise)}*v(q4)*v(shape)
b4kept kept4 0 v=min(v(xc4.x0)-v(xc4.x1), v(xc4.x2)-v(xc4.x3))
.ic v(xc4.x0)={vdd} v(xc4.x1)=0 v(xc4.x2)={vdd} v(xc4.x3)=0
xc5 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq5 q5 0 0
b5p1 vdd xc5.x1 i={1e-15/(fall-rise)}*v(q5)*v(shape)
b5kept kept5 0 v=min(v(xc5.x0)-v(xc5.x1), v(xc5.x2)-v(xc5.x3))
.ic v(xc5.x0)={vdd} v(xc5.x1)=0 v(xc5.x2)={vdd} v(xc5.x3)=0
xc6 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq6 q6 0 0
b6n2 xc6.x2 0 i={1e-15/(fall-rise)}*v(q6)*v(shape)
b6kept kept6 0 v=min(v(xc6.x0)-v(xc6.x1), v(xc6.x2)-v(xc6.x3))
.ic v(xc6.x0)={vdd} v(xc6.x1)=0 v(xc6.x2)={vdd} v(xc6.x3)=0
xc7 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq7 q7 0 0
b7p3 vdd xc7.x3 i={1e-15/(fall-rise)}*v(q7)*v(shape)
b7kept kept7 0 v=min(v(xc7.x0)-v(xc7.x1), v(xc7.x2)-v(xc7.x3))
.ic v(xc7.x0)={vdd} v(xc7.x1)=0 v(xc7.x2)={vdd} v(xc7.x3)=0

* same-valued pairs
xc8 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq8 q8 0 0
b8p0 vdd xc8.x0 i={1e-15/(fall-rise)}*v(q8)*v(shape)
b8p2 vdd xc8.x2 i={1e-15/(fall-rise)}*v(q8)*v(shape)
b8kept kept8 0 v=min(v(xc8.x1)-v(xc8.x0), v(xc8.x3)-v(xc8.x2))
.ic v(xc8.x0)=0 v(xc8.x1)={vdd} v(xc8.x2)=0 v(xc8.x3)={vdd}
xc9 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq9 q9 0 0
b9n1 xc9.x1 0 i={1e-15/(fall-rise)}*v(q9)*v(shape)
b9n3 xc9.x3 0 i={1e-15/(fall-rise)}*v(q9)*v(shape)
b9kept kept9 0 v=min(v(xc9.x1)-v(xc9.x0), v(xc9.x3)-v(xc9.x2))
.ic v(xc9.x0)=0 v(xc9.x1)={vdd} v(xc9.x2)=0 v(xc9.x3)={vdd}
xc10 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq10 q10 0 0
b10n0 xc10.x0 0 i={1e-15/(fall-rise)}*v(q10)*v(shape)
b10n2 xc10.x2 0 i={1e-15/(fall-rise)}*v(q10)*v(shape)
b10kept kept10 0 v=min(v(xc10.x0)-v(xc10.x1), v(xc10.x2)-v(xc10.x3))
.ic v(xc10.x0)={vdd} v(xc10.x1)=0 v(xc10.x2)={vdd} v(xc10.x3)=0
xc11 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq11 q11 0 0
b11p1 vdd xc11.x1 i={1e-15/(fall-rise)}*v(q11)*v(shape)
b11p3 vdd xc11.x3 i={1e-15/(fall-rise)}*v(q11)*v(shape)
b11kept kept11 0 v=min(v(xc11.x0)-v(xc11.x1), v(xc11.x2)-v(xc11.x3))
.ic v(xc11.x0)={vdd} v(xc11.x1)=0 v(xc11.x2)={vdd} v(xc11.x3)=0

* pMOS drain of Xi with nMOS drain of X(i+1)
xc12 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq12 q12 0 0
b12p0 vdd xc12.x0 i={1e-15/(fall-rise)}*v(q12)*v(shape)
b12n1 xc12.x1 0 i={1e-15/(fall-rise)}*v(q12)*v(shape)
b12kept kept12 0 v=min(v(xc12.x1)-v(xc12.x0), v(xc12.x3)-v(xc12.x2))
.ic v(xc12.x0)=0 v(xc12.x1)={vdd} v(xc12.x2)=0 v(xc12.x3)={vdd}
xc13 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq13 q13 0 0
b13p1 vdd xc13.x1 i={1e-15/(fall-rise)}*v(q13)*v(shape)
b13n2 xc13.x2 0 i={1e-15/(fall-rise)}*v(q13)*v(shape)
b13kept kept13 0 v=min(v(xc13.x0)-v(xc13.x1), v(xc13.x2)-v(xc13.x3))
.ic v(xc13.x0)={vdd} v(xc13.x1)=0 v(xc13.x2)={vdd} v(xc13.x3)=0
xc14 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq14 q14 0 0
b14p2 vdd xc14.x2 i={1e-15/(fall-rise)}*v(q14)*v(shape)
b14n3 xc14.x3 0 i={1e-15/(fall-rise)}*v(q14)*v(shape)
b14kept kept14 0 v=min(v(xc14.x1)-v(xc14.x0), v(xc14.x3)-v(xc14.x2))
.ic v(xc14.x0)=0 v(xc14.x1)={vdd} v(xc14.x2)=0 v(xc14.x3)={vdd}
xc15 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq15 q15 0 0
b15p3 vdd xc15.x3 i={1e-15/(fall-rise)}*v(q15)*v(shape)
b15n0 xc15.x0 0 i={1e-15/(fall-rise)}*v(q15)*v(shape)
b15kept kept15 0 v=min(v(xc15.x0)-v(xc15.x1), v(xc15.x2)-v(xc15.x3))
.ic v(xc15.x0)={vdd} v(xc15.x1)=0 v(xc15.x2)={vdd} v(xc15.x3)=0

* nMOS drain of Xi with pMOS drain of X(i+1)
xc16 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq16 q16 0 0
b16n0 xc16.x0 0 i={1e-15/(fall-rise)}*v(q16)*v(shape)
b16p1 vdd xc16.x1 i={1e-15/(fall-rise)}*v(q16)*v(shape)
b16kept kept16 0 v=min(v(xc16.x0)-v(xc16.x1), v(xc16.x2)-v(xc16.x3))
.ic v(xc16.x0)={vdd} v(xc16.x1)=0 v(xc16.x2)={vdd} v(xc16.x3)=0
xc17 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq17 q17 0 0
b17n1 xc17.x1 0 i={1e-15/(fall-rise)}*v(q17)*v(shape)
b17p2 vdd xc17.x2 i={1e-15/(fall-rise)}*v(q17)*v(shape)
b17kept kept17 0 v=min(v(xc17.x1)-v(xc17.x0), v(xc17.x3)-v(xc17.x2))
.ic v(xc17.x0)=0 v(xc17.x1)={vdd} v(xc17.x2)=0 v(xc17.x3)={vdd}
xc18 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq18 q18 0 0
b18n2 xc18.x2 0 i={1e-15/(fall-rise)}*v(q18)*v(shape)
b18p3 vdd xc18.x3 i={1e-15/(fall-rise)}*v(q18)*v(shape)
b18kept kept18 0 v=min(v(xc18.x0)-v(xc18.x1), v(xc18.x2)-v(xc18.x3))
.ic v(xc18.x0)={vdd} v(xc18.x1)=0 v(xc18.x2)={vdd} v(xc18.x3)=0
xc19 wwl rwl wbl wbl_b rbl rbl_b vdd 0 gus_bit1r1w
vq19 q19 0 0
b19n3 xc19.x3 0 i={1e-15/(fall-rise)}*v(q19)*v(shape)
b19p0 vdd xc19.x0 i={1e-15/(fall-rise)}*v(q19)*v(shape)
b19kept kept19 0 v=min(v(xc19.x1)-v(xc19.x0), v(xc19.x3)-v(xc19.x2))
.ic v(xc19.x0)=0 v(xc19.x1)={vdd} v(xc19.x2)=0 v(xc19.x3)={vdd}

.control
set num_threads=1

* A coarse sweep first brackets the least charge of each case, then a bisection
* of fixed count narrows the bracket. A case that keeps its value at every charge
* of the sweep is reported as not flipping up to the top charge. Each cell is judged
* 2.9 ns after the strike, because near its least charge a half-upset cell can take
* over a nanosecond to settle.
let cases = 20
let top = 100
let steps = 8
let low = vector(cases) * 0
let high = vector(cases) * 0 + top
let flipped = vector(cases) * 0

* sweep
foreach level 0.5 1 2 5 10 20 50 100
  let k = 0
  while k < cases
    set case = "$&k"
    alter vq$case = $level
    let k = k + 1
  end
  tran 1p 3n
  let k = 0
  while k < cases
    set case = "$&k"
    let kept = v(kept$case)
    if flipped[k] eq 0
      if kept[length(kept) - 1] < 0
        let high[k] = $level
        let flipped[k] = 1
      else
        let low[k] = $level
      end
    end
    let k = k + 1
  end
  destroy all
end

* bisection
let step = 0
while step < steps
  let charge = (low + high) / 2
  let k = 0
  while k < cases
    set case = "$&k"
    alter vq$case = charge[k] * flipped[k]
    let k = k + 1
  end
  tran 1p 3n
  let k = 0
  while k < cases
    set case = "$&k"
    let kept = v(kept$case)
    if flipped[k]
      if kept[length(kept) - 1] < 0
        let high[k] = charge[k]
      else
        let low[k] = charge[k]
      end
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end

* least charge that flipped, and the highest that did not
let k = 0
foreach label d0_x0p d0_x1n d0_x2p d0_x3n d1_x0n d1_x1p d1_x2n d1_x3p d0_x0p_x2p d0_x1n_x3n d1_x0n_x2n d1_x1p_x3p d0_x0p_x1n d1_x1p_x2n d0_x2p_x3n d1_x3p_x0n d1_x0n_x1p d0_x1n_x2p d1_x2n_x3p d0_x3n_x0p
  let least = high[k]
  let most = low[k]
  if flipped[k]
    echo "$label = $&least fC, kept at $&most fC"
  else
    echo "$label: no flip up to $&top fC"
  end
  let k = k + 1
end
.endc

.end
