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
* only=K and every=N run the points K, K+N, K+2N ... of the loop alone (scripts/points.py)
.param only=-1
.csparam only={only}
.param every=1000
.csparam every={every}


* The supply steps up 50 mV as stages 1 and 3 are released and back down as
* stages 2 and 4 are, each 2 ns after that stage's own release edge, so every
* comparator decides on a moving supply. The run stops at each release edge,
* adds the next step to the supply's PWL and resumes.
vsupply vdd 0 pwl(0 {vdd} 1u {vdd})
ireference vdd iref 1u
.param current=31.25n hold_at=100n strobe_at=900n
.include held_converter.spice

.control
shell rm -f levels.txt
let half = 0.5*supply

let index = -1
foreach expected 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = index + 1
  if (only > -0.5) * (abs(index % every - only) > 0.5)
    continue
  end
  let point = $expected + 0.5
  let amps = point * 62.5n
  set point = "$&point"

  * 'delete all' takes the saves with the stops, so they are given again
  delete all
  save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
  save xdut.xstage1.go xdut.xstage2.go xdut.xstage3.go xdut.xstage4.go

  * The current and the steps are set by alter, so the deck is not read again.
  alter @i.xfront.isignal[dc] = $&amps
  alter @vsupply[pwl] = [ 0 $&supply 1u $&supply ]
  set corners = ( 0 $&supply )
  let level = supply
  let missing = 0
  foreach stage 1 2 3 4
    if missing = 0
      if $stage = 1
        stop when v(xdut.xstage{$stage}.go) > $&half
        tran 5n 960n
      else
        * the running tran keeps its saves
        delete all
        stop when v(xdut.xstage{$stage}.go) > $&half
        resume
      end
      let edge = 1
      meas tran edge when v(xdut.xstage{$stage}.go)=half rise=1
      let stopped = time[length(time) - 1]
      let step = edge + 2n
      if edge > 0.5
        echo "point $point: stage $stage was never released, so its step can't be placed"
        let missing = 1
      else
        if stopped > step
          echo "Error: point $point stopped at $&stopped s, after stage $stage's step at $&step s"
        end
        * up after stages 1 and 3, down after 2 and 4
        let ramped = step + 1n
        let next = supply + 0.05 * ($stage % 2)
        set corners = ( $corners $&step $&level $&ramped $&next )
        let level = next
        alter @vsupply[pwl] = [ $corners 1u $&level ]
      end
    end
  end
  if missing > 0
    echo missing $point $expected >> levels.txt
  else
    delete all
    resume
    echo "point $point: supply corners $corners"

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
