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
