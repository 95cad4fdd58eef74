* noise: input-referred noise of copier and stage 1, an estimate from .noise
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../build/cells/refbank.spice
.include ../build/cells/copier.spice
.include ../build/cells/stage_p.spice

.param vdd=1.2
.option method=gear reltol=1e-4 noopiter rshunt=1e12
.csparam supply={vdd}

* Everything runs from the tracking operating point, because .op can't hold a
* floating memory gate. Stage 1 gets the mid-scale held current, less the half reference, from iheld and
* its comparator stays balanced, so its node is linear.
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
set bandwidth = "$&bandwidth"

* stage 1 and the bank, referred to the held current, up to the noise bandwidth
noise v(xstage1.x) iheld dec 20 1k $band

* copier channel and bias noise, as it reaches stage 1 in hold
noise v(iin) isignal dec 20 1k $band

* sampled noise on the memory gate, all frequencies, times the copier gm
noise v(xcopier.g) isignal dec 20 1k 100g

* plots in order: ac1, then spectrum and total for each noise run
let stage_noise = noise2.inoise_total
let copier_noise = noise4.inoise_total
let gm = noise5.inoise_spectrum[0] / noise5.onoise_spectrum[0]
let sampled = noise6.onoise_total * gm
let input_noise_na = sqrt(sampled^2 + stage_noise^2 + copier_noise^2) * 1e9
echo "bandwidth $bandwidth Hz, sampled $&sampled A, stage $&stage_noise A, copier $&copier_noise A, gm $&gm S"
print input_noise_na
.endc
.end
