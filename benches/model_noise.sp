* model_noise: input-referred noise of a stage and of the copier's held current, for the model, an estimate from .noise
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}

* The same operating point as the noise bench: the copier tracks a mid-scale input
* and stage 1 gets the held current from iheld, its comparator balanced. The stage's
* own noise, referred to its input, stands for each of the four stages, and the
* copier's (its sampled kT/C times its gm, and its channel and bias noise) is held
* once for the whole conversion.
vsupply vdd 0 {vdd}
ireference vdd iref 1u
rreference vdd iref 1g
isignal vdd iin dc 531.25n ac 0
rfront iin 0 100meg
cfront iin 0 50f
vhold hold 0 0
vbalance release 0 0
xbank vdd 0 iref half nb nc pb pc refbank
xcopier vdd 0 iin in1 hold half nb nc pb pc copier
iheld in1 0 dc 31.25n ac 1
xstage1 vdd 0 in1 in2 dump1 p1 n1 slow1 release done1 nb nc pb pc stage_p
xstage2 vdd 0 in2 in3 dump2 p2 n2 slow2 done1 done2 nb nc pb pc stage_p
xload in3 0 cparasitic c=5f

.control
* comparator bandwidth, from the held current to the stage 1 comparator node
ac dec 20 1k 10g
let gain = vm(xstage1.x)
let corner_level = gain[0] / sqrt(2)
meas ac bandwidth when gain=corner_level fall=1
let band = 1.5708 * bandwidth
set band = "$&band"
let bandwidth_mhz = bandwidth * 1e-6
echo "bandwidth_mhz = $&bandwidth_mhz"

* stage and bank, referred to the held current
noise v(xstage1.x) iheld dec 20 1k $band

* copier channel and bias noise as it reaches stage 1 in hold
noise v(iin) isignal dec 20 1k $band

* sampled noise on the memory gate, all frequencies, times the copier gm
noise v(xcopier.g) isignal dec 20 1k 100g

* plots in order: ac1, then spectrum and total for each noise run
let stage_noise_na = noise2.inoise_total * 1e9
let gm = noise5.inoise_spectrum[0] / noise5.onoise_spectrum[0]
let sampled = noise6.onoise_total * gm
let held_noise_na = sqrt(sampled^2 + noise4.inoise_total^2) * 1e9
echo "stage_noise_na = $&stage_noise_na"
echo "held_noise_na = $&held_noise_na"
.endc
.end
