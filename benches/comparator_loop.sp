* comparator_loop: phase margin of the Traff loop, stage_p and stage_n, over input currents
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/stage_p.spice
.include ../build/cells/stage_n.spice

.param vdd=1.2
.param delta=31.25n
.param hold_p=1a hold_n=1a
.option method=gear reltol=1e-4 noopiter
.csparam supply={vdd}

* Both comparators released and decided. The loop gain comes from Blackman's
* formula at the comparator node, T = Z(y held) / Z(closed) - 1. A 1 F
* capacitor holds y at its operating point for AC and nulls the loop. The
* comparator node is driven by current sources, as in the converter.
vsupply vdd 0 {vdd}
ireference vdd iref 1u
xbank vdd 0 iref in1 nb pb pc refbank
idelta in1 0 dc {0.5u + delta}
xstage_p vdd 0 in1 in2 dump1 p1 n1 vdd done1 nb iref pb pc stage_p
xstage_n vdd 0 in2 dump2 dump2 p2 n2 done1 done2 nb iref pb pc stage_n
iprobe_p 0 xstage_p.x dc 0 ac 1
iprobe_n 0 xstage_n.x dc 0 ac 0
chold_p xstage_p.y 0 {hold_p}
chold_n xstage_n.y 0 {hold_n}

* decided levels, a hint for the operating point
.param residue={delta < 0 ? 2*delta + 0.5u : 2*delta - 0.5u}
.nodeset v(xstage_p.y)={delta < 0 ? vdd : 0} v(xstage_n.y)={residue > 0 ? vdd : 0}

.control
let worst = 180
foreach current -450n -250n -62.5n -31.25n 31.25n 62.5n 250n 450n
  alterparam delta = $current

  * stage_p
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 0
  alterparam hold_p = 1a
  alterparam hold_n = 1a
  reset
  ac dec 20 1k 100g
  set closed = $curplot
  alterparam hold_p = 1
  reset
  ac dec 20 1k 100g
  let loop = v(xstage_p.x) / {$closed}.v(xstage_p.x) - 1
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
    echo "stage_p, delta $current: unity loop gain at $&crossing Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
  else
    let low_gain = loop_mag[0]
    echo "stage_p, delta $current: loop gain $&low_gain at 1 kHz, no crossing"
  end

  * stage_n
  alter iprobe_n acmag = 1
  alter iprobe_p acmag = 0
  alterparam hold_p = 1a
  alterparam hold_n = 1a
  reset
  ac dec 20 1k 100g
  set closed = $curplot
  alterparam hold_n = 1
  reset
  ac dec 20 1k 100g
  let loop = v(xstage_n.x) / {$closed}.v(xstage_n.x) - 1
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
    echo "stage_n, delta $current: unity loop gain at $&crossing Hz, margin $&margin deg"
    if margin < worst
      let worst = margin
    end
  else
    let low_gain = loop_mag[0]
    echo "stage_n, delta $current: loop gain $&low_gain at 1 kHz, no crossing"
  end
end

let phase_margin_deg = worst
print phase_margin_deg
.endc
.end
