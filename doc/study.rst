Small-signal tau study
======================

A storage loop held exactly at its balance is a linear circuit for small departures, so it leaves
the balance as exp(t / tau_ss), where 1 / tau_ss is the one positive eigenvalue of that circuit.
The offset sweeps measure the same tau from the outside, as the slope of the settling time against
ln(Delta). This study asks how well tau_ss predicts the transient tau when the transistors are
described by the kit's own PSP operating point, and when they are described by the PSP chapter's
intrinsic model with fitted local parameters. Every number below comes from our own ngspice runs
of the kit's netlists and models.

Method
------

``circuitsettle balance`` holds each loop in its holding phase and finds its balance by forcing
the storage node (see *Balance points* in ``doc/design.rst``). At the balance, ``.op`` prints every
transistor's gm, gds, gmb, its 16 intrinsic capacitances, both overlaps (cgsol, cgdol) and both
junctions (cjs, cjd). ``circuitsettle smallsig`` then assembles the conductance matrix G and the
capacitance matrix C over the kept nets, which are every net of the cell except the supplies and
the input ports. Supplies and inputs are at AC ground, and Q carries the 5 fF of the sweeps. The
drain current of a transistor enters G as

    dId = gm dVg + gds dVd + gmb dVb - (gm + gds + gmb) dVs

for both polarities, because PSP 103 reports the signed derivatives of the current into the drain
(checked against 1 mV differences of the kit's own current at one bias of each polarity, in a
one-off run that was not kept). PSP
reports cxy = -dQx/dVy off the diagonal, so the intrinsic matrix enters C with that sign turned
round. The overlaps are placed gate to source and gate to drain, and the junctions source to bulk
and drain to bulk. Eigen's generalised solver gives G v = -lambda C v, and tau_ss = 1 / lambda for
the largest positive real lambda. A singular or badly conditioned C, or a network with no positive
real eigenvalue, is refused. With two nets and no stack nodes this would reduce to loop capacitance
over net transconductance. The loops have 10 to 26 kept nets, because clocked stacks, the
transmission gates and the output stage all hang on the loop.

The same assembly runs five times per loop:

.. list-table::
   :header-rows: 1

   * - Method
     - Transistor values at the kit's balance voltages
   * - kit
     - the kit's PSP operating point
   * - linearised strong
     - our model, symmetric-linearised current, fitted over strong inversion
   * - charge-sheet strong
     - our model, original charge-sheet current, fitted over strong inversion
   * - linearised balance
     - our model, symmetric-linearised current, fitted with the points near each transistor's
       balance bias weighted up
   * - charge-sheet balance
     - as above with the charge-sheet current

For the fitted methods gm, gds, gmb and all 16 intrinsic derivatives dQx/dVy are central
differences over +-1 mV of our model's current and Ward-Dutton charges, taken at the kit's balance
voltages of each transistor. The fitted overlap and junction constants of ``doc/device_fits.rst``
take the places of the kit's. A flip-flop has two loops: the master with the clock high and the
slave with the clock low.

The transient reference
-----------------------

The linearised loop describes the balance point itself, which the sweeps only approach as Delta
falls. We therefore set tau_ss against the mean of the deep slopes (the slope over the deepest
decade of each band) of both sides of both data edges, and give the spread of those four slopes
beside it. The capture-band slopes are listed too. They lie up to a few per cent below the deep
slopes where the line still bends, as on sg13g2_sdfbbp_1 with falling data, whose capture band is
a shallow run dominated by Q (51.8 ps at tt) above the loop's own slope. The offset sweeps keep
the clock high and time the master only, so a slave's reference comes from the handoff sweeps of
``doc/mtbf.rst``: on each side of each edge the mean of the two handoffs' slopes, and again the
mean of the four deep slopes as the reference.

Checks
------

Each estimate is checked against a second simulation. ``circuitsettle kick`` is a signoff bench:
on the netlist and models that signoff hands over it finds the balance again, assembles the kit
method, and starts a transient with every kept net at its balance voltage plus 1 uV times the
growing mode. The growth time constant is the least-squares slope of ln|departure| of the storage
node over the samples between 1e-5 and 1e-2 V, and it must match tau_ss within 3 %. The kick goes
along the mode because a kick on the storage node alone also excites the stable modes: on the
master of sg13g2_dfrbp_1 at tt (tau_ss 66.16 ps) such a kick, fitted over the same window in a
one-off trial that was not kept, gave 63.9 ps, because the slowest stable mode (664 ps, the
``next_rate`` of the estimate file) was still dying away. Neither the step ceiling
(1 ps) nor the stop (20 mV off the balance, or 10 ns) depends on tau_ss, so a wrong tau_ss cannot
coarsen the run that judges it. The ``capacitance_1000x`` fault multiplies every drain junction
capacitance of the kit method by 1000. The bench run by hand on the patched binary printed tau_ss
6554 ps against a kick of 65.96 ps, and in every CI run below the row fails on 0.99 against its
0.03.

The fitted methods cannot run as transistors in ngspice, so ``circuitsettle linear-kick`` writes
their small-signal devices as a linear netlist on the cell's own nets and lets ngspice do the nodal
assembly: G elements for gm, gds and gmb, capacitors for the reciprocal part of each intrinsic
matrix, B sources with ddt() for the rest, and capacitors for the overlap and junction constants.
ngspice 45 accepts the negative two-terminal capacitors that the reciprocal part can hold (an RC
probe with 2 pF and -1 pF on one node settled with the 1 pF time constant). Kicked
along the C++ mode, the netlist must grow at the C++ eigenvalue within 1 %. The same bench holds
the fitted gate capacitance of XN7 (intrinsic dQg/dVg plus both fitted overlaps) within 30 % of the
kit's cgg + cgsol + cgdol at its balance bias.

.. list-table:: Checks at tt, ``signoff run signoff/sample.toml`` in ``.ci/run`` on commit 24f970f (2026-12-20)
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``kick_sg13g2_dfrbp_1_master``
     - 0.0029 (tau_ss 66.16 ps, kick 65.97 ps)
     - 0.03
   * - ``kick_sg13g2_dfrbp_1_slave``
     - 0.0019 (92.03 ps, 92.20 ps)
     - 0.03
   * - ``kick_sg13g2_dlhq_1``
     - 0.0056 (57.49 ps, 57.17 ps)
     - 0.03
   * - ``linear_kick_sg13g2_dlhq_1``
     - 0.00024 (worst of the four fits)
     - 0.01
   * - ``gate_capacitance_sg13g2_dlhq_1``
     - 0.024 (worst of the four fits)
     - 0.3

``signoff run signoff/library.toml`` holds every loop of the five cells to the kick row and both
latches to the linear-netlist and gate-capacitance rows at all five corners. Its run of 2026-12-20
(commit a24d5e1) passed every row: the largest kick error was 0.71 % (sg13g2_dlhq_1 at ss), the
largest linear-netlist error 0.028 % (sg13g2_dllrq_1 at ff) and the largest gate-capacitance error
3.2 % (XN7 of sg13g2_dllrq_1 at fs).

Findings
--------

The kit's own operating point predicts the transient tau well. Over the 25 master and latch rows
its error has a median of +0.5 % and a mean magnitude of 1.1 %, and 21 rows lie within 1.0 %. The
four rows beyond are sg13g2_sdfbbp_1 at tt, ss, sf and fs (+3.2 to +4.7 %), where the reference
holds the shallow capture band of falling data described above. At tt that side's deep slope is
50.5 ps against 59.6 to 60.0 ps for the other three sides, and tau_ss (60.1 ps) lies within 0.5 %
of those three, so the small-signal figure is the better estimate of the loop and the reference is
the one that is low.

Our intrinsic model fitted over strong inversion, the usual extraction, gives tau_ss up to 9.7 %
short (median -5.5 %; one row, sg13g2_sdfbbp_1 at ss, is 1.5 % long), on both current paths. The
reason is mostly its transconductance at the balance. The sum of gm over the transistors whose gate
is a loop net comes out up to 7.9 % above the kit's, and a loop regenerates on gm less gds, so the
error in tau comes out larger than the error in gm (+6.2 % of loop gm gives -9.7 % of tau on the
master of sg13g2_dfrbp_1 at tt). At ss, where the strong fit leaves the loop gm within 0.7 %,
tau_ss is still 2.7 to 6.1 % short on four of the five cells, so the fitted capacitances and output
conductances carry part of the error too. Fitted again with the points near each transistor's
balance bias weighted four to one, the model gets the loop gm within -2.0 to +3.0 % and tau_ss
within -2.1 to +3.5 % (median +0.7 %, mean magnitude 1.4 %). Per transistor the balance fit still
misses gm by more than 5 % on four or five sizes at every corner, by up to 8.6 % (pmos_w1120n_l130n
at XP14 of the slave of sg13g2_dfrbp_1 at ff), as ``doc/device_results.rst`` lists. Most of those
transistors drive the outputs, and over a loop the errors partly cancel. The symmetric-linearised
and the charge-sheet paths give tau_ss within 0.04 % of each other everywhere, well inside the 1 to
2 % current gap that the chapter claims.

.. list-table:: Error of each method over the master and latch rows (``make study``, 2026-12-20)
   :header-rows: 1

   * - Method
     - Rows
     - Median
     - Mean magnitude
     - Worst
   * - kit
     - 25
     - +0.5 %
     - 1.1 %
     - +4.7 % (sg13g2_sdfbbp_1, fs)
   * - linearised strong
     - 25
     - -5.5 %
     - 5.4 %
     - -9.7 % (sg13g2_dfrbp_1, tt)
   * - charge-sheet strong
     - 25
     - -5.5 %
     - 5.4 %
     - -9.6 % (sg13g2_dfrbp_1, tt)
   * - linearised balance
     - 25
     - +0.7 %
     - 1.4 %
     - +3.5 % (sg13g2_sdfbbp_1, tt)
   * - charge-sheet balance
     - 25
     - +0.7 %
     - 1.4 %
     - +3.5 % (sg13g2_sdfbbp_1, tt)

.. figure:: study_errors.png

   Errors of tau_ss of the master and latch loops against the transient reference, one panel per
   method. Drawn by
   ``scripts/plot_study.py`` from ``build/study/study.csv`` (``make study``); the committed PNG is
   a copy of ``build/plots/study_errors.png``.

The slave loops are slower than their masters in the flip-flops with Q_N: 92.0 against 66.2 ps for
sg13g2_dfrbp_1 at tt, 85.2 against 60.1 ps for sg13g2_sdfbbp_1. Their storage node drives both
output inverters. In sg13g2_dfrbpq_2, whose slave drives one smaller inverter, the slave (60.9 ps)
is a little faster than the master (62.7 ps). Against the handoff sweeps the kit's tau_ss of the
10 slave loops of sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 has a median error of +0.3 % and a worst of
+1.1 % (sg13g2_dfrbpq_2 at sf), and the fitted methods lie 2.0 to 4.5 % low in the median and at
most 5.7 % off (``make study`` on the records of 2026-12-21, ``doc/study_results.rst``). The
records of sg13g2_sdfbbp_1 are left out of the MTBF stage (``doc/mtbf.rst``), so its slave rows
carry no reference.

Misses
------

The fitted methods share the kit method's balance voltages, so they predict tau_ss at the kit's
balance and say nothing about where our model would put the balance itself. The reference of
sg13g2_sdfbbp_1 holds the shallow capture band of falling data. The MTBF calculator does not rely
on that band beyond its deepest point, because it extrapolates with the largest of the band's tau,
the deep slope and tau_ss.

Cost
----

The balance points of all 40 loops took about 2 minutes on two cores (``make -j2 balance`` on
2026-12-20 as the stage was built), 1.4 to
4.4 s of ngspice CPU per coarse deck, 1.8 to 5.2 s per fine deck and 0.2 to 0.9 s per op. One call
of ``circuitsettle smallsig`` for a cell and corner takes well under a second. The device fits that
the fitted methods need take 40 to 67 s of fit CPU per corner (``doc/device_fits.rst``). In the
library sign-off above, the kick bench's transient took 0.73 to 4.1 s of ngspice CPU on top of its
own balance decks, and the linear-netlist bench adds four linear transients.

Tables
------

.. include:: study_results.rst
