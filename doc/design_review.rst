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
     - C holds the intrinsic matrix plus the overlap and junction capacitances, and the fitted
       methods their fitted extrinsic capacitances in the same places.
     - Spec row ``kick_sg13g2_dfrbp_1_master`` (a 1 uV kick against tau_ss within 3 %) and the
       ``capacitance_1000x`` fault, which it catches.
   * - 4
     - Latch clock-to-Q timed from the closing edge has no usable point.
     - high
     - A latch's clock-to-Q arc starts at its opening edge with the data settled while closed, and a
       ``combinational`` D to Q table is timed with the latch held open.
     - ``DelayArcs.LatchesTimeTheOpeningEdgeAndDWithTheLatchOpen``, and signoff's arcs check on
       sg13g2_dlhq_1 and sg13g2_dllrq_1 at tt (``signoff/library.toml``).
   * - 5
     - The hold search looked only after the clock edge, but most kit holds are negative.
     - high
     - Hold brackets may be negative, the first point is bracketed from delta0 and the relaxed
       offset, later points from the neighbour, and a wrong-side end widens by doubling.
     - ``ConstraintSearch.WidensTowardTheBalanceWhenBothEndsWork``; the hold tables of every cell
       at tt, where 185 of the kit's 224 hold entries and 186 of ours are negative (signoff's
       reference listing of the first library run), and signoff's hold items.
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
     - A latch's setup pushes out D to Q, timed from the data edge.
     - ``Constraint.LatchCasesTimeDataToQAndTheHeldLevel``; every latch setup point at tt brackets
       and converges, and signoff's setup items for both latches pass.
   * - 8
     - MTBF gave a latch chain a full period to settle.
     - high
     - An opposite-phase pair only, with the time that the duty cycle leaves (row 23).
     - ``Mtbf.SamePhaseLatchPairIsRefused`` and ``Mtbf.LatchPairsInBothOrders``; ``circuitsettle mtbf``
       refuses a single latch with ``--cell``.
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
     - Bracketed regula falsi with Anderson-Bjorck scaling (a refinement of Illinois) on the
       logarithm of the pushout, to 0.5 ps.
     - ``ConstraintSearch.TransientLimitJustInsideAndJustPast``; the constraint tables at tt take
       6 to 12 transients a point plus the nominal run (``doc/liberty.rst``).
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
     - An end that does not capture counts as above the target, and the search bisects toward the
       capturing end until both ends give a value.
     - ``ConstraintSearch.WidensTowardTheRelaxedSideWhenBothEndsFail`` and
       ``ConstraintSearch.RefusesACellThatFailsTowardTheRelaxedSide``.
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
     - Beyond the deepest point of a line, the calculator extrapolates with the largest of tau,
       tau_deep and the kit's small-signal tau, and for the master also the tau between the two
       handoffs.
     - ``MtbfOptions.ExtrapolationTakesTheSmallSignalTau`` (the trial's 64.8 and 66.2 ps give 1.479
       times the rate 1.2 ns past the deepest point), ``Mtbf.TauXIsTheLargestOfTheThreeSlopes`` and
       ``MtbfOptions.MasterTauBetweenHandoffsJoinsTauX``.
   * - 17
     - A latch's hold pushed out a delay that does not move after closing.
     - high
     - A latch's hold is the earliest change after closing that leaves Q within 10 % of VDD of its
       held level.
     - ``ConstraintSearch.LatchHoldOnTheHeldLevelExcursion``; signoff's hold items of both latches
       at tt, which check that the held output does not move by half its swing at the written hold.

Third and fourth rounds
-----------------------

Ten more cases came from two later readings of the plan: rows 18 to 22 from a reading with no
simulation, and rows 23 to 27 from a reading after the settling-time sweep and the slave handoff
had been planned, with one ngspice probe at ff. The plan was fixed for each. Rows whose part is not
built yet name the ``signoff/pending`` row that holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - MTBF applies the master's tau to the whole settling time. Once the clock returns, the slave
       holds the unresolved level and settles with its own tau, so with tau_m = 66 ps and
       tau_s = 80 ps the failure rate comes out about 8 times too low, while every playback row
       still passes because playback keeps the clock high.
     - high
     - Handoff sweeps return the clock at two times and fit the slave's tau, and the calculator
       splits the settling time between the two loops by the duty cycle.
     - The handoff sweeps of the three flip-flops at every corner (``make handoff``), the
       ``handoff_playback_*`` rows at a third handoff time in both signoff configurations (the
       falling-edge model of sg13g2_sdfbbp_1 missed at sf and is left out, ``signoff/pending``),
       ``Mtbf.DutyCycleSplitsTheTimeBetweenMasterAndSlave`` and the ``window_check_sg13g2_dfrbp_1``
       row, which times the window of one flip-flop in ngspice.
   * - 19
     - The last 50 % crossing of Q shows the resolution on one side of the balance only, because Q
       sits at a level of its own while the loop is balanced.
     - high
     - tcq is the settling time of Q and both loop nets into the 10 % band of their final rails,
       both sides of delta0 are fitted, and the window is the sum of the two sides' T0.
     - Every sweep of the five cells at the five corners fits both sides of both edges
       (``doc/results.rst``), and the playback rows of ``signoff/library.toml`` judge both sides.
   * - 20
     - Delta_min and tcq_min could come from below the band, where tcq has left the line, and
       every reader would extrapolate from a wrong point.
     - medium
     - Both are the band's deepest point. The model reader refuses a file whose Delta_min is not
       the band's end, or whose tcq_min lies more than 4 RMS residuals plus 1 ps off its own side's
       line, and the fit runs the same check before it writes a file.
     - ``Fit.DeepestPointComesFromInsideTheBand``, ``ModelFile.RefusesDeepestPointOutsideTheBand``,
       ``ModelFile.RefusesDeepestPointOffItsLine`` (just inside and just past the bound, in both
       senses) and the ``tau_fit_log10`` fault, which the fit now refuses when it writes the model.
   * - 21
     - An option named in hertz invites a data frequency, and a square wave's MTBF would come out
       twice too long.
     - medium
     - The option is ``--data-transitions-per-second``, and the help and report say that a square
       wave has two per period.
     - ``MtbfOptions.RateInHertzIsRefused`` (an option in hertz is refused), ``Mtbf.SquareWaveMtbfByHand``
       and ``Mtbf.SquareWaveFrequencyGivenAsRateDoublesTheMtbf``.
   * - 22
     - With sg13g2_sdfbbp_1 in the CI sample, timing tables and all, CI would pass 60 minutes on 2
       cores.
     - medium
     - Only the cell whose rise and fall balance offsets differ most at tt joins the sample, and it
       gets its sweeps, fit and playback, never its timing tables.
     - Measured: that cell is sg13g2_dlhq_1 (71.7 ps, against 35.2 ps for sg13g2_dllrq_1 and 3.6 to
       6.5 ps for the flip-flops), which is already in the sample, so no third cell joins.
   * - 23
     - Latch pairs took T_clk/2 - t_su whatever the duty cycle. At 200 MHz and H = 0.6,
       sg13g2_dlhq_1 then sg13g2_dllrq_1 has 1.92 ns, not 2.42 ns.
     - high
     - (1 - H) T_clk - t_su when the first latch closes on the falling edge, H T_clk - t_su in the
       other order, and a pair with no positive time is refused.
     - ``Mtbf.LatchPairsInBothOrders`` (H = 0.3 and 0.7), ``Mtbf.SamePhaseLatchPairIsRefused`` and
       ``Mtbf.NonPositiveTimeIsRefused``.
   * - 24
     - Fixed handoff times of 0.5 and 1.0 ns: at ff the master of sg13g2_dfrbp_1 settles by 1007 ps
       even at 1e-21 s, so the 1.0 ns handoff measures the master again and would be recorded as
       the slave's tau.
     - high
     - Handoff times are chosen per cell and corner so that the master's knee lies at least 3
       decades above the deepest offset, and the slave band is fitted only below the knee.
     - ``Handoff.TimesComeFromTheMastersLine``, ``Handoff.BandThatRunsUpToTheKneeIsRefused``,
       ``MtbfRecord.BandAtTheKneeIsRefused``, and the handoff sweeps of sg13g2_dfrbp_1 at tt and ff,
       whose bands all start below their knees (``doc/mtbf.rst``). The knees were placed 5 and 9
       decades up, because at 3 the slave's slope had not settled within the 1.5 decades a band
       needs.
   * - 25
     - The handoff window and the tau_x rule both claimed the extrapolated case and differed by
       about 5e5 at 100 MHz on sg13g2_dfrbp_1.
     - high
     - One rule: h at tau_x of the master and the rest at tau_x of the slave, each the largest of
       its fitted, deep and small-signal slopes.
     - ``Mtbf.SquareWaveMtbfByHand`` (worked by hand at one corner, duty cycle and rate), and the
       ``handoff_playback_*`` rows, whose model at the third handoff time is this rule with the
       fitted slopes.
   * - 26
     - With the stages still to come, CI counted to 64 to 69 minutes on 2 cores.
     - high
     - Faults reuse cached sweeps, a fault that the design's own check stops is caught when the
       model is written, the handoff is seeded from delta0, and every issue that adds a stage
       recounts CI on 2 cores.
     - Measured: ``.ci/run`` on a clean clone pinned to two cores, with the device fits and the
       swapped-edge fault in, took 49 min 26 s on 2026-12-20 (``doc/design.rst``, Continuous
       integration).
   * - 27
     - A chain of N flip-flops put every further stage's whole period at the slave's tau, although
       each stage spends its own h in its master. At N = 3, 100 MHz and H = 0.5 that is a factor of
       6e5, optimistic wherever tau_s < tau_m.
     - medium
     - Each stage adds h/tau_x,m + (T_clk - t_su - h)/tau_x,s to the exponent.
     - ``Mtbf.ChainFactorForOneTwoAndThreeStages``, and the ``chain_check_sg13g2_dfrbp_1`` row,
       which bisects the window of two sg13g2_dfrbp_1 in series in ngspice. The calculator comes
       out 1.68 times the direct window there, on the safe side, a miss listed in
       ``signoff/pending``.

Fifth round
-----------

Rows 28 to 32 came from a reading of the plan after the two fit regions, the master and slave
small-signal tau, the Liberty sample in CI, the mapping and timed paths and the CI budget had been
planned. The budgets were recomputed and nothing was simulated. The plan was fixed for each, and
rows whose part is not built yet name the ``signoff/pending`` row or stage that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - CI counted past 60 minutes on 2 cores. The worst measured run (52 min) plus the sample's
       Liberty (15 min), the handoff sweeps with their row (10 min) and a fourth fault came to 72 to
       81 minutes, with setup and hold at about 10 transients a point rather than 6.
     - high
     - Budget lines recounted. The fault copies share a compiler cache, playback is split into a
       balance and a timing bench so that a fault on a balance row runs the search alone, and the
       length-doubled fault sits in the latch. Constraint transients are short, the sample's
       handoff runs on one data edge, and each stage measures CI on 2 cores before it lands.
     - Measured for the parts built: ``signoff run signoff/sample.toml`` on two cores took 20 min 6 s
       against 32 min 58 s before the compiler cache, the split playback and the latch fault, and
       its faults 669 s against 1,421 s (circuitsettle design, Continuous integration). The short
       constraint transients come with ``circuitsettle:stages:liberty`` and the one-edge handoff
       with ``circuitsettle:stages:mtbf``.
   * - 29
     - Yosys's ``dfflibmap`` picks among matching cells by pin count and area, so with all five
       cells in the library the two-flop synchroniser maps to sg13g2_dfrbpq_2, and a check for
       exactly two sg13g2_dfrbp_1 fails on every full library.
     - high
     - The mapping check accepts any two flip-flops of ours with an active-low clear, and
       ``pathcheck`` simulates the kit cell that the mapped netlist names.
     - ``Mapping.TwoFlipFlopsOfOursPassAndNameTheirCell``, ``Mapping.WrongCountOrForeignCellIsRefused``,
       and ``make paths`` on the sample and the full tt library (``doc/liberty.rst``).
   * - 30
     - A constraint bracket seeded at the neighbour's result plus or minus 100 ps can lie wholly
       on one side of the target (neighbour 180 ps, true setup 60 ps, both ends capture within
       the pushout), and no rule recovers it.
     - medium
     - No step interpolates until the ends straddle the target. The end on the wrong side widens
       by doubling, at most 4 times, and a point that still does not straddle is refused and
       named. The search may take 16 transients at the first point and 12 at each later one.
     - ``ConstraintSearch.WidensAtMostFourTimesThenRefuses``, ``ConstraintSearch.FifthWideningIsNotTaken``
       and ``ConstraintSearch.LaterPointInsideItsSeededBracket``; at ss the setup fall of
       sg13g2_dfrbp_1 needed widening at all 15 later points and converged in 8 to 10.
   * - 31
     - The kick row checked only the master's kit-path tau, so a capacitance 1000 times too large
       in a fitted path or in the slave, or a central difference off by a factor of 2, passed CI.
     - medium
     - Kick rows for the master and the slave of sg13g2_dfrbp_1 and for sg13g2_dlhq_1. The fitted
       paths' small-signal devices run as a linear ngspice netlist whose kick must match the C++
       eigenvalue within 1 %, and the fitted gate capacitance is held within 30 % of the kit's. A
       two-net hand reduction lands about 25 % low on sg13g2_dlhq_1, so it is not the check. The
       central difference is unit-tested on a charge whose derivative is known.
     - Spec rows ``kick_sg13g2_dfrbp_1_master``, ``kick_sg13g2_dfrbp_1_slave``,
       ``kick_sg13g2_dlhq_1``, ``linear_kick_sg13g2_dlhq_1`` and ``gate_capacitance_sg13g2_dlhq_1``
       in ``signoff/sample.toml`` (every loop in ``signoff/library.toml``), the
       ``capacitance_1000x`` fault, and the unit tests ``PspDifference.LinearChargeGivesItsCapacitance``
       and ``BiasError.MatchesAHandCalculation``. The two-net reduction was not tried here.
   * - 32
     - The ``balance`` fit window needed each device's balance bias from a deck that ran after the
       fits, and the fits left out the conducting transmission gate (Vds near 0, Vsb near VDD/2)
       and the slave's feedback devices. One size also sits at very different biases in
       different places.
     - medium
     - Balance points are a stage of their own, ahead of the device fits. Every device on the
       kept nets in both clock phases is fitted, a size's window is the union of its devices'
       windows with Vsb included, and errors are recorded per device.
     - ``make library`` and ``make sample`` build the balance points before the device fits, and
       every ``models/CORNER/devices.toml`` lists each transistor at its own balance bias with its
       errors. Unit tests ``BalanceWindow.UnionOfTwoBiasesExactCount`` and
       ``BalanceWindow.WindowPointsWeighFourToOne``.

Review of the layout
--------------------

The plan's layout (stages as folders in data-flow order, each command in its own stage) was read
against the requirements, the plan and the include lines of the code before the move.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The length-doubled and swapped-edge fault patches edited the prepare and fit commands in
       ``src/main.cpp``. Once the commands moved to their stages neither hunk applied, signoff could
       not plant either fault, and CI failed.
     - high
     - Both patches were regenerated against ``src/meta/stage.cpp`` in the commit that moved the
       commands, and all four faults were run before the move landed.
     - The ``[[fault]]`` entries of ``signoff/sample.toml`` in ``.ci/run``, each caught on the same
       value as before the move (see *Continuous integration* in ``doc/design.rst``).
   * - 34
     - The study stood before ``src/mtbf/``, but its slave rows wait for their transient reference
       from the handoff sweeps, so the pending row ``study_slave_reference`` could never close.
     - medium
     - ``src/study/`` is the last folder, and no folder includes it.
     - ``IncludeOrder.TreeKeepsTheStageOrder``.
   * - 35
     - The operating-point record shared by the device fits and the small-signal stage sat in the
       device stage, but the balance stage writes it and now comes before both, so the balance
       command would not compile.
     - high
     - A shared record lives in the earliest stage that writes it. ``OperatingPoint`` moved to
       ``src/balance/operating_point.h``.
     - The build, ``IncludeOrder.TreeKeepsTheStageOrder``, and the balance files of the CI sample
       written afresh, equal byte for byte to those of the previous main.
   * - 36
     - The header reader was listed under ``src/liberty/``, after the sweep, playback and timing
       stages that read the kit's thresholds and index templates before any Liberty is written.
     - medium
     - Every reading of the kit's Liberty stays in ``src/kit/`` (``kit/liberty.h``: the header and
       its thresholds). ``src/liberty/`` will hold only our writer.
     - ``IncludeOrder.TreeKeepsTheStageOrder`` and ``Kit.ReadsTheShippedLibertyHeader``.
   * - 37
     - The device stage took gm and gds for its bias errors with the small-signal stage's central
       difference. Moving the fitted stamps up would leave that include behind, and a private copy
       would escape the unit test that catches a 1 mV step taken as 2 mV.
     - medium
     - The central difference, its step and its error type moved to ``src/psp/difference.h``. The
       device bias errors and every derivative of a fitted stamp (gm, gds, gmb and the 16 intrinsic
       capacitances) go through it.
     - ``PspDifference.CubicGivesItsDerivativePlusTheStepTerm``, ``BiasError.MatchesAHandCalculation``,
       and ``models/tt/devices.toml`` and the study files of the CI sample written afresh, equal byte
       for byte to those of the previous main.

Faults found in the built library
---------------------------------

These came after the plan was built, each with its failing case measured against the committed
library.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The latch deck opened the latch once from DC, so its feedback node never held a closed
       phase's charge and setups read 4 to 14 ps short.
     - high
     - One closed phase loads the old state, and both data histories are searched.
     - ``constraint_sg13g2_dlhq_1_setup_fall`` in ``signoff/sample.toml``, both latches in
       ``signoff/library.toml``.
   * - 47
     - Setup and hold were searched only at the kit's 4 by 4 points, and bilinear lookup between
       them missed direct searches by up to 3.6 times the bound.
     - high
     - Each timing group's grid gains points where probes between points miss, as the delay grids
       do.
     - ``constraint_sg13g2_dfrbp_1_hold_rise`` in ``signoff/sample.toml``, eight rows at 250 ps in
       ``signoff/library.toml``, ``ConstraintTable.GridGainsPointsWhereInterpolationMisses``.
