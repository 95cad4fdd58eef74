* startup: supply and reference ramped from zero over 2 us, then a hit at the code 8 centre 5 us after the ramp's end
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

* Supply and reference ramp together over 2 us, and the hit comes 5 us later. The
* dc values give the operating point at full supply that the bias lines are judged
* against; the transient starts from the ramps' zero.
.param ramp_end=2u hold_at=7u strobe_at=7.8u current=531.25n
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp_end} {vdd})
ireference vdd iref dc 1u pwl(0 0 {ramp_end} 1u)
.csparam ramp_end={ramp_end}
.csparam hit={hold_at}
.include held_converter.spice

.control
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
save xdut.nb xdut.nc xdut.pb xdut.pc xdut.half
shell rm -f levels.txt

* DC levels of the bias lines at full supply
op
let dc_levels = vector(5)
let dc_levels[0] = v(xdut.nb)
let dc_levels[1] = v(xdut.nc)
let dc_levels[2] = v(xdut.pb)
let dc_levels[3] = v(xdut.pc)
let dc_levels[4] = v(xdut.half)
print dc_levels
set dc_plot = $curplot

tran 10n 7.86u

* last time before the hit that a line is more than 1 mV from its DC level, from the ramp's end
let bias_settle_ns = 0
let index = 0
foreach line nb nc pb pc half
  let level = {$dc_plot}.dc_levels[index]
  let away = (abs(v(xdut.$line) - level) gt 1m) * (time lt hit)
  let settled_at = (vecmax(time * away) - ramp_end) * 1e9
  if settled_at < 0
    let settled_at = 0
  end
  echo "$line settles $&settled_at ns after the ramp, DC level $&level V"
  if settled_at > bias_settle_ns
    let bias_settle_ns = settled_at
  end
  let index = index + 1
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
