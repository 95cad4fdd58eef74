* mirror_tau: stage 1 mirror time constant at its smallest and largest input current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.param held=0
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}

* The held current stands in for the copier, so the diode carries Ib + held.
* The mirror's pole sits on its diode node, so the time constant is read from
* the -3 dB point of that node's transfer.
vsupply vdd 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref half nb nc pb pc refbank
iheld in1 0 dc {held} ac 1
xstage1 vdd 0 in1 in2 dump1 p1 n1 slow1 0 done1 nb nc pb pc stage_p
xstage2 vdd 0 in2 dump2 dump2 p2 n2 slow2 done1 done2 nb nc pb pc stage_p

.control
foreach current -0.5u 0.5u
  alterparam held = $current
  reset
  ac dec 40 1k 10g
  let gain = vm(in1)
  let corner_level = gain[0] / sqrt(2)
  meas ac pole when gain=corner_level fall=1
  let tau_ns = 1e9 / (2 * pi * pole)
  echo "held $current A: mirror time constant $&tau_ns ns"
end
setplot ac1
let mirror_tau_ns = 1e9 / (2 * pi * pole)
print mirror_tau_ns
.endc
.end
