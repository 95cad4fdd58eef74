* model_copier: copier held error and front-end node voltage at codes 0 and 15, for the model
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.param iin=31.25n
.option method=gear reltol=1e-4 noopiter rshunt=1e12

* supply and reference, with a leak across the reference source for the operating point
vsupply vdd 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref halfbank nb nc pb pc refbank
vhalf halfbank half 0

* front end, its current into the copier measured in vin
isignal 0 fe {iin}
rfront fe 0 100meg
cfront fe 0 50f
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
let held_at = 450e-9

* The copier tracks what reaches it through vin, the signal less the front end's
* leak, and in hold the stage draws the held current less the half reference.
foreach code 0 15
  let current = ($code + 0.5) * lsb
  alterparam iin = $&current
  reset
  tran 0.1n 460n 0 0.2n

  let itrack = 1
  let iheld = 1
  let ihalf = 1
  let vtrack = -1
  meas tran itrack find i(vin) at=$&track_end
  meas tran iheld find i(vout) at=$&held_at
  meas tran ihalf find i(vhalf) at=$&held_at
  meas tran vtrack find v(in) at=$&track_end
  if itrack < 1 and iheld < 1 and ihalf < 1 and vtrack > 0
    echo "signal_code{$code} = $&current"
    echo "track_code{$code} = $&itrack"
    echo "held_code{$code} = $&iheld"
    echo "half_code{$code} = $&ihalf"
    echo "input_volts_code{$code} = $&vtrack"
  end
  destroy all
end
.endc
.end
