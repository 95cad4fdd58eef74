* supply_step: 16 code centres, a 50 mV 1 ns supply step as each comparator is released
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
* trtol 14, twice the default, reads the same codes at every corner at about 80 % of
* the cost. It moves completion times by up to 5 ns, so settle keeps the default.
.option method=gear reltol=1e-4 noopiter rshunt=1e12 trtol=14
.csparam supply={vdd}
* only=K runs point K of the loop alone (scripts/points.py)
.param only=-1
.csparam only={only}


* The supply steps up 50 mV as stages 1 and 3 are released and back down as
* stages 2 and 4 are, each 2 ns after that stage's own release edge, so every
* comparator decides on a moving supply. A first run without steps, stopped once
* stage 4 is released, finds the release edges.
vsupply vdd 0 pwl(0 {vdd} 1u {vdd})
ireference vdd iref 1u
.param current=31.25n hold_at=100n strobe_at=900n
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
save xdut.xstage1.go xdut.xstage2.go xdut.xstage3.go xdut.xstage4.go
shell rm -f levels.txt
let half = 0.5*supply

let index = -1
foreach expected 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = index + 1
  if (only > -0.5) * (abs(index - only) > 0.5)
    continue
  end
  let point = $expected + 0.5
  let amps = point * 62.5n
  set point = "$&point"

  * The current and the steps are set by alter, so the deck is not read again.
  alter @i.xfront.isignal[dc] = $&amps

  * release edges, no step
  alter @vsupply[pwl] = [ 0 $&supply 1u $&supply ]
  stop when v(xdut.xstage4.go) > $&half
  tran 5n 960n
  delete all
  let edge = 1
  meas tran edge when v(xdut.xstage1.go)=half rise=1
  let step1 = edge + 2n
  let edge = 1
  meas tran edge when v(xdut.xstage2.go)=half rise=1
  let step2 = edge + 2n
  let edge = 1
  meas tran edge when v(xdut.xstage3.go)=half rise=1
  let step3 = edge + 2n
  let edge = 1
  meas tran edge when v(xdut.xstage4.go)=half rise=1
  let step4 = edge + 2n
  if step4 > 0.5
    echo "point $point: a stage was never released, so the step can't be placed"
    echo missing $point $expected >> levels.txt
  else
    let high = supply + 0.05
    let up1 = step1 + 1n
    let down2 = step2 + 1n
    let up3 = step3 + 1n
    let down4 = step4 + 1n
    alter @vsupply[pwl] = [ 0 $&supply $&step1 $&supply $&up1 $&high $&step2 $&high $&down2 $&supply $&step3 $&supply $&up3 $&high $&step4 $&high $&down4 $&supply ]
    echo "point $point: steps at $&step1 $&step2 $&step3 $&step4 s"
    tran 5n 960n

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
end
.endc
.end
