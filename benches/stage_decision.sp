* stage_decision: stage_p decision time from its release to completion, 1 LSB overdrive of either sign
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

* release through 1 kOhm, and the overdrive stepped at the release edge. A positive
* overdrive sinks current out of in.
vrelease release_drive 0 pulse(0 {vdd} 100n 1n 1n 1 2)
rrelease release_drive release_in 1k
iover in 0 pulse(0 {overdrive} 100n 1n 1n 1 2)

xdut vdd 0 in out dump p n slow release_in release_out nb nc pb pc stage_p

* the next stage as the load, not yet released
xload vdd 0 out load_dump load_dump load_p load_n load_slow 0 load_done nb nc pb pc stage_p

.control
save v(release_in) v(release_out) v(p) v(n)
let threshold = 0.5 * supply
let worst = 0
let decision_errors = 0
let missing = 0

foreach sign 1 -1
  let amps = $sign * 62.5e-9
  alterparam overdrive = $&amps
  reset
  tran 1n 600n

  * a measure that misses its event keeps its sentinel
  let released = -1
  let completed = -1
  meas tran released when v(release_in)=$&threshold rise=1
  meas tran completed when v(release_out)=$&threshold rise=1
  if released < 0 or completed < 0
    echo "error: no release or no completion with overdrive $&amps A"
    let missing = missing + 1
  else
    let decision = (completed - released) * 1e9
    echo "decision with overdrive $&amps A: $&decision ns"
    if decision > worst
      let worst = decision
    end
  end

  * a sink out of in must end with p high, a source into in with n high
  let p_end = v(p)[length(time) - 1]
  let n_end = v(n)[length(time) - 1]
  if $sign > 0
    echo "p_sink_v = $&p_end"
    echo "n_sink_v = $&n_end"
    if p_end < threshold or n_end > threshold
      let decision_errors = decision_errors + 1
    end
  else
    echo "p_source_v = $&p_end"
    echo "n_source_v = $&n_end"
    if n_end < threshold or p_end > threshold
      let decision_errors = decision_errors + 1
    end
  end
  destroy all
end

echo "decision_errors = $&decision_errors"
if missing > 0
  echo "error: $&missing runs did not complete"
  quit 1
end
echo "decision_ns = $&worst"
.endc
.end
