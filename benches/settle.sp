* settle: completion times, comparator edges and detector clearance, 16 code centres or near three transitions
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
.param current=31.25n hold_at=100n strobe_at=900n
* near=1 runs 1/16 LSB either side of the 3/4, 7/8 and 11/12 transitions in place of the centres
.param near=0
.csparam near={near}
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

.control
save xdut.dp1 xdut.dn1 xdut.done1 xdut.dp2 xdut.dn2 xdut.done2 xdut.dp3 xdut.dn3 xdut.done3 xdut.dp4 xdut.dn4 xdut.done4
save xdut.xstage1.y xdut.xstage2.y xdut.xstage3.y xdut.xstage4.y xreplica.yl xreplica.yhb
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4) v(col_s1) v(col_s2) v(col_s3)
shell rm -f levels.txt
let half = 0.5*supply
let latest = 0
let extra_toggles = 0
let missing = 0
let clearance_mv = 1000
let low_trip = 0
let high_trip = 0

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
    alterparam current = $&amps
    reset
    tran 1n 960n
  else
    alter @i.xfront.isignal[dc] = $&amps
    tran 5n 960n
  end

  * edges on p, n and completion, before the strobe
  let level_count = length(time)
  let window = time[1,level_count-1] lt 900n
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
  print extra_toggles clearance_mv
else
  print margin_ns extra_toggles clearance_mv
end
.endc
.end
