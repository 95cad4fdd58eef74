* model_decision: stage_p release delay, decision time at three overdrives and slow-flag timer, for the model
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.param overdrive=62.5n
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}

* supply and reference, with a leak across the reference source for the operating point
vsupply vdd 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref half nb nc pb pc refbank

* release through 1 kOhm, and the overdrive stepped at the release edge, sinking out of in
vrelease release_drive 0 pulse(0 {vdd} 100n 1n 1n 1 2)
rrelease release_drive release_in 1k
iover in 0 pulse(0 {overdrive} 100n 1n 1n 1 2)

xdut vdd 0 in out dump p n slow release_in release_out nb nc pb pc stage_p

* the next stage as the load, not yet released
xload vdd 0 out load_dump load_dump load_p load_n load_slow 0 load_done nb nc pb pc stage_p

.control
save v(release_in) v(release_out) v(xdut.go) v(xdut.late)
let threshold = 0.5 * supply
let run = 0

* overdrives of 1/4, 1 and 4 LSB; go is the balance switch opening and late the end of the slow-flag timer
foreach amps 15.625e-9 62.5e-9 250e-9
  let run = run + 1
  alterparam overdrive = $amps
  reset
  tran 1n 700n

  * a measure that misses its event keeps its sentinel, and the figure is then left out
  let released = -1
  let went = -1
  let completed = -1
  let late_at = -1
  meas tran released when v(release_in)=$&threshold rise=1
  meas tran went when v(xdut.go)=$&threshold rise=1
  meas tran completed when v(release_out)=$&threshold rise=1
  meas tran late_at when v(xdut.late)=$&threshold rise=1
  let overdrive_na = $amps * 1e9
  echo "overdrive_{$&run}_na = $&overdrive_na"
  if released > 0 and went > 0
    let release_ns = (went - released) * 1e9
    echo "release_{$&run}_ns = $&release_ns"
  end
  if went > 0 and completed > 0
    let decision_ns = (completed - went) * 1e9
    echo "decision_{$&run}_ns = $&decision_ns"
  end
  if went > 0 and late_at > 0
    let timer_ns = (late_at - went) * 1e9
    echo "timer_{$&run}_ns = $&timer_ns"
  end
  destroy all
end
.endc
.end
