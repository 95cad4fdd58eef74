Design notes
============

Each failure met while the first cut was brought up, with its cause and the
fix. Simulator and tool traps come last. The figures here come from ngspice
runs at typical made while each fault was open, except where a corner is
named, and CI does not repeat them.

Circuits
--------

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
  without a DC path at 0 C. We did not adopt rshunt, because it also leaks
  0.4 pA from the hold capacitor, about 14 nA of held current over a
  conversion. ss at 70 C fails the same way, so the supply or the process
  corner matters and not the temperature. The slow rows stand pending until
  the node is found.

Edges counted at the window's end
  The first settle bench masked each flag with its time window before
  counting changes, which counted a flag that was still high at the window's
  end as an extra edge. It now counts changes first and masks the changes.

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
