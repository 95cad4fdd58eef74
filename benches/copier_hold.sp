copier held current at codes 0 and 15, at the supply of the corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2 iin=31.25n
.option noinit method=gear reltol=1e-4

* supply and reference, with a leak across the reference source for the operating point
vdd vdd 0 {vdd}
iref vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref halfbank nb nc pb pc refbank
vhalf halfbank half 0

* front end
iin 0 fe {iin}
rfe fe 0 100meg
cfe fe 0 50f
vin fe in 0

* hold from the column line
vhold holddrive 0 pulse(0 {vdd} 300n 1n 1n 1u 2u)
rhold holddrive hold 100
chold hold 0 200f

xcopier vdd 0 in out hold half nb nc pb pc copier

* stage 1 as the load, its comparator held balanced
vout stage1 out 0
xstage1 vdd 0 stage1 dump1 dump1 p1 n1 slow1 0 done1 nb nc pb pc stage_p

.control
save time i(vin) i(vout) i(vhalf) v(in)
let lsb = 62.5e-9
let track_end = 300e-9
let hold_mid = 300.5e-9
let held_at = hold_mid + 150e-9
let error_worst = 0
let settle_worst = 0
let input_worst = 0
let shift_worst = 0
let failures = 0

foreach code 0 15
  let current = ($code + 0.5) * lsb
  alterparam iin = $&current
  reset
  tran 0.1n 460n 0 0.2n

  * a measure that misses its event leaves its sentinel
  let itrack = 1
  let iheld = 1
  let ihalf = 1
  let vtrack = -1
  let vhigh = -1
  let vlow = -1
  meas tran itrack find i(vin) at=$&track_end
  meas tran iheld find i(vout) at=$&held_at
  meas tran ihalf find i(vhalf) at=$&held_at
  meas tran vtrack find v(in) at=$&track_end
  meas tran vhigh max v(in) from=$&track_end to=$&held_at
  meas tran vlow min v(in) from=$&track_end to=$&held_at
  if itrack = 1 or iheld = 1 or ihalf = 1 or vtrack = -1 or vhigh = -1 or vlow = -1
    echo "error: a measure missed its event at code $code"
    let failures = failures + 1
  end

  * settled once no later sample is more than 1 nA off
  let iout = i(vout)
  let window = (time gt hold_mid) and (time le held_at)
  let outside = abs(iout - iheld) gt 1e-9
  let settle = vecmax(window * outside * (time - hold_mid))
  if abs(iout[0] - iheld) < 1e-9
    echo "error: no hold step at code $code"
    let failures = failures + 1
  end

  * In hold the half reference is steered into the sum node, so the output sinks the
  * tracked input less the half current of this same run.
  let error = (iheld - (itrack - ihalf)) / lsb
  echo "held_error_code{$code}_lsb = $&error"
  if abs(error) > abs(error_worst)
    let error_worst = error
  end
  if settle > settle_worst
    let settle_worst = settle
  end
  if vhigh > input_worst
    let input_worst = vhigh
  end
  let shift = abs(vhigh - vtrack)
  if abs(vlow - vtrack) > shift
    let shift = abs(vlow - vtrack)
  end
  if shift > shift_worst
    let shift_worst = shift
  end
  destroy all
end

let error_worst = abs(error_worst)
let settle_ns = settle_worst * 1e9
echo "held_error_lsb = $&error_worst"
echo "hold_settle_ns = $&settle_ns"
echo "input_max_v = $&input_worst"
echo "input_shift_v = $&shift_worst"
if failures > 0
  echo "error: $&failures cases failed"
  quit 1
end
.endc
.end
