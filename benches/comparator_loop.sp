* comparator_loop: phase margin of the Traff loop of stage_p over its input currents
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.param delta=31.25n
.param hold=1a
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}

* The stage is released and its comparator decided. The loop gain comes from
* Blackman's formula at the comparator node, T = Z(y held) / Z(closed) - 1.
* A 1 F capacitor holds y at its operating point for AC and nulls the loop.
* delta is the current drawn from the stage input, as the copier draws it.
vsupply vdd 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref half nb nc pb pc refbank
idelta in1 0 dc {delta}
xstage vdd 0 in1 in2 dump1 p1 n1 slow1 vdd done1 nb nc pb pc stage_p
xnext vdd 0 in2 dump2 dump2 p2 n2 slow2 0 done2 nb nc pb pc stage_p
iprobe 0 xstage.x dc 0 ac 1
chold xstage.y 0 {hold}

* decided level of y, a hint for the operating point
.nodeset v(xstage.y)={delta > 0 ? 0 : (delta < 0 ? vdd : vdd/2)}

.control
let worst = 180
foreach current -450n -250n -62.5n -31.25n -7.8125n 0 7.8125n 31.25n 62.5n 250n 450n
  alterparam delta = $current
  alterparam hold = 1a
  reset
  ac dec 20 1k 100g
  set closed = $curplot
  alterparam hold = 1
  reset
  ac dec 20 1k 100g
  let loop = v(xstage.x) / {$closed}.v(xstage.x) - 1
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi
  let crossing = 0
  if loop_mag[0] > 1
    meas ac crossing when loop_mag=1 fall=1
  end
  if crossing > 0
    meas ac phase_at find loop_phase at=crossing
    let margin = 180 + phase_at
    while margin > 180
      let margin = margin - 360
    end
    while margin <= -180
      let margin = margin + 360
    end
    echo "delta $current: unity loop gain at $&crossing Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
  else
    let low_gain = loop_mag[0]
    if low_gain > 1
      * gain above 1 that never falls through 1 in the band is a failure, not a pass
      echo "delta $current: loop gain $&low_gain at 1 kHz never crosses 1 below 100 GHz"
      let worst = -180
    else
      echo "delta $current: loop gain $&low_gain at 1 kHz, below 1, comparator output at a rail"
    end
  end
end

let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
