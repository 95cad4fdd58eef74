* power: supply power over one conversion at the code 8 centre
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
vsupply vdd 0 {vdd}
ireference vdd iref 1u
.param current=531.25n hold_at=100n strobe_at=900n
.include held_converter.spice

* front end and column lines are fed apart, so vsupply carries the pixel alone
.control
save vsupply#branch
tran 1n 1000n
meas tran supply_current avg i(vsupply) from=100n to=1000n
let power_uw = -supply_current * supply * 1e6
print power_uw
.endc
.end
