* settle: completion times and comparator edges, 16 code centres and near two transitions
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/stage_n.spice
.include ../build/cells/bitlatch.spice
.include ../spice/pixel_adc.spice
.include harness.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter
.csparam supply={vdd}
vsupply vdd 0 {vdd}
ireference vdd iref 1u
.param current=31.25n hold_at=100n strobe_at=900n
.include held_converter.spice

.control
save xdut.dp1 xdut.dn1 xdut.done1 xdut.dp2 xdut.dn2 xdut.done2 xdut.dp3 xdut.dn3 xdut.done3 xdut.dp4 xdut.dn4 xdut.done4
save v(col_p1) v(col_p2) v(col_p3) v(col_p4) v(col_n1) v(col_n2) v(col_n3) v(col_n4)
let half = 0.5*supply
let latest = 0
let extra_toggles = 0
let missing = 0
let readings = vector(20)
let index = 0

* code centres, then 1/16 LSB either side of the 7/8 and 3/4 transitions
foreach point 0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5 15.5 7.9375 8.0625 3.9375 4.0625
  let amps = $point * 62.5n
  alterparam current = $&amps
  reset
  tran 1n 960n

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

  * latest completion from the hold edge, over the code centres
  let finish = 1
  meas tran finish when v(xdut.done4)=half rise=1
  if index < 16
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

  * decode
  let reading = 0
  let weight = 8
  let open = 1
  foreach stage 1 2 3 4
    meas tran level_up find v(col_p$stage) at=950n
    meas tran level_down find v(col_n$stage) at=950n
    if open > 0.5
      if level_up > half
        let reading = reading + weight
      else
        if level_down < half
          let reading = reading + weight
          let open = 0
        end
      end
    end
    let weight = weight/2
  end
  echo "point $point reads $&reading, stage 4 done $&finish s after hold"
  let readings[index] = reading
  let index = index + 1
end

let margin_ns = (800n - latest) * 1e9
if missing > 0
  let margin_ns = -1000
end
let monotonic = (readings[16] le readings[17]) * (readings[18] le readings[19])
print margin_ns extra_toggles monotonic
.endc
.end
