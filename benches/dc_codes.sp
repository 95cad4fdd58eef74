* dc_codes: held converter at the 16 code centres, one short transient each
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

vsupply vdd 0 {vdd}
ireference vdd iref 1u
.param current=31.25n hold_at=100n strobe_at=900n
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4)
let code_errors = 0
let half = 0.5*supply

foreach centre 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let amps = ($centre + 0.5) * 62.5n
  alterparam current = $&amps
  reset
  tran 1n 960n

  * decode: an undecided stage reads 1 and every later stage 0
  let reading = 0
  let weight = 8
  let open = 1
  foreach stage 1 2 3 4
    meas tran up find v(col_p$stage) at=950n
    meas tran down find v(col_n$stage) at=950n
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

  echo "centre $centre reads $&reading"
  if reading <> $centre
    let code_errors = code_errors + 1
  end
end

print code_errors
.endc
.end
