circuitsettle design
====================

circuitsettle measures how fast the storage loop of an IHP SG13G2 flip-flop or latch leaves its
metastable balance, and turns that into a model a reliability engineer can use for synchroniser
MTBF. For every cell, corner and data edge we find the data-to-clock offset at which the cell just
balances (delta0), time how long the cell takes to settle at offsets ever closer to it, and fit the
straight line that the settling time follows against the natural log of the distance. The slope is
the regeneration constant tau and the intercept gives the window Tw. The models are then played back
in ngspice at offsets the fit never saw.

This document covers cell preparation, the offset sweep, the fit and the playback bench. The
intrinsic PSP model is described in ``doc/psp.rst``. The device fits, the small-signal estimates,
Liberty and MTBF are later stages, listed in ``signoff/pending``.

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
     - ``circuitsettle playback --cell CELL`` (a signoff bench)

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
   * - sg13g2_dlhq_1
     - latch
     - GATE falling (closing)
     - qint, qint_b
     - none

``corners.toml`` names the five process sections of ``cornerMOSlv.lib`` with their supply and
temperature, and the kit Liberty whose header gives the thresholds. Only tt is characterised so far.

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
   * - 8.661
     - end of the transient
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

ngspice's ``$&`` substitution keeps six significant digits, so the control block splits every
offset into whole picoseconds, whole attoseconds and a remainder in yoctoseconds, each of which
six digits hold exactly, and the deck adds them back in a parameter expression. Values written by
the C++ side carry 17 significant digits.

What is timed
~~~~~~~~~~~~~

The timed quantity tcq is the settling time of the cell: the time from the reference edge until Q
and both loop nets have last entered the 10 % band of the rail each ends at. We first timed the
last 50 % crossing of Q, as the plan asked, and the sweeps showed why that does not work on these
cells. While the loop is balanced, Q sits at a level of its own, and Q then crosses 50 % either
when the loop resolves or while it is still balanced, depending on which side of 50 % that level
lies:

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
deepest point, never one below it, and the model reader refuses a file whose Delta_min is not the
band's end.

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
   * - ``[EDGE.capture]``, ``[EDGE.miss]``
     - per side: ``tau``, ``a``, ``tau_deep``, ``Delta_min``, ``tcq_min``, ``T0``, ``band_first``,
       ``band_last``, ``points``, ``rms_residual``

Playback
--------

Playback is a signoff bench, one per cell. signoff runs ``circuitsettle playback --cell CELL`` at
every corner of the locked limits and hands it its own header and the kit's netlist, so the
playback never sees the prepared netlist the sweep used. It runs the same deck template with
another search: the bracket starts at the model's delta0 plus and minus 2 ps, and only if that
bracket does not hold the balance do doubling steps (at most 8 points) measure how far away it is.
Bisection then runs to the same 1e-23 s bracket, and every offset 10^(-11 - (k + 0.5)/4) s that lies
strictly inside a side's band is timed on that side. The model's tcq comes from a - tau ln(Delta),
with Delta taken from the playback's own delta0. A played-back point that is not usable makes the
bench exit with status 1.

.. list-table:: Playback figures
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit (specification)
   * - ``worst_ratio``
     - largest \|tcq_sim - tcq_model\| / max(5 % of \|tcq_sim\|, 2 ps), both edges and sides
     - at most 1
   * - ``balance_error_ps``
     - largest \|delta0_sim - delta0_model\| over both edges
     - at most 2
   * - ``points``
     - played-back offsets
     - at least 6

Results at tt
-------------

The figures below come from ``circuitsettle sweep`` and ``circuitsettle fit`` run on 2026-12-19 on
the sweep decks whose SHA-256 the committed model files record. Both cells settle on a straight
line down to 1e-21 s, the deepest offset asked for, so no numerical floor was reached there. The
last one or two local slopes of some sides move by 1 to 3.4 ps, the most on the miss side of
sg13g2_dfrbp_1 with rising data between 1.78e-21 and 1e-21 s, which is where numerical noise
begins. The band rule leaves that last point out.

.. list-table::
   :header-rows: 1

   * - Cell, edge
     - delta0 (ps)
     - Side
     - tau (ps)
     - tau_deep (ps)
     - Band (s)
     - Points
     - RMS (ps)
     - T0 (s)
   * - dfrbp_1, rise
     - -102.281
     - capture
     - 64.83
     - 65.37
     - 5.6e-14 to 1e-21
     - 32
     - 1.97
     - 6.78e-12
   * -
     -
     - miss
     - 65.64
     - 66.33
     - 1.8e-12 to 1.8e-21
     - 37
     - 1.82
     - 4.86e-12
   * - dfrbp_1, fall
     - -97.156
     - capture
     - 65.66
     - 65.78
     - 1.8e-13 to 1e-21
     - 34
     - 0.53
     - 1.23e-11
   * -
     -
     - miss
     - 66.55
     - 65.78
     - 5.6e-13 to 1e-21
     - 36
     - 1.01
     - 7.67e-12
   * - dlhq_1, rise
     - -106.040
     - capture
     - 57.04
     - 57.19
     - 3.2e-12 to 1e-21
     - 39
     - 0.61
     - 2.46e-10
   * -
     -
     - miss
     - 57.48
     - 57.19
     - 1.8e-12 to 1e-21
     - 38
     - 0.66
     - 9.20e-11
   * - dlhq_1, fall
     - -34.359
     - capture
     - 56.87
     - 57.21
     - 3.2e-12 to 1e-21
     - 39
     - 1.09
     - 1.61e-10
   * -
     -
     - miss
     - 56.99
     - 56.86
     - 1.8e-12 to 1e-21
     - 38
     - 0.72
     - 3.44e-10

Tw is 1.16e-11 s (rise) and 1.99e-11 s (fall) for sg13g2_dfrbp_1, and 3.38e-10 s and 5.05e-10 s for
sg13g2_dlhq_1, whose windows count from the closing edge. tcq_nom is 254.8 ps and 225.4 ps for the
flip-flop and -870.4 ps and -827.9 ps for the latch, whose output settles before it closes.

A sweep runs 128 to 130 transients: 2 to 4 scan points, 43 halvings, 82 timed points and the nominal
one. Run four at a time on this machine, a transient of sg13g2_dfrbp_1 took 2.4 to 2.5 s of one core
(316.6 s and 319.9 s for the two sweeps) and one of sg13g2_dlhq_1 1.3 to 1.4 s (179.0 s and
168.9 s).

``signoff run signoff/sample.toml --only spec`` on the same day passed all six playback rows. The
worst ratio was 0.292 for sg13g2_dfrbp_1 (rise, miss side, 344.7 ps simulated against 339.7 ps
from the model at Delta = 1.33e-12 s) and 0.255 for sg13g2_dlhq_1 (fall, capture side, 243.0 ps
against 239.9 ps at 2.37e-12 s). The worst errors sit at the shallow end of a band, where the line
bends. The played-back balance offsets agreed with the models to 3.5e-24 s and 4.0e-24 s, the
width of the last bracket, because both sweeps run the same deck on the same netlist text. The
benches timed 135 and 150 offsets. A playback edge ran 108 to 116 transients, which took 282 to
288 s of one core for sg13g2_dfrbp_1 and 174 to 177 s for sg13g2_dlhq_1, and the two benches with
their four edges ran side by side in 288 s.

Device sweeps
-------------

The device fits compare our intrinsic PSP model with the kit's own devices, one transistor size at
a time. ``circuitsettle devices --list`` reads every ``cells/*.toml``, loads that cell's subcircuit
from the kit's library and keeps each sg13_lv_nmos or sg13_lv_pmos instance with a terminal on one
of the loop nets. Sizes come from the netlist at run time and are never copied into the project.
An instance with ng or m other than 1, another model or an unknown parameter is refused, and so
are two instances of one size with different diffusion areas or perimeters, because the sweep
keeps one set of them. The five cells give nine sizes, all with L = 130 nm.

.. list-table:: Loop transistor sizes
   :header-rows: 1

   * - Device
     - Cells
   * - nmos_w420n_l130n, pmos_w420n_l130n
     - all five
   * - nmos_w740n_l130n, pmos_w1000n_l130n
     - sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_dlhq_1, sg13g2_dllrq_1
   * - pmos_w1120n_l130n
     - sg13g2_dlhq_1, sg13g2_dllrq_1
   * - nmos_w640n_l130n
     - sg13g2_dllrq_1
   * - nmos_w550n_l130n, pmos_w640n_l130n, pmos_w840n_l130n
     - sg13g2_sdfbbp_1

``circuitsettle devices --corner C --jobs N`` runs ``decks/device_iv.sp`` and
``decks/device_cv.sp`` for every size through the runner and its cache, and writes
``build/devices/C/ID.toml``. Both decks sweep the same grid with ``.dc``, so their points pair up
one to one.

.. list-table:: Bias grid (magnitudes)
   :header-rows: 1

   * - Curves
     - Swept, 48 steps
     - Held
   * - transfer
     - Vgs from 0 to VDD
     - Vds = 0.05 V, VDD/2 and VDD
   * - output
     - Vds from 0 to VDD
     - Vgs = VDD/3 to VDD in steps of VDD/6

Every curve is run at Vsb = 0 and again at a reverse body bias of 0.6 V, which makes 16 curves and
784 points per deck. The step is 25 mV at 1.2 V. The source is grounded and a p-channel device is
swept with negative gate and drain voltages and its body at +0.6 V. The sweep file therefore holds
node voltages against ground, and ``id`` is the current into the drain terminal (``-i(vd)``),
negative for a conducting p-channel device.

The CV deck saves the operating-point outputs of the PSP instance inside the kit's wrapper during
the sweeps, for example ``save @n.x1.nsg13_lv_nmos[cgg]``. It records the 16 intrinsic
capacitances (cgg to cbb), cgsol, cgdol, cjs, cjd and vth. These follow PSP's own convention:
cxy = -dQx/dVy for x other than y, so cgs is positive and cds mostly negative, overlap and
junction capacitances are not part of the matrix, and vth of a p-channel device is reported as a
positive number. Values are printed with ``print`` under ``set numdgt=17``, because ``$&`` in an
``echo`` keeps only six digits. Each point is a block between ``point`` and ``point_end``. The
reader wants every point with exactly its names, on the plan's grid to 1 nV, and the deck's closing
counts and ``sweep_end`` line, so an output that is garbled or cut short is an error.

Measured at tt with one ngspice at a time on one core (``taskset -c 1``, ``--jobs 1``, empty cache,
two runs on 2026-12-20), an IV deck took 0.74 to 1.03 s of CPU and a CV deck 2.3 to 3.2 s. All nine
sizes took 30.9 s and 31.8 s, so CI can rebuild every device at tt from scratch. About a third of
that is system time, because ngspice reads ``/proc/meminfo`` and ``/proc/self/statm`` for every
control-block command, and the CV deck runs some 30 of them per point.

Device fits
-----------

``fit_currents`` fits a parameter vector to the kit's currents through a model callback with
Eigen's Levenberg-Marquardt module. It minimises the relative error (I_model - I_kit) /
max(\|I_kit\|, 1 pA). The floor keeps points whose current is mostly junction or gate leakage
(Vds = 0, deep subthreshold) from dominating. Each parameter starts at a fixed value and can be
fitted in log space, which keeps it positive, or held fixed. A fit is bounded by 200 steps and
20,000 passes of the model over the points, the numerical Jacobian's included. A fit that reaches
either limit, meets a non-finite current, or lets a log-space parameter move more than a factor of
1e12 from its start comes back unconverged and without parameters, so its last iterate cannot be
written out.

The first step is bounded by 0.01 of the scaled start instead of MINPACK's 100. On the toy EKV
model of the unit tests, 6 of 6 starts came back within 1e-3 with the smaller bound and 4 of 6 with
100, where the first step drove the mobility reduction, fitted in log space, towards zero, where
it no longer affects the error.

Overlap and junction capacitance are fitted as constants. For each pair, the kit's total less the
callback's intrinsic value is averaged over the points, which is its least-squares constant, and
the RMS and worst remainder are kept.

.. list-table:: Extrinsic constants
   :header-rows: 1

   * - Constant
     - Kit total
     - Intrinsic part from the model
   * - gate-source overlap
     - cgs + cgsol
     - cgs
   * - gate-drain overlap
     - cgd + cgdol
     - cgd
   * - source junction
     - cbs + cjs
     - cbs
   * - drain junction
     - cbd + cjd
     - cbd

Current errors are reported by region, using the overdrive Vgs - Vth with the kit's own vth at each
point (Vgs mirrored for a p-channel device). Below -0.1 V is subthreshold, from -0.1 V to 0.2 V
inclusive is moderate inversion, and above 0.2 V is strong inversion.

Continuous integration
----------------------

``.ci/run`` installs the Debian packages, then runs ``make check``: the unit tests, the CI sample
(sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt) from an empty cache, the pending-list check and
``signoff run signoff/sample.toml`` whole. The pending check prints ``signoff/pending`` and fails
when a row keys an accuracy gate (the playback rows, arcs, kit reference or timed paths).

Two faults are planted by signoff in a copy of the project, each as a patch in ``tests/faults``:
the tau fit taking log base 10 of the offset, and XN8 of the master loop of sg13g2_dfrbp_1 with its
length doubled in the prepared netlist. Each rebuilds the model of sg13g2_dfrbp_1 and must fail a
playback row. With XN8 doubled, the sweep moved delta0 of the rising edge from -102.28 ps to
-118.70 ps while tau hardly changed (64.91 ps against 64.83 ps on the capture side), so the
playback of the kit's netlist gave ``balance_error_ps`` = 16.42 and ``worst_ratio`` = 2.28
(``signoff run signoff/sample.toml``, 2026-12-19). With log base 10 in the fit, tau came out
2.3 times too large (149.3 ps on the rising capture side) and ``worst_ratio`` was 135.4.

The model reader checks a file's structure only: every field, a positive tau, a band that runs
from a larger to a smaller offset and a Delta_min at the band's deep end. Whether the line fits
the circuit is measured by playback, so that a wrong model shows as a figure outside its limit.

``.ci/run`` on a clean clone, pinned to two cores of this machine with an empty HOME, passed in
27 min 54 s on 2026-12-19. The sample sweeps took 131.6 s and 134.9 s of CPU for sg13g2_dlhq_1 and
256.9 s and 258.3 s for sg13g2_dfrbp_1. signoff judged the six playback rows in 383 s and ran the two
faults in 858 s. The models the run wrote were identical to the committed ones.
