* startup: supply and reference ramped from zero, then a hit at the code 8 centre 5 us after the ramp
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

* supply and reference ramp together over 2 us, the hit comes 5 us later
vsupply vdd 0 pwl(0 0 2u {vdd})
ireference vdd iref pwl(0 0 2u 1u)
.param current=531.25n hold_at=7u strobe_at=7.8u
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
save xdut.nb xdut.nc xdut.pb xdut.pc xdut.half
shell rm -f levels.txt
tran 2n 7.86u

* bias lines settled to 1 mV of their level at the hit, time from the ramp's end
let bias_settle_ns = 0
foreach line nb nc pb pc half
  meas tran final find v(xdut.$line) at=6.99u
  let away = (abs(v(xdut.$line) - final) gt 1m) * (time lt 6.99u)
  let settled_at = (vecmax(time * away) - 2u) * 1e9
  echo "$line settles $&settled_at ns after the ramp"
  if settled_at > bias_settle_ns
    let bias_settle_ns = settled_at
  end
end
print bias_settle_ns

set point = 8.5
set expected = 8
* latched levels at the end of the run, decoded by scripts/decode.py
let last = length(time) - 1
let levels = vector(11)
let column = 0
foreach line p1 p2 p3 p4 n1 n2 n3 n4 s1 s2 s3
  let levels[column] = v(col_$line)[last]
  let column = column + 1
end
echo levels $point $expected $&supply $&levels >> levels.txt
.endc
.end
