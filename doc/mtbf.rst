MTBF of a synchroniser
======================

``circuitsettle mtbf`` gives the mean time between failures of a synchroniser built from our cells,
at every corner, from the committed model files and our Liberty. It reads, for each corner:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - What the calculator takes from it
   * - ``models/CORNER/CELL.toml``
     - the master's settling line on each side of each data edge (``circuitsettle fit``)
   * - ``models/CORNER/CELL.mtbf.toml``
     - the kit's small-signal tau of every loop, and for a flip-flop the slave's lines after the
       clock returns (``circuitsettle handoff-fit``)
   * - ``lib/circuitsettle_CORNER.lib``
     - the setup time of the cell that samples, at the sweep's slews (96.6 ps on data and clock),
       by bilinear interpolation inside the table and never beyond it

A flip-flop synchroniser is asked for with ``--cell``, a latch pair with ``--first`` and
``--second``::

    build/circuitsettle mtbf --cell sg13g2_dfrbp_1 --clock-hz 1e8 --duty-cycle 0.5 \
        --data-transitions-per-second 2e7
    build/circuitsettle mtbf --first sg13g2_dlhq_1 --second sg13g2_dllrq_1 --clock-hz 1e8 \
        --duty-cycle 0.5 --data-transitions-per-second 2e7

The data rate counts every transition, so a 10 MHz square wave is 2e7. An option in hertz for the
data is refused rather than taken for a rate, because it would make the MTBF twice too long. The
report has one row per corner and names the worst corner. The figure is that of one flip-flop
stage or one latch pair. ``--stages`` above 1 is refused, because the window of a chain composed
from single stages missed its direct check (*Checks*).

How a flip-flop settles
-----------------------

At the active edge the master closes on whatever D was doing and the slave is transparent. When
the clock returns H T_clk later the master opens to D again and the slave closes on the level it
holds. An offset sweep keeps the clock at its active level to the end, so its line (``fit``) is the
master's alone. Where the master is still near its balance when the clock returns, the slave takes
over the unresolved level and settles with its own tau from then on.

The handoff sweep (``circuitsettle handoff``) is the offset sweep's own deck with one more clock
edge, h after the reference edge, and with Q and the slave's loop nets timed instead of the
master's. The master is caught unresolved at h only below its knee, the offset at which its own
line reaches h,

.. math:: \Delta_k = \exp\left(\frac{a_m - h}{\tau_m}\right).

Two handoff times are chosen for each cell and corner from the master's lines, the later one with
its knee 5 decades above the deepest offset of 1e-21 s on every edge and side, the earlier one with
9 decades, both rounded down to 10 ps. Neither may be shorter than the kit's minimum clock pulse at
the sweep's slew. A third time half way between them, rounded down, is kept for playback. The first
trial put the later knee 3 decades up, the least the plan allows, and at tt the slave's local slope
of sg13g2_dfrbp_1 was still falling from 105 to 93 ps over the 2 decades left below the jump, so no
band of steady slope spanned 1.5 decades. The earlier knee lies 9 decades up, so that the chain
check below can keep every offset it meets inside a slave band (at 8 decades the earlier handoff
of sg13g2_dfrbp_1 at tt came at 500 ps, and the chain's offsets fell in the jump).

Once the master is unresolved at h the slave decides, so the flip between capture and miss moves a
little away from the master's delta0. The handoff search is bracketed by the master's delta0 plus
and minus the knee, and every offset of the handoff sweep is counted from its own flip. Offsets are
timed from one decade above the knee down to 1e-21 s, so the record shows where the slave takes
over. Just below the knee the settling time jumps by about 100 ps and only then follows the
slave's slope. The slave band is fitted like every band (6 points, 1.5 decades, every local slope
within 5 % of the median) and must start below the knee, because a line that runs on across the
knee is the master settling before the clock returned.

The two handoffs are compared at the deepest offset both bands reach. If the master grows the
imbalance with tau_m until h and the slave takes it from there with tau_s, the later handoff settles
earlier by

.. math:: t_2 - t_1 = (h_2 - h_1)\left(1 - \frac{\tau_s}{\tau_m}\right),

and the record keeps the measured and the predicted shift, and the master's tau that the measured
shift gives.

The calculation
---------------

A stage fails when the first cell is still unsettled when the next one samples, t_su before the
next active edge, so the first cell has until t = T_clk - t_su after its reference edge. For each
side of each data edge the calculator finds the offset Delta whose settling time is t.

* If t lies before the clock returns (t <= h), only the master's line counts.
* Otherwise the handoff at or before h anchors the slave's line, and the time beyond it is split:
  the extra time h - h_i in the master at tau_x of the master, and the same time after the handoff
  as the anchor had on the slave's line. With h before the earlier handoff, the missing master time
  is taken at the smaller fitted slope of the master, which gives the larger offset.
* Beyond the deepest point of any line the offset is extrapolated from that point with tau_x, the
  largest of the fitted tau, its deep slope and the loop's small-signal tau. For the master the
  tau between the two handoffs joins that list.
* Where both the master's line and the slave's give an offset, the larger is taken.

The window of a data edge is W = Delta_capture + Delta_miss. With R data transitions per second,
half of them rising, and F the clock frequency, the failure rate is F (R/2) (W_rise + W_fall) and
the MTBF its inverse.

A further stage of a chain would fail only when the stage before lands its Q on the next stage's
balance, inside that stage's own window. The stage before must then settle at
T_clk + delta0 + lag after its edge, where delta0 is the next cell's balance offset and the lag is
how long Q takes from its last mid-rail crossing to settling. Only the capture side makes that
edge, and its offsets that do so span the next stage's window divided by the slope of the settling
there. A chain of N stages would therefore multiply the last stage's window by
(Delta_capture(T_clk + delta0 + lag)/tau_x)^(N - 1), and each further stage brings its own exponent
(its h at tau_x of the master, the rest at tau_x of the slave) and its own intercept. The lag is
taken from the handoff sweeps where it stays within 10 ps over the deepest decade of both capture
bands (141 ps for sg13g2_dfrbp_1 at tt on rising data). On falling data Q crosses mid-rail early
and hovers while the slave is near its balance, so the lag drifts with depth and is taken as zero,
which puts the next stage's edge as early as it can be. ``circuitsettle chain-check`` holds this
composed window to two cells timed in ngspice, and it missed, so the calculator keeps the
arithmetic for that check and reports no chain.

A latch has one loop and no handoff. Only a pair of opposite phase is accepted. When the first
latch closes on the falling edge (sg13g2_dlhq_1) the second closes on the next rising edge, so the
first may settle for (1 - H) T_clk - t_su. In the other order the time is H T_clk - t_su. A pair
with no positive time is refused, and so are a model file whose deepest point lies off its own
line, a missing corner file, a non-positive or non-numeric rate, and a duty cycle outside (0, 1).

The worst corner is the one with the largest tau that the calculation used. A tie in tau goes to
the larger failure rate and then to the corner that comes first in ``corners.toml``.

Handoff sweeps
--------------

The handoff sweeps of the three flip-flops at all five corners were run on 2026-12-21 with
``make handoff`` and fitted with ``circuitsettle handoff-fit``. Every side of every edge has a slave
band below its knee at both handoff times. The table gives the handoff times and the ranges over
both edges, both sides and both handoffs. The records of sg13g2_sdfbbp_1 are not committed,
because its falling-edge model missed its playback (below), so ``MTBF_CELLS`` leaves the cell out
and ``circuitsettle mtbf`` refuses it.

.. list-table:: Handoff fits (``circuitsettle handoff-fit``, 2026-12-21)
   :header-rows: 1

   * - Cell
     - Corner
     - h early / playback / late (ps)
     - Slave tau_s (ps)
     - Slave tau_ss (ps)
     - Master tau, band (ps)
     - Master tau between handoffs (ps)
     - Lag of Q, rise (ps)
   * - sg13g2_dfrbp_1
     - tt
     - 350 / 650 / 960
     - 90.8 to 92.8
     - 92.0
     - 64.8 to 66.6
     - 66.0 to 68.5
     - 141
   * - sg13g2_dfrbp_1
     - ss
     - 640 / 1190 / 1740
     - 172.3 to 177.0
     - 175.6
     - 117.9 to 120.6
     - 121.0 to 125.7
     - 215
   * - sg13g2_dfrbp_1
     - ff
     - 210 / 380 / 560
     - 49.4 to 50.8
     - 50.2
     - 37.7 to 38.6
     - 38.0 to 39.5
     - 99
   * - sg13g2_dfrbp_1
     - sf
     - 340 / 630 / 930
     - 88.6 to 91.4
     - 90.2
     - 62.9 to 64.0
     - 63.9 to 66.5
     - 127
   * - sg13g2_dfrbp_1
     - fs
     - 360 / 690 / 1020
     - 91.5 to 94.2
     - 93.1
     - 69.7 to 71.7
     - 71.1 to 75.1
     - 158
   * - sg13g2_dfrbpq_2
     - tt
     - 350 / 630 / 920
     - 58.9 to 61.4
     - 60.9
     - 61.8 to 62.4
     - 61.8 to 65.2
     - 75
   * - sg13g2_dfrbpq_2
     - ss
     - 630 / 1150 / 1680
     - 112.6 to 116.4
     - 116.2
     - 113.4 to 114.6
     - 115.0 to 119.1
     - 110
   * - sg13g2_dfrbpq_2
     - ff
     - 200 / 360 / 530
     - 32.2 to 33.3
     - 33.2
     - 35.3 to 35.7
     - 35.2 to 36.4
     - 54
   * - sg13g2_dfrbpq_2
     - sf
     - 330 / 610 / 890
     - 57.3 to 59.6
     - 59.4
     - 60.0 to 60.9
     - 60.0 to 63.2
     - 66
   * - sg13g2_dfrbpq_2
     - fs
     - 350 / 650 / 950
     - 60.0 to 61.9
     - 61.8
     - 64.9 to 65.5
     - 64.9 to 65.4
     - 85
   * - sg13g2_sdfbbp_1
     - tt
     - 350 / 620 / 900
     - 82.6 to 87.4
     - 85.2
     - 51.8 to 60.0
     - 54.7 to 58.3
     - 49
   * - sg13g2_sdfbbp_1
     - ss
     - 640 / 1150 / 1660
     - 154.4 to 160.5
     - 159.3
     - 98.3 to 111.2
     - 104.8 to 109.0
     - 75
   * - sg13g2_sdfbbp_1
     - ff
     - 200 / 350 / 510
     - 45.5 to 47.2
     - 46.6
     - 33.5 to 33.9
     - 29.1 to 33.0
     - 33
   * - sg13g2_sdfbbp_1
     - sf
     - 330 / 600 / 870
     - 80.9 to 85.8
     - 84.1
     - 51.7 to 58.3
     - 53.2 to 56.7
     - 45
   * - sg13g2_sdfbbp_1
     - fs
     - 360 / 640 / 920
     - 84.2 to 87.5
     - 86.6
     - 52.4 to 61.4
     - 56.0 to 60.0
     - 53

The slave of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1, whose storage node drives both output inverters, is
1.3 to 1.5 times slower than the master at every corner. The slave of sg13g2_dfrbpq_2 drives one
inverter and is a little faster than its master. Every slave band's tau lies within 3.6 % of the
slave's small-signal tau. Just below the knee the settling time of sg13g2_dfrbp_1 at tt jumps by
about 110 to 140 ps within half a decade and then bends onto the slave's slope over about two
decades, from 105 ps per natural-log unit down to 92 ps. The first trial put the later knee 3
decades above 1e-21 s, and there the band of steady slope spanned only 1.25 decades, so both knees
were moved up.

The measured shift between the two handoffs agrees with (h2 - h1)(1 - tau_s/tau_m) to within 3 to
18 % on sg13g2_dfrbp_1 (at tt -215, -210, -236 and -236 ps against -262, -236, -243 and
-229 ps). The master's tau that the shift gives is up to 6 % larger than its band's on the rising
edge (68.5 against 64.8 ps at tt), so it joins tau_x of the master. On sg13g2_sdfbbp_1 with
falling data the band of the offset sweep is the shallow one dominated by Q, and the prediction
from it misses by up to 68 ps at ff.

Q's last mid-rail crossing keeps a fixed distance from the settling on the rising edge of every
cell (the lag in the table, steady to 10 ps over the deepest decade). On the falling edge Q
crosses mid-rail early and hovers while the slave is still near its balance, so the distance grows
with depth and the chain takes no lag there.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Figure
     - Limit
   * - ``handoff_playback_sg13g2_dfrbp_1``, both edges at every corner
     - 0.063 (ss) to 0.173 (fs) of the bound, 46 to 49 points; 0.072 on rising data at tt in the
       sample
     - 1
   * - ``handoff_playback_sg13g2_dfrbpq_2``, both edges at every corner
     - 0.056 (sf) to 0.201 (fs), 46 to 58 points
     - 1
   * - the same for sg13g2_sdfbbp_1 (its row since removed with its records)
     - 0.42 to 0.78 at tt, ss, ff and fs; 24.5 at sf, on falling data
     - 1
   * - ``window_check_sg13g2_dfrbp_1``: one cell at tt, 700 MHz, 50 % duty, rising data
     - direct 1.873e-17 s against 2.020e-17 s, error 0.073
     - 0.1
   * - ``circuitsettle chain-check`` under ``signoff sim``: two cells at tt, 1 GHz, 36 % duty,
       rising data
     - direct 5.91e-20 s against 9.93e-20 s, error 0.40, a miss, so no chain is reported
       (``signoff/pending``)
     - 0.1
   * - ``Mtbf.SquareWaveMtbfByHand``
     - a 10 MHz square wave (R = 2e7) worked by hand on a made-up corner with two handoffs
     - 1e-6 relative

The playback figures come from ``signoff run signoff/library.toml`` on commit c575093 and from the
sample in ``.ci/run`` on the same commit (2026-12-21). The library sign-off without the row of
sg13g2_sdfbbp_1 (commit 62350b2) gave the same figures and ended in SIGNOFF PASS. sg13g2_sdfbbp_1
passed on rising data at every corner (0.18 at sf) but not on falling data at sf. There, with the
clock back at 600 ps, the cell flips between capture and miss without going metastable: as the
search closes in, the settling time stops rising at about 0.89 ns on the capture side and 1.05 ns on
the miss side, while at 330 and 870 ps the same deck shows the slave's line down to 1e-21 s. The
model, which puts the slave's line there too, is on the safe side at that handoff, but it does not
describe the cell, so the cell is left out and stands in ``signoff/pending`` with its figures.

The window check times 13 offsets a twentieth of a decade apart around the calculator's offset on
each side, with the clock back at 714 ps, between the playback and the later handoff, and
interpolates the offset at which the settling time reaches the deadline of 1306 ps (``signoff sim``
of the row, 2026-12-22). The calculator lies 9.3 % above the direct figure on the capture side
and 1.9 % on the miss side, because it carries the 364 ps after the earlier handoff at the
master's tau between the handoffs.

The chain check runs two sg13g2_dfrbp_1 in series (the first one's Q, loaded with 5 fF, on the
second one's D), searches the offset at which the second one's outcome flips and times the second
one's settling around it. The period of 1 ns and the duty cycle of 36 % were chosen so that every
offset the check meets lies inside the slave's fitted bands. There the calculator comes out 1.68
times the direct window, on the safe side. A first trial at 800 ps and 50 %, with the deadlines in
the jump below the knee and the window of the first stage standing in for its arrival, came out 19
times too large. The remaining factor is not explained yet; Q's edge after a metastable slave is
slower than the ramp the sweeps use, and the second cell's window for such an edge was not
measured.

Worst corner and the worked example
-----------------------------------

A 100 MHz synchroniser stage of sg13g2_dfrbp_1 at 50 % duty with data at 2e7 transitions per
second (a 10 MHz square wave):

    build/circuitsettle mtbf --cell sg13g2_dfrbp_1 --clock-hz 1e8 --duty-cycle 0.5 \
        --data-transitions-per-second 2e7

The stage has 9878 ps at tt (t_su 122 ps from ``lib/circuitsettle_tt.lib``). The clock returns at
5 ns, so the master has 4.04 ns beyond the later handoff at its tau_x of 68.5 ps and the slave the
remaining time at 92.8 ps. It fails once in 9.1e48 s at tt and once in 4.1e23 s at ss, the worst
of the five corners, whose slave tau_x is 177.2 ps.

.. list-table:: Worst corner of each cell at 100 MHz, 50 % duty, R = 2e7 (``circuitsettle mtbf``, 2026-12-22)
   :header-rows: 1

   * - Synchroniser stage
     - Worst corner
     - Largest tau used (ps)
     - MTBF (s)
   * - sg13g2_dfrbp_1
     - ss
     - 177.2
     - 4.1e23
   * - sg13g2_dfrbpq_2
     - ss
     - 119.1
     - 2.1e30
   * - sg13g2_dlhq_1 then sg13g2_dllrq_1
     - ss
     - 108.7
     - 4.6e13
   * - sg13g2_dllrq_1 then sg13g2_dlhq_1
     - ss
     - 116.8
     - 3.1e12

ss (1.08 V, 125 C) is the worst of the five characterised corners for every synchroniser, because
every tau is largest there. It is not the worst temperature: with slow transistors at 1.08 V, tau
grows as the temperature falls, so a cold part fails far sooner than these figures say, and the
range -40 C to 125 C is not characterised yet.
sg13g2_sdfbbp_1 has no MTBF here, because its records are left out.

The slave changes the answer by orders of magnitude. Taking the offset sweep's line for the whole
time, as if the clock never returned, gives one sg13g2_dfrbp_1 at 100 MHz an MTBF of 5.5e58 s at tt
and 2.4e29 s at ss, 6.0e9 and 6.0e5 times the figures above. For sg13g2_dfrbpq_2, whose slave is a
little faster, the two differ by 42 times at tt, because the master's tau between the handoffs
(65.2 ps) is larger than its band's.

The latch pair of sg13g2_dlhq_1 then sg13g2_dllrq_1 at 100 MHz and 50 % has 4917 ps at tt and an
MTBF of 1.5e31 s there, and 4.6e13 s (1.5 million years) at ss, the worst of the five corners. In
the other order (sg13g2_dllrq_1 first, closing on the rising edge) ss gives 3.1e12 s.
