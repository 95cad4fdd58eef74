Design notes
============

Each failure met while the converter was brought up, with its cause and the
fix. The first cut's notes come first and the corner and matching work after
them; some of the first cut's fixes were replaced later, and the later note
says so. Simulator and tool traps come last. The figures come from ngspice
runs made while each fault was open, at typical unless a corner is named, and
CI does not repeat them.

First cut
---------

Stage 4 flipped after deciding
  At the code 8 centre stage 4 decided n, then fired p 200 ns later. Its
  residue output was tied to vdd, so the residue node jumped 0.4 V when the
  stage completed and its PMOS cascode kicked the pc line by 50 mV. The
  line's generator runs on 0.25 uA and took about 200 ns to recover, and
  every cascode in the converter moved with it. Each stage now has a dump
  port and stage 4's residue goes to its own replica, and the four bias lines
  carry 0.5 pF of MIM decoupling each.

Mirror ratios set by width
  A 1 um and a 4 um wide NMOS of equal length differed by 16 to 27 % per
  micron of width, from the narrow-width effect. Every ratio is now made of
  fingers of one width (ng), which match to the model's accuracy.

PMOS unit current 27 % high
  The NMOS unit that sets the PMOS unit current in the reference bank had no
  cascode, and its drain sat 0.6 V above the reference diode's. We cascode
  it from a stacked cascode diode on the 1 uA reference, which needs no other
  bias line, so the bank has no self-biased loop and no start-up state at
  zero current.

Copier held error at 1.32 V
  With the output switch straight onto the cascode drain the held error was
  0.13 to 0.3 LSB at 1.32 V. The cascode drain moves from about 0.4 V in
  track to stage 1's input (0.6 to 0.93 V) in hold, and one cascode has a gain
  of only 30 to 50 there. An output cascode now sits between the cascode drain
  and the output, and holds that node within 0.14 V of its tracking value.

Copier cascode bias
  The bank's nc line put the memory transistor in triode, and the drain
  swing coupled into the reference node and moved every bias. The copier now
  makes its cascode gate from one unit current through a two-diode stack
  (about 0.50 V).

Copier settling at code 0
  At code 0 the output cascode carried only 31 nA, so its node recharged
  slowly and the held current took 45 to 100 ns to settle. A 0.25 uA floor
  current now runs through the output cascode in both phases. Switching that
  cascode's gate at hold dragged its weak bias node for over 100 ns, so the
  gate stays biased and the switch sits on the drain side.

Copier output switch
  A PMOS switch alone left a 1.1 LSB error at 1.08 V, where the output sits
  at 0.57 V. A transmission gate of 0.5 um devices works at both supply ends.

Copier input in hold
  A replica diode sized like the memory transistor left the input node 0.24 V
  low at code 0. A long narrow replica (0.5 um by 8 um) keeps it within
  0.14 V.

Comparator output short of the skewed threshold
  One sixteenth of an LSB below the 7/8 transition, stage 1's n output rose
  and fell again before the strobe. With a small input the NMOS follower
  clamps the Traff output at the comparator node plus one low-Vt gate
  voltage, about 0.75 V, just under the 0.84 V threshold of the skewed
  inverter, so the output crossed it only while overshooting. A
  diode-connected NMOS in series with the follower's source now lifts the
  clamp by one more gate voltage, and the near-transition points decide once.

Start-up hit too early
  With the hit 3 us after a 2 us supply and reference ramp, the code 8 centre
  read 6. The pb and pc lines are generated from 0.25 uA each and carry
  0.5 pF of decoupling plus every unit's gate, so they need several
  microseconds to settle. The startup bench now hits 13 us after the ramp,
  where the code is right. A faster bias generator is left for the corner
  work.

Comparator loop phase margin
  The Traff loop's phase margin is 13 to 31 degrees where the comparator
  operates linearly, against 45, and the operating point of the released
  comparator does not converge at some input currents. The row stands
  pending.

Centre 7 reads 8 at ff_hot
  At ff, 1.32 V, 70 C the code 7 centre (468.75 nA) reads 8, so stage 1 sees
  its -31 nA as positive, and the settle bench finds four extra edges near
  the transitions. Neither has been traced yet. The copier's held error at
  ff and 70 C was 0.075 LSB in its own bench, too small to explain it alone.

Corners and matching
--------------------

The second round of work sized the converter for the four locked corners and
its matching budget. Figures are from ``signoff sim`` runs of 2026-12-23 on
the schematics, except where the extracted layout is named.

stage_n could not follow a PMOS stage
  stage_n's input is an NMOS diode at one gate voltage (0.2 to 0.45 V over the
  corners), below the 0.38 V that the previous stage's cascoded NMOS sink
  needs, and its PMOS references ran out of compliance at ff, 1.32 V, 70 C.
  Every stage is now stage_p. A PMOS stage sources its residue into the next
  PMOS stage's diode, so the sign alternates: stages 2 and 4 see the residue
  negated, and the pixel wires their p output to the n latch. The stage's
  references are NMOS only (an Iref sink steered to the residue or the dump,
  and a fixed 2 Ib - Iref/2 sink), and stage 1's half reference moved into the
  copier (below).

x2 copy error from the diode's drain voltage
  With a plain diode as the mirror's input and LV-cascoded copies, the copy
  was 0.6 to 2.5 % off across the corners, because the diode's drain sits
  hundreds of mV from the copies' cascode sources. The input is now an
  LV-cascoded diode (Xma with Xmac on pc, the gate line taken from the
  cascode drain), which brings the error under 0.2 %. The price is headroom
  (below).

Headroom of 50 mV is out of reach at the extreme codes
  Over the mirror's 5:1 current range (0.25 to 1.25 uA) the unit and its LV
  cascode share a window of Vsg(Imin) - Vdsat(Imax) - Vdsat(cascode), about
  0.12 V at ff with a PMOS Vt of 0.27 V, so both can't keep 50 mV at both
  codes. Three attempts, each measured with the headroom bench at the four
  corners: (1) pc at vdd - 0.65 V with the LV-cascoded diode, least margin
  15 to 27 mV at tt and ss and -56 to -86 mV at ff_hot (Xmac); (2) a plain
  diode input, margins above 50 mV in the stage but the copy error above;
  (3) the copier's output-cascode bias without its own unit cascode, which
  had 3 mV across it at ss_cold (outunitcas, -128 mV), now 0.17 V. What is
  left: the stage 1 mirror units at 17 to 19 mV at code 15 and tt, the
  copier's memory cascode at -18 mV at code 0 and tt, and the memory
  transistor at -82 mV at code 15 and ff_hot. The row stands pending with
  these figures.

No operating point at ss_cold, "trouble with node iref"
  The whole converter found no operating point at ss, 1.08 V, 0 C, and
  transients stopped with "trouble with node iref". What made it converge,
  together: a 1 TOhm shunt on every node (rshunt, 0.03 nA of held current,
  see above), a 1 GOhm resistor across the reference source so that iref has
  a DC path while the operating point is searched, the strobe starting high
  so the bit latches are transparent at time zero and have one solution,
  nodesets on the four bias lines, and noopiter. ngspice's optran gave an
  operating point whose bias lines were 5 mV off and still drifting, so it
  is not used.

Traff loop margin 27 degrees, found late
  A first loop-gain script wrote the two AC runs with wrdata, which writes
  an x and a y column for every vector, and read the frequency as the
  imaginary part, so it reported more than 90 degrees everywhere. The
  comparator_loop bench, which forms Blackman's ratio inside ngspice, gave 27
  degrees at tt for an input 7.8 nA on the n side. A 13 fF MIM Miller
  capacitor (3 by 3 um) between x and y now gives 57.8 to 59.5 degrees at
  the four corners over inputs from -450 to +450 nA. At +250 nA and more, y
  sits at a rail and the loop gain is below 1.

A decision undone near threshold
  One sixteenth of an LSB from a transition, stage 1's comparator decided,
  then drifted back across its detector about 800 ns after hold as the held
  current and bias lines crept, and p fell. Each stage now latches its
  decision in a first-wins latch set by the detector that trips first and
  cleared while the comparator is balanced, so p and n change at most once
  per conversion.

Late decisions read as 12 for 8
  Round 2's finding 13. Each stage has a timer started at its release
  (153 to 179 ns over the corners in the sign-off run's model bench, though its device was
  labelled for about 60 ns until then);
  a stage still undecided when it ends latches a slow flag (s1 to s3 go to
  the column). The decode keeps the first slow stage's bit (1 if still
  undecided) and fills every later bit with its complement. The
  late_decision bench bisects to a stage 1 decision about 650 ns after hold
  on each side of the 7/8 transition. On the n side it finds one (644 ns at
  tt, reading 7). On the p side the latest decision it finds is 323 ns after
  hold (reading 8): nearer the threshold stage 1's y first swings to the n
  side and the first-wins latch keeps n, so the decision time on that side
  is bounded by the latch.
  At ss_cold (``signoff sim signoff/pixel_adc.toml late_decision --corner
  ss_cold``, 4.3 minutes) the bisection finds stage 1 deciding 645 ns after
  hold at 501.06 nA, which reads 8, and 639 ns after hold at 498.77 nA,
  which reads 7 (stage 1 slow, later bits its complement). An earlier run
  beside a CI run on the same cores had stopped at signoff's 30-minute
  limit, so the bench now has 60 minutes.
  The bench has since been reworked (Late decisions timed by stage 1).

Half reference sigma 0.8 %
  The half reference for stage 1 is a PMOS copy of pb, which comes from an
  NMOS copy of the reference diode, so it carries two ratios: 0.64 % from the
  NMOS pair and 0.52 % from the PMOS pair, 0.80 % in all against 0.5 %. A
  first try with 2u/48u NMOS and 4u/16u PMOS units met the sigma but moved
  every stage's Iref step 15 % low (852 nA), because 2u/48u devices do not
  carry the 1u/24u units' current at the same gate voltage. The reference
  diode and the pb generator are now eight strings of two 1u/24u stage units
  each (the units' W/L and current density at four times their area), and
  the pb diode and half units are 4u/16u. The half sigma is 0.36 to 0.51 %
  over two samples at tt and ss_cold in the sign-off run; the 0.507 % of one
  ss_cold sample misses, and the row stands pending.

Iref step 2 % low
  The stage's Iref step is 970 to 980 nA against the reference's 1 uA, while
  the half reference is 497 to 498 nA. The reference diode's drain sits at
  its gate voltage (about 0.39 V) and the stage units' drains at their
  cascodes' sources (about 0.2 V). It is a systematic error of about 16 nA
  at stage 1's reference and will be taken into the model's parameters; a
  reference with its drain held at the units' level is the fix if the DNL
  needs it.

A spare stage disturbed the converter
  The settle bench first measured the detector thresholds on a spare stage
  on the pixel's own bias lines, with its y ramped across the supply. At
  ff_hot six of sixteen centres read one code low. The ramp moved the spare's
  x, which coupled into nc and pc through the gate capacitance of its wide
  cascodes. The spare now has its own bank. The bias lines carry no
  decoupling, so the same coupling exists between the pixel's own stages when
  their x swings; it is part of every conversion the benches run.

Mismatch bench measured the amplifier
  The first stage_mismatch deck held x at half the supply with the comparator
  balanced, so the current into the source included the diode-connected
  inverter's own current, and the residue source shared its node with the
  dump through the open completion switch. The deck now holds x and y both,
  forces completion and the steering, and gives every operating point one
  solution.

Transmission gates at mid-rail at ss_cold
  A 0.3 um transmission gate between 0.55 V nodes at ss, 1.08 V, 0 C measures
  440 kOhm (34 kOhm at 0.4 V). The residue and steering gates see that, so
  stage 4's input took over 200 ns to follow stage 3's completion in the
  start-up run. At 2 um the four centres tried at ss_cold (3.5, 7.5, 8.5
  and 12.5) read the same and completed within 3 ns of the 0.3 um gates, so
  the gates stay at 0.3 um; the layout's decision time row covers their
  delay.

Bias lines settle in about 5 us
  With no decoupling and 1 uA generators, nb, nc, pb, pc and the half line
  come within 1 mV of their final level 4.7 to 4.9 us after a 2 us supply
  and reference ramp at ss_cold, because nb drives the gates of about 90
  units of 24 um2. A hit 3 us after the ramp read 9 for 8; the startup bench
  then hit 5 us after the ramp and printed the settling time.

Bias lines judged against the wrong level
  The code 8 centre still read 9 at tt and ss_hot and 10 at ff_hot 5 us
  after the ramp. The startup bench compared each line with its own value
  just before the hit, so it called the lines settled while they were still
  moving. Against an operating point at full supply, nb was 13 mV low at the
  hit at tt and the lines reached 1 mV of their DC level 9.7 to 10.8 us
  after the ramp. nb carries about 18.2 pF of gates (12.8 pF in the copier
  and stages, 5.4 pF in the bank), and the 1 uA reference diode gives it
  9.9 uS, a 1.84 us time constant, after 1 uA has first charged it by about
  0.37 V. The bench now takes the DC levels from an operating point at full
  supply.

  The fix is a follower loop around the reference strings. The strings sink
  Iref at their drain rd under the cascode diode, and an NMOS follower (f,
  gate at iref) drives nb. Its load is the former pb generator, eight
  strings of two units now diode-connected on nb, and its drain is the pb
  diode, so the follower's 1 uA is the pb current and the loop adds no
  supply current (the bank draws 4.61 uA at tt against 4.57 uA). Node iref
  integrates the error. A 26 um square MIM capacitor in series with a
  0.3u/30u NMOS in triode (gate at vdd, later moved to iref, see below) compensates the loop: 0.62 to 0.77
  MHz crossover with 51 to 60 degrees at tt, ss_cold and ff_hot (ss_hot not
  run). Without the series resistor the loop oscillated. An active resistor
  biased from pb gave positive feedback through pb, and a PMOS resistor with
  its gate at vss is nearly off at ff_hot. With the new loop nb reaches 1 mV
  in 0.8 to 1.8 us, and the tail is pb (0.5 to 0.7 us), which nc and half
  follow. The lines settle 3.2 us (tt), 3.3 us (ff_hot), 3.8 us (ss_cold)
  and 4.3 us (ss_hot) after the ramp, and the code 8 centre reads 8 at all
  four (startup runs on the new bank with the previous stage_p).

  The follower's drain-source voltage is pb - nb, 0.125 V at ss_cold, which
  leaves it 23 mV above saturation. The copier is lower still, and the
  headroom row stays pending.

Half reference sigma
  The half sigma read 0.507 % at one ss_cold sample. It comes from two
  matched pairs in series: the reference strings against the pb generator
  strings, then the pb diode against the half units. With the pb diode and
  half units at 8u/32u the NMOS pair alone still left about 0.36 %, and the
  PMOS load pushed power-up settling to 5 to 6 us at ss_hot. The NMOS
  strings keep their units, because 1.5u/36u devices moved the Iref step
  mean by 7 % (912 against 982 nA). The pb diode and half units are now
  6u/24u: 0.31 to 0.46 % over two samples at tt and ss_cold, met without
  the 0.4 % we wanted.

Copier held error on the extracted layout
  The held error was 0.103 LSB at tt and 0.140 LSB at ff_hot on the
  extracted copier, against the project's own 0.1 (0.061 and 0.099 on the
  schematic), every time at code 0. At hold the output cascode's drain
  (outcas), which sits at the memory node's level while tracking (0.30 V at
  ff_hot), is switched onto stage 1's input (0.75 V), and stage 1's input
  then moves on to its code 0 level (0.96 V at ff_hot) with its own time
  constant of about 70 ns at 0.28 uA. The copier's own capacitance on outcas
  (about 25 fF, most of it the 12 um floor cascode) turns that movement into
  current: at tt the error current 150 ns after hold divided by the slope of
  outcas was 23 fF. The rest (0.036 LSB at tt, 0.049 at ff_hot at 690 ns)
  is static: the memory node moves from 0.30 to 0.47 V at hold, its drain
  follows by 6 mV through a cascode near triode, and the memory current
  rises by 2 to 3 nA.

  The floor cascode is now 1.5u/0.3u (was 12u) and the output cascode
  2u/0.5u (was 4u), which takes capacitance off outcas and puts the memory
  node 25 mV lower in hold. At ff_hot and code 15 the narrower output
  cascode still carries the floor current while tracking (outcas at 0.58 V,
  the floor within 0.1 nA of its hold value). The held error on the drawn
  copier is 0.074, 0.049 and 0.086 LSB at code 0 and -0.009, -0.042 and
  -0.057 LSB at code 15 (tt, ss_cold, ff_hot). Tried and dropped, each on
  the extracted netlist edited by hand:

  * The half reference into stage 1's input while tracking, so that stage 1
    waits at its code 0 level: 0.052, 0.093 and 0.047 LSB, but at ff_hot
    the hits read code 8 as 7, because stage 1 then approaches every code
    from below and code 8 was still on the wrong side at release.
  * A lower output cascode bias (outfoot 8u or 4u long, was 12u), and an
    8u long memory transistor. At ff and code 15 the output cascode could
    no longer carry the floor while tracking (-0.13 to -6.5 LSB).
  * casfoot 1u or 4u wide, moving the memory drain by about 30 mV either
    way: ss_cold got worse with the higher drain, ff_hot with the lower.
  * 100 fF on outbias and casbias: 0.010 LSB better at ff_hot.

  Most of what is left is still stage 1's input settling after hold.

Hits at ff_hot stopped on node iin
  The pair (0, 1) stopped at 1.660 us with "Timestep too small ... trouble
  with node iin". A hand run of the pair's deck at reltol=1e-4 stopped at
  1660.23 ns with a 3e-22 s step, and the same deck with a 0.2 ns maximum
  step or with reltol=5e-5 ran through. Up to 1.66 us the three agree within
  1.2 mV on iin and 0.5 mV on in1 and in2, and after it the two that go on
  agree within 1 uV. At that time the copier is 315 ns into the second hold
  and iin sits on the replica diode at 0.211 V, falling by 9 uV/ns, and the
  stop comes one step after a clock edge of the control. In hold the input
  reaches vss through the input switch and the replica diode, so no node is
  left without a path. The hits deck now runs at reltol=5e-5, and each pair
  takes about 21 minutes on one core at ff_hot.

Detectors drew crowbar current
  The power row read 50.9 uW at tt. A stage waiting balanced holds y at the
  inverter trip, where both ratioed detectors conduct, about 2 uA a stage at
  tt in the stage-alone run. Each detector's weak side now has a series
  switch that is off while the stage is balanced (dle on gobar, dhe on go),
  so a disabled detector reads "no request". The power row is 44.8 uW at tt
  (``signoff sim ... power --corner tt``, extracted copier and stage_p).

Detector dead band at ff
  At ff_hot the n-side follower carries the comparator current in
  subthreshold, so for a stage input of -4 nA y stops only 108 mV above the
  trip, while the high detector (four PMOS units against one NMOS) sat 159
  mV above it. The stage never completed and the undecided rule read 1.
  Three attempts, measured at DC on stage 1 alone with its next stage as the
  load (y at -4 nA minus the high threshold, and the low side at +4 nA):

  1. Detectors 3:2 in both directions. The thresholds came within 52 to 61
     mV of the trip at ff_hot and 21 to 25 mV at ss_cold, which leaves too
     little for the detector's own mismatch, and a 4:3 variant latched n for
     +2 nA at ff_hot.
  2. A longer n-side follower: 0.15u/4u gained 14 mV of y and 0.15u/8u 34
     mV, so the clearance at ff_hot went from -51 to -37 and -17 mV.
  3. The high detector at 2:1 with the 0.15u/4u follower, the low detector
     kept at 4:1: clearance 38 mV at ff_hot, 174 mV at tt, 227 mV at ss_hot
     and 294 mV at ss_cold, with the thresholds 34 to 84 mV above the trip
     and 73 to 178 mV below it. This is the design now. The loop's phase
     margin went up to 67 to 74 degrees (comparator_loop, four corners).

  Thresholds this near the trip are at risk from the detector's own
  mismatch, so stage_mismatch now also measures each copy's thresholds
  against its own amplifier's trip (x held at half the supply). Over 32
  copies and two samples the least margin is 66 mV at tt and 28 to 42 mV at
  ss_cold, with sigmas of 4 to 10 mV, against release kicks of 2 to 3 mV.
  The project's detector_margin row holds it at 10 mV.

  In the converter the detector_clearance row still failed at every corner
  before the copier change below (settle with near=1, ``signoff sim``: -466
  mV tt, -52 mV ss_cold, -460 mV ss_hot, -371 mV ff_hot). In the CI run of
  commit dacf123, with the copier change, it reads 118.7 mV tt and 84.2 mV
  ss_cold (met) and -87.4 mV ss_hot and -20.5 mV ff_hot. At 3.9375 LSB, ff_hot, stage 2's input rises 5 mV within 10 ns of
  stage 1's completion and drifts back over 300 ns. Stage 2's y crossed the
  high threshold on that transient at 345 ns, and the first-wins latch kept
  n while y settled at 0.37 V on the other side. At 7.9375 and 11.9375 LSB a
  later stage stops undecided 3 to 75 mV inside a threshold. Every code read
  within one of its transition. The residue tail is the copier's hold
  transient carried through stage 1 (design review, round 3, findings 20
  and 22), and the row stays pending.

  After the loop resistor's gate moved to iref (below), settle with near=1
  reads 40.6 mV at ff_hot (met) and -98.4 mV at ss_hot (``signoff sim
  signoff/pixel_adc.toml settle --corner ss_hot --at near=1``). The ss_hot
  case is 11.9375 LSB, where stage 2 should see +7.8 nA. It is released at
  350 ns, its y falls for 180 ns and it decides at 530 ns, as it should, but
  x then falls 17 mV while in2 rises 3 mV over the next 300 ns, and y comes
  back over the trip to 0.55 V by 890 ns. So stage 2 decides on an input
  that is still moving, and the input it settles to is on the other side of
  its decision point, a residue error of some 8 nA from stage 1. The code
  reads 11, which is right. The decision on an unsettled input is the same
  effect as before, and the row stays pending.

Near-transition settle runs gave no value
  With near=1 the settle deck has six points, but scripts/points.py ran
  sixteen, and the ten with no analysis ended in "incomplete or empty
  netlist", which counted as failures. points.py now takes a shorter loop
  for a parameter value (``--count-when near=1:6``).

Supply step after the bank and stage changes
  In the CI run of commit dacf123 the supply_step row, met before this round
  of changes, read 5 to 6 of the 16 code centres wrong at tt, ss_cold and
  ss_hot with the 50 mV, 1 ns step. At tt the even codes 2, 6, 10, 12 and 14
  read one low. With the previous bank and the same stage the code 2 centre
  read right, so the bank was the cause. The loop resistor zr had its gate on
  vdd, and its gate charge put each supply step onto iref: 26 mV on a 50 mV
  rise, decaying over about 200 ns. The follower then moved nb and every
  unit sink with it, stage 2's residue reached stage 3 some 150 nA off, and
  stage 3 decided the wrong way. The gate of zr now sits on iref itself. With
  no current through zr its gate adds no loop path, and since iref is a gate
  voltage of the reference diode plus the strings' drop, zr's overdrive
  tracks the corner. At 0.3u/20u the loop keeps its crossover: the new
  refbank_loop bench (loop broken at the follower's gate, the held converter
  as its load) reads 47.5 deg at ff_hot, 55.2 at tt, 58.0 at ss_hot and
  59.7 at ss_cold, with crossovers of 0.76 to 0.87 MHz (``signoff sim
  signoff/pixel_adc.toml refbank_loop --corner ...``). A gate on iref at
  0.3u/30u gave only 30.5 deg at ff_hot in a hand run, and 0.3u/10u 49.6 to
  57.1 deg. supply_step reads 0 wrong codes at tt after the change
  (``signoff sim signoff/pixel_adc.toml supply_step --corner tt``).

Crossings of the ranges
-----------------------

The specification's ranges cross at corners the locked table does not name.
signoff/crossings/pixel_adc_crossings.toml runs the shortest bench of each
block there: dc_codes at the centres of codes 0, 7, 8 and 15 (the whole
converter), comparator_loop (stage 1 with its next stage as the load) and
copier_hold. The figures below come from ``signoff run
signoff/crossings/pixel_adc_crossings.toml --only spec`` and, for dc_codes,
``signoff sim signoff/crossings/pixel_adc_crossings.toml dc_codes``, both on
2026-12-23 on the design of this commit, outside CI. The copier and stage_p
are their extracted layouts, and the bank and bit latches their schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes 0, 7, 8, 15 (errors)
     - Loop phase margin, least (deg)
     - Held error (LSB)
   * - tt, 1.2 V, 27 C
     - 0
     - 70.0
     - 0.074
   * - ff, 1.08 V, 70 C, bcs
     - 0
     - -151.4 at zero input, 104 at +-1 nA
     - 0.098
   * - ss, 1.08 V, 0 C, bcs
     - 0
     - 71.1
     - 0.054
   * - ff, 1.32 V, 70 C, wcs
     - 0
     - 69.7
     - 0.090
   * - sf, 1.08 V, 27 C
     - 0
     - 79.0
     - 0.076
   * - fs, 1.08 V, 27 C
     - 0
     - 61.4
     - 0.070

At ff, 1.08 V, 70 C the loop at exactly zero input has a low-frequency gain
of 10.6 and 0 degrees, and its phase unwraps to -331 degrees at the 6.25 MHz
crossing, which the bench reads as -151 degrees of margin. The phase is
already -250 degrees at 1 MHz, where the gain is still 5.2, while at 1 nA it
is -49 degrees there. At 1 nA either side the same stage has 104 and 105
degrees, and every other current of the sweep has 65 degrees or more. A
transient of the same deck at zero input, with a 5 nA, 20 ns kick into x,
moves y by 24 mV and lets it drift back over about 1.5 us with no ringing
(hand run of comparator_loop's staged deck at that corner). So the stage
does not oscillate there, and we read the AC figure as the slow poles of the
followers' dead zone at an operating point that sits exactly on the trip.
The bench would still miss its row at that one input, so the case stays
listed in signoff/pending. The held error at that crossing is 0.098 LSB
against the project's 0.1.

Model and logic bench
---------------------

Sweep parameter shadowed a node
  In the chain's DC sweep a ``.csparam half`` collided with the bank's node
  half in the dc plot, so some forced-decision patterns were skipped. The
  parameter is now called upper.

Agreement read the model's own timing
  The model with decision times sat 1 to 2.7 nA below the sweep, because an
  input a few nA from a decision point is still undecided at the strobe and
  reads as 1, which a DC sweep can't show. The agreement now compares the
  model with instant decisions and no copier terms, as the sweep feeds stage
  1 the way the copier does in hold. The timed model is printed beside it.
  The figure is 0.019 LSB at tt (``signoff sim signoff/pixel_adc.toml model
  --corner tt --samples 0``).

Independent draws overstated DNL
  Gain and half of one stage correlate at about +0.8 over the 32 copies, and
  the decision point with both at -0.5 to -0.65, because they share the
  bank and the 2 Ib units. Drawn independently they gave a DNL of 0.41 LSB
  with sigmas of the same size. The model draws the four terms of a stage
  together with the correlation of that run's copies.

Fewer stage copies changed the draws
  Dropping the detector stages from the 32-copy model deck changed every
  device's draw under the same seed (decision point sigma 8.19 against
  8.69 nA), so the model deck keeps the detector copies and stays the same
  circuit as stage_mismatch, at about a minute more per sample run.

Slow-flag timer longer than its label
  The model bench measures the slow-flag timer at 153 to 179 ns from
  release over the corners and samples (sign-off run of commit bfd4803), though its device was labelled for about
  60 ns. The late-decision runs were made with the timer as it is, and the
  model and documents now use the measured value.

Records longer than CI
  ``make model-records`` draws 2000 converters at ss_cold from each of the
  two mismatch samples and runs the chain's DC sweep at ss_cold and tt
  (4.9 minutes on commit bfd4803). DNL at the 95th percentile is 0.330 and
  0.356 LSB and INL 0.436 and 0.490 LSB, against 0.365 and 0.381 LSB and
  0.450 and 0.500 LSB from the 200 draws of the sign-off run. The model
  agrees with the sweep within 0.020 LSB at ss_cold and 0.019 LSB at tt. No
  run failed.

Code registered on the edge that closed the latches
  Round 3's finding 25. adc_ctrl registered the decode on the clock edge
  that lowered strobe, so a stage deciding as the latches closed could
  reach the data register part-way. The code is now registered one clock
  after strobe falls. data_valid comes 40 ns later (955.5 to 955.9 ns after
  the hit in the sign-off run), and the hits bench's second hit moved from
  1345 to 1385 ns so that it still comes three clocks after busy falls.

Logic bench expected the strobe one clock early
  The first cocotb run failed every hit, because the bench counted the 20
  edges from the first synchroniser flop. adc_ctrl counts from the
  synchroniser's output, so the strobe comes 840 to 880 ns after the hit,
  and the bench now expects that.

Benches and simulation
----------------------

Operating point with latches
  Transients failed with "Transient op failed, timestep too small" at some
  code centres. The bit latches hold while strobe is low and have two
  solutions, and ngspice's first Newton pass from zero did not converge. The
  benches give each latch a nodeset (cleared) and run with noopiter, which
  starts from gmin stepping.

Kit cells need short steps
  The synthesised control stopped with "Timestep too small ... trouble with
  node clk" at a 1 ns or 0.5 ns maximum step, and gave wrong strobe timing
  where it ran on. At 0.25 ns it matches a 0.1 ns run within 0.1 ns. That
  makes the eight-hit transient about 30 minutes of CPU at tt, so the hits
  bench runs four pairs of hits side by side.

Clock edge stalls the whole converter
  With the pixel added, three of four pairs stopped with "Timestep too
  small" on a falling clock edge, naming a different node each time. The
  clock reached the cells straight from 1 kOhm. Driving it along its column
  line (100 ohm, 200 fF), as the periphery does, ran all four pairs through.
  Neither trap integration, a looser reltol nor more timepoint iterations
  helped.

No operating point at ss_cold
  At ss, 1.08 V, 0 C every dc_codes centre fails its operating point, with
  and without noopiter, gmin and source stepping. A 1 TOhm shunt on every
  node (rshunt) makes it converge, so some internal device node is left
  without a DC path at 0 C. We did not adopt rshunt at first, because we
  put its leak from the hold capacitor at 14 nA of held current. That was
  wrong by about 500 times: 0.4 pA for 800 ns on about 290 fF is 1.1 uV, or
  about 0.03 nA. The corner work below adopts it.

Edges counted at the window's end
  The first settle bench masked each flag with its time window before
  counting changes, which counted a flag that was still high at the window's
  end as an extra edge. It now counts changes first and masks the changes.

Sign-off cost
-------------

A fresh sign-off of the design before this work used 438 core-minutes, more
than a 2-core machine can run in CI's 120 minutes. Each bench below was made
cheaper without dropping a case, a corner or a row. Core-seconds are user plus
sys of ``signoff sim`` at tt on 2026-12-24, 8 cores; "before" is the bench
before this work, "after" the bench of commit 456e002, run with at most two
other benches alongside.

==============  ====================================================  ==========  =========
Bench           Change                                                Before (s)  After (s)
==============  ====================================================  ==========  =========
hits            adc_ctrl's gate netlist in Icarus through d_cosim;    2895        604
                no 0.25 ns step; reltol 2e-4 in place of 5e-5
dc_codes        5 ns step limit in place of 1 ns; input set by        388         260
                alter, so the deck is not read again; trtol 14;
                four points per ngspice process
settle          the same at the 16 centres, without trtol; the near   732         614
                points keep 1 ns and the reload, one per process
supply_step     one run a point, stopped at each release edge to      721         235
                add that stage's step, in place of a run to find
                the edges and a second with the steps; alter; 5 ns
                step; trtol 14; four points per process
late_decision   5 ns step, alter                                      451         280
startup         10 ns step limit in place of 2 ns                     56          36
stage_mismatch  two samples: a hand-written deck of 32 instances of   1102        495
                one copy subcircuit in place of a generated deck;
                one DC sweep and one operating point in place of
                four reloads and operating points; trips read from
                the sweep; 5 ns step on the ramp; only read nodes
                saved
model           two samples and the run without: its stage deck is    375         391
                stage_mismatch's without the ramp; copy 1 alone in
                the run without samples
==============  ====================================================  ==========  =========

The clock of hits, after 456e002
  The hits bench's clock ran through 1 kOhm, a column line and the cells' 47 fF
  into the logic's bridge. Its only job there is to clock the logic in Icarus,
  yet its 1 ns edges held the whole converter's step down at every one of the
  61 clock periods: the pair (8, 12) at tt took 9,170 time points and 130 s,
  and 4,015 points with no analog clock. The clock now goes straight into the
  bridge as two half-swing pulse sources in series, so that each half-supply
  crossing is itself a breakpoint; it crosses at 20.25 ns, where the line put
  it (20.26 ns). One pulse of full swing crossed 0.08 to 0.16 ns late, the step
  after its corner; a clock from an XSPICE d_osc stopped with "time reversal"
  in the Icarus shim. Four corners on 2026-12-24, one other bench alongside:

  =======  ===========  ===========  ================  ================
  Corner   Before (s)   After (s)    valid_ns before   valid_ns after
  =======  ===========  ===========  ================  ================
  tt       496          304          955.758           955.671
  ss_cold               312          955.865           955.833
  ss_hot                356          955.878           955.834
  ff_hot                345          955.644           955.566
  =======  ===========  ===========  ================  ================

  valid_ns before is that of the CI run of 456e002. Every hit reads its code
  at every corner, with 0 pixel-side edges. valid_ns moves by 0.03 to 0.09 ns,
  the step by which the bridge used to take the clock's crossing late, and now
  reads the same for every pair at a corner. The pair (8, 12) at tt with its
  second code expected one high (13) reads 12 and counts code_errors = 1.

KLU for the 32 copies, and the near points read in once
  The CI run of e41146a, with settle's new saves and the reworked
  late_decision, printed 180.5 core-minutes. Two changes followed, each
  measured with ``signoff sim`` on 2026-12-24 with other runs alongside.

  * The stage deck of 32 copies (stage_mismatch, and the model's runs under
    samples) now runs on KLU. The steered operating point at tt, sample 1,
    took 19 s in place of 34 s, and the model's stage simulation 116 to 139 s
    in place of 161 to 343 s. Every sigma and DNL/INL figure reads as in the
    CI run of e41146a (offset sigma 9.0423 nA, gain 0.51804 %, half
    reference 0.41668 % and detector margin 25.1086 mV at ss_cold; DNL
    0.3811 and INL 0.4998 LSB at ss_cold sample 2; agreement 0.0193 LSB),
    except the least detector margin at tt, 61.973 mV against 61.995, a
    difference in the ramp's time points well inside the 0.14 mV that the
    5 ns step carries. KLU made a converter deck of settle no faster (91 s
    against 92 s for four centres) and moved its figures in the fifth digit,
    so the converter decks stay on the default solver.
  * A near point of settle runs alone in its process, and the deck now reads
    it in at its own current, so the reload that set the current is gone.
    The near points' figures move in the fifth digit (112.575 to 112.559 mV
    at tt), because the reload passed the current through a printed value of
    seven digits.

  The CI run of 3cfb80b, with both changes, printed 20.8 minutes and 140.6
  core-minutes (8,399 s user, 37 s sys), with the same 27 of 31 items met.

Figures at the worst corner, before (CI run of 6546975, or of bfd4803 where
it says so) and after (the runs of 456e002 above, and its CI run):

* hits: unchanged since 6546975. 0 errors and 0 pixel-side edges at every
  corner; valid_ns 955.87 ns at ss_cold in the CI run of bfd4803 (the logic
  on kit transistors), 955.88 ns at ss_hot in that of 6546975 (the logic in
  Icarus, its flops' last two inverters on transistors).
* dc_codes: 0 errors at every corner, before and after.
* settle: margin 152.69 ns at ss_cold in the CI run of bfd4803 (1 ns step),
  152.98 ns before and after; 213.50, 261.95 and 286.41 ns at ss_hot, tt and
  ff_hot, before and after; 0 extra edges; detector clearance at the near
  points unchanged (119.97, 79.14, -98.45 and 40.55 mV at tt, ss_cold, ss_hot
  and ff_hot).
* supply_step: 0 errors at tt, ss_cold and ss_hot, before and after. Each
  step now follows its stage's release edge in the stepped run itself; at the
  code 5 centre at tt the edges of stages 2 to 4 come 1.3, 2.4 and 1.8 ns
  later than in a run without steps, where the two-run bench placed them.
* late_decision at tt: 8 and 7. The bisection ends at 500.176 and 497.070 nA
  (decisions 628.6 and 644.9 ns after hold) in the CI run of bfd4803, and at
  500.352 and 497.246 nA (622.8 and 647.4 ns) with the 5 ns step, before and
  after the points change. Near 650 ns the decision time moves by tens of ns
  per 0.1 nA, so a change of the step moves the bisection's end by three of
  its 0.06 nA steps.
* startup: bias lines settled 3207 ns after the ramp before and 3205 ns after
  at tt, correct code.
* stage_mismatch at tt: the same draws before and after, decision point sigma
  5.1838 to 8.6877 nA, gain 0.48124 to 0.50017 %, half reference 0.38809 to
  0.38989 %; least detector margin 62.135 to 65.807 mV before and 61.995 to
  65.616 mV after, the 5 ns step's 0.14 and 0.19 mV (at 10 ns it was 0.29 mV).
  At ss_cold (CI runs of bfd4803 and 456e002): decision point sigma 9.0423 nA,
  gain 0.51804 % and half reference 0.41669 % before and after; least
  detector margin 24.985 mV before and 25.109 mV after.
* model: at tt DNL 0.3081 to 0.3519, INL 0.3958 to 0.4503 and agreement
  0.0193 LSB, before and after; in the CI runs of bfd4803 and 456e002 every
  corner and sample reads the same, worst DNL 0.3811 and INL 0.4998 LSB at
  ss_cold sample 2.

Near a transition the step changes the answer
  With a 5 ns step at the near points, the ff_hot clearance at 7.9375 LSB went
  from 40.6 to -99.3 mV, and with reltol 2e-4 at tt the same point went from
  126 to -85 mV. At tt and 11.9375 LSB it reads 113.4, 120.0, 115.9 and
  114.6 mV at 0.5, 1, 2 and 5 ns. The stage there decides on an input that is
  still drifting by a few nA (the bias drift of round 4), so its settled y is
  numerically ill-conditioned. The near points keep the 1 ns step and reltol
  1e-4 of the earlier runs, and the converter decks keep reltol 1e-4.

Looser settings that were tried and not kept
  * hits at reltol 1e-3 ran the eight hits through at every corner, with the
    same codes, valid_ns within 0.12 ns and at 60 % of the cost, but the pair
    (8, 12) with the first input one LSB high stopped at 327 ns with
    "Timestep too small" at tt, and so did 5e-4 at 326 ns; at 2e-4 it runs
    through and reads 9.
  * dc_codes at reltol 1e-3 with trtol 14 read 2.5, 4.5, 6.5 and 12.5 LSB as
    1, 6, 3 and 11 at tt and missed two centres at ff_hot. With trtol 14 alone
    it reads every centre right at every corner, and so does supply_step.
  * settle with trtol 14 moved the completion margin by +4.75 ns at ss_cold
    (152.98 to 157.73 ns), +2.71 ns at ss_hot and +0.92 ns at tt and ff_hot,
    so settle keeps the default trtol. At one tt centre, reltol 1e-3 moved
    the completion by 5.4 ns, 5e-4 by 2.1 ns and trtol 30 by 2.3 ns.
  * stage_mismatch: a ramp over 0.2 to 0.8 of the supply in 0.6 us saved 5 %,
    as the cost is in the 64 detector edges; an operating point without
    noopiter took longer (Newton failed, then gmin stepping); a nested DC
    sweep for the steered state cost as much as the operating point.

Each changed bench was run by hand on a case that should miss (a patched copy
of its deck):

* dc_codes, settle and supply_step with the input one LSB high at the code 5
  centre each read 6 for 5 and count one code error; dc_codes and settle
  again with four points in one process (1.5, 5.5, 9.5 and 13.5 LSB, 5.5 one
  LSB high: reads 6, the other three right) and supply_step again in its
  one-run form.
* late_decision, with its new point selection: the side above 500 nA with the
  kept input one LSB high reads 9 for 8, code_errors = 1.
* hits: the pair (8, 12) at tt with the first input one LSB high reads 9 for
  8, code_errors = 1.
* stage_mismatch: copy 5 given 60 nA more at its input gives a decision point
  sigma of 12.48 nA against the row's 10 nA.
* model: the planted fault of the reference bank's half cascode gate is
  caught by model_agreement in the CI run.

Round 4 work
------------

Timer sources off nb, tried and not kept
  The release-delay and slow-flag sources (dl3, tl3) sit on nb, and their
  drains jump at every release and go edge. We tried two ways to keep those
  edges off nb, on the extracted copier and stage_p with the schematic bank,
  in ``signoff sim`` runs of settle on 2026-12-24.

  * A timer line nt of its own: a sink unit on nb, cascoded from iref, turned
    round by a cascoded PMOS mirror into a diode unit, so that nt sits within
    0.7 mV of nb at ss_hot and ff_hot. A first version fed the diode from a
    PMOS unit on pb and sat 7 to 11 mV above nb, because the diode runs at a
    lower drain voltage than a unit on nb. At ss_hot and 11.9375 LSB that first
    version took nb's movement after stage 1's release from 658 to 198 uV and
    pb's from 476 to 71 uV. Cost 0.6 uW (power 45.53 uW at tt) and 0.6 degrees
    of the bank's loop margin at ff_hot (46.9).
  * The timer sources steered, not switched: a PMOS holds each source's drain
    at vdd while idle, so the drain no longer jumps at release.

  The near points' clearance got worse at three corners with the timer line
  (before: the CI run of b01df92):

  =======  =================  =================  ===============
  Corner   Margin (ns)        Clearance (mV)     Clearance (mV)
           before / nt line   before / nt line   steered sources
  =======  =================  =================  ======================
  tt       261.95 / 280.23    119.97 / -37.04    -88.84
  ss_cold  152.98 / 169.33    79.14 / -51.96     not run
  ss_hot   213.50 / 230.10    -98.45 / 60.27     not run
  ff_hot   286.41 / 296.80    40.55 / -408.93    -365.62
  =======  =================  =================  ======================

  The cause is not the timers. At ff_hot and 3.9375 LSB stage 2 decides on
  -7.8 nA at 343 ns, while stage 1's input, the copier's output, still rises
  by 2 mV between 300 and 890 ns (0.9066 to 0.9087 V, some 25 nA, which
  stage 2 sees doubled). In the same run pc falls by 6 mV in the 100 ns after
  hold (0.7135 to 0.7076 V) and comes back slowly, while nb and pb stay within
  20 uV. Before the change the kicks on nb happened to pull stage 2's input
  back to the side it had decided, so the row's sign at a near point is set
  by an input that moves by more than 1/16 LSB after the decision. The timer
  line also speeds the stages up: its diode sees the timers' own kicks on a
  few hundred fF, and the last completion comes 10 to 17 ns earlier. Neither
  change is kept. The input's settling after release (the copier's tail and
  pc's kick at hold) is what the next fix must remove, with the timers
  isolated as part of it.

Late decisions timed by stage 1
-------------------------------

Round 4's finding 28. The late_decision bench bisected on "stage 1 decided on
its side by 650 ns after hold", and when no input did, it converted its
starting point, an easy code 8. The decision time and s1 were printed and
never judged, and the strobe rose 800 ns after hold.

The bench now bisects each side's input on stage 1's own decision time, first
into 630 to 670 ns after hold and then into the 40 ns before the strobe (800
to 840 ns). The strobe is placed as adc_ctrl places it for a hit just before
a clock edge: it rises 840 ns after hold and the latches close at 880 ns, the
earliest the logic allows, which leaves a late decision the least time. Each
run stops at stage 1's decision or at the strobe. A run that lands in its
window goes on to the end and is converted. If none does, the run with the
latest decision on the side's own side is converted, and the bench prints
that time. A side with no decision on its side writes a missing line, which
the decoder counts as a code error, and a kept decision after the slow-flag
timer without s1 stops the bench with an error. The starting point is never
converted.

At tt the bench costs 219 core-seconds against 353 for the bench before
(user plus sys of ``signoff sim signoff/pixel_adc.toml late_decision
--corner tt``, both measured on the same day with other simulations on the
machine). ``make late-records`` runs ss_cold, ss_hot and ff_hot one after
another and writes build/late/late_records.txt.

Results of ``signoff sim`` at tt and of ``make late-records``, extracted
copier and stage_p. Decision and timer times are after hold; a time marked
short is the latest decision the side reached, short of its window.

=======  ====  ======  ==========  ==============  ==========  ==  ====
Corner   Side  Window  Input (nA)  Decision (ns)   Timer (ns)  s1  Code
=======  ====  ======  ==========  ==============  ==========  ==  ====
tt       p     650     500.313     640.6           272.5       1   8
tt       p     820     500.264     700.3 short     272.5       1   8
tt       n     650     497.250     648.0           272.5       1   7
tt       n     820     498.500     810.6           272.5       1   7
ss_cold  p     650     501.063     645.9           315.8       1   8
ss_cold  p     820     500.938     725.3 short     315.8       1   8
ss_cold  n     650     498.813     652.2           315.8       1   7
ss_cold  n     820     499.500     802.4           315.8       1   7
ss_hot   p     650     501.125     663.9           273.2       1   8
ss_hot   p     820     501.125     663.9 short     273.2       1   8
ss_hot   n     650     498.375     632.8           273.2       1   7
ss_hot   n     820     499.250     820.2           273.2       1   7
ff_hot   p     650     501.375     656.7           254.3       1   8
ff_hot   p     820     501.295     712.3 short     254.3       1   8
ff_hot   n     650     496.750     657.3           254.3       1   7
ff_hot   n     820     498.500     832.5           254.3       1   7
=======  ====  ======  ==========  ==============  ==========  ==  ====

Every conversion kept reads its code with s1 latched, and no run failed.

The p side stops short
  Above 500 nA the decision time does not grow smoothly to the strobe. At
  tt, 500.264 nA decides 700 ns after hold while 500.262 and 500.258 nA are
  still undecided at the strobe, and 498 nA decides on the n side 751 ns
  after hold. The p side stops short of its second window at every corner
  (663.9 to 725.3 ns), and at ss_hot no run beyond its 663.9 ns decision
  decides on its side, while the n side reaches both windows at every
  corner. We read the p side's gap as stage 1's input still moving after its
  release (Round 4 work, above): on the p side that movement works against a
  small overdrive, so an input that has not decided by about 700 ns is
  carried back to the threshold and hovers there. No run has shown this yet. An undecided stage 1 at the strobe latches s1
  and reads 1000, so the p side reads 8 either way.

Each check was run by hand on a patched copy of the deck that should miss,
through the same points script at tt on the schematic cells:

* The kept input one LSB high (each kept input run again at 62.5 nA more)
  reads 9 at all four conversions, code_errors = 4.
* A window that no run can reach, 10 to 50 ns after hold, before stage 1 is
  released: no run decides on its side in time, four missing lines,
  code_errors = 4.
* The slow-flag check reading the s2 latch in place of s1: every kept
  decision comes after the timer with the flag read low, and the bench exits
  1 with "stage 1 decided after its slow-flag timer and s1 is not latched".

The unreachable window was run on the deck as it stands. The other two were
run on earlier versions of it, whose second window did not yet start from
the first one's runs; their conversion and checks are the same.
=======
Raw edges and drift in settle
-----------------------------

The settle bench used to count edges on p, n and completion alone. These are
outputs of the first-wins latch and change once by construction, so
settles_once could not fail (design review round 4, finding 27). The bench
now also counts the edges of each stage's raw detector outputs, yl and yhb,
from the moment the stage's go line leaves ground (10 % of the supply) until
the strobe. Each of them may change once, as may p, n and completion, which
is the stage's release_out, and every further edge adds to extra_toggles.
The window opens at the foot of go because go and gobar enable the
detectors, so an enable kick that crossed half supply and came back would
count as two edges. None does. In hand runs at 11.9375 LSB the detector that
does not fire moves by at most 20 mV at tt, 2 mV at ss_cold and ss_hot and
54 mV at ff_hot (yhb) within 10 ns of go.

The bench also prints, at every point, the peak-to-peak movement of nb, nc,
pb, pc and iref from stage 1's release to the strobe, and that of each
stage's input from its own release to the strobe (round 4, finding 26). A
stage input's movement is turned into current on the input curve of the
spare stage that already measures the detector thresholds. A current ramp
from -0.6 to +0.6 uA over the 960 ns run is drawn from the spare's input,
and the currents at the stage input's two extreme voltages are read from the
times at which the spare crosses them. Each stage's figure is divided by 2
for each stage before it, and the largest over stages and points, in LSB,
is input_drift_lsb. The project row input_settled holds it to 1/16 LSB at
the 16 centres. Nothing else changed: no transient or point was added, and
the steps are as before.

The spare's input curve
  With the spare's comparator free, x follows the y ramp that measures the
  thresholds and takes the mirror outputs through triode, and their gate
  charge bent the input curve. At ss_hot a 4.6 mV span read 84 nA on the
  960 ns ramp against 35 nA on a ramp ten times slower. The bench now holds
  the spare's x at mid-supply. The table compares the two ramps with x held,
  on spans that the converter's inputs showed (hand runs of the spare and its
  bank alone):

  =======  ===============  ===========  ===========
  Corner   Span (V)         960 ns (nA)  9.6 us (nA)
  =======  ===============  ===========  ===========
  tt       0.6796..0.6825   19.55        20.37
  tt       0.6284..0.6374   79.37        80.45
  tt       0.7405..0.7680   113.38       117.43
  ss_hot   0.4891..0.4937   34.18        34.97
  ss_hot   0.4586..0.4644   48.58        49.15
  ss_hot   0.5944..0.6186   90.24        92.47
  =======  ===============  ===========  ===========

  The 960 ns ramp reads 1 to 4 % low, which we accept against a row that
  misses by a factor of 18 or more. The thresholds that the spare reads on
  its y moved by less than 0.01 mV with the ramp and the held x (tt,
  11.9375 LSB: low 0.472017 to 0.472015 V, high 0.652212 to 0.652206 V).

Figures
  From ``signoff sim signoff/pixel_adc.toml settle --corner C`` at each
  corner, schematic refbank and bitlatch with the extracted copier and
  stage_p, on 2026-12-24:

  =======  =========  ==============  ==============  ============  ===============  ===============
  Corner   margin_ns  extra_toggles   extra_toggles   clearance_mv  input_drift_lsb  input_drift_lsb
                      (centres)       (near)          (near)        (centres)        (near)
  =======  =========  ==============  ==============  ============  ===============  ===============
  tt       261.95     0               0               112.58        1.827            1.033
  ss_cold  153.18     0               0               81.11         1.137            0.579
  ss_hot   213.36     0               1               -99.40        1.842            1.025
  ff_hot   285.98     0               2               39.54         2.289            1.356
  =======  =========  ==============  ==============  ============  ===============  ===============

  The largest movement of each stage's input over the centres, referred to
  the converter input, and of each bias line:

  =======  =======  =======  =======  =======  =====  =====  =====  =====  =====
  Corner   Stage 1  Stage 2  Stage 3  Stage 4  nb     nc     pb     pc     iref
           (nA)     (nA)     (nA)     (nA)     (mV)   (mV)   (mV)   (mV)   (mV)
  =======  =======  =======  =======  =======  =====  =====  =====  =====  =====
  tt       114.2    56.3     34.3     18.3     0.60   7.86   0.83   8.20   1.53
  ss_cold  71.1     35.8     16.6     8.1      0.40   7.70   0.44   7.67   0.78
  ss_hot   115.2    56.4     32.5     16.5     0.57   8.85   0.64   9.54   1.34
  ff_hot   143.0    73.3     43.5     23.4     0.80   6.56   1.22   7.70   2.71
  =======  =======  =======  =======  =======  =====  =====  =====  =====  =====

  Stage 1's worst is at the code 0 centre at every corner, the later stages'
  at code 15 (and stage 2's at code 0 at ff_hot). Stage 1's movement follows
  the size of its hold step, the held current less 0.5 uA: at ss_hot it is
  115 nA at the code 0 centre, 6 nA at code 8 and 64 nA at code 15. At the
  code 0 centre at tt its input rises from 737 mV at 190 ns to 763 mV at
  400 ns, and stage 1 is released at 204 ns (hold at 100 ns), so about a
  quarter of the 469 nA step is still to come at release. The release delay
  covers the copier, not the input node at its smallest current. Later stages
  settle the same way from the previous residue. We have not separated the
  bias lines' share. At 11.9375 LSB at ss_hot stage 1 moves 34 nA, near the
  hand estimate of finding 29. input_settled misses at every corner and
  stands in signoff/pending.

  The added sources change the time steps of every run. The margin moved by
  +0.20, -0.14 and -0.43 ns at ss_cold, ss_hot and ff_hot (0 at tt) and the
  near points' clearance by +2.0, -0.95 and -1.0 mV. At tt the clearance went
  from 119.97 to 112.58 mV, at the 11.9375 LSB point whose settled y moves
  with the step (Near a transition the step changes the answer, above).

The miss case
  At 11.9375 LSB at ss_hot, stage 2's low detector fires at 505.7 ns. Its y
  then crosses back, and yl falls at 718.5 ns while the latched lines hold.
  The deck as it was reads extra_toggles = 0 at that point (hand run), the
  new one 1. At 3.9375 LSB at ff_hot stage 2 decides at 361 ns with y barely
  past the high threshold, falls back through it at 503 ns and crosses again
  at 784 ns: three edges on yhb, so the near points at ff_hot count 2. In
  both the stage decided on an input that went on moving (finding 26), and
  the codes read right. settles_once judges the centres, where every corner
  counts 0, and the project row settles_once_near the near points, where it
  misses at ss_hot and ff_hot.

Cost
  ``signoff sim signoff/pixel_adc.toml settle --corner tt`` used 727.8
  core-seconds (user plus sys) before and 653.7 and 703.3 after, but the
  machine carried other runs at different loads. The same decks side by side
  (scripts/points.py with two workers each, the tt header and netlist of
  signoff) took 392.3 and 393.0 s at the centres and 208.0 and 213.8 s at
  the near points, 1.1 % more in all.

Datasheet against the runs
--------------------------

Three statements of the datasheet did not match what the project's runs
show. No row missed through them.

iin level
  The pin table gave the iin node at 0.4 to 0.6 V, a figure that no run
  made. The current reaches the copier's summing node through the track
  switch, and that node sits one cascode gate-source voltage below its bias,
  lowest at small currents and fast corners. In hold the node sits on the
  replica diode. v(in) of copier_hold at the code 0 and 15 centres
  (``signoff sim signoff/pixel_adc.toml copier_hold --corner C`` on commit
  8a85303, and the same deck run on to 880 ns after hold by hand):

  =======  ===========  ===========  ===========  ===========  ===========
  Corner   Tracking,    Tracking,    Hold 150 ns  Hold 880 ns  Hold 880 ns
           code 0 (V)   code 15 (V)  code 0 (V)   code 0 (V)   code 15 (V)
  =======  ===========  ===========  ===========  ===========  ===========
  tt       0.352        0.432        0.243        0.218        0.515
  ss_cold  0.402        0.487        0.301        0.280        0.591
  ss_hot   0.380        0.483        0.264        0.231        0.601
  ff_hot   0.299        0.397        0.177        0.146        0.472
  =======  ===========  ===========  ===========  ===========  ===========

  Code 15 has settled 150 ns after hold, and code 0 is still falling at the
  strobe. The hold edge kicks the node by at most 56 mV, inside these
  ranges. The pin table now gives 0.30 to 0.49 V while tracking and 0.15 to
  0.60 V in hold.

Input steady before the hit
  No document said how long before the hit the front-end current must stop
  moving. The hits bench steps it 202 ns before each second hit (at
  1183 ns, 1 ns edge, hit at 1385 ns) and reads right at every corner in
  the sign-off run. No other bench moves the current. Hand runs of the hits
  deck at tt, tt header and netlist of signoff on commit 8a85303, with the
  step between the code 0 and 15 centres moved nearer the hit:

  ==========  =========  =====
  Step        Before     Code
              the hit
  ==========  =========  =====
  0 to 15     50 ns      13
  0 to 15     100 ns     15
  15 to 0     50 ns      2
  15 to 0     100 ns     0
  ==========  =========  =====

  The copier needs that time to follow a full-scale step. The timing table
  now begins with the 200 ns that hits applies.

Raw detector edges at tt and ss_cold
  The datasheet named ss_hot and ff_hot alone, from the near points 1/16 LSB
  from a transition. Hand runs of the settle deck with its six near points
  moved nearer the 11/12 transition (scripts/points.py on a patched copy,
  the corner's header and netlist of signoff on commit 8a85303):

  =======  ============  =====  =============================================
  Corner   Input (LSB)   Code   Extra edges
  =======  ============  =====  =============================================
  tt       11.886        11     0
  tt       11.894        11     1 (stage 2's yl rises and falls)
  tt       11.896        11     1 (the same)
  tt       11.898        11     1 (the same)
  tt       11.900        12     0 (stage 2 slow, s2 latched)
  tt       11.910        12     1 (stage 2's yhb)
  ss_cold  11.86         11     2 (stage 2's yl, three edges)
  ss_cold  11.88..11.96  12     0
  =======  ============  =====  =============================================

  The cause is the one of input_settled, a stage deciding on an input that
  still moves. settles_once_near judges the 1/16 LSB points only, so its
  zeros at tt and ss_cold say nothing nearer. The datasheet and the README
  now name the settles-once statement as missed near transitions.

Tool traps
----------

* Yosys scripts do not expand environment variables, so the build links the
  kit's Liberty into build/adc_ctrl.
* Yosys's check reports every kit cell output as undriven unless the
  Liberty is read with -lib first.
* The kit's xschemrc takes its kit from env(PDK), which is sky130A on these
  machines, so cells/xschemrc sets it to ihp-sg13g2 first.
* xschem stops without HOME, and without stdin under make -j it prints the
  kit's model lines. The netlist rule falls back to build/home and reads
  /dev/null.
* The kit's ngspice model recomputes as, ad, ps and pd when they are zero,
  and uses given values without the finger correction, so every schematic
  gives them per finger count with the kit's formulas.
* Icarus needs rst_n to start high or unknown, or a reset held low from
  time zero makes no edge.
* In ngspice's control language ``xstage$stage.go`` reads a variable named
  ``stage.go``: the first one-run supply_step deck measured ``v(xdut.xstage)``
  and reported every stage unreleased. Names are written
  ``xstage{$stage}.go``.
* ``delete all`` takes the saves with the stops. The two-run supply_step
  deck called it after its first run, so its stepped run saved every node;
  the first one-run deck called it before its first run and lost the go
  nodes. The deck now gives its saves again at each point; a running
  transient keeps the saves it started with.
* In a ``let`` line ``>`` and ``<`` redirect output and input, so the
  late_decision deck compares with ``gt`` and ``lt``.
* ``continue`` inside a nested ``foreach`` went on with the outer loop, so
  the late_decision deck picks its points with an ``if`` around the body.
* A vector that ``let`` makes while a transient's plot is current goes with
  that plot. The late_decision deck makes every vector that outlives a run
  before its first transient.
* ngspice can't index a vector of one element ("indexing a scalar"), so the
  stage_mismatch deck keeps 32 places even for copy 1 alone.
* A ``.control`` section in an included file ran a ``foreach`` over a list
  variable set in the deck's own section zero times, so the stage_mismatch
  and model runs share one deck and its parameters rather than an included
  control section.
