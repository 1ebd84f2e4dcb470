Design review
=============

The plan was reviewed before any design work by readers who had no part in it. Each row below is a
fault they showed with a failing case, the fix taken into the plan, and the test or run that covers
it in this project. Parts of the flow that are not built yet carry their fix in the plan and a row in
``signoff/pending``; their rows say so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An offset passed through ``$&`` keeps six significant digits, so bisection stalls after 16 to
       19 halvings and deep offsets carry large errors.
     - high
     - The control block splits each offset into picoseconds, attoseconds and a remainder in
       yoctoseconds, each exact in six digits, and the deck adds them back.
     - ``SweepDeck.OffsetsReachTheDeckExactly`` sends offsets 1e-19 s apart through the sweep
       template's own splitting lines and reads each back from a source in the circuit.
   * - 2
     - tcq_nom was timed with the data edge before time zero, so the old state could not be loaded.
     - high
     - The nominal point is its own transient. The reference edge comes 3 ns after initialisation,
       and the generator refuses a deck whose earliest data edge starts less than 0.5 ns after it.
     - ``SweepDeck.RefusesDataEdgeTooCloseToInitialisation`` (just inside and just past the limit),
       ``SweepDeck.ClockEdgesKeepClearOfInitialisation``, and the nominal point of every sweep.
   * - 3
     - The small-signal capacitance held PSP's intrinsic matrix only.
     - high
     - Planned: intrinsic plus overlap and junction capacitance.
     - Not built yet (small-signal stage, on the pending list).
   * - 4
     - Latch clock-to-Q timed from the closing edge has no usable point.
     - high
     - Planned: opening-edge arc and a D to Q table.
     - Not built yet (timing tables).
   * - 5
     - The hold search looked only after the clock edge, but most kit holds are negative.
     - high
     - Planned: negative brackets seeded from delta0.
     - Not built yet (timing tables).
   * - 6
     - ngspice reports a failed point with error lines and exits 0, and one bad point voided a
       whole sweep.
     - high
     - Each transient prints its own block, crossings are searched in the vectors, and an error
       line marks only the point whose block holds it.
     - ``Runner.FailingTransientSpoilsOnlyItsOwnPoint`` runs the two-transient decks of
       ``tests/cases`` through the real runner, failing point first and second.
   * - 7
     - A latch's setup from the closing edge has no 10 % pushout.
     - high
     - Planned: push out D to Q from the data edge.
     - Not built yet (timing tables).
   * - 8
     - MTBF gave a latch chain a full period to settle.
     - high
     - Planned: opposite-phase pair only, S = T_clk/2 - t_su.
     - Not built yet (MTBF).
   * - 9
     - The cache key ignored ``.spiceinit`` and the OSDI files.
     - medium
     - The deck's stamp line carries the SHA-256 of every model file, of ``.spiceinit`` and of each
       OSDI file it loads.
     - ``SweepDeck.KeyFollowsOsdiAndSpiceinit`` flips one byte of a copied psp103.osdi and then of
       the copied ``.spiceinit``.
   * - 10
     - The CI budget was too optimistic.
     - high
     - Budgets are counted in transients. The CI sample is two cells at tt.
     - The closing note of each issue times ``.ci/run``.
   * - 11
     - Setup and hold by plain bisection cost too many transients.
     - high
     - Planned: Illinois secant.
     - Not built yet (timing tables).
   * - 12
     - Playback repeated the full scan at every corner and fault.
     - medium
     - Playback starts from delta0 of the model plus and minus 2 ps and bisects from there. Wider,
       doubling steps only run when that bracket does not hold the balance, to measure how far off
       it is.
     - The playback transients are counted in the bench output.
   * - 13
     - A constraint bracket end that does not capture has no clock-to-Q.
     - high
     - Planned: such an end counts as above the target.
     - Not built yet (timing tables).
   * - 14
     - A reset pulse cannot load Q = 1 for falling data.
     - high
     - The old state is always loaded by a first clock edge (a latch is opened once) with D at the
       old value. Every point reports Q at the end of initialisation and the reader refuses a
       search point whose Q does not hold the old value.
     - ``SweepFixture.FallingSweepStartsFromQHigh`` on a recorded falling sweep of sg13g2_dfrbp_1.
   * - 15
     - Standard output is buffered and standard error is not, so error lines land ahead of their
       point.
     - high
     - ngspice runs under ``stdbuf -o0`` with both streams in one file.
     - Same test as row 6.
   * - 16
     - The MTBF extrapolation used tau_deep although the slope is still rising.
     - high
     - Planned: the largest of tau, tau_deep and the kit's small-signal tau.
     - Not built yet (MTBF).
   * - 17
     - A latch's hold pushed out a delay that does not move after closing.
     - high
     - Planned: hold is the earliest change that leaves Q within 10 % of its held level.
     - Not built yet (timing tables).

Cases from the second reading
-----------------------------

These cases were found by reading the plan. Each was checked by the shortest run that could show
it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 22 22

   * - #
     - Case
     - Result
     - Fix
     - Covered by
   * - 1
     - MTBF applies the master's tau to the whole settling time, although the slave latch does
       the settling once the clock falls.
     - not built yet
     - The MTBF stage must measure the slave loop's tau by dropping the clock while the master is
       balanced and combine the two with the duty cycle.
     - Pending row for the MTBF stage.
   * - 2
     - The 50 % crossing of Q shows the loop's resolution on one side of the balance only, and on
       which side depends on where Q sits while the loop is balanced.
     - held, fixed
     - The sweep times the last entry of Q into the 10 % band of its final rail on both sides of
       the balance, and each side gets its own line and window.
     - Sweeps of sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt (see ``doc/design.rst``): the 50 % crossing
       of dlhq_1 with rising data stops growing at 480.5 ps on the capture side, and that of
       dfrbp_1 with falling data below 1e-20 s.
   * - 3
     - The extrapolation could start from a point below the numerical floor, outside the band.
     - held, fixed
     - Delta_min and tcq_min are the band's deepest point. The model reader refuses a file whose
       Delta_min is not the band's end or whose tcq_min lies off the fitted line.
     - ``Fit.DeepestPointComesFromInsideTheBand``, ``ModelFile.RefusesDeepestPointOutsideTheBand``.
   * - 4
     - ``--data-hz`` reads as a signal frequency while the rate formula needs transitions per
       second.
     - not built yet
     - The MTBF stage takes data transitions per second, and its help says that a square wave
       has two per period.
     - Pending row for the MTBF stage.
   * - 5
     - CI passes 60 minutes if sg13g2_sdfbbp_1 joins the sample.
     - not built yet
     - A third sample cell gets its offset sweeps, fit and playback in CI and leaves its timing
       tables to the full library run.
     - Pending row for the third sample cell.
