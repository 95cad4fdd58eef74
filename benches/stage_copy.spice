* stage copy: one stage_p held for its operating-point figures, and a detector stage, on a reference bank of their own
*
* The copy's bank is its own, so its figures carry its bias errors as well as the
* stage's devices. The stage draws drawn*1 uA/V from its input, as the copier
* does, and stays balanced: x and y held at half the supply, so the balance
* switch and the followers carry nothing and the current into vx is the net of
* the mirror copy and the 2 Ib sink, whose zero is the decision point. The
* residue node is held at a stage input's level with the stage forced complete,
* so the current into vres is the residue; steer and steerbar force the decision
* that routes Iref. Every operating point has one solution.
*
* The detector stage: balanced (release low, y free through 1 TOhm) its y is
* the amplifier's trip; released, with y forced through 1 Ohm to the ramp force
* and x to middle, the ramp's values where yl and yhb cross half the supply are
* its thresholds. A DC sweep stalls in gmin stepping on the decision latches.

.subckt stage_copy vdd drawn steer steerbar release force middle
* own bank
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref half nb nc pb pc refbank
vhalf half 0 {vdd/2}

* held stage
gdrawn in 0 drawn 0 1u
xstage vdd 0 in out dump steer n slow 0 done nb nc pb pc stage_p
rout out 0 1t
vx xstage.x 0 {vdd/2}
vy xstage.y 0 {vdd/2}
* a stage input's level
vres xstage.res 0 {vdd-0.52}
vpbar xstage.pbar steerbar 0
vc xstage.c 0 {vdd}
vcbar xstage.cbar 0 0

* detector stage; rforce and rforcex are 1 TOhm until the ramp
xdetector vdd 0 din dout ddump dp dn dslow release dreleased nb nc pb pc stage_p
rdout dout 0 1t
rforce xdetector.y force 1e12
rforcex xdetector.x middle 1e12
.ends stage_copy
