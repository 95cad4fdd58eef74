* settle: completion times, comparator edges, detector clearance and drift, 16 code centres or near three transitions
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
* only=K and every=N run the points K, K+N, K+2N ... of the loop alone (scripts/points.py)
.param only=-1
.csparam only={only}
.param every=1000
.csparam every={every}

vsupply vdd 0 {vdd}
ireference vdd iref 1u
.param hold_at=100n strobe_at=900n
* near=1 runs 1/16 LSB either side of the 3/4, 7/8 and 11/12 transitions in place of the centres
.param near=0
.csparam near={near}
* A near point alone in its process is read in at its own current, so it needs no reload.
.param near_point={only == 0 ? 3.9375 : only == 1 ? 4.0625 : only == 2 ? 7.9375 : only == 3 ? 8.0625 : only == 4 ? 11.9375 : 12.0625}
.param current={near > 0.5 && every == 6 && only > -0.5 ? near_point * 62.5n : 31.25n}
.csparam current={current}
.include held_converter.spice

* Detector thresholds: a spare stage with its own bank, its comparator output y
* ramped across the supply during each run. The ramp's value where yl and yhb
* cross half the supply is each detector's threshold. The spare is released, since
* its detectors are off while it is balanced. On the pixel's bias lines
* the ramp would couple into nc and pc through the spare's cascodes.
ireplica vdd replica_iref 1u
rreplica vdd replica_iref 1g
xreplica_bank vdd 0 replica_iref replica_half replica_nb replica_nc replica_pb replica_pc refbank
vreplica_half replica_half 0 {vdd/2}
xreplica vdd 0 replica_in replica_dump replica_dump replica_p replica_n replica_slow vdd replica_release
+ replica_nb replica_nc replica_pb replica_pc stage_p
vramp xreplica.y 0 pwl(0 0 960n {vdd})

* Input curve: a current ramp drawn from the same spare's input takes its diode
* from about 0.15 to 1.35 uA over the run, to turn a stage input's voltage into
* current.
* The spare's x is held at mid-supply. Left free, x follows the y ramp and takes
* the mirror outputs through triode, and their gate charge bent the curve: a
* 4.6 mV span at ss_hot read 84 nA against 35 nA. Held, the curve reads within
* 5 % of a ramp ten times slower.
idraw replica_in 0 pwl(0 -0.6u 960n 0.6u)
vreplica_x xreplica.x 0 {vdd/2}

.control
save xdut.dp1 xdut.dn1 xdut.done1 xdut.dp2 xdut.dn2 xdut.done2 xdut.dp3 xdut.dn3 xdut.done3 xdut.dp4 xdut.dn4 xdut.done4
save xdut.xstage1.y xdut.xstage2.y xdut.xstage3.y xdut.xstage4.y xreplica.yl xreplica.yhb
save xdut.xstage1.go xdut.xstage2.go xdut.xstage3.go xdut.xstage4.go
save xdut.xstage1.yl xdut.xstage2.yl xdut.xstage3.yl xdut.xstage4.yl
save xdut.xstage1.yhb xdut.xstage2.yhb xdut.xstage3.yhb xdut.xstage4.yhb
save xdut.nb xdut.nc xdut.pb xdut.pc iref xdut.in1 xdut.in2 xdut.in3 xdut.in4 replica_in
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
shell rm -f levels.txt
let half = 0.5*supply
let go_level = 0.1*supply
let latest = 0
let extra_toggles = 0
let missing = 0
let clearance_mv = 1000
let low_trip = 0
let high_trip = 0
let input_drift_lsb = 0
let released = vector(4)

if near > 0.5
  set points = ( 3.9375 4.0625 7.9375 8.0625 11.9375 12.0625 )
else
  set points = ( 0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5 15.5 )
end

let index = -1
foreach point $points
  let index = index + 1
  if (only > -0.5) * (abs(index % every - only) > 0.5)
    continue
  end
  let amps = $point * 62.5n
  * Near a transition a stage decides on an input that is still drifting, and its
  * settled y there moves with the time step (ff_hot, 7.9375 LSB: 40.6 mV at 1 ns,
  * -99.3 mV at 5 ns), so the near points keep the 1 ns step and the reload.
  if near > 0.5
    if abs(current - amps) > 1f
      alterparam current = $&amps
      reset
    end
    tran 1n 960n
  else
    alter @i.xfront.isignal[dc] = $&amps
    tran 5n 960n
  end

  * edges on p, n and completion, before the strobe
  * doneK is stage K's release_out, so its count is the release line's.
  let level_count = length(time)
  let window = time[1,level_count-1] lt 900n
  let column = 0
  foreach stage 1 2 3 4
    let up = v(xdut.dp$stage) gt half
    let down = v(xdut.dn$stage) gt half
    let done = v(xdut.done$stage) gt half
    let edges_up = mean(abs(up[1,level_count-1] - up[0,level_count-2]) * window) * (level_count-1)
    let edges_down = mean(abs(down[1,level_count-1] - down[0,level_count-2]) * window) * (level_count-1)
    let edges_done = mean(abs(done[1,level_count-1] - done[0,level_count-2]) * window) * (level_count-1)
    if edges_up + edges_down > 1
      let extra_toggles = extra_toggles + edges_up + edges_down - 1
    end
    if edges_done > 1
      let extra_toggles = extra_toggles + edges_done - 1
    end

    * raw detector edges from the go edge to the strobe
    * The window opens where go leaves ground, since the detectors are enabled
    * by go and gobar: an enable kick that starts before go reaches half supply
    * is counted with both its edges.
    let released_at = 1
    meas tran released_at when v(xdut.xstage{$stage}.go)=$&go_level rise=1
    let start = released_at
    let released[column] = start
    let column = column + 1
    if start < 900n
      let open = (time[1,level_count-1] gt start) * window
      let low = v(xdut.xstage{$stage}.yl) gt half
      let high = v(xdut.xstage{$stage}.yhb) gt half
      let edges_low = mean(abs(low[1,level_count-1] - low[0,level_count-2]) * open) * (level_count-1)
      let edges_high = mean(abs(high[1,level_count-1] - high[0,level_count-2]) * open) * (level_count-1)
      if edges_low > 1
        let extra_toggles = extra_toggles + edges_low - 1
      end
      if edges_high > 1
        let extra_toggles = extra_toggles + edges_high - 1
      end
      echo "raw edges at $point LSB, stage $stage: yl $&edges_low, yhb $&edges_high"
    else
      echo "point $point: stage $stage never released"
    end
  end

  * detector thresholds from the ramp
  meas tran low_at when v(xreplica.yl)=half fall=1
  meas tran high_at when v(xreplica.yhb)=half fall=1
  let low_trip = low_at / 960n * supply
  let high_trip = high_at / 960n * supply

  * clearance of each stage's settled y from the threshold it crossed
  * Stages 2 and 4 are wired to the opposite latches, so their own p is dn. A
  * stage still undecided counts only if its y has stopped between the two
  * thresholds; one still moving is deciding late, which the slow flag covers.
  foreach stage 1 2 3 4
    meas tran settled find v(xdut.xstage{$stage}.y) at=890n
    meas tran earlier find v(xdut.xstage{$stage}.y) at=850n
    meas tran level_dp find v(xdut.dp$stage) at=890n
    meas tran level_dn find v(xdut.dn$stage) at=890n
    let low_side = low_trip - settled
    let high_side = settled - high_trip
    let clear = 1
    if abs(settled - earlier) < 5m
      let inside = (low_side lt 0) * (high_side lt 0)
      let nearer = -low_side * (-low_side lt -high_side) - high_side * (-high_side le -low_side)
      let clear = -1 * inside * nearer
    end
    if level_dp > half
      let clear = ((($stage % 2) eq 1) * low_side + (($stage % 2) eq 0) * high_side)
    end
    if level_dn > half
      let clear = ((($stage % 2) eq 1) * high_side + (($stage % 2) eq 0) * low_side)
    end
    if clear * 1000 < clearance_mv
      let clearance_mv = clear * 1000
    end
  end

  * bias lines from stage 1's release to the strobe
  let first = released[0]
  if first < 900n
    meas tran nb_swing pp v(xdut.nb) from=$&first to=900n
    meas tran nc_swing pp v(xdut.nc) from=$&first to=900n
    meas tran pb_swing pp v(xdut.pb) from=$&first to=900n
    meas tran pc_swing pp v(xdut.pc) from=$&first to=900n
    meas tran iref_swing pp v(iref) from=$&first to=900n
    let nb_mv = 1000 * nb_swing
    let nc_mv = 1000 * nc_swing
    let pb_mv = 1000 * pb_swing
    let pc_mv = 1000 * pc_swing
    let iref_mv = 1000 * iref_swing
    echo "bias drift at $point LSB: nb $&nb_mv mV, nc $&nc_mv mV, pb $&pb_mv mV, pc $&pc_mv mV, iref $&iref_mv mV"
  end

  * each stage input from its release to the strobe, in current
  * The spare's input curve gives the current at the two extreme voltages;
  * its ramp draws 1.2 uA over the 960 ns, so a time difference is a current.
  let column = 0
  foreach stage 1 2 3 4
    let start = released[column]
    let column = column + 1
    if start < 900n
      meas tran top max v(xdut.in$stage) from=$&start to=900n
      meas tran bottom min v(xdut.in$stage) from=$&start to=900n
      meas tran top_at when v(replica_in)=$&top
      meas tran bottom_at when v(replica_in)=$&bottom
      let own_na = (bottom_at - top_at) * 1.2u / 960n * 1e9
      let own_mv = (top - bottom) * 1000
      let referred_na = own_na / 2^(column - 1)
      let referred_lsb = referred_na / 62.5
      if referred_lsb > input_drift_lsb
        let input_drift_lsb = referred_lsb
      end
      echo "input drift at $point LSB, stage $stage: $&own_mv mV, $&own_na nA at the stage, $&referred_na nA at the input"
    end
  end

  * latest completion from the hold edge, over the code centres
  let finish = 1
  meas tran finish when v(xdut.done4)=half rise=1
  if near < 0.5
    if finish > 0.5
      echo "point $point: stage 4 never completed"
      let missing = missing + 1
    else
      let finish = finish - 100n
      if finish > latest
        let latest = finish
      end
    end
  end

  let expected = -1
  if near < 0.5
    let expected = $point - 0.5
  end
  set expected = "$&expected"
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

let margin_ns = (800n - latest) * 1e9
if missing > 0
  let margin_ns = -1000
end
echo "detector thresholds at the last run: low $&low_trip V, high $&high_trip V"
if near > 0.5
  print extra_toggles clearance_mv input_drift_lsb
else
  print margin_ns extra_toggles clearance_mv input_drift_lsb
end
.endc
.end
