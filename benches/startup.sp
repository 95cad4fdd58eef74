* startup: supply and reference ramped from zero, then a hit at the code 8 centre
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/stage_n.spice
.include ../build/cells/bitlatch.spice
.include ../spice/pixel_adc.spice
.include harness.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter
.csparam supply={vdd}


* supply and reference ramp together over 2 us, the hit comes 13 us later
vsupply vdd 0 pwl(0 0 2u {vdd})
ireference vdd iref pwl(0 0 2u 1u)
.param current=531.25n hold_at=15u strobe_at=15.8u
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4)
tran 2n 15.86u
let half = 0.5*supply

* decode: an undecided stage reads 1 and every later stage 0
let reading = 0
let weight = 8
let open = 1
foreach stage 1 2 3 4
  meas tran up find v(col_p$stage) at=15.85u
  meas tran down find v(col_n$stage) at=15.85u
  if open > 0.5
    if up > half
      let reading = reading + weight
    else
      if down < half
        let reading = reading + weight
        let open = 0
      end
    end
  end
  let weight = weight/2
end
echo "after the ramp the code 8 centre reads $&reading"
let code_errors = reading ne 8
print code_errors
.endc
.end
