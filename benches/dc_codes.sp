* dc_codes: held converter at the 16 code centres, one short transient each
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

vsupply vdd 0 {vdd}
ireference vdd iref 1u
.param current=31.25n hold_at=100n strobe_at=900n
* extremes=1 runs only the centres of codes 0, 7, 8 and 15, for quick corner checks
.param extremes=0
.csparam extremes={extremes}
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
shell rm -f levels.txt

if extremes > 0.5
  set codes = ( 0 7 8 15 )
else
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
end

let index = -1
foreach expected $codes
  let index = index + 1
  if (only > -0.5) * (abs(index % every - only) > 0.5)
    continue
  end
  let point = $expected + 0.5
  let amps = point * 62.5n
  * alter needs no reload of the deck
  alter @i.xfront.isignal[dc] = $&amps
  tran 5n 960n
  set point = "$&point"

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
