* model_sweep: released stage chain on transistors, DC sweep of the input in 1/64 LSB steps
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}
* upper=0 runs the four patterns with stage 1 below its decision point, upper=1 those above
.param upper=0
.csparam upper={upper}

* The input sinks the held current out of stage 1's input and the bank's half
* reference flows in, as the copier has them in hold. Stage 1 is released by a
* held-on release input and every later stage by the one before it.
*
* Each stage's first-wins latch would keep its first decision through a DC sweep,
* so the decisions are forced instead (p, n and completion with their
* complements) and the sweep is run once for each pattern of stages 1 to 3 over
* the inputs where that pattern can hold, with 1 LSB to spare each side. Each
* comparator's x and y are held at half the supply, so the current into the x
* source is its net current, whose sign is the decision. The code at an input
* comes from the pattern whose forced decisions agree with the comparators.
vsupply vdd 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref half nb nc pb pc refbank
vhalf half in1 0
isweep in1 0 0

xstage1 vdd 0 in1 in2 dump1 p1 n1 slow1 vdd done1 nb nc pb pc stage_p
xstage2 vdd 0 in2 in3 dump2 p2 n2 slow2 done1 done2 nb nc pb pc stage_p
xstage3 vdd 0 in3 in4 dump3 p3 n3 slow3 done2 done3 nb nc pb pc stage_p
xstage4 vdd 0 in4 dump4 dump4 p4 n4 slow4 done3 done4 nb nc pb pc stage_p

* comparators held at half the supply
vx1 xstage1.x 0 {vdd/2}
vy1 xstage1.y 0 {vdd/2}
vx2 xstage2.x 0 {vdd/2}
vy2 xstage2.y 0 {vdd/2}
vx3 xstage3.x 0 {vdd/2}
vy3 xstage3.y 0 {vdd/2}
vx4 xstage4.x 0 {vdd/2}
vy4 xstage4.y 0 {vdd/2}

* forced decisions, all complete
vp1 p1 0 0
vpbar1 xstage1.pbar 0 {vdd}
vn1 n1 0 {vdd}
vnbar1 xstage1.nbar 0 0
vc1 xstage1.c 0 {vdd}
vcbar1 xstage1.cbar 0 0
vp2 p2 0 0
vpbar2 xstage2.pbar 0 {vdd}
vn2 n2 0 {vdd}
vnbar2 xstage2.nbar 0 0
vc2 xstage2.c 0 {vdd}
vcbar2 xstage2.cbar 0 0
vp3 p3 0 0
vpbar3 xstage3.pbar 0 {vdd}
vn3 n3 0 {vdd}
vnbar3 xstage3.nbar 0 0
vc3 xstage3.c 0 {vdd}
vcbar3 xstage3.cbar 0 0
vp4 p4 0 0
vpbar4 xstage4.pbar 0 {vdd}
vn4 n4 0 {vdd}
vnbar4 xstage4.nbar 0 0
vc4 xstage4.c 0 {vdd}
vcbar4 xstage4.cbar 0 0

.control
let step = 62.5n / 64
shell rm -f sweep_*.txt
set wr_singlescale
set wr_vecnames
* pattern b = 4 b1 + 2 b2 + b3 holds the code's top three bits; stage 2 sees the
* residue with the opposite sign, so its own decision is the complement of b2
foreach pattern 0 1 2 3 4 5 6 7
  let b1 = floor($pattern / 4)
  if abs(b1 - upper) > 0.5
    continue
  end
  let b2 = floor($pattern / 2) - 2 * b1
  let b3 = $pattern - 4 * b1 - 2 * b2
  let above1 = b1
  let above2 = 1 - b2
  let above3 = b3
  foreach k 1 2 3
    let high = above{$k} * supply
    let low = supply - high
    alter vp{$k} dc = $&high
    alter vpbar{$k} dc = $&low
    alter vn{$k} dc = $&low
    alter vnbar{$k} dc = $&high
  end
  let first = 128 * $pattern - 64
  let last = 128 * $pattern + 191
  if first < 0
    let first = 0
  end
  if last > 1023
    let last = 1023
  end
  let start = first * step
  let stop = (last + 0.5) * step
  dc isweep $&start $&stop $&step
  wrdata sweep_{$pattern}.txt i(vx1) i(vx2) i(vx3) i(vx4) i(vhalf) v(in1) v(in2) v(in3) v(in4)
  echo "pattern $pattern swept $&first to $&last"
end
.endc
.end
