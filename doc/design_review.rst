Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan, and a second reading of the plan added three cases. A second
review read the first cut as built (round 2), and a third read the changes
made while the converter was sized for the corners (round 3), and a fourth
read the converter after the model and logic work (round 4). Each row gives
the failing case, how much it matters, what the design does about it and the
test that covers it now. "Covered" means the named bench runs the case at the
corners that its row names. Figures name the run that made them; "the
sign-off run" is the one in the README.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 8: stage 2 sees the unsubtracted residue and decides before
       stage 1 does, then flips. A reference that lands before its signal
       gives an early false decision.
     - blocks the code rows
     - Signed residues on a standing bias, comparators held balanced until
       released, the residue and its reference released together on
       completion, undecided stage read as 1 and later stages as 0.
     - ``settle`` (extra_toggles over the 16 centres at every corner, and
       1/16 LSB either side of the 3/4, 7/8 and 11/12 transitions for the
       detector clearance). Each stage now also latches its first decision,
       so p and n change at most once.
   * - 2
     - A waiting comparator floats in the Traff dead zone and decides on
       leakage.
     - blocks settles_once at ff_hot
     - Balance switch held until the stage before completes, plus a release
       delay (below).
     - ``settle`` at every corner; ``supply_step`` at tt, ss_cold and
       ss_hot.
   * - 3
     - Mirror matching against speed: large units make the mirror too slow
       for the strobe.
     - blocks settle_margin
     - PMOS units of 8 um2 (2 um by 4 um) on a 0.75 uA standing bias, with
       the x2 gain sigma at 0.60 to 0.67 % (round 2, finding 12).
     - ``mirror_tau`` (no locked row) and ``stage_mismatch``; the model rows
       are pending.
   * - 4
     - The copier's drain moves between sample and hold, so the held current
       depends on the supply and the code.
     - blocks codes_corners and supply_step
     - Cascoded memory transistor with the diode taken from the cascode
       drain, plus an output cascode that keeps the cascode drain within
       0.14 V of its tracking value.
     - ``copier_hold`` in signoff/copier.toml on the extracted copier: 0.103
       LSB at tt, 0.069 at ss_cold and 0.140 at ff_hot against the project's
       0.1 (``signoff run signoff/copier.toml``, 2026-12-23), pending.
   * - 5
     - The input node runs away while the copier holds.
     - harms the front end
     - The input is steered into a replica diode in hold, and busy stays
       high three clocks after hold falls.
     - ``hits`` prints input_max_v, and its second hit of each pair comes
       three clocks after busy falls.
   * - 6
     - settle_margin has no edge to time when a stage rests at 0.
     - blocks settle_margin as a figure
     - Every released comparator makes one completion edge, p or n.
     - ``settle`` times the completion of stage 4 at each centre and prints
       a margin of -1000 ns when any centre has no completion.
   * - 7
     - CI time of the model's transistor sweep.
     - costs the 30-minute aim
     - The sweep is split over four workers.
     - Not built yet: the model bench is pending.
   * - 8
     - kT/C noise understated.
     - cosmetic for the 15 nA row
     - Figure corrected in the plan.
     - ``noise`` at every corner.

Second reading of the plan
--------------------------

These rows are numbered S1 to S3, apart from the later rounds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Just above 500 nA stage 1 decides within 10 ns of the strobe and
       stage 2 has no time, so the decode gives 12 where 8 is right and the
       code falls as the input rises.
     - breaks monotonicity near transitions
     - Slow flags and the decode of round 2, finding 13.
     - ``late_decision``.
   * - S2
     - A stage completes before its own mirror has settled, so the next
       stage can start on a residue of the wrong sign.
     - blocks code rows near transitions
     - Each stage now holds its comparator balanced for a release delay
       (about 90 ns at tt, a unit current discharging a gate capacitor)
       after its release input rises. The residue itself is released at
       completion, so the next mirror settles during the delay. Stage 1's
       delay also covers the copier's settling after hold.
     - ``settle`` near-transition points.
   * - S3
     - The supply step at 400 ns meets only settled comparators.
     - the supply_step row tests nothing mid-decision
     - ``supply_step`` now steps the supply 50 mV up or down 2 ns after each
       stage's own release edge; the run stops at each edge and adds that
       stage's step.
     - ``supply_step`` at tt, ss_cold and ss_hot.


Round 2: the first cut as built
-------------------------------

One reader with the specification, the plan and the first cut's netlists,
benches and notes, plus operating points run by hand at ss, 1.08 V, 0 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Detector thresholds do not track the Traff trip: at ff_hot the
       follower clamp falls about 0.17 V while the fixed PMOS detector's
       threshold rises with vdd, so the code 7 centre reads 8.
     - blocks codes_corners, settles_once and dnl at ff_hot
     - Detectors are ratioed replicas of the amplifier inverter (4 NMOS
       units against 1 PMOS for the low threshold, the mirror for the high
       one), so they move with its trip.
     - ``dc_codes`` at ff_hot (code 7 reads 7); ``settle`` with near=1
       prints the least clearance (detector_clearance row): 40.6 to 120.0
       mV at tt, ss_cold and ff_hot and -98.4 mV at ss_hot in the sign-off
       run, where a later stage decides on an input still settling; pending.
   * - 10
     - Traff loop margin of 10 to 30 degrees, and node fs with no DC path
       when balanced.
     - blocks comparator_stable and every slow row
     - The follower's series diode is gone, so fs no longer exists. A 13 fF
       Miller capacitor from x to y.
     - ``comparator_loop`` at the four corners, eleven inputs from -450 to
       +450 nA; a gain above 1 that never crosses fails. 67.3 to 74.2
       degrees at the four corners (the sign-off run).
   * - 11
     - Bias lines settle in 10 us, so a hit 3 us after the ramp misreads.
     - blocks power_up at ss
     - Generators at 1 uA each, no decoupling capacitors, and a follower
       loop on nb (finding 24).
     - ``startup`` with the hit 5 us after a 2 us ramp, printing the bias
       settling time (3.2 to 3.6 us to 1 mV at the four corners, the
       sign-off run); ``refbank_loop`` holds the follower loop's phase
       margin (47.5 to 59.7 degrees).
   * - 12
     - Stage 1 decision point sigma about 31 nA.
     - blocks dnl and inl
     - NMOS-only references of 1u/24u units on a 0.75 uA bias, 8 um2 PMOS
       mirror units, a half reference from strings of stage units (4x area)
       and 6u/24u PMOS pb and half units.
     - ``stage_mismatch`` (32 copies, each with its own bank, two samples at
       tt and ss_cold, extracted stage_p, the sign-off run): decision point
       5.2 to 9.0 nA, x2 gain 0.48 to 0.52 %, half reference 0.39 to 0.42 %.
   * - 13
     - A late decision truncates the chain: 1100 = 12 read for 8.
     - breaks monotonicity near every major transition
     - A timer per stage (153 to 179 ns from release over the corners, as
       the model bench of the sign-off run measures it) and a slow flag latched when the stage has
       not decided by then; adc_ctrl keeps the first slow stage's bit and
       fills the later bits with its complement.
     - ``late_decision`` bisects each side of the 7/8 transition on stage 1's
       decision time and reads 8 and 7 with s1 set at tt (the sign-off run);
       ``make late-records`` reads the same at ss_cold, ss_hot and ff_hot
       (design notes, Late decisions timed by stage 1). See round 4,
       finding 28.
   * - 14
     - More floating nodes in the whole held converter.
     - blocks every slow row
     - rshunt of 1 TOhm (0.03 nA of held current), 1 GOhm across the
       reference source, strobe high at time zero, bias-line nodesets.
     - ``dc_codes``, ``settle``, ``supply_step`` and ``hits`` at ss_cold and
       ss_hot.
   * - 15
     - stage_n's input headroom.
     - margin at ss_cold
     - stage_n is gone; every stage is stage_p with LV cascodes.
     - ``headroom`` prints the least margin and its device at the four
       corners: -17 to -20 mV (copier memory cascode) at tt and ss, -82 mV
       (memory transistor) at ff_hot; pending, with three attempts in the
       design notes.
   * - 16
     - The model's mismatch would have worked round sign-off.
     - the dnl and inl figures
     - The rows carry samples; stage_mismatch takes the kit's mismatch only
       through them.
     - The model bench, pending.
   * - 17
     - A 1/64 LSB sweep cannot be transients.
     - CI time
     - The model agreement will use a DC sweep of the released stage chain.
     - The model bench, pending. CI time is recorded in the README.

Round 3: the changes made for the corners
-----------------------------------------

One reader with the specification, the plan, the changes to it and the
netlists as they stood during sizing, running small ngspice decks of its own
on the schematics (stage 1 alone at tt, ss_cold, ss_hot, ff_hot and the
crossings ff 1.08 V 70 C, sf 1.08 V 0 C and fs 1.08 V 70 C, whole-pixel
transients, headroom operating points) and reading adc_ctrl. The mismatch
figures of finding 23 are a numpy estimate from per-device sigmas, not the
kit's mismatch models. The reader found sound: the alternating sign and the
swapped latches of stages 2 and 4, the steering gates' conduction at ss_cold
(drops of 174 and 68 mV with the cascodes behind them keeping 159 and 95 mV),
the half reference steered in the copier (track and hold within 1.2 nA), the
first-wins latch against release kicks (2 to 3 mV against detector offsets of
66 to 172 mV) and 50 mV supply steps, the slow-flag decode, the bias lines'
movement during a conversion (4 mV at most) and the dump replicas.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - At ff the comparator's y parks about 106 mV above the inverter trip
       while the high detector sits 157 mV above it, so for inputs of -3.9
       to -11.7 nA stage 1 never completes and the undecided rule reads 1:
       about 486 to 500 nA reads 8.
     - high: finding 9 is not closed at ff
     - The high detector is 2:1 (was 4:1) and the n-side follower 0.15u/4u
       (was 0.3u/1u). Stage 1 alone now clears by 38 mV at ff_hot for a
       -4 nA input. In the converter stage 2 still decides on the residue
       transient after stage 1 completes (design notes).
     - ``settle`` with near=1 (detector_clearance, pending);
       ``stage_mismatch`` prints each copy's threshold margins
       (detector_margin, 28 mV least at ss_cold).
   * - 19
     - The ratioed detectors draw crowbar current while a stage waits:
       5.1 uA a stage at tt, 56 uW while tracking.
     - medium: the power row
     - Each detector's weak side has a switch that is off while the stage
       is balanced.
     - ``power``: 44.8 uW at tt.
   * - 20
     - Stage 1 is released before the hold transient has settled: the
       comparator current at release at code 7 is +5, -32 and +36 nA against
       a settled -65, -66 and -53 nA (tt, ss_cold, ff_hot), so the 7/8
       transition moves 1 to 7 nA, which a DC sweep can't see.
     - medium: dnl and model_agreement
     - Open. The copier's output node now carries less capacitance (floor
       cascode 1.5 um, output cascode 2 um), which took the held error to
       0.087 LSB at ff_hot; stage 1's input still settles after release.
     - The model bench's transient check of the 7/8 transition, not built.
   * - 21
     - Headroom below 50 mV at the extreme codes; Xmac 72 mV into triode at
       ff_hot, the copier's memory transistor 38 to 81 mV in hold.
     - medium: the headroom row
     - Open, three attempts in the design notes.
     - ``headroom`` at the four corners, pending.
   * - 22
     - The mirror's settling tail at 0.26 to 0.34 uA has 70 to 78 ns, so
       stage 2 is released on a residue still about 75 nA off after code 0.
     - low: transition accuracy
     - Open. A release delay that covers the tail, or a larger smallest
       current.
     - ``mirror_tau`` (no row); the model bench's transient checks.
   * - 23
     - The stage's Iref/2 step is a difference of a 1.5 uA copy and a 1 uA
       sink, so standing-current mismatch lands in every residue: about
       14.7 nA sigma, estimated.
     - medium: dnl and inl
     - The model carries each stage's half and full (steered Iref) terms,
       gain and decision point, and draws them together with the
       correlation that 32 stage copies of the same run show.
     - ``model``: dnl and inl rows; ``stage_mismatch`` prints the Iref step
       sigma.
   * - 24
     - The bias lines reach their DC level 8 to 9 us after the ramp, and the
       startup bench judges settling against the level at the hit.
     - medium: power_up
     - The bench judges the lines against an operating point at full
       supply, and a follower loop now drives nb, so the lines settle 3.2
       to 4.3 us after the ramp.
     - ``startup``: the code 8 centre 5 us after the ramp, four corners.
   * - 25
     - adc_ctrl registers the decode on the edge that lowers strobe, so a
       decision inside the register's setup window can register a mixture.
     - low: a rare gross error
     - The code is registered one clock after strobe falls, when the
       latches have been closed for a whole clock and their outputs have
       settled on the column lines. data_valid comes 40 ns later than
       before, about 956 ns after the hit.
     - ``logic``: data and data_valid one clock after strobe falls
       (logic_bench); ``hits``: valid_ns.

Round 4: the converter after the corners, model and logic work
--------------------------------------------------------------

One reader with the specification, the plan and the project as built, running
single-threaded transients of its own on the schematic cells at tt and
ss_hot, and a reading of the benches, the model bench and the layouts, then
more mismatch draws of stage_mismatch (finding 32). The reader found sound:
the slow-flag timer against decision times, the decode with two slow stages,
power in tracking against the conversion window, the copier's held error at
ss_hot and the noise estimate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The bias lines drift through every conversion: at 11.9375 LSB, ss_hot,
       the release-delay and slow-flag sources kick nb by 0.1 mV at each
       edge, pb follows over about 1 us, and stage 2's comparator crosses
       back after it has decided (detector_clearance, -98 mV).
     - high: a latched decision and the settled comparator disagree
     - Open. A timer line of its own and steered timer sources were tried
       and not kept (design notes, Round 4 work): the near points' sign
       follows stage inputs that still move after release, mostly the hold
       step arriving at stage 1's input at small currents, and nc and pc
       move 7 to 10 mV in every conversion.
     - ``settle`` prints the bias lines' and every stage input's movement
       after release; input_settled (1/16 LSB at the input) and
       detector_clearance, both pending.
   * - 27
     - settles_once counted only the first-wins latch's outputs, which
       change once by construction.
     - medium: the row measured the latch
     - ``settle`` counts the raw detector outputs yl and yhb of every stage
       from its go edge to the strobe, beside dp, dn, done and the release
       line. At 11.9375 LSB, ss_hot, it now sees stage 2's yl rise and fall.
     - ``settle``: settles_once at the 16 centres, settles_once_near at the
       near points (pending, 1 and 2 edges at ss_hot and ff_hot).
   * - 28
     - late_decision could pass without a late decision: the bisection
       converted its starting point when no input decided by its target, s1
       was never judged, and the strobe came later than adc_ctrl's.
     - medium: the only transistor check of the slow-flag decode
     - The bisection runs on stage 1's own decision time, into 650 ns after
       hold and the 40 ns before a strobe placed as adc_ctrl places it. A
       side that never decides counts an error, and a late decision without
       s1 stops the bench. The p side stops short of the strobe window at
       every corner, and the bench prints its latest decision.
     - ``late_decision`` at tt; ``make late-records`` at the other corners,
       recorded in the design notes.
   * - 29
     - The model and its agreement are blind to time: the 1/64 LSB sweep
       feeds stage 1 from an ideal source and the model decides at once.
     - medium: DNL and INL are shown only in DC
     - Open: the transient transitions bench is not built.
     - None yet.
   * - 30
     - The schematics are written by a program.
     - low for the figures, high for whoever carries the IP on
     - Open, for the drawing work. The mismatch deck is already one copy
       subcircuit instantiated 32 times.
     - None yet.
   * - 31
     - The drawn blocks can't be signed off while the reference bank has no
       layout.
     - medium: no configuration can end SIGNOFF PASS
     - Open, for the drawing work.
     - None yet.
   * - 32
     - Detector margins hold for one converter, not for an array: the least
       copy of one ss_cold draw sits 8.0 mV from its amplifier's trip.
     - high for a pixel array
     - Open.
     - ``stage_mismatch`` prints each copy's margin; the mean less 6 sigma
       is not yet printed.
   * - 33
     - The datasheet gave iin at 0.4 to 0.6 V, no steady time before the
       hit, and raw detector edges at ss_hot and ff_hot only.
     - medium: misleads front ends
     - Corrected from the runs.
     - ``copier_hold``, ``hits``; tt and ss_cold by hand.
