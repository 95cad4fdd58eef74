* stage_mismatch: decision point, x2 gain, Iref step, half reference and detector margins of 32 stage_p copies
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/stage_p.spice
.include stage_copy.spice

.param vdd=1.2
* KLU: a third to a half less time on the 32 copies, the same figures; the converter decks are no faster with it
.option method=gear reltol=1e-4 noopiter rshunt=1e12 klu
.csparam supply={vdd}
* copies=1 keeps copy 1 alone: the model bench's run without samples, where every copy is the same
.param copies=32
.csparam copies={copies}
* margins=0 leaves out the detector ramp: the model bench reads only the copy lines
.param margins=1
.csparam margins={margins}

* Under the kit's mismatch sections every device instance draws its own values,
* so the 32 copies are 32 draws of a stage and its bank.
vsupply vdd 0 {vdd}
vdrawn drawn 0 0
vsteer steer 0 0
vsteerbar steerbar 0 {vdd}
vrelease release 0 0
vforce force 0 pwl(0 0 1u {vdd})
vmiddle middle 0 {vdd/2}

xcopy1 vdd drawn steer steerbar release force middle stage_copy
.if (copies > 1)
xcopy2 vdd drawn steer steerbar release force middle stage_copy
xcopy3 vdd drawn steer steerbar release force middle stage_copy
xcopy4 vdd drawn steer steerbar release force middle stage_copy
xcopy5 vdd drawn steer steerbar release force middle stage_copy
xcopy6 vdd drawn steer steerbar release force middle stage_copy
xcopy7 vdd drawn steer steerbar release force middle stage_copy
xcopy8 vdd drawn steer steerbar release force middle stage_copy
xcopy9 vdd drawn steer steerbar release force middle stage_copy
xcopy10 vdd drawn steer steerbar release force middle stage_copy
xcopy11 vdd drawn steer steerbar release force middle stage_copy
xcopy12 vdd drawn steer steerbar release force middle stage_copy
xcopy13 vdd drawn steer steerbar release force middle stage_copy
xcopy14 vdd drawn steer steerbar release force middle stage_copy
xcopy15 vdd drawn steer steerbar release force middle stage_copy
xcopy16 vdd drawn steer steerbar release force middle stage_copy
xcopy17 vdd drawn steer steerbar release force middle stage_copy
xcopy18 vdd drawn steer steerbar release force middle stage_copy
xcopy19 vdd drawn steer steerbar release force middle stage_copy
xcopy20 vdd drawn steer steerbar release force middle stage_copy
xcopy21 vdd drawn steer steerbar release force middle stage_copy
xcopy22 vdd drawn steer steerbar release force middle stage_copy
xcopy23 vdd drawn steer steerbar release force middle stage_copy
xcopy24 vdd drawn steer steerbar release force middle stage_copy
xcopy25 vdd drawn steer steerbar release force middle stage_copy
xcopy26 vdd drawn steer steerbar release force middle stage_copy
xcopy27 vdd drawn steer steerbar release force middle stage_copy
xcopy28 vdd drawn steer steerbar release force middle stage_copy
xcopy29 vdd drawn steer steerbar release force middle stage_copy
xcopy30 vdd drawn steer steerbar release force middle stage_copy
xcopy31 vdd drawn steer steerbar release force middle stage_copy
xcopy32 vdd drawn steer steerbar release force middle stage_copy
.endif

.control
set copy_list = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 )
if copies < 1.5
  set copy_list = ( 1 )
end
foreach k $copy_list
  save v.xcopy{$k}.vx#branch v.xcopy{$k}.vres#branch v.xcopy{$k}.vhalf#branch xcopy{$k}.xdetector.y xcopy{$k}.xdetector.yl xcopy{$k}.xdetector.yhb
end

* inputs from -0.25 to 0.25 uA with Iref steered to the dump: points 0, 5, 9
* and 10 are -0.25, 0, 0.2 and 0.25 uA; trips at zero input
dc vdrawn -0.25 0.25 0.05
set open_plot = $curplot
* 32 places each, as ngspice can't index a vector of one; copy 1 alone uses the first
let below = vector(32)
let zero = vector(32)
let above = vector(32)
let res_below = vector(32)
let res_zero = vector(32)
let res_above = vector(32)
let half = vector(32)
let drawn = vector(32)
let res_drawn = vector(32)
let trips = vector(32)
foreach k $copy_list
  let below[$k - 1] = i(v.xcopy{$k}.vx)[0]
  let zero[$k - 1] = i(v.xcopy{$k}.vx)[5]
  let drawn[$k - 1] = i(v.xcopy{$k}.vx)[9]
  let above[$k - 1] = i(v.xcopy{$k}.vx)[10]
  let res_below[$k - 1] = i(v.xcopy{$k}.vres)[0]
  let res_zero[$k - 1] = i(v.xcopy{$k}.vres)[5]
  let res_drawn[$k - 1] = i(v.xcopy{$k}.vres)[9]
  let res_above[$k - 1] = i(v.xcopy{$k}.vres)[10]
  let half[$k - 1] = i(v.xcopy{$k}.vhalf)[5]
  let trips[$k - 1] = v(xcopy{$k}.xdetector.y)[5]
end

* zero input with Iref steered to the residue
alter vsteer dc = $&supply
alter vsteerbar dc = 0
op
let res_steered = vector(32)
foreach k $copy_list
  let res_steered[$k - 1] = i(v.xcopy{$k}.vres)
end

* the model bench's lines: the x current below, at and above zero input, the
* residue at the same inputs, the residue steered, and the half reference
let below = {$open_plot}.below
let zero = {$open_plot}.zero
let above = {$open_plot}.above
let res_below = {$open_plot}.res_below
let res_zero = {$open_plot}.res_zero
let res_above = {$open_plot}.res_above
let half = {$open_plot}.half
let drawn = {$open_plot}.drawn
let res_drawn = {$open_plot}.res_drawn
foreach k $copy_list
  let c1 = below[$k - 1]
  let c2 = zero[$k - 1]
  let c3 = above[$k - 1]
  let c4 = res_below[$k - 1]
  let c5 = res_zero[$k - 1]
  let c6 = res_above[$k - 1]
  let c7 = res_steered[$k - 1]
  let c8 = half[$k - 1]
  echo "copy $k $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8"
end
echo "copies_listed = $&copies"

if copies > 1.5
  * decision point where the x current crosses zero, gain and Iref step of the
  * residue, from zero and 0.2 uA drawn
  let slope = (drawn - zero) / 0.2u
  let points = -zero / slope
  let gain = (res_drawn - res_zero) / 0.2u
  let step = res_steered - res_zero
  let offset_mean_na = mean(points) * 1e9
  let offset_sigma_na = sqrt(mean((points - mean(points))^2)) * 1e9
  let gain_mean = mean(gain)
  let gain_sigma_pct = sqrt(mean((gain - mean(gain))^2)) / abs(mean(gain)) * 100
  let step_mean_na = mean(step) * 1e9
  let step_sigma_pct = sqrt(mean((step - mean(step))^2)) / abs(mean(step)) * 100
  let half_mean_na = mean(half) * 1e9
  let half_sigma_pct = sqrt(mean((half - mean(half))^2)) / abs(mean(half)) * 100
  print offset_mean_na offset_sigma_na gain_mean gain_sigma_pct step_mean_na step_sigma_pct half_mean_na half_sigma_pct

  if margins = 1
    * detector thresholds: released, y forced to the ramp, Iref back to the dump
    alter vsteer dc = 0
    alter vsteerbar dc = $&supply
    alter vrelease dc = $&supply
    foreach k $copy_list
      alter r.xcopy{$k}.rforce = 1
      alter r.xcopy{$k}.rforcex = 1
    end
    * 5 ns steps move the least margin by 0.14 mV from 2 ns at tt; 10 ns by 0.29 mV
    tran 5n 1u
    let threshold = 0.5 * supply
    let trips = {$open_plot}.trips
    let lows = vector(copies)
    let highs = vector(copies)
    foreach k $copy_list
      meas tran low_at when v(xcopy{$k}.xdetector.yl)=threshold fall=1
      meas tran high_at when v(xcopy{$k}.xdetector.yhb)=threshold fall=1
      let lows[$k - 1] = low_at / 1u * supply
      let highs[$k - 1] = high_at / 1u * supply
    end
    let low_margins = (trips - lows) * 1000
    let high_margins = (highs - trips) * 1000
    let low_margin_mean_mv = mean(low_margins)
    let low_margin_sigma_mv = sqrt(mean((low_margins - mean(low_margins))^2))
    let high_margin_mean_mv = mean(high_margins)
    let high_margin_sigma_mv = sqrt(mean((high_margins - mean(high_margins))^2))
    let detector_margin_mv = vecmin(low_margins)
    if vecmin(high_margins) < detector_margin_mv
      let detector_margin_mv = vecmin(high_margins)
    end
    print low_margin_mean_mv low_margin_sigma_mv high_margin_mean_mv high_margin_sigma_mv detector_margin_mv
  end
end
.endc
.end
