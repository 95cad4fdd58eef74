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
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}
* only=K runs point K of the loop alone (scripts/points.py)
.param only=-1
.csparam only={only}


* The supply steps up 50 mV as stages 1 and 3 are released and back down as
* stages 2 and 4 are, each 2 ns after that stage's own release edge, so every
* comparator decides on a moving supply. A first run without steps finds the
* release edges.
.param rise1=2u fall2=3u rise3=4u fall4=5u
vsupply vdd 0 pwl(0 {vdd} {rise1} {vdd} {rise1+1n} {vdd+0.05} {fall2} {vdd+0.05} {fall2+1n} {vdd}
+ {rise3} {vdd} {rise3+1n} {vdd+0.05} {fall4} {vdd+0.05} {fall4+1n} {vdd})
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
  alterparam current = $&amps

  * release edges, no step
  alterparam rise1 = 2u
  alterparam fall2 = 3u
  alterparam rise3 = 4u
  alterparam fall4 = 5u
  reset
  tran 1n 960n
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
    alterparam rise1 = $&step1
    alterparam fall2 = $&step2
    alterparam rise3 = $&step3
    alterparam fall4 = $&step4
    reset
    tran 1n 960n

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
