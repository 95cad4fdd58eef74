* late_decision: stage 1 deciding about 650 ns after hold, on each side of the 7/8 transition
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/bitlatch.spice
.include ../spice/pixel_adc.spice
.include harness.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}
* only=K and every=N run the points K, K+N, K+2N ... of the loop alone (scripts/points.py)
.param only=-1
.csparam only={only}
.param every=1000
.csparam every={every}

vsupply vdd 0 {vdd}
ireference vdd iref 1u
.param current=500n hold_at=100n strobe_at=900n
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
save xdut.done1 xdut.dp1 xdut.dn1
shell rm -f levels.txt
let half = 0.5*supply
let target = 750n

* Bisect on "stage 1 decided this side by 650 ns after hold" over 470 to 530 nA.
* Above the transition that side is p, below it is n. The last input that
* decided in time is converted once more and its code is kept.
let index = -1
foreach side 1 -1
  let index = index + 1
  if (only > -0.5) * (abs(index % every - only) > 0.5)
    continue
  end
  let near = 500n - $side * 30n
  let far = 500n + $side * 30n
  let step = 0
  while step < 10
    let amps = (near + far) / 2
    alter @i.xfront.isignal[dc] = $&amps
    tran 5n 960n
    let decided_at = 1
    meas tran decided_at when v(xdut.done1)=half rise=1
    let last = length(time) - 1
    let p_side = v(xdut.dp1)[last] gt half
    let on_side = (p_side eq ($side gt 0))
    if (decided_at < target) * on_side
      let far = amps
    else
      let near = amps
    end
    let step = step + 1
  end
  alter @i.xfront.isignal[dc] = $&far
  tran 5n 960n
  let decided_at = 1
  meas tran decided_at when v(xdut.done1)=half rise=1
  let after_hold = (decided_at - 100n) * 1e9
  let point = far / 62.5n
  let expected = 7.5 + $side / 2
  echo "side $side: $&far A, stage 1 decided $&after_hold ns after hold"
  set point = "$&point"
  set expected = "$&expected"
  * latched levels at the end of the run, decoded by scripts/decode.py
  let last = length(time) - 1
  let levels = vector(11)
  let column = 0
  foreach line p1 p2 p3 p4 n1 n2 n3 n4 s1 s2 s3
    let levels[column] = v(col_$line)[last]
    let column = column + 1
  end
  echo levels $point $expected $&supply $&levels >> levels.txt
end
.endc
.end
