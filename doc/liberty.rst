Liberty
=======

``circuitsettle liberty`` turns the timing tables of the cells into one Liberty library per corner,
``circuitsettle_CORNER``, written to ``lib/circuitsettle_CORNER.lib``. The header comes from the
kit's own Liberty of that corner, the cell areas from the kit's LEF, and the ``ff`` or ``latch``
group and output functions from ``cells/CELL.toml``. Every delay, slew, constraint and capacitance
comes from the table files that ``circuitsettle tables`` writes under ``build/tables/CORNER/``, so
the writer measures nothing itself and copies no value from a shipped table.

Writing and checking a library
------------------------------

The library of a corner is a make target that depends on the table files of the cells it holds,
and ``make liberty`` writes the library of every corner in ``CORNERS``::

    make lib/circuitsettle_tt.lib
    make lib/circuitsettle_tt.lib LIB_CELLS="sg13g2_dfrbp_1 sg13g2_dlhq_1"
    make liberty

``LIB_CELLS`` defaults to ``CELLS``. A cell that misses an accuracy gate is left out by naming only
the others, and it is then listed by name with its error in ``signoff/pending``. The command can
also be run by hand, for example on the made-up tables of the unit tests::

    build/circuitsettle liberty --corner tt --cells "sg13g2_dfrbp_1 sg13g2_dlhq_1" \
        --tables tests/cases/liberty --out build/sample.lib

The project's reading check is signoff's ``liberty`` check, which has OpenSTA and Yosys read the
file and compares pins, area and conditions with the other views. Its ``logic`` check simulates
each cell in ngspice against the Liberty functions.

How the tables are measured
---------------------------

Every table comes from ``circuitsettle tables`` on the prepared netlist of the cell at the corner,
with the kit's ``cornerMOSlv.lib`` section, ``.temp`` and ``.option seed=1``. Input edges are
straight ramps whose 20-80 % time is the index value, so a ramp of transition S runs from rail to
rail in S/0.6. Delays are taken between the 50 % crossings of the input and the output, and
transitions between the 20 % and 80 % crossings, as the kit header says (``slew_derate_from_library``
is 1). Edges that are not timed use the smallest index transition, 18.6 ps. The decks run at
``reltol=1e-5 trtol=1`` with a 49.73 ps step ceiling. Against a 0.5 ps ceiling at reltol 1e-6
these settings put clock-to-Q within 0.3 ps, and against a 1 ps ceiling at reltol 1e-6 the setup
and hold of sg13g2_dfrbp_1 within 0.91 ps (median 0.17 ps), for about a third of the CPU of the
5 ps ceiling tried first.

Clock-to-Q
~~~~~~~~~~

One deck per arc loads the models once and runs every grid point from its control block. Each point
is one transient. A first clock pulse loads the old state, the data steps while the clock is back,
and two timed clock edges then capture a rising and a falling output, so one transient fills all
four tables (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) at that point.
A flip-flop is timed from its active clock edge to Q and to Q_N. A latch is timed from its opening
edge with the data settled while it was closed (GATE rising on sg13g2_dlhq_1, GATE_N falling on
sg13g2_dllrq_1), and a second table gives D to Q with the latch held open. Each timed edge is
watched for 0.6 ns plus 24 ns per pF of load after its ramp ends, and the output must have settled
within 2 % of VDD of its rail by then. At ss, Q_N of sg13g2_dfrbp_1 at 300 fF switches with a
1.87 ns transition and was still 30 mV short of its rail after the 12 ns per pF first used, so
the window was doubled. The output that is not timed carries 1 fF, the smallest index load. Loading Q_N with 0.3 pF instead made Q of
sg13g2_dfrbp_1 about 9 ps faster at the smallest slew and load (178.9 against 170.0 ps).

signoff judges a timing group without ``when`` at its slowest side state. On sg13g2_sdfbbp_1 the
tables are timed with SCE and SCD low, and the command also times the other three scan states at
the grid's corners and fails the cell if any is slower by more than the bound between points. At
tt the slowest of them was 0.59 ps slower, 0.21 of that bound.

Points between the grid
~~~~~~~~~~~~~~~~~~~~~~~

The grid starts from the kit's ``TIMING_DELAY_7x7ds1`` index. signoff re-simulates the middle of a
grid cell and needs it within 5 % or 2 ps, so we probe the middle of every slew interval at the
smallest and largest load, and of every load interval at the smallest and largest slew. A probe
that bilinear interpolation misses by more than half of that bound adds its middle to the index
and the new row or column is simulated. There are at most two passes and at most 4 points added
per axis, the second pass probing only the new intervals. At tt every added point is a load
(from the table files of the tt run): 6.6 fF and 12.2 fF on the clock arcs of sg13g2_dfrbp_1,
sg13g2_sdfbbp_1 and sg13g2_dlhq_1, 12.2 fF on sg13g2_dfrbpq_2 and on the D to Q arc of
sg13g2_dlhq_1, and none on sg13g2_dllrq_1. The small loads are where the output transition
bends, between the cell's own capacitance and a load that dominates it. Probes and added rows cost
42 % over the plain 49 points. A separate script (not kept) simulated the middle of every grid cell of the nine arcs, and
the worst miss was 0.62 of the bound (Q_N fall transition of sg13g2_dfrbp_1).

Setup and hold
~~~~~~~~~~~~~~

Setup and hold are searched with a 10 % pushout at each point of a grid that starts from the kit's
``CONSTRAINT_4x4`` index (constrained pin transition by clock transition) and gains points where
interpolation needs them (*Points between the constraint grid* below). One transient runs per
deck and ends 1.5 ns after the clock edge, and the offset reaches the deck with 17 digits. A
flip-flop first loads its old state with a 0.5 ns clock pulse. A latch opens for 0.5 ns, closes
for 1 ns and opens again for the timed cycle, each open phase as long as the flip-flop's pulse
because at ss Q of sg13g2_dllrq_1 needed about 500 ps to follow D after the opening edge. The timed
edges start at least 0.3 ns after the last loading edge, and Q must sit at its old level just
before the first of them.

The closed phase matters because the node between the two series transistors of a latch's
feedback inverter floats while the latch is open and keeps the charge of the last closed phase
(net9 between XN5 and XN6 of sg13g2_dlhq_1, net92 between XP6 and XP5 of sg13g2_dllrq_1). At the
closing edge that charge is shared onto the storage node. On sg13g2_dlhq_1 at tt net9 sits near
0.43 V after a closed phase on 1 and just below 0 V after one on 0, so a latch that held its old
level last resolves the new one later. Every case of a latch is therefore searched in two
histories, and the table keeps the larger value at each point:

.. list-table::
   :header-rows: 1

   * - History
     - D before the timed cycle
   * - ``steady``
     - at the old level throughout, so the latch closes on the old level
   * - ``changed``
     - at the other level while the latch first opens and closes, back to the old level in the
       middle of the closed phase

Q must hold the level of the history just before the latch opens again, or the point is refused.

.. list-table::
   :header-rows: 1

   * - Cell kind
     - Setup
     - Hold
   * - flip-flop
     - the offset at which clock-to-Q is 1.10 times its value with the data 1 ns ahead
     - the same, with the data changing back after the edge; it may be negative
   * - latch
     - the offset at which D to Q, timed from the data edge, is 1.10 times its value with the
       data 1 ns ahead of the closing edge
     - the earliest change after the closing edge at which Q stays within 10 % of VDD of its
       held level

``rise_constraint`` is the constraint of a rising edge on the pin. A setup is read on the Q edge
that the pin's edge selects, and a hold on the Q edge of the level held before it, so the rising
hold of D is read on Q falling. SCD of sg13g2_sdfbbp_1 is searched with SCE high, and SCE twice,
with D and SCD at opposite levels either way round, keeping the larger value.

The search is a bracketed regula falsi to 0.5 ps with Anderson-Bjorck scaling (a refinement of the
Illinois rule) on the logarithm of the pushout, which follows the settling line near the balance.
The first grid point is bracketed by the balance offset delta0 of the committed model and the
relaxed offset of 1 ns, each later point by its neighbour's result plus and minus 100 ps. An end
that does not capture counts as above the target. No step interpolates until the two ends
straddle the target. An end on the wrong side is widened away from the other end by doubling, at
most 4 times, and a point that still does not straddle is refused and named. A point may take 16
transients (plus its nominal run). A later point first had 12, and three latch holds at ss and sf
were refused with their brackets 0.53 ps wide, because Q's excursion near the closing edge is
step-like and the search mostly bisects there. On measured curves of
sg13g2_dfrbp_1 a plain secant on the pushout took 15 transients at a first point where this takes
6.

Points between the constraint grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup and hold bend far harder with the transitions than the delays do, most of all below a few
hundred picoseconds, where a latch's setup can even fall and rise again with the clock transition
(sg13g2_dlhq_1 at tt, D rising: 97.2, 81.5, 84.0 and 97.0 ps at clock transitions of 18.6, 143,
267 and 516 ps). On the kit's grid at tt, interpolation missed a probe of the setup of
sg13g2_dfrbp_1 by 9.9 times the bound of 5 % or 2 ps. Each timing group (the setup or the hold of
one pin, both its tables and every pattern and history they fold) therefore gets a grid of its
own, refined as the delay grids are: a probe in the middle of every interval along the grid's
edges, and the middle of any interval whose probe misses by more than half the bound in either
table added to the index, worst first, with the new intervals probed again. A constraint grid
may take four passes after the first and add up to eight points on each axis, where a delay grid
takes two and four, because two passes of four points left probes of sg13g2_dfrbp_1 missed by up
to 1.6 times the bound. A probe that the finished grid still misses by more than the bound fails
the table, so such a cell cannot reach the library.

The first batch of a grid is the kit's 16 points, one chain per case in grid order, each point
seeded from the one before. Every probe and added point is then a search of its own, bracketed
25 ps either side of the offset that its found neighbours predict: the line between the nearest
found points on either side along each axis through it, the mean of both where there are two.
Where no line runs through a point, the nearest found point seeds it with 100 ps either side.

Every table of the five cells at the five corners met the bound at every probe on its finished
grid (``circuitsettle tables``, 2026-12-22). The 14 timing groups of a corner ended with these grids
(points on the constrained and the related pin transition axis) and worst probes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Grids
     - Worst probe on the finished grid, as a share of the bound
   * - tt
     - 8 to 12 by 9 to 12
     - 0.97, setup of D on sg13g2_sdfbbp_1
   * - ss
     - 7 to 11 by 10 to 12
     - 0.79, setup of D on sg13g2_dlhq_1
   * - ff
     - 9 to 12 by 10 to 12
     - 0.91, hold of SCE on sg13g2_sdfbbp_1
   * - sf
     - 10 to 12 by 7 to 13
     - 0.86, setup of D on sg13g2_dlhq_1
   * - fs
     - 6 to 12 by 9 to 13
     - 0.88, hold of SCD on sg13g2_sdfbbp_1

Only the hold of sg13g2_dlhq_1 at sf used the extra points. The probes lie along the grid's
edges, so the constraint benches of ``signoff/library.toml`` search eight tables directly at
250 ps on both pins, inside the first grid cell of the kit's index, where the kit's grid had
missed by up to 3.6 times the bound. On the finished grids they came out at most 0.29 of the bound
at every corner (``signoff run signoff/library.toml``, 2026-12-22).

``ConstraintTable.SetupAgreesWithAnOffsetSweepOfItsOwn`` checks one grid point against an
independent deck. For sg13g2_dfrbp_1 at a pin transition of 18.6 ps and a clock transition of
516.36 ps, an offset sweep written by hand around the written setup (46.17 ps) has clock-to-Q
357.318 ps there against the target of 1.10 times 324.642 ps (357.106 ps), and the falling value
read as the rising one gives no capture.

``circuitsettle constraint-check`` is a signoff bench that searches one table entry directly on
signoff's netlist, with every pattern and history that the table folds unless one history is
named, and prints its ratio to the bound of 5 % or 2 ps against the bilinear value of the written
table. It can clock a latch through more closed phases than the tables use. Searched after three
closed phases on the old level, at 18.6 ps on both pins, the setup of D falling on sg13g2_dlhq_1
used 0.03 to 0.16 of the bound at the five corners and that of D rising on sg13g2_dllrq_1 0.08 to
0.15 (``signoff sim`` of both library rows, 2026-12-22).

Pin capacitance
~~~~~~~~~~~~~~~

Every input is swung once up and once down (down first where it idles high) at a 96.6 ps transition
with the other inputs at their idle levels, which are the cell file's side inputs and low for the
rest. The charge its own source delivers over each swing, divided by the swing, gives
``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is the larger of the two.
``PinCap.KnownCapacitorsMatchTheHandCalculation`` runs the same measurement on known capacitors
(``tests/cases/known_capacitor.sp``) and agrees within 0.05 %.

The header
----------

``corners.toml`` names the kit library whose header each corner takes (``header_liberty``). We
read that library's group up to its first cell with a small Liberty statement parser and write the
values back unchanged. A missing attribute, a value that is not a number, a unit we do not know, a
repeated attribute and a file that ends before its first cell are all refused. At tt the header
holds these values, as read from ``sg13g2_stdcell_typ_1p20V_25C``:

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - ``delay_model``
     - ``table_lookup``
   * - ``time_unit``, ``voltage_unit``, ``current_unit``
     - 1ns, 1V, 1uA
   * - ``pulling_resistance_unit``, ``leakage_power_unit``
     - 1kohm, 1pW
   * - ``capacitive_load_unit``
     - (1, pf)
   * - input and output thresholds, rise and fall
     - 50 %
   * - slew thresholds, rise and fall
     - 20 % and 80 %
   * - ``slew_derate_from_library``
     - 1
   * - ``nom_process``, ``nom_temperature``, ``nom_voltage``
     - 1, 25, 1.2
   * - ``operating_conditions`` and ``default_operating_conditions``
     - ``sg13g2_stdcell_typ_1p20V_25C`` (process 1, 25 C, 1.2 V)

The table files hold seconds and farads, and the writer divides by the header's units, so a
clock-to-Q of 1.234e-10 s is written as 0.1234 and a load of 2.34e-14 F as 0.0234. Values keep
seven significant digits and never use exponent form, so rounding costs far less than the 1 %
that signoff's rebuilt comparison allows.

The slow and fast files ``sg13g2_stdcell_slow_1p08V_125C`` and ``sg13g2_stdcell_fast_1p32V_m40C``
carry the same units, thresholds and derate, and their own process 1, voltage and temperature
(1.08 V at 125 C and 1.32 V at -40 C) under operating conditions named after the file. A corner
with its own kit library (tt, ss, ff) must agree with it on voltage and temperature, or the header
is refused. sf and fs have no kit library. They take the typical header with their own voltage and
temperature, under operating conditions named after the corner (``sf_1p20V_25C``). Any other corner
that names no kit library of its own is refused, because only the cross corners lack one.

Cell groups and functions
-------------------------

The ``[liberty]`` table of each ``cells/CELL.toml`` gives the state variables, the group's
attributes and the function of every output. We labelled them by reading each subcircuit in the
kit's SPICE library, following the data from the input stage through the master and slave (or the
one latch) to the output drivers. The comments in each file say which nets were followed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Clock or enable
     - Data
     - Clear and preset
     - Functions
   * - sg13g2_dfrbp_1
     - ``ff (IQ, IQN)``
     - ``clocked_on : CLK``
     - ``D``
     - ``clear : !RESET_B``
     - Q = IQ, Q_N = IQN
   * - sg13g2_dfrbpq_2
     - ``ff (IQ, IQN)``
     - ``clocked_on : CLK``
     - ``D``
     - ``clear : !RESET_B``
     - Q = IQ
   * - sg13g2_sdfbbp_1
     - ``ff (IQ, IQN)``
     - ``clocked_on : CLK``
     - ``(D & !SCE) | (SCD & SCE)``
     - ``clear : !RESET_B``, ``preset : !SET_B``, var1 H, var2 L
     - Q = IQ, Q_N = IQN
   * - sg13g2_dlhq_1
     - ``latch (IQ, IQN)``
     - ``enable : GATE``
     - ``D``
     - none
     - Q = IQ
   * - sg13g2_dllrq_1
     - ``latch (IQ, IQN)``
     - ``enable : !GATE_N``
     - ``D``
     - ``clear : !RESET_B``
     - Q = IQ

Reading left one case open, namely what sg13g2_sdfbbp_1 does with SET_B and RESET_B low together.
The netlist says SET_B wins in both latches, because RESET_B only reaches DbLatchM and pre_q
through pull-downs that SET_B cuts off. We checked it with a short transient at tt
(``tests/cases/sdfbbp_set_and_reset.sp``). With both asserted, Q stayed at 1.2 V and Q_N below
1 uV from either stored level and with the clock high or low, hence ``clear_preset_var1 : H``
and ``clear_preset_var2 : L``.

The cell reader checks the table strictly. Every key must be known, a flip-flop takes
``next_state`` and ``clocked_on`` and a latch ``data_in`` and ``enable``, and the two
``clear_preset_var`` attributes are required exactly when both clear and preset are given. Every
expression must parse, the group's expressions may name only input pins, and a function may name
only input pins and the two state variables. A unit test checks each pin against the kit's
subcircuit.

As a developer check, we wrote a library of all five cells from made-up tables and ran signoff's
``liberty`` and ``logic`` checks on it from a scratch configuration. OpenSTA read it with no
complaint, Yosys read it, and all seven outputs agreed with ngspice over every step of the logic
check. The same check noted the RESET_B and SET_B arcs that the library does not have yet.

Table files
-----------

The writer reads these files from the tables folder, and refuses a cell that lacks one, naming the
cell and the file:

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
     - Holds
   * - ``clock_to_q``
     - all
     - clock to every output, from the active edge (a latch from its opening edge)
   * - ``d_to_q``
     - latches
     - D to Q with the latch held open (``combinational``)
   * - ``constraint``
     - all
     - setup and hold of D, and of SCD and SCE on sg13g2_sdfbbp_1
   * - ``pin_capacitance``
     - all
     - rise and fall capacitance of every input

Each file must be of the cell, corner, voltage and temperature being written. A delay arc must end
on an output and a constraint must sit on a data input, both with an input as related pin. The
writer also refuses an arc given twice, a capacitance on a pin that is not an input, and a cell
whose arcs do not cover its pins. For example, sg13g2_dlhq_1 needs a ``rising_edge`` arc from
GATE to Q, a ``combinational`` arc from D to Q and ``setup_falling`` and ``hold_falling`` on D.

Results
-------

``lib/`` holds the library of every corner with all five cells. ``signoff run
signoff/library.toml`` judges all five libraries whole. Its run of 2026-12-22 on the libraries
as they stand (six cores, 32 minutes) passed every Liberty check and all 41 spec rows over the five
corners, and failed only its check of the locked limits, whose copy in the project was older
than the specification's. The copy now equals the specification's, which also holds the five
temperature corners of the later phase, where nothing is built yet (``signoff/pending``), so a run
today fails at those corners:

.. list-table::
   :header-rows: 1

   * - Check
     - Items
     - What it judged
   * - ``liberty``
     - 95 of 95
     - OpenSTA and Yosys read every library; pins, area and conditions agree with the other views
   * - ``logic``
     - 35 of 35
     - every output of every cell at every corner, through every input vector, in ngspice
   * - ``arcs``
     - 585 of 585
     - delays and slews at a grid point and between points within 5 % or 2 ps of ngspice; setup,
       hold and pin capacitance roughly
   * - ``reference``
     - 3 of 3
     - the kit median at tt, ss and ff; sf and fs were not compared

The worst delay or slew item at each corner, as a share of its bound (the larger of 5 % and 2 ps):

.. list-table::
   :header-rows: 1

   * - Corner
     - Share
     - Item
     - Table against ngspice (ps)
   * - tt
     - 0.58
     - sg13g2_dfrbp_1, CLK to Q rising, at a grid point (96.6 ps, 23.4 fF)
     - 278.3 against 270.5
   * - ss
     - 0.54
     - sg13g2_dllrq_1, D to Q falling, between points (1885 ps, 12.2 fF)
     - 583.0 against 599.2
   * - ff
     - 0.59
     - sg13g2_dlhq_1, D to Q falling, between points (1885 ps, 6.6 fF)
     - 236.6 against 243.8
   * - sf
     - 0.50
     - sg13g2_dfrbp_1, Q_N fall transition, between points (1885 ps, 3.8 fF)
     - 46.79 against 47.98
   * - fs
     - 0.51
     - sg13g2_sdfbbp_1, CLK to Q rising, at a grid point (18.6 ps, 23.4 fF)
     - 357.9 against 349.0

Both latch items lie inside the grid, in its last slew interval, and the timing stage probes
between points only along the grid's edges.

The tt item is the one that came out worst in the earlier library run as well. Our deck loads the
output that is not timed with 1 fF. With Q_N loaded by the same 23.4 fF as Q, our own
deck gives 270.47 ps, and no setting of the deck's timing, edges, reset or solver moved that entry
by more than 0.1 ps, so signoff appears to load both outputs alike. Loading Q_N equally makes Q of
sg13g2_dfrbp_1 up to 10.6 ps (3.2 %) faster across the grid, because both outputs hang off net5.
We keep 1 fF, the load of an unused Q_N, and state it here. signoff compares setup, hold and pin
capacitance only roughly, and every one of those items passed.

The libraries of tt written before and after the two deck changes described under *Clock-to-Q*
and *Setup and hold* (the longer observation window and the latch held open) differ by at most
2.0 ps in any entry (an entry of 804 ps, so 0.24 %). The largest change relative to its entry is
0.54 ps on a constraint of 9.0 ps.

Against the kit's tables
~~~~~~~~~~~~~~~~~~~~~~~~

The reference check takes the median over every delay and slew entry against the kit's library of
the same corner. The kit ships ``sg13g2_stdcell_typ_1p20V_25C``, ``sg13g2_stdcell_slow_1p08V_125C``
and ``sg13g2_stdcell_fast_1p32V_m40C`` and none at sf or fs. signoff cannot be told so with
``unlike_kit``, because the corners come from the locked limits and it refuses that key on an
included corner (a ``tool:`` row in ``signoff/pending``), but it finds no kit cell at those
conditions and notes sf and fs as not compared. By kind of table, from signoff's listing of the run above (``scripts/plot_reference.py``):

.. list-table::
   :header-rows: 1

   * - Table
     - tt
     - ss
     - ff
   * - ``cell_rise``
     - 2.59 %
     - 2.80 %
     - 2.76 %
   * - ``cell_fall``
     - 3.34 %
     - 3.38 %
     - 3.32 %
   * - ``rise_transition``
     - 1.00 %
     - 0.80 %
     - 1.11 %
   * - ``fall_transition``
     - 1.52 %
     - 1.05 %
     - 1.73 %
   * - every delay and slew
     - 2.11 % (2,100)
     - 2.15 % (2,100)
     - 2.12 % (1,988)
   * - setup
     - 9.42 ps
     - 11.71 ps
     - 9.38 ps
   * - hold
     - 10.42 ps
     - 15.70 ps
     - 7.75 ps

Each figure is the median of \|ours - kit\| over 525 entries of a kind (497 at ff), and over
every entry of our refined setup and hold grids (1,422 to 1,780 of a kind), against the
specification's 25 % for delays and slews. Constraints are not judged there, and signoff puts them
7 % (tt), 5 % (ss) and 8 % (ff) from the kit's at the median. The
largest single delay or slew error is 9.3 to 11.7 % at every corner. By cell, the delay and slew
medians are:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - ff
   * - sg13g2_dfrbp_1
     - 2.00 %
     - 2.03 %
     - 2.06 %
   * - sg13g2_dfrbpq_2
     - 3.79 %
     - 4.10 %
     - 3.57 %
   * - sg13g2_sdfbbp_1
     - 2.82 %
     - 2.79 %
     - 2.94 %
   * - sg13g2_dlhq_1
     - 1.72 %
     - 1.68 %
     - 1.77 %
   * - sg13g2_dllrq_1
     - 1.48 %
     - 1.34 %
     - 1.72 %

Our delays are mostly a few percent below the kit's at all three corners. The constraints that
differ most are those of SCE on sg13g2_sdfbbp_1, where our hold is later than the kit's by up to
240 ps at tt, 332 ps at ss and 189 ps at ff (hold rise, both transitions 2.5 ns). We search SCE
with D and SCD at opposite levels both ways round and keep the larger value, and at tt the kit's
value agrees with neither pattern alone at those points, so its definition there is not ours.
Away from SCE, the largest constraint difference is 142 ps at ss (hold fall of sg13g2_dfrbpq_2 at
a 2.5 ns data transition) and 86 ps at ff (setup rise of sg13g2_dlhq_1 at a 2.5 ns clock
transition).

.. figure:: reference_tt.png

   Our library against the kit's tables at tt, drawn by ``scripts/plot_reference.py`` from
   signoff's listing of the library run above. Delays and slews in percent, setup and hold in
   picoseconds, both clipped at 50.

.. figure:: reference_ss.png

   The same at ss, drawn the same way.

.. figure:: reference_ff.png

   The same at ff, drawn the same way.

How the corners differ
~~~~~~~~~~~~~~~~~~~~~~

Clock-to-Q at a clock transition of 96.6 ps and 23.4 fF on Q, and the larger of the rising and
falling setup and hold of D with both transitions at 18.6 ps, from the table files of the run
under *Cost* (ps):

.. list-table::
   :header-rows: 1

   * - Cell
     - ff
     - tt
     - sf
     - fs
     - ss
   * - sg13g2_dfrbp_1, Q rise / fall
     - 189.6 / 174.1
     - 278.3 / 247.5
     - 268.6 / 255.6
     - 286.4 / 241.2
     - 417.0 / 376.9
   * - sg13g2_dfrbp_1, setup / hold
     - 78.7 / -14.0
     - 119.5 / -21.7
     - 124.3 / -14.1
     - 127.0 / -28.4
     - 206.0 / -29.8
   * - sg13g2_sdfbbp_1, Q rise / fall
     - 256.4 / 222.9
     - 378.9 / 322.3
     - 367.9 / 328.6
     - 389.8 / 317.3
     - 579.8 / 495.2
   * - sg13g2_sdfbbp_1, setup / hold
     - 108.0 / -61.0
     - 174.1 / -89.9
     - 160.4 / -86.1
     - 185.6 / -85.4
     - 282.6 / -150.0
   * - sg13g2_dlhq_1, Q rise / fall
     - 164.7 / 165.4
     - 242.0 / 237.6
     - 233.9 / 245.9
     - 249.4 / 230.7
     - 363.9 / 362.5
   * - sg13g2_dlhq_1, setup / hold
     - 63.5 / -24.3
     - 97.2 / -33.6
     - 93.4 / -37.0
     - 101.6 / -31.1
     - 155.6 / -54.6

From tt, delays grow by about half at ss and shrink by about a third at ff, and setup follows them
(1.6 to 1.7 times at ss, 0.62 to 0.66 times at ff). The cross corners move these delays by only 1.6
to 3.5 % from tt, but they split the edges: at sf (slow nmos, fast pmos) Q rises sooner and falls
later than at tt, and at fs the other way round, as the output stage predicts. Setup moves by up to
8 % there, and hold stays negative at every corner.

Searches at the corners
~~~~~~~~~~~~~~~~~~~~~~~

The balance offset that seeds the first grid point moves with the corner, and the 10 % pushout
point with it, because tau runs from 31 ps (ff) to 120 ps (ss). At every corner, every search of
every cell was bracketed and converged within 16 transients, and none was refused. Transients per
point, from the command's summary of each search (``circuitsettle tables``, 2026-12-22), count the
nominal run of a pushout search too. A latch hold has no nominal run and is listed apart:

.. list-table::
   :header-rows: 1

   * - Corner
     - Points searched
     - First point
     - Later points (mean)
     - Latch hold, first and later points
     - Points that widened
   * - tt
     - 6,368
     - 6 to 12
     - 4 to 12 (7.6)
     - 10 to 15, 3 to 12
     - 1,279
   * - ss
     - 5,902
     - 7 to 11
     - 4 to 11 (7.4)
     - 4 to 15, 4 to 13
     - 1,741
   * - ff
     - 6,546
     - 6 to 13
     - 4 to 13 (7.9)
     - 14 to 15, 4 to 12
     - 457
   * - sf
     - 6,880
     - 6 to 12
     - 4 to 13 (7.7)
     - 12 to 15, 3 to 13
     - 1,429
   * - fs
     - 5,810
     - 7 to 12
     - 4 to 12 (7.7)
     - 11 to 15, 4 to 12
     - 1,133

A point of the kit's grid after the first starts from its neighbour's result plus and minus
100 ps, and at ss the constraint moves by more than that from one transition to the next (setup
of sg13g2_dfrbp_1 rises by about 200 ps per step of the data transition), so many of those points
widen. A widening costs one transient. The first points that come closest to their limit are the
latch holds, which stand in ``signoff/pending``.

Mapping and timed paths
~~~~~~~~~~~~~~~~~~~~~~~

With the full library, Yosys maps the synchroniser onto sg13g2_dfrbpq_2 (fewer pins) at every
corner, and with the sample library onto sg13g2_dfrbp_1. ``make paths`` ran both designs on the
library of every corner (2026-12-21, commit 93c75af, by hand with the commands ``make library``
runs), and CI runs them on the sample's library at tt. Arrival at the second D pin (ps):

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - OpenSTA rise / fall
     - ngspice rise / fall
     - Worst error
   * - tt
     - ``sync2``
     - 188.95 / 184.98
     - 187.90 / 184.15
     - 0.56 %
   * - tt
     - ``sync2_fanout4``
     - 198.68 / 193.89
     - 195.66 / 191.51
     - 1.54 %
   * - ss
     - ``sync2``
     - 278.11 / 272.22
     - 276.50 / 270.88
     - 0.58 %
   * - ss
     - ``sync2_fanout4``
     - 292.44 / 285.67
     - 288.07 / 282.02
     - 1.52 %
   * - ff
     - ``sync2``
     - 132.99 / 131.82
     - 132.41 / 131.37
     - 0.44 %
   * - ff
     - ``sync2_fanout4``
     - 139.02 / 137.32
     - 137.78 / 136.53
     - 0.90 %
   * - sf
     - ``sync2``
     - 188.96 / 185.78
     - 188.22 / 185.06
     - 0.39 %
   * - sf
     - ``sync2_fanout4``
     - 196.92 / 193.98
     - 195.65 / 192.59
     - 0.72 %
   * - fs
     - ``sync2``
     - 188.33 / 184.07
     - 187.20 / 183.26
     - 0.60 %
   * - fs
     - ``sync2_fanout4``
     - 198.70 / 192.72
     - 195.25 / 190.50
     - 1.77 %

The specification allows 10 % on the whole path. The fanout case reads its delay between the load
points of the grid, with four D pins on the first flip-flop's Q. On the sample library at tt (sg13g2_dfrbp_1),
the CI run of the same commit gave 214.55 / 194.51 ps against 214.91 / 194.30 ps for ``sync2``
(0.17 %) and 231.65 / 209.42 ps against 226.63 / 205.07 ps for ``sync2_fanout4`` (2.22 %).

Cost
~~~~

Every corner was tabulated on 2026-12-21 and 22 with the decks as they stand, on the eight cores of
this machine. The delay and capacitance tables came from an empty cache (``make -k -j7
TABLE_JOBS=2``, 36 minutes), and setup and hold were then searched on their refined grids
(``make -k tables``, 00:55 to 04:15, with up to 16 ngspice runs side by side and every transient
that an earlier run had made taken from the cache). The figures below come from the table files.
Their CPU seconds were taken with the cores shared, so they read high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transients
     - of them setup and hold
     - CPU (hours)
     - sg13g2_sdfbbp_1's setup and hold (transients, CPU hours)
   * - tt
     - 49,604
     - 48,798
     - 5.70
     - 17,766, 2.66
   * - ss
     - 44,606
     - 43,800
     - 4.81
     - 14,992, 2.16
   * - ff
     - 52,494
     - 51,724
     - 6.39
     - 20,104, 3.31
   * - sf
     - 53,723
     - 52,926
     - 6.79
     - 19,709, 3.36
   * - fs
     - 45,874
     - 45,077
     - 5.48
     - 16,090, 2.56

A corner now costs about 50,000 transients and six hours of CPU, nearly all of it setup and hold on
their refined grids, seven times what the kit's grid cost. sg13g2_sdfbbp_1 takes the largest share,
because it has three constrained pins and SCE is searched twice, and each latch's searches run twice,
once for each history. ``TABLE_JOBS`` lets the searches of one cell share the cores, and a cell's
timing groups are refined one after another. At tt the setup and hold of the CI sample's two cells
alone cost 1.4 hours of CPU, far more than CI can spend, so the sample's Liberty leaves them out
and writes the delays and capacitances of the two cells (360 transients, 2 minutes of CPU at tt).

Layout of the written library
-----------------------------

The file opens with a comment that names ``circuitsettle liberty``, the tables folder and every
table file read, then the kit library the header came from and the LEF. The library group follows
in this order:

1. the header values above,
2. one ``lu_table_template`` for each shape of table (``delay_template_7x7``, and others where the
   timing stage added index points, such as ``constraint_template_11x12``),
3. one ``cell`` group for each cell, in the order of ``--cells`` (by name when it is not given).

Each cell group holds its ``area`` (LEF width times height, in um2), its ``ff`` or ``latch``
group and one ``pin`` group for each signal pin. The clock or enable comes first with
``clock : true``, then the other inputs, then the outputs with their ``function``. An input
carries ``rise_capacitance`` and ``fall_capacitance`` and a plain ``capacitance`` equal to the
larger of the two. Delay arcs are ``timing`` groups on the output pin, and setup and hold are
``timing`` groups on the constrained pin with the clock as ``related_pin``. Every table writes its
own ``index_1`` and ``index_2``, so a table whose grid differs from its template is still read
correctly.

The writer reads its own output back through the same Liberty parser before the file is written,
so a file with broken syntax never reaches ``lib/``. The output depends only on its inputs and
carries no date, so a rebuilt library can be compared with the committed one line by line.
