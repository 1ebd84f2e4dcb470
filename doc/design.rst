circuitsettle design
====================

circuitsettle measures how fast the storage loop of an IHP SG13G2 flip-flop or latch leaves its
metastable balance, and turns that into a model a reliability engineer can use for synchroniser
MTBF. For every cell, corner and data edge we find the data-to-clock offset at which the cell just
balances (delta0), time how long the cell takes to settle at offsets ever closer to it, and fit the
straight line that the settling time follows against the natural log of the distance. The slope is
the regeneration constant tau and the intercept gives the window Tw. The models are then played back
in ngspice at offsets the fit never saw. The netlists are the kit's schematic netlists, without
layout wiring capacitance, and every model, MTBF record and Liberty table describes them. The cells
as laid out carry more capacitance on their loop nets and settle more slowly, so these views do not
give the MTBF of the laid-out cells.

The stages built so far are cell preparation, the offset sweep, the fit and the playback benches,
the balance points of every storage loop and the small-signal estimates of tau, and they cover all
five cells at all five corners of ``cornerMOSlv.lib``. The intrinsic PSP model is a C++ library
described in ``doc/psp.rst``, and its local parameters are fitted to the kit's transistors at every
corner, as *Device fits* describes. ``doc/study.rst`` sets the small-signal tau of the kit's
operating point and of those fits against the transient tau. Clock-to-Q, setup and hold of all
five cells are written as Liberty at every corner, as ``doc/liberty.rst`` describes, and a
two-flop synchroniser is mapped with each library by Yosys and timed by OpenSTA against the same
kit cells in ngspice. Handoff sweeps time the slave loop of every flip-flop once the clock returns,
and ``circuitsettle mtbf`` gives a synchroniser's MTBF at every corner from the model files and our
Liberty, as ``doc/mtbf.rst`` describes. What is not built yet stands in ``signoff/pending``.

Flow
----

Each stage is one subcommand of ``build/circuitsettle`` and writes small text files that the next
stage reads, so any stage can be rerun alone. The Makefile holds one target for every cell, corner
and data edge, so ``make -j`` does the job control.

.. list-table::
   :header-rows: 1

   * - Stage
     - Reads
     - Writes
     - Command
   * - Cell preparation
     - kit SPICE library, ``cells/CELL.toml``
     - ``build/netlists/CELL.sp``
     - ``circuitsettle prepare --cell CELL``
   * - Offset sweep
     - prepared netlist, ``corners.toml``, ``decks/meta_sweep.sp``
     - ``build/cache/SHA256.out``, ``build/sweeps/CORNER/CELL.EDGE.{sp,out,toml}``
     - ``circuitsettle sweep --cell CELL --corner C --edge rise|fall``
   * - Fit
     - both sweeps of a cell and corner
     - ``models/CORNER/CELL.toml``
     - ``circuitsettle fit --cell CELL --corner C``
   * - Playback
     - model file, signoff's header and netlist
     - figures on standard output
     - ``circuitsettle playback --cell CELL --part balance|timing`` (two signoff benches)
   * - Result tables
     - model files, recorded sweeps, device fits
     - ``doc/results.rst``, ``doc/device_results.rst``
     - ``make results``
   * - Intrinsic model claims
     - nothing (the model alone)
     - figures on standard output
     - ``circuitsettle psp-claims``
   * - Device sweeps and fits
     - kit SPICE library, ``cells/*.toml``, ``corners.toml``, ``decks/device_iv.sp``,
       ``decks/device_cv.sp``, the balance points of the corner
     - ``build/devices/CORNER/ID.{toml,fit.csv,balance.fit.csv}``, ``models/CORNER/devices.toml``
     - ``circuitsettle devices --corner C``
   * - Balance points
     - prepared netlist, ``corners.toml``, ``decks/balance_point.sp``
     - ``build/balance/CORNER/CELL.LOOP.toml``
     - ``circuitsettle balance --cell CELL --corner C [--loop L]``
   * - Small-signal tau
     - balance points, ``models/CORNER/devices.toml``
     - ``build/study/CORNER/CELL.toml``
     - ``circuitsettle smallsig --cell CELL --corner C``
   * - Kick and linear-netlist checks
     - signoff's header and netlist, ``decks/balance_kick.sp``, ``decks/linear_kick.sp``, device fits
     - figures on standard output
     - ``circuitsettle kick`` and ``circuitsettle linear-kick`` (signoff benches)
   * - Timing tables
     - prepared netlist, ``corners.toml``, the kit's index templates, ``decks/clock_to_q.sp``,
       ``decks/constraint.sp``, ``decks/pin_cap.sp``, the model file (setup and hold seeds)
     - ``build/tables/CORNER/CELL.KIND.toml``
     - ``circuitsettle tables --cell CELL --corner C --kind K``
   * - Liberty
     - table files, the kit's Liberty header and LEF, ``cells/CELL.toml``
     - ``lib/circuitsettle_CORNER.lib``
     - ``circuitsettle liberty --corner C``
   * - Mapping and timed paths
     - a Liberty of ours, ``tests/cases/sync2*.v``, ``tcl/map_sync.ys``, ``tcl/time_sync.tcl``
     - ``build/paths/CORNER/DESIGN/``
     - ``make paths LIB=FILE CORNER=C`` (``circuitsettle mapcheck`` and ``pathcheck``)
   * - Handoff sweep
     - prepared netlist, ``models/CORNER/CELL.toml``, the kit's minimum clock pulse,
       ``decks/meta_sweep.sp``
     - ``build/handoff/CORNER/CELL.EDGE.early|late.{sp,out,toml}``
     - ``circuitsettle handoff --cell CELL --corner C --edge E --handoff early|late``
   * - Handoff fit
     - both handoff sweeps of both edges, the small-signal estimates
     - ``models/CORNER/CELL.mtbf.toml``
     - ``circuitsettle handoff-fit --cell CELL --corner C``
   * - Handoff playback, window and chain checks
     - model files, MTBF records, our Liberty, signoff's header and netlist
     - figures on standard output
     - ``circuitsettle handoff-playback``, ``window-check`` and ``chain-check`` (signoff benches)
   * - MTBF
     - model files and MTBF records of every corner, ``lib/circuitsettle_CORNER.lib``
     - one row per corner and the worst corner, on standard output
     - ``circuitsettle mtbf --cell CELL ...`` or ``--first A --second B ...``
   * - Study
     - model files, MTBF records, small-signal estimates
     - ``doc/study_results.rst``, ``build/study/study.csv``, ``build/plots/study_errors.png``
     - ``make study``

Source layout
-------------

Each stage is one folder under ``src/`` with its own command file (``stage.cpp``, ``command.cpp``
for the intrinsic model). ``src/main.cpp`` parses the command line into ``kit::Options`` and looks
the command up in its dispatch table, and holds nothing else. The folders stand in data-flow order,
and a folder includes only itself and the folders above it in this table, so data moves one way
from the kit's netlist to the study.

.. list-table::
   :header-rows: 1

   * - Folder
     - Contents
   * - ``src/spice/``
     - deck templates, netlist reader, runner and cache, output parser, deck stamp; it knows no kit
       and is handed the ``.spiceinit`` path, the kit's variables and its OSDI files as plain values
       (``spice::SimulatorSetup``)
   * - ``src/psp/``
     - the intrinsic model, its claims and benchmark, and the central difference that every stage
       takes a derivative of it with
   * - ``src/kit/``
     - kit paths, cells, corners, every reading of the kit's Liberty (header and thresholds), the
       command-line options and the environment that signoff hands a command bench
   * - ``src/meta/``
     - offset sweep, tau and Tw fit, model files, result tables, playback
   * - ``src/balance/``
     - balance point of every storage loop, and the operating-point record of each transistor there
   * - ``src/device/``
     - device sweeps and parameter fits, with errors at each transistor's balance bias
   * - ``src/smallsig/``
     - small-signal matrices with kit and fitted stamps, eigenvalue, kick and linear-netlist checks
   * - ``src/timing/``
     - timing decks of a cell, clock-to-Q and D-to-Q tables with points added between the grid,
       the setup and hold search, pin capacitance, table files and bilinear interpolation
   * - ``src/liberty/``
     - our Liberty writer, the lookup of a constraint table in our Liberty, the constraint check
       against a direct search, the mapping check and the timed-path check
   * - ``src/mtbf/``
     - handoff sweeps and their records, the MTBF calculator, the setup time read from our
       Liberty, and the window and chain benches
   * - ``src/study/``
     - study tables, and the pending-list check, which read every stage above

A record that several stages share lives in the earliest stage that writes it. The operating point
of a transistor is written by the balance stage, so it is declared there and read by the device
fits and the small-signal stage. The fitted device that the small-signal stage stamps is declared by
the device stage that fits it, and the stamp itself is made in ``src/smallsig/``.

``IncludeOrder.TreeKeepsTheStageOrder`` reads every ``#include "FOLDER/..."`` under ``src/`` and
fails on an include of a later folder or of a folder the order does not name, giving the file and
line. ``IncludeOrder.PlantedBackwardIncludeFails`` applies ``tests/faults/backward_include.patch``
to a copy of ``src/`` and expects exactly that line to be named.

Cells and corners
-----------------

``cells/CELL.toml`` holds what the kit's netlist does not say: the role of every port, the clock
edge that closes the storage loop, the held level of each side input and the two nets of the loop
that goes metastable. It was written by reading the kit's subcircuit, and a unit test checks every
port and net it names against that subcircuit. Device sizes are never copied into it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Reference edge
     - Loop nets
     - Side inputs
   * - sg13g2_dfrbp_1
     - ff
     - CLK rising
     - net6, net4 (master)
     - RESET_B = 1
   * - sg13g2_dfrbpq_2
     - ff
     - CLK rising
     - net6, net4 (master)
     - RESET_B = 1
   * - sg13g2_sdfbbp_1
     - ff
     - CLK rising
     - DbbTG, DbLatchM (master)
     - SCE = 0, SCD = 0, SET_B = 1, RESET_B = 1
   * - sg13g2_dlhq_1
     - latch
     - GATE falling (closing)
     - qint, qint_b
     - none
   * - sg13g2_dllrq_1
     - latch
     - GATE_N rising (closing)
     - qint, qint_b
     - RESET_B = 1

sg13g2_dfrbpq_2 has the core of sg13g2_dfrbp_1 with a two-finger Q driver and no Q_N. In
sg13g2_sdfbbp_1 the scan multiplexer drives Db, and the transmission gate XN8, XP8 closes on the
rising clock edge and leaves the master loop DbbTG, DbLatchM holding. Q_N is left unloaded on the
cells that have it.

``corners.toml`` names the five process sections of ``cornerMOSlv.lib`` with their supply and
temperature, and the kit Liberty whose header gives the thresholds. sf and fs take the header of
the typical Liberty with their own voltage and temperature, because the kit ships no library at
those corners. Any other corner must name the kit library of its own conditions, and one that
does not is refused.

Decks and the runner
--------------------

Every simulation is a deck expanded from a template in ``decks/``. Fields are written ``{{name}}``,
so SPICE's own ``{expression}`` braces pass through. The generator refuses a field it was not given
and a value the template never uses. The second line of each deck is a comment that carries the
ngspice version and the SHA-256 of every model file the corner section pulls in, of the kit's
``.spiceinit`` and of each OSDI file that ``.spiceinit`` loads (psp103.osdi among them).

The runner gives each deck its own folder under ``build/runs``, copies the kit's ``.spiceinit``
beside it, sets ``PDK=ihp-sg13g2`` and runs ``ngspice -b`` under ``stdbuf -o0`` with standard output
and standard error in one file. The unbuffered output keeps every error line next to the point
that caused it. The control block starts with ``set num_threads=1``. A run that exits with status 0
is stored in ``build/cache`` under the SHA-256 of the deck text, written beside the target and
renamed. A change to the netlist, a model file, ``.spiceinit`` or an OSDI file therefore changes
the key.

Results come back as ``name = value`` lines from ``echo``. A deck that runs many transients prints
each one as a block between ``point = N`` and ``point_end = N``. An error line inside a block marks
that point alone as unusable, and an error line outside any block voids the whole deck. The reader
refuses a value that is not a number, a repeated name, a block that is never closed and points out
of order. The deck ends with ``quit 0``, because ngspice in batch mode otherwise exits 1 after a
transient that stopped with "Timestep too small".

The offset sweep
----------------

The offset is delta = t50(D) - t50(CLK), so a negative offset means that data comes first. Both
input edges are straight ramps with a 20 to 80 % slew of 0.0966 ns (a 0.161 ns full ramp), Q is
loaded with 5 fF, and thresholds come from the kit Liberty header (50 % delay, 20 and 80 % slew,
derate 1).

.. list-table:: Bench timeline
   :header-rows: 1

   * - Time (ns)
     - Flip-flop
     - Latch
   * - 0.5
     - clock edge loads D at the old value
     - latch opens and loads D at the old value
   * - 1.5
     - clock returns, master transparent
     - latch stays open
   * - 1.661
     - end of initialisation
     - end of initialisation
   * - 4.661
     - reference edge (CLK rising)
     - reference edge (GATE falling)
   * - 8.661 or later
     - end of the transient (4 ns window or more)
     - end of the transient

The old state is always loaded through the clock, never by reset or set, so falling data starts
from Q = 1 in every cell. Each point reports Q at the end of initialisation, and the reader
refuses a search point whose Q does not hold the old value there. The generator refuses a deck
whose earliest possible data edge starts less than 0.5 ns after initialisation ends.

One deck covers one cell, corner and data edge. It loads the models once and runs every transient
from its control block with ``alterparam`` and ``reset``, then ``destroy all`` so memory stays flat.

1. A scan of at most 16 offsets, 50 ps apart from 0, finds one offset that captures and one that
   does not.
2. Bisection on the state the cell ends in narrows that bracket until it is below 1e-23 s or 46
   halvings have run. A point is unresolved when Q or either loop net ends within 40 % of VDD of
   mid-rail, and an unresolved point ends the bisection at its bracket.
3. 41 offsets on each side of delta0 are timed, at distances Delta_k = 10^(-11 - k/4) s for k = 0 to
   40. A distance below ten brackets would not be timed.
4. The nominal settling time tcq_nom is timed at 1 ns before delta0.

Each transient runs for a window of at least 4 ns after the reference edge, and the window is
sized from the sweep's own results. After a sweep, every timed point and the deepest offset asked
for (1e-21 s) must settle at least 1 ns before the window ends. The deepest offset is judged on each
side's line through its deepest usable point and the usable point nearest a decade above it. When
a sweep falls short, it is run again with the window that this asks for, rounded up to 0.5 ns, and
a sweep still short after three passes is an error. The flip-flops at ss and sg13g2_dllrq_1 with
rising data at ss needed 4.5 ns; every other sweep kept 4 ns. The window is recorded in the sweep
record and in the model file, and playback uses the model's window.

ngspice's ``$&`` substitution keeps six significant digits, so the control block splits every
offset into whole picoseconds, whole attoseconds and a remainder in yoctoseconds, each of which
six digits hold exactly, and the deck adds them back in a parameter expression. Values written by
the C++ side carry 17 significant digits.

What is timed
~~~~~~~~~~~~~

The timed quantity tcq is the settling time of the cell: the time from the reference edge until Q
and both loop nets have last entered the 10 % band of the rail each ends at. The last 50 % crossing
of Q, which we timed first, does not work on these cells. While the loop is balanced, Q sits at a
level of its own, and Q then crosses 50 % either when the loop resolves or while it is still
balanced, depending on which side of 50 % that level lies:

* sg13g2_dlhq_1 with rising data: the 50 % crossing on the capture side grows ever more slowly
  below 1e-14 s and has levelled off at 480.5 ps by 1e-18 s, so it never shows the resolution
  there. On the other side Q crosses 50 % only below 3e-16 s.
* sg13g2_dfrbp_1 with falling data: the 50 % crossing on the capture side grows with a slope near
  60 ps down to about 1e-16 s, then ever more slowly, and has levelled off at 1397.5 ps by 1e-21 s.
  The other side shows a crossing only below 3e-21 s.

Settling of the loop nets as well as Q shows the resolution on both sides of delta0, for both data
edges, at every offset timed. A synchroniser fails when its first cell has not settled by the time
the next one samples, so settling is the right event for MTBF as well. The deck still prints the
50 % crossing of Q (``tcq50``) for the study.

Fit
---

On each side of delta0 the settling time follows tcq(Delta) = a - tau ln(Delta) over a band of
offsets. The fitter takes the longest run of consecutive usable points in which every local slope
lies within 5 % of the run's median slope, with a tie going to the deeper run, and fits a and tau
there by least squares. A band needs at least 6 points spanning at least 1.5 decades. A point is
usable when its transient finished without an error line, it ended on its own side of the balance
and it has a settling time.

tau_deep is the slope over the deepest decade of the band. Delta_min and tcq_min are the band's
deepest point, never one below it. Every later reader extrapolates from that point, so the model
reader refuses a file whose Delta_min is not the band's end or whose tcq_min lies more than 4 RMS
residuals plus 1 ps off its own side's line. The fit runs the reader's checks on the text it is
about to write, and writes nothing when they fail.

The window comes from the intercept. With t_ref = tcq_nom for a flip-flop and t_ref = 0 (the closing
edge) for a latch, a data change at Delta on one side leaves the cell unsettled at t_ref + S when
Delta < T0 exp(-S/tau), where T0 = exp((a - t_ref)/tau). Each side has its own T0, and Tw is their
sum. An edge whose capture or miss side has no band is refused, so no model file is written for it.

.. list-table:: Model file fields, per data edge
   :header-rows: 1

   * - Field
     - Meaning
   * - ``deck_sha256``
     - key of the sweep deck
   * - ``delta0``, ``bracket``
     - balance offset and the width of its last bracket (s)
   * - ``t_ref``, ``tcq_nom``
     - reference for S, nominal settling time (s)
   * - ``Tw``
     - T0 of the capture side plus T0 of the miss side (s)
   * - ``observe``
     - window of each transient after the reference edge (s)
   * - ``[EDGE.capture]``, ``[EDGE.miss]``
     - per side: ``tau``, ``a``, ``tau_deep``, ``Delta_min``, ``tcq_min``, ``T0``, ``band_first``,
       ``band_last``, ``points``, ``rms_residual``

Playback
--------

Playback is two signoff benches per cell, ``circuitsettle playback --cell CELL --part balance`` and
``--part timing``. signoff runs both at every corner of the locked limits and hands them its own
header and the kit's netlist, so the playback never sees the prepared netlist the sweep used. Both
run the same deck template as the sweep, with the model's window, and another search. The first
bracket runs from 2 ps below the model's delta0 to 1 ps above it, and only if that bracket does not
hold the balance do doubling steps (at most 8 points) measure how far away it is. The bracket is
lopsided on purpose. Where the sweep's own bisection ended on an unresolved point, the model's
delta0 is that point, and a bracket centred on it puts the first bisection point there, where it
cannot resolve either. That stopped the playback of sg13g2_dfrbpq_2 at ss after three transients
with a 4 ps bracket in a first library run.

The first two search points go to the deepest offset of each side's band (delta0 minus the
capture band's end, delta0 plus the miss band's end), where the sweep saw the cell resolve. When
the balance has not moved, they bracket it at once. A seed that lies outside the current bracket is
skipped. The seeds cut a playback edge of sg13g2_dfrbp_1 at tt from 108 to 80 transients and one
of sg13g2_dlhq_1 from 116 to 87, with the same figures.

After the seeds, the playback steps by secant on the settling time rather than by halving. Near
the balance each side follows tcq = a - tau ln|offset - delta0|, so exp(-tcq/tau) measures the
distance from delta0, with tau taken from the model. Two points in a row on one side give delta0
directly, because their a cancels, and that estimate is taken when the second point came at least
twice as close as the first. Otherwise the step splits the bracket in the ratio of the two ends'
distances. The two sides' a differ by tens of picoseconds, so the end kept twice in a row has its
weight halved (the Illinois rule). A step stays at least 2e-24 s from either end, because the deck
carries an offset's part below one attosecond as yoctoseconds with six digits, and a finer step
runs the same offset again. ``PlaybackDeck.SecantStepClosesTheBracketFasterThanHalving`` runs the
step lines in ngspice on settling lines placed by hand (sides 50 ps apart): a 3 ps bracket closes
to 1e-23 s in at most 14 steps with the right tau and 30 with tau 1.5 times too large, where
halving takes 39.

On sg13g2_dlhq_1 at tt (playback balance bench, one core each, 2026-12-21) the search with the
secant took 11 and 8 transients for the rising and falling edge against 12 and 12 with halving,
and with the two edges' models swapped (the ``swapped_data_edges`` fault, balance 71.7 ps away)
27 and 26 against 49 and 49, at 53 and 49 s of CPU against 101 and 104 s. The sweep keeps plain
halving: for a sweep the search fields render to the plain midpoint line, so the sweep decks are
unchanged and keep the keys their committed models record. A secant there would have meant
sweeping all 25 cells and corners again, for a saving we estimate from the counts at two to three
minutes of CI (about 35 of the 130 transients of each of the sample's four sweeps), not measured.

The balance bench ends its deck with the bisection and prints ``balance_error_ps``. The timing
bench runs the same search and then times every offset 10^(-11 - (k + 0.5)/4) s that lies
strictly inside a side's band on that side. The model's tcq comes from a - tau ln(Delta), with
Delta taken from the timing bench's own delta0. A played-back point that is not usable makes the
timing bench exit with status 1.

signoff simulates only the bench of the row that a fault names, so with the split a fault aimed at
a balance row runs the search alone. The price is a second search in every clean run, because the
timing bench measures its offsets from its own delta0. On the CI sample at tt the search takes 12
transients an edge where the balance has not moved (before the secant step), against 79 to 87
for a whole timing edge. A fault that moves the balance by a few picoseconds or more needed 41 to
49 with halving, because the seeds no longer bracket it.

.. list-table:: Playback figures
   :header-rows: 1

   * - Figure
     - Bench
     - Meaning
     - Limit (specification)
   * - ``balance_error_ps``
     - balance
     - largest \|delta0_sim - delta0_model\| plus half the played bracket, over both edges
     - at most 2
   * - ``worst_ratio``
     - timing
     - largest \|tcq_sim - tcq_model\| / max(5 % of \|tcq_sim\|, 2 ps), both edges and sides
     - at most 1
   * - ``points``
     - timing
     - played-back offsets
     - at least 6


Results
-------

``make library`` swept and fitted all five cells at all five corners on 2026-12-20, and every one of
the 50 edges gave a model. ``make results`` wrote the tables of ``doc/results.rst`` from the
committed model files and the sweeps they were fitted to (the deck hashes are in the model files).
Those tables give, for every cell, corner, data edge and side: delta0, tau, tau_deep, the band, its
points and RMS residual, T0 and Tw, where the line ends, and what each sweep cost.

How tau moves with the corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Taking each cell and corner at the largest tau of its four sides, tau at ss (1.08 V, 125 C) is 1.81
to 1.88 times its value at tt, and at ff (1.32 V, -40 C) 0.55 to 0.58 times. The two skewed corners
at 1.2 V and 25 C stay close to tt, with sf 2 to 4 % below it and fs 1 to 8 % above it in every
cell, so the loop is slowed more by slow p-channel devices than by slow n-channel ones. The largest
tau of the library is 120.57 ps (sg13g2_dfrbp_1 at ss, falling data, miss side) and the smallest
31.47 ps (sg13g2_dlhq_1 at ff), a ratio of 3.83. For every cell the corner with the largest tau is
ss.

The balance offset follows the same order, moving from about -100 ps at tt to -150 to -190 ps at ss
for the flip-flops. Tw, which counts from tcq_nom for a flip-flop and from the closing edge for a
latch, grows at ss by less than tau does, because T0 = exp((a - t_ref)/tau) takes most of the
change in a and tau together.

The cell whose rise and fall balance offsets differ most is sg13g2_dlhq_1 at every corner (71.7 ps
at tt, 51.2 to 99.0 ps over the corners). At tt the other cells differ by 35.2 ps
(sg13g2_dllrq_1), 6.5 ps (sg13g2_dfrbpq_2), 5.1 ps (sg13g2_dfrbp_1) and 3.6 ps (sg13g2_sdfbbp_1).

Where the lines end
~~~~~~~~~~~~~~~~~~~

Every sweep brought its bisection below 1e-23 s except sg13g2_dfrbpq_2 at ss with rising data,
which stopped on an unresolved point after 41 halvings, and no timed point of any sweep was
unusable. On 90 of the 100 sides the band runs down to 1e-21 s, the deepest offset asked. One side
(sg13g2_dfrbp_1 at tt, rising data, miss side) ends at 1.8e-21 s, with the last point 4.8 ps off
the line. No numerical floor was reached.

The other nine sides belong to sg13g2_sdfbbp_1 with falling data, and there the curve bends for a
physical reason. On the capture side Q is the last signal to settle at shallow offsets, and it
settles with a slope of about 52 ps at tt. Deeper than about 2e-18 s the master loop's own nets
settle last, with a slope of about 60 ps, the tau of the miss side and of rising data. The 50 %
crossing of Q levels off at 1266.9 ps on that side, so Q has a level of its own while the master is
balanced, as described above for sg13g2_dlhq_1 and sg13g2_dfrbp_1. On the miss side the loop nets
settle last down to about 1e-19 s, and below it Q, which leaves the 10 % band while the master is
balanced, comes back later than the loop settles. The band rule takes the longest straight run, so
the capture band of this edge covers the shallow part (tau 51.8 ps at tt, and likewise at ss, sf
and fs) and the model underestimates the deep slope there. Only at ff is the deep run the longer
one, and there the capture band runs from 5.6e-18 to 1e-21 s with the master's tau. Playback judges the model inside its bands only, so this
does not show as a playback miss. The MTBF calculator extrapolates beyond the deepest point with
the largest of the band's tau, its deep slope and the small-signal tau, so the shallow band does
not make it optimistic.

Playback of the library
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/library.toml`` on 2026-12-20, with the playback as committed (lopsided first
bracket and seeded bisection), played every committed model back at every corner and ended in
SIGNOFF PASS, with all 15 rows passed at all five corners. It took 44 min 55 s on six of the eight
cores (``taskset -c 2-7``), with unit tests and builds running on the other two.

.. list-table:: Playback over the five corners
   :header-rows: 1

   * - Cell
     - worst_ratio, largest (corner)
     - balance_error_ps, largest
     - points, fewest
   * - sg13g2_dfrbp_1
     - 0.302 (fs)
     - 2.1e-11
     - 128
   * - sg13g2_dfrbpq_2
     - 0.350 (fs)
     - 1.6e-11
     - 136
   * - sg13g2_sdfbbp_1
     - 0.171 (ss)
     - 2.1e-11
     - 105
   * - sg13g2_dlhq_1
     - 0.281 (fs)
     - 1.6e-11
     - 137
   * - sg13g2_dllrq_1
     - 0.346 (sf)
     - 1.6e-11
     - 153

As at tt before, the largest ratios sit at the shallow end of a band, where the line starts to bend.
The balance errors are a few times 1e-23 s, half the played bracket, because the model and the
playback run the same deck on the same netlist text.

A second run on the same day, after playback was split into a balance and a timing bench and the
kick and linear-netlist rows were added (commit a24d5e1, 47 min 2 s on ``taskset -c 2-7`` beside a
CI run on the other two cores), gave the same playback figures to the digits above and passed all
27 rows at all five corners. Its small-signal rows are in ``doc/study.rst``.

A third run on 2026-12-21, with the playback's secant step and the tt Liberty (45 min 37 s on
``taskset -c 2-7``, beside a CI run and the timing tables on the other cores), again passed all 27
rows at all five corners and ended in SIGNOFF PASS, with the Liberty checks of ``doc/liberty.rst``.
worst_ratio and the fewest points per cell came out as in the table above, the balance errors at
most 3.3e-11 ps. The timing benches ran 4,003 transients (3.6 hours of CPU) and the balance benches
500 (0.53 hours).

A fourth run on 2026-12-21, with the Liberty of every corner (commit 93c75af, 32 min 45 s on
``taskset -c 2-7`` beside a CI run on the other two cores), passed all 27 rows at all five corners
and every Liberty check of ``doc/liberty.rst``, and ended in SIGNOFF PASS. worst_ratio and the
fewest points per cell came out as in the table above, and the balance errors at most 3.3e-11 ps.

Cost
~~~~

The 50 sweeps ran 7,390 transients and took 6.05 hours of CPU. ``make library`` on this machine
(8 cores, ``make -j7``) took 51 min wall time, with 10 of the 50 first passes already in the cache
from earlier runs of the same decks and a sign-off run of the CI sample on the other cores. The CPU
figures in ``doc/results.rst`` were taken with 7 to 15 ngspice runs sharing the 8 cores, and they
run 25 to 40 % above those measured with four runs at once on 2026-12-19 (316.6 s and 319.9 s for
the two tt sweeps of sg13g2_dfrbp_1, against 406 s and 427 s here). The second pass at ss costs as
much as the first. Starting those sweeps with a longer window would save it, but the window would
then come from a guess rather than from the sweep's own line.

.. list-table:: Budget lines against this run
   :header-rows: 1

   * - Item
     - Plan
     - Measured
   * - Offset sweep, flip-flop
     - 128 to 130 transients, 5.2 min
     - 129 to 131 transients a pass. sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 at 6.5 to 7.3 min;
       sg13g2_sdfbbp_1 9.2 to 10.3 min; at ss two passes, 13.5 to 14.7 min, and 20 min for
       sg13g2_sdfbbp_1
   * - Offset sweep, latch
     - 128 to 130 transients, 2.9 min
     - 3.0 to 4.7 min; 8.0 min for sg13g2_dllrq_1 at ss with rising data (two passes)
   * - Sweeps and playback, 5 cells by 5 corners
     - about 12,000 transients, 8 hours; about 60 min on 8 cores
     - sweeps 7,390 transients and 6.05 hours of CPU, 51 min wall time on 8 cores; playback
       4,190 transients and 4.42 hours of CPU, 45 min wall time on 6 cores
   * - Playback of one flip-flop at one corner, both edges
     - about 224 transients, 9.5 min
     - 152 to 173 transients, 10.8 to 13.1 min; sg13g2_sdfbbp_1 148 to 166 transients, 14.8 to
       18.1 min
   * - Playback of one latch at one corner, both edges
     - (not budgeted)
     - 161 to 179 transients, 5.7 to 6.9 min
   * - Device sweeps and both fits, 9 devices at one corner
     - (not budgeted)
     - 32 to 35 s of ngspice CPU and 10 to 38 s of fitting; 1 min 14 s wall time for all five
       corners at once
   * - sg13g2_sdfbbp_1 tables at one corner, D, SCD and SCE constrained
     - about 2,000 transients, 30 min
     - 2,489 to 2,701 transients, 36 to 43 min of CPU (tables of 2026-12-21, ``doc/liberty.rst``)
   * - Timing tables of 5 cells at one corner
     - (not budgeted)
     - 5,463 to 5,724 transients, 1.00 to 1.19 hours of CPU; all five corners in 63 min wall time
       on 8 cores
   * - Handoff sweeps of one flip-flop at one corner, 2 per edge
     - about 520 transients, 21 min
     - 401 to 433 transients, 16.6 to 35.1 min of CPU (sg13g2_sdfbbp_1 27 to 35 min); all 60
       sweeps 6,155 transients and 5.74 hours of CPU with 8 to 16 runs sharing 8 cores
       (``make handoff``, 2026-12-21)

The playback CPU was taken inside the library sign-off run above, with the ngspice runs of the
five benches sharing six cores. Against the first library run, which started its bisection at the
bracket's midpoint, the seeds cut the playback from 5,553 to 4,190 transients with every row still
passing.

Intrinsic model and device fits
-------------------------------

``src/psp/`` holds the PSP chapter's intrinsic model as a C++ library: the surface potential by an
explicit start and Newton steps or by bisection, the symmetric-linearised and the charge-sheet
drain currents and the Ward-Dutton charges. ``doc/psp.rst`` describes it and gives the chapter's
claims as ``circuitsettle psp-claims`` recomputes them. ``circuitsettle devices --corner C`` fits
its local parameters to ngspice sweeps of the eleven transistor sizes of the five cells, over
strong inversion and again with the points around every transistor's balance bias weighted up,
once per current path, and writes ``models/C/devices.toml`` with the errors of every fit at every
transistor's balance. ``doc/device_fits.rst`` describes the sweeps and the fits and gives the
errors. In strong inversion the strong fits follow the kit to 1.1 to 3.5 % RMS, but below
threshold the model's current is far too low, because its subthreshold slope is about 71 mV/dec
against the kit's 85 to 89 mV/dec. At the balance, the balance fits bring the nmos current of the
transistors with the gate on a loop net to between 0.2 % low and 9.9 % high, and their gm to
within 8.6 %.

Balance points
--------------

The small-signal estimates of tau start from the cell sitting at its balance, with every
transistor's operating point there. We hold each storage loop in its holding phase and force the
loop's storage node with a voltage source (``vforce``), which opens the loop. The source's current
is zero at the two stable states and at the balance between them, so the balance is the middle
zero of that current as the forced voltage is swept. Every input port is held by a DC source, the
data input low and the side inputs at the levels of the cell file, and Q carries the sweep's 5 fF.

.. list-table::
   :header-rows: 1

   * - Loop
     - Clock held
     - Storage node
   * - master (flip-flops)
     - after the active edge (CLK = 1)
     - ``storage_node`` of the cell file
   * - slave (flip-flops)
     - before it (CLK = 0), so the master is transparent
     - ``[slave] storage_node``
   * - latch
     - after the closing edge (GATE = 0, GATE_N = 1)
     - ``storage_node``

One template, ``decks/balance_point.sp``, gives three decks per loop, each with its own run folder
under ``build/runs/CELL/CORNER/balance_LOOP/``:

1. coarse: a DC sweep of ``vforce`` from 0 to VDD in 1 mV steps. The current must change sign
   exactly three times. Any other count refuses the loop, and the message lists the crossings.
2. fine: a DC sweep from 1 mV below to 1 mV above the middle coarse zero in 1 uV steps, which must
   hold exactly one crossing. The crossing, interpolated linearly, is the balance.
3. op: the operating point with ``vforce`` at the balance. It prints ``i(vforce)``, the voltage of
   every net of the subcircuit, and for every transistor ids, gm, gds, gmb and the 24 PSP values
   that the device CV sweep reads. The residual ``i(vforce)`` must be smaller than the current
   change over one fine step at the balance, or the point is refused.

Every value is read back as strictly as the sweeps: a missing, extra, repeated or garbled value,
a line inside a device block that is not a value, an error line and a truncated output all refuse
the loop. ids is PSP's own channel current, which is positive for a conducting p-channel device as
well, so the current into a p-channel drain is -ids. The plan takes the header lines and the
netlist text as they are, so the same decks run on the prepared subcircuit inline or on an
``.include`` of the header and netlist that signoff hands over. Both forms give the same balance
for the master of sg13g2_dfrbp_1 at tt to all 17 digits.

Every loop of the five cells gives three zeros at every corner. The outer two are the stable states
and lie within 6 uV of the rails, where the 1 mV coarse grid places them by interpolation alone.
That is enough to pick out the middle zero, which the fine sweep then resolves. The residual current
lies between -4.2e-14 and -4.7e-15 A, against a change of 0.76 to 3.6 nA over one fine step.
``make -j2 balance`` takes about 2 minutes on two cores: per loop, 1.4 to 4.4 s of ngspice CPU for
the coarse deck, 1.8 to 5.2 s for the fine deck and 0.2 to 0.8 s for the op.

.. list-table:: Balance voltage of the storage node and of the loop's other net (V)
   :header-rows: 1

   * - Cell
     - Loop
     - tt
     - ss
     - ff
     - sf
     - fs
   * - sg13g2_dfrbp_1
     - master
     - 0.6004, 0.5891
     - 0.5405, 0.5322
     - 0.6612, 0.6494
     - 0.6310, 0.6251
     - 0.5687, 0.5528
   * - sg13g2_dfrbp_1
     - slave
     - 0.5907, 0.5835
     - 0.5326, 0.5284
     - 0.6521, 0.6383
     - 0.6242, 0.6191
     - 0.5569, 0.5476
   * - sg13g2_dfrbpq_2
     - master
     - 0.6004, 0.5891
     - 0.5405, 0.5322
     - 0.6612, 0.6494
     - 0.6310, 0.6251
     - 0.5687, 0.5528
   * - sg13g2_dfrbpq_2
     - slave
     - 0.5907, 0.5835
     - 0.5326, 0.5284
     - 0.6521, 0.6383
     - 0.6242, 0.6191
     - 0.5569, 0.5476
   * - sg13g2_sdfbbp_1
     - master
     - 0.6046, 0.5832
     - 0.5463, 0.5282
     - 0.6661, 0.6379
     - 0.6371, 0.6189
     - 0.5713, 0.5472
   * - sg13g2_sdfbbp_1
     - slave
     - 0.5956, 0.5834
     - 0.5373, 0.5284
     - 0.6559, 0.6382
     - 0.6275, 0.6191
     - 0.5631, 0.5474
   * - sg13g2_dlhq_1
     - latch
     - 0.6069, 0.5832
     - 0.5461, 0.5282
     - 0.6696, 0.6379
     - 0.6374, 0.6189
     - 0.5751, 0.5471
   * - sg13g2_dllrq_1
     - latch
     - 0.6080, 0.5832
     - 0.5459, 0.5282
     - 0.6754, 0.6377
     - 0.6390, 0.6188
     - 0.5760, 0.5471

The two D flip-flops share their core, so their balances agree to within 1e-8 V. In a flip-flop the
slave balances 7 to 12 mV below the master at every corner.

Small-signal tau
----------------

``circuitsettle smallsig`` assembles the conductance and capacitance matrices of every loop at its
balance over the kept nets and takes tau_ss from the largest positive real eigenvalue, once with the
kit's operating point and four times with our fitted model (two current paths, two fit regions).
A fitted method whose fit failed for one of the cell's sizes is written as missing, with the reason.
The kit method is checked by a transient kicked from the balance along the growing mode (3 %), and
the fitted methods by a linear ngspice netlist of their small-signal devices (1 %), both as signoff
rows. ``doc/study.rst`` describes the method and its checks and gives the results of every cell,
corner and loop.

MTBF
----

A flip-flop settles in two loops, so the offset sweep, which keeps the clock at its active level,
describes only the master. For each flip-flop, corner and data edge two handoff sweeps return the
clock after h, on the offset sweep's own deck with the slave's loop nets timed, and
``circuitsettle handoff-fit`` fits the slave's band below the master's knee and writes
``models/CORNER/CELL.mtbf.toml``. ``circuitsettle mtbf`` splits the resolution time between the two
loops by the duty cycle and gives the failure rate at every corner. The falling-edge model of
sg13g2_sdfbbp_1 missed its playback at sf, so that cell is left out of the records (``MTBF_CELLS``)
and stands in ``signoff/pending``. ``doc/mtbf.rst`` describes the handoff times, the rule, its
checks and the results.

Continuous integration
----------------------

``.ci/run`` installs any missing Debian package through ``.ci/install-packages``, which ``make
check`` and ``make library`` also call, checks that ngspice, signoff, Yosys and OpenSTA are on the
path, then runs ``make check``: the unit tests, ``circuitsettle psp-claims``, the CI sample from an
empty cache, the mapping on the sample's Liberty, the timed paths on the committed Liberty of tt,
the pending-list check and ``signoff run signoff/sample.toml`` whole. In one make run, the sample
sweeps and fits sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt, measures their delay tables with full
grids and their pin capacitances, and finds the balance of every loop of the five cells at tt. It
then rebuilds every device fit at tt, computes the small-signal estimates of both sample cells and
writes their Liberty to ``build/sample/lib/circuitsettle_tt.lib``. That Liberty leaves setup and
hold out, because their refined grids cost far more than CI can spend (``doc/liberty.rst``, *Cost*).
In their place the sample's constraint benches search the committed library's setup of
sg13g2_dlhq_1 at a grid point and hold of sg13g2_dfrbp_1 between grid points directly. ``make
mapping`` maps both synchroniser designs on the sample's Liberty, and ``make paths`` maps them on
the committed ``lib/circuitsettle_tt.lib``, whose setup and hold end the path at the second D pin,
and holds each timed path to the specification's 10 %. The pending check prints
``signoff/pending`` and fails when a row keys an accuracy gate (the playback, kick and
linear-netlist rows, arcs, kit reference or timed paths). signoff reads, simulates and compares
the sample's Liberty, and its ``[[rebuilt]]`` check compares it with the committed
``lib/sample/circuitsettle_tt.lib`` (the same two cells as in ``lib/circuitsettle_tt.lib``, written
from the same tables, less setup and hold) and the device file with the committed ``models/tt/devices.toml``, so a
change that moves any figure of either must come with new committed files.

sg13g2_dlhq_1 is the cell whose rise and fall balance offsets differ most at tt, so the sample
already holds it and no third cell joins. The sample also plays back the committed handoff record
of sg13g2_dfrbp_1 at tt on rising data, and times the window of one sg13g2_dfrbp_1 against the
calculator. It does not rerun the handoff sweeps. Five faults are planted by
signoff in a copy of the project, each as a patch in ``tests/faults``.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - How it is caught
   * - ``tau_fit_log10``
     - The tau fit takes the base-10 logarithm of the offset, so tau comes out 2.3 times too
       large.
     - The fit's own check refuses the model, because tcq_min then lies about 4 ns off its line
       (``make models`` exits 2 and prints "off its own line").
   * - ``latch_feedback_length_doubled``
     - XN6 of sg13g2_dlhq_1, the n-channel device of the clocked feedback inverter from qint_b to
       qint, gets twice its drawn length in the prepared netlist, so the sweeps describe another
       circuit than the kit netlist.
     - ``balance_sg13g2_dlhq_1``: delta0 of the rising edge moves from -106.04 ps to -110.22 ps.
   * - ``swapped_data_edges``
     - The fit of sg13g2_dlhq_1 files its rising-data model under the falling edge and the other
       way round. The sweeps are unchanged, so the copy refits its cached sweeps.
     - ``balance_sg13g2_dlhq_1``: the balance offsets lie 71.7 ps apart.
   * - ``capacitance_1000x``
     - The kit method of the small-signal assembly takes every drain junction capacitance 1000
       times too large.
     - ``kick_sg13g2_dfrbp_1_master``: tau_ss reads 6554 ps while the kick still grows at
       65.96 ps, an error of 0.99 against the row's 0.03.
   * - ``handoff_clock_kept_high``
     - The sweep deck drops the clock edge that returns the clock, so a handoff deck times the
       master again. Offset sweeps carry no handoff and are unchanged.
     - ``handoff_playback_sg13g2_dfrbp_1``: 5.52 of its bound, against 0.072 without the fault

``.ci/run`` on a clean clone of commit c575093, the MTBF stage, pinned to two cores (``taskset -c
0,1``) with an empty HOME, passed on 2026-12-21 in 45 min 8 s, against the specification's 60
minutes, while ``signoff run signoff/library.toml`` ran on the other six cores. ``signoff run
signoff/sample.toml`` ended in SIGNOFF OPEN: everything passed except the chain check, which stands
in ``signoff/pending`` (``doc/mtbf.rst``). Every fault was caught, the four older ones on the same
values as before. The pending check printed 25 rows, none of them an accuracy gate.

.. list-table:: Parts of the run on commit c575093
   :header-rows: 1

   * - Part
     - Wall time
   * - Build with a cold compiler cache, 374 unit tests, ``psp-claims``
     - about 5 min 19 s
   * - The sample, as before
     - about 17 min 22 s
   * - ``make paths`` on the sample's Liberty, both designs
     - about 24 s
   * - the pending check and ``signoff run signoff/sample.toml`` (spec rows 922 s, of which the
       handoff playback, window and chain checks are new, and faults 398 s)
     - about 22 min 3 s

The window and chain checks then moved to a secant search on the slave's tau and fewer timed
offsets, which cut them from 75 to 49 and from 65 to 54 transients with the same figures. The run
on commit 62350b2, which has those checks and leaves sg13g2_sdfbbp_1 out of the MTBF records, took
35 min 36 s on the same two cores, again beside the library sign-off: build and 374 unit tests
about 6 min 10 s, the sample about 17 min 30 s, paths 20 s, the pending check (26 rows, none an
accuracy gate) and signoff about 11 min 27 s (spec rows 458 s, faults 226 s), with the same
verdict and fault values. ``signoff run signoff/library.toml`` on the same files ended in SIGNOFF
PASS in 34 min 53 s on six cores, with 31 of 31 spec rows.

The runs before the MTBF stage took less. ``.ci/run`` on a clean clone of commit 93c75af, pinned
to two cores (``taskset -c 0,1``) with an empty HOME, passed on 2026-12-21 in 33 min 45 s, while
``signoff run signoff/library.toml`` ran on the other six cores. ``signoff run
signoff/sample.toml`` ended in SIGNOFF PASS with every fault caught on the same value as before,
and the pending check printed 17 rows, none of them an accuracy gate. The parts below are read off
the times at which the run wrote its files.

.. list-table:: Parts of the run on commit 93c75af
   :header-rows: 1

   * - Part
     - Wall time
   * - Build with a cold compiler cache, 323 unit tests, ``psp-claims``
     - about 4 min 20 s
   * - The sample: four sweeps and two fits, timing tables of both cells (1,597 transients),
       balance points of the eight loops, device sweeps and fits, estimates, Liberty
     - about 16 min 10 s
   * - ``make paths`` on the sample's Liberty, both designs
     - about 20 s
   * - the pending check and ``signoff run signoff/sample.toml`` (its Liberty checks, spec rows of
       417 s and faults of 356 s, partly side by side)
     - about 12 min 55 s

A second run on commit b1e4105, which differs from 93c75af only in a unit test's helper and in the
notes, took 30 min 40 s with the rest of the machine idle (build and tests about 4 min 30 s, the
sample about 14 min, paths 20 s, pending check and signoff about 11 min 40 s), again with SIGNOFF
PASS and the same fault values.

The run on commit 8a62414, before the other corners' Liberty, took 48 min 18 s with the library
sign-off on the other cores for only its first nine minutes, and its sample alone about 23 min.
Wall times on this machine vary by 20 to 40 % with what the other cores run.

On this machine the sample is the largest part. In the run on 8a62414 its setup and hold searches cost
687 s of CPU and its four sweeps 1,555 s (the flip-flop's two sweeps 537 and 530 s, while the
library sign-off still ran beside them), and the one make run keeps both cores busy. The CI
machine ran the previous landing (commit e6c3c3d) in 1,492 s, where nearly the same code (commit
9907bda) took 42 min 33 s here, so the machine CI runs on is the faster of the two.

The issue asked for five savings with this stage, and each is built or measured as follows. The
playback split, the latch fault and the compiler cache came earlier (below). Setup and hold are
seeded from delta0 and the neighbouring point, and their decks take the delay decks' solver
settings, which cut the sample's constraint CPU from 1,330 s to about 910 s (sg13g2_dfrbp_1 836 to
561 s, sg13g2_dlhq_1 494 to 333 s, one run each on 2026-12-21). The balance search steps by secant
on the settling time in the playback, as *Playback* describes, where it halved the search of the
swapped-edge fault. It does not step so in the sweep, where the decks would change and every
committed model would have to be swept again. The timed points of the two sides were not split
into two decks: on two cores the sample already runs four sweeps side by side, and each playback
bench runs its two edges side by side, so a split would not shorten the chain.

Earlier runs
~~~~~~~~~~~~

``.ci/run`` on a clean clone of commit a24d5e1, pinned to two cores (``taskset -c 0,1``) with an
empty HOME, passed on 2026-12-20 in 34 min 2 s, against the specification's 60 minutes, while
``signoff run signoff/library.toml`` ran on the other six cores. ``signoff run
signoff/sample.toml`` ended in SIGNOFF PASS with every fault caught on a value. That was before
the Liberty.

.. list-table:: Parts of that run
   :header-rows: 1

   * - Part
     - Wall time
   * - Build with a cold compiler cache, unit tests, ``psp-claims``
     - about 4 min
   * - The sample's four sweeps and two fits
     - 11 min 30 s
   * - Balance points of the eight loops at tt
     - 25 s
   * - Device sweeps (47.8 s of ngspice CPU) and fits (50.8 s of fit CPU) at tt
     - about 1 min
   * - signoff spec rows (playback, kick and linear-netlist benches)
     - 561 s
   * - signoff faults
     - 465 s

Two earlier runs of the same day show what the changes of that time saved. The same check on
commit 495fb6e took 48 min 26 s, with 981 s of faults and about 5 min of device fits, because four
balance fits ran to their step limit and every fault copy rebuilt the binary from nothing. The
fits now hold a square-root parameter at zero (*Device fits*), and the compiler cache pins the
locale variables that ccache hashes: signoff sets LC_CTYPE for its fault copies where CI's own
build has none, so before that pin no fault copy ever hit the cache. A fault copy's rebuild with
one patched file then took 5.9 s on two cores (``make build/circuitsettle`` in a copy of a CI
clone run under signoff's environment, timed once).

Savings in the faults
~~~~~~~~~~~~~~~~~~~~~

The faults were the largest item of the CI run on commit 10a5453 (49 min 26 s on this machine's
two cores, 25 min 9 s of it faults), so three changes cut them. The length-doubled fault
moved to XN6 of sg13g2_dlhq_1, whose sweeps cost about half a flip-flop's. Playback was split into a
balance and a timing bench, so both faults on ``balance_sg13g2_dlhq_1`` run the search alone. When
ccache is installed, CMake compiles through it with its cache in ``build/ccache`` and
``CCACHE_BASEDIR`` at the project root. signoff copies ``build/`` into every fault copy, so a copy
at another path starts with a warm cache and recompiles only what its patch touches, once the
locale variables are pinned as described above.

We timed ``signoff run signoff/sample.toml`` after ``make sample`` on two cores (``taskset -c 6,7``)
before and after these changes on 2026-12-20, with other jobs on the other six cores. signoff runs
two benches or two faults at a time, so the items overlap and the check totals are wall times.

.. list-table::
   :header-rows: 1

   * - Item
     - Before (commit e42c755)
     - After (commit d4771d7)
   * - ``make sample``
     - 17 min 14 s, with the binary compiled
     - 15 min 15 s, binary already built by ``make test``
   * - Spec rows, whole check
     - 556 s
     - 536 s
   * - Playback of sg13g2_dfrbp_1
     - 556 s (79 and 80 transients)
     - balance 79 s (12 and 12), timing 536 s (79 and 80)
   * - Playback of sg13g2_dlhq_1
     - 383 s (87 and 87)
     - balance 60 s (12 and 12), timing 338 s (87 and 87)
   * - Faults, whole check
     - 1,421 s
     - 669 s
   * - Clean copy for ``tau_fit_log10``
     - 107 s
     - 4 s
   * - ``tau_fit_log10``
     - 233 s
     - 6 s
   * - ``swapped_data_edges``
     - 771 s (build 243 s, playback 528 s)
     - 153 s (build 11 s, balance 141 s)
   * - Length-doubled fault
     - 1,420 s on sg13g2_dfrbp_1 (build and sweeps 901 s, playback 519 s)
     - 668 s on sg13g2_dlhq_1 (build and sweeps 574 s, balance 94 s)
   * - Whole signoff run
     - 32 min 58 s
     - 20 min 6 s

The run after the changes ended in SIGNOFF PASS with every fault caught on a value:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - ``tau_fit_log10``
     - ``make models`` exited with status 2 and printed "off its own line"
   * - ``swapped_data_edges``
     - ``balance_sg13g2_dlhq_1``: 71.6812 ps (at most 2)
   * - ``latch_feedback_length_doubled``
     - ``balance_sg13g2_dlhq_1``: 4.18338 ps (at most 2)

The length-doubled fault is now caught with a margin of about two rather than eight, and only on
the rising edge (the falling balance moves by 0.32 ps). The compiler cache was timed on its own in a
``cp -a`` copy of the project taken after ``make test``, with one source patched, by ``make
build/circuitsettle`` on the same two cores:

.. list-table::
   :header-rows: 1

   * - Patched file
     - ccache disabled
     - ccache
   * - ``src/main.cpp`` (the length-doubled fault)
     - 77.3 s
     - 14.0 s
   * - ``src/meta/fit.cpp`` (``tau_fit_log10``)
     - 71.8 s
     - 7.4 s

``make test`` from an empty build folder, with the cache filling for the first time, took 144.6 s
on the two cores. A whole ``.ci/run`` on a clean clone has not been timed since these changes.
