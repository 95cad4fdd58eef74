Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan, and a second reading of the plan added three cases. Each row
below gives the failing case, how much it matters, what the design does about
it and the test that covers it now. "Covered" means the named bench runs the
case at the corners that its row names. Figures name the run that made them.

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
     - ``settle`` (extra_toggles, 16 centres and 1/16 LSB either side of the
       7/8 and 3/4 transitions, with a monotonic flag). At tt the 20 inputs
       give no extra edge and monotonic codes (the sign-off run of
       2026-12-22); ff_hot gives 4 extra edges, which stand pending.
   * - 2
     - A waiting comparator floats in the Traff dead zone and decides on
       leakage.
     - blocks settles_once at ff_hot
     - Balance switch held until the stage before completes, plus a release
       delay (below).
     - ``settle`` at ff_hot (pending, above); ``supply_step`` at tt and
       slow, 0 errors at tt in the same run.
   * - 3
     - Mirror matching against speed: large units make the mirror too slow
       for the strobe.
     - blocks settle_margin
     - Units of 4 um2 (2 um by 2 um) on a 0.75 uA standing bias for the
       first cut. Matching against these units is left to the model rows.
     - ``mirror_tau`` (no locked row): 26.8 ns at the smallest current at tt
       (``ngspice -b benches/mirror_tau.sp`` on the final cells, 2026-12-23). The slow corners and the model
       rows are pending.
   * - 4
     - The copier's drain moves between sample and hold, so the held current
       depends on the supply and the code.
     - blocks codes_corners and supply_step
     - Cascoded memory transistor with the diode taken from the cascode
       drain, plus an output cascode that keeps the cascode drain within
       0.14 V of its tracking value.
     - ``copier_hold`` (no locked row): held error at codes 0 and 15 at 1.08
       and 1.32 V, worst 0.061 LSB against 0.1 at tt with stage 1 as the load
       (``ngspice -b benches/copier_hold.sp`` on the final cells, 2026-12-23).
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

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Just above 500 nA stage 1 decides within 10 ns of the strobe and
       stage 2 has no time, so the decode gives 12 where 8 is right and the
       code falls as the input rises.
     - breaks monotonicity near transitions
     - Still open. The decode follows the plan's rule. A delayed completion
       latch would fix it and is not built.
     - ``settle`` runs 1/16 LSB either side of the 7/8 and 3/4 transitions,
       which at tt does not make stage 1 late enough to show the case.
       Listed in signoff/pending.
   * - 10
     - A stage completes before its own mirror has settled, so the next
       stage can start on a residue of the wrong sign.
     - blocks code rows near transitions
     - Each stage now holds its comparator balanced for a release delay
       (about 90 ns at tt, a unit current discharging a gate capacitor)
       after its release input rises. The residue itself is released at
       completion, so the next mirror settles during the delay. Stage 1's
       delay also covers the copier's settling after hold.
     - ``settle`` near-transition points.
   * - 11
     - The supply step at 400 ns meets only settled comparators.
     - the supply_step row tests nothing mid-decision
     - ``supply_step`` now steps the supply 50 mV up or down 2 ns after each
       stage's own release edge, found in a first run without steps.
     - ``supply_step`` at tt, ss_cold and ss_hot.

Changes since the review
------------------------

The first cut changed the plan in ways that have not had the review's
reading yet, so they stand in signoff/pending as one open item:

* a release delay in every stage (row 10);
* an output cascode and a 0.25 uA floor current in the copier;
* a dump port on each stage, so stage 4's residue goes to its own replica;
* 0.5 pF MIM decoupling on the four bias lines of the reference bank;
* the half reference into stage 1 is steady, not steered at hold, because
  stage 1 stays balanced while the copier tracks;
* a diode in series with each Traff comparator's NMOS follower, so the
  output clears the skewed inverter's threshold at small inputs.
