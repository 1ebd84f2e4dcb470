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

The library of a corner is a make target that depends on the table files of the cells it holds::

    make lib/circuitsettle_tt.lib
    make lib/circuitsettle_tt.lib LIB_CELLS="sg13g2_dfrbp_1 sg13g2_dlhq_1"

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

Setup and hold are searched at each point of the kit's ``CONSTRAINT_4x4`` index (constrained pin
transition by clock transition) with a 10 % pushout. One transient runs per deck and ends 1.5 ns
after the clock edge, and the offset reaches the deck with 17 digits. A flip-flop first loads its
old state with a 0.5 ns clock pulse, and a latch is held open for as long, because at ss Q of
sg13g2_dllrq_1 needed about 500 ps to follow D after the opening edge. The timed edges start at
least 0.3 ns after that, and Q must sit at its old level just before the first of them.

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
transients at the first point and 12 later (each plus its nominal run). On measured curves of
sg13g2_dfrbp_1 a plain secant on the pushout took 15 transients at a first point where this takes
6.

``ConstraintTable.SetupAgreesWithAnOffsetSweepOfItsOwn`` checks one grid point against an
independent deck. For sg13g2_dfrbp_1 at a pin transition of 18.6 ps and a clock transition of
516.36 ps, an offset sweep written by hand around the written setup (46.17 ps) has clock-to-Q
357.318 ps there against the target of 1.10 times 324.642 ps (357.106 ps), and the falling value
read as the rising one gives no capture.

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

A corner with its own kit library (tt, ss, ff) must agree with it on voltage and temperature, or
the header is refused. sf and fs have no kit library. They take the typical header with their own
voltage and temperature, under operating conditions named after the corner (``sf_1p20V_25C``).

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

Results at tt
-------------

``lib/circuitsettle_tt.lib`` holds all five cells. ``signoff run signoff/library.toml``, run whole
on 2026-12-21 on six cores of this machine (45 min 37 s, most of it the playback rows of
``doc/design.rst``), ended in SIGNOFF PASS. At tt it passed ``liberty`` (19 of 19 items),
``logic`` (7 of 7 outputs through every input vector), ``arcs`` (117 of 117 items) and
``reference``. Of the 61 delay and slew items of ``arcs`` in the run before it
(same tables), the worst used 0.58 of its bound: CLK to Q rising of sg13g2_dfrbp_1 at 96.6 ps and
23.4 fF, 278.3 ps in the table against 270.5 ps in signoff's simulation, at a grid point. Our deck
loads the output that is not timed with 1 fF. With Q_N loaded by the same 23.4 fF as Q, our own
deck gives 270.47 ps, and no setting of the deck's timing, edges, reset or solver moved that entry
by more than 0.1 ps, so signoff appears to load both outputs alike. Loading Q_N equally makes Q of
sg13g2_dfrbp_1 up to 10.6 ps (3.2 %) faster across the grid, because both outputs hang off net5.
We keep 1 fF, the load of an unused Q_N, and state it here. signoff compares setup, hold and pin
capacitance only roughly, and every one of those items passed.

The reference check takes the median over every delay and slew entry against the kit's
``sg13g2_stdcell_typ_1p20V_25C``: 2.12 % over 2,100 entries, against the specification's 25 %.
The kit's tables come from the same plain netlists as far as the figures show, so the agreement is
closer than the specification asks. Constraints are not judged there, and sit 4.3 % from the kit's
at the median. By kind of table, from signoff's listing of that run (``scripts/plot_reference.py``):

.. list-table::
   :header-rows: 1

   * - Table
     - Entries
     - Median of \|ours - kit\|
     - Largest
   * - ``cell_rise``
     - 525
     - 2.59 %
     - 9.3 %
   * - ``cell_fall``
     - 525
     - 3.35 %
     - 10.1 %
   * - ``rise_transition``
     - 525
     - 1.01 %
     - 10.3 %
   * - ``fall_transition``
     - 525
     - 1.53 %
     - 11.6 %
   * - setup
     - 224
     - 7.66 ps
     - 127.5 ps
   * - hold
     - 224
     - 6.71 ps
     - 239.5 ps

By cell, the delay and slew medians are 2.0 % (sg13g2_dfrbp_1), 3.8 % (sg13g2_dfrbpq_2), 2.8 %
(sg13g2_sdfbbp_1), 1.7 % (sg13g2_dlhq_1) and 1.5 % (sg13g2_dllrq_1). Our delays are mostly a few
percent below the kit's. The constraints that differ most are those of SCE on sg13g2_sdfbbp_1, where
our hold is up to 240 ps later than the kit's (hold rise, both transitions 2.5 ns). We search SCE
with D and SCD at opposite levels both ways round and keep the larger value, and the kit's value
agrees with neither pattern alone at those points, so its definition there is not ours.

.. figure:: reference_tt.png

   Our library against the kit's tables at tt, from signoff's listing of the library run above.
   Delays and slews in percent, setup and hold in picoseconds, both clipped at 50.

Mapping and timed paths
~~~~~~~~~~~~~~~~~~~~~~~

With the full library, Yosys maps the synchroniser onto sg13g2_dfrbpq_2 (fewer pins), and with the
sample library onto sg13g2_dfrbp_1. ``make paths`` ran both designs on both libraries at tt
(2026-12-21, the full library by hand and the sample's in the CI run of ``make check``):

.. list-table::
   :header-rows: 1

   * - Library
     - Design
     - Cell
     - OpenSTA rise / fall (ps)
     - ngspice rise / fall (ps)
     - Worst error
   * - full
     - ``sync2``
     - sg13g2_dfrbpq_2
     - 188.95 / 184.99
     - 187.90 / 184.15
     - 0.56 %
   * - full
     - ``sync2_fanout4``
     - sg13g2_dfrbpq_2
     - 198.68 / 193.89
     - 195.66 / 191.51
     - 1.54 %
   * - sample
     - ``sync2``
     - sg13g2_dfrbp_1
     - 214.55 / 194.51
     - 214.91 / 194.30
     - 0.17 %
   * - sample
     - ``sync2_fanout4``
     - sg13g2_dfrbp_1
     - 231.65 / 209.42
     - 226.63 / 205.07
     - 2.22 %

The specification allows 10 % on the whole path. The fanout case reads its delay between the load
points of the grid, with four D pins on the first flip-flop's Q.

Cost
~~~~

At tt the five cells took 5,659 transients and 5,547 s of CPU (1.54 hours), of which setup and hold
were 4,853 transients and 4,617 s, from the table files of the run of 2026-12-21 with the solver
settings above. sg13g2_sdfbbp_1 alone took 2,398 constraint transients and 2,838 s, because it has
three constrained pins and SCE is searched twice. The whole ``make -j3 tables CORNERS=tt
TABLE_JOBS=3`` took 17 min 23 s on eight cores, with the delay tables taken from the cache. The CI
sample's two cells cost 1,594 transients and 1,257 s of CPU.

Layout of the written library
-----------------------------

The file opens with a comment that names ``circuitsettle liberty``, the tables folder and every
table file read, then the kit library the header came from and the LEF. The library group follows
in this order:

1. the header values above,
2. one ``lu_table_template`` for each shape of table (``delay_template_7x7``,
   ``constraint_template_4x4``, and others where the timing stage added index points),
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
