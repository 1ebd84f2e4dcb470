Device fits
===========

The small-signal stage needs our intrinsic PSP model (``doc/psp.rst``) for every transistor of
every cell, with gm, gds and the capacitances right at the bias where the storage loop balances.
Its local parameters are therefore fitted to ngspice sweeps of the kit's sg13_lv_nmos and
sg13_lv_pmos at every corner, twice per size: once over strong inversion and once with the
points around the size's balance biases weighted up. ``circuitsettle devices --corner C`` does
the whole job for one corner. It lists the transistor sizes, reads the balance points of every
cell and loop (``build/balance/C/CELL.LOOP.toml``, written by ``circuitsettle balance``), sweeps
each size, fits it four times (two sets of points, each with the symmetric-linearised and the
charge-sheet current), works out the error of every fit at every transistor's own balance bias
and writes ``models/C/devices.toml``. A missing balance file stops the command with a message to
run ``circuitsettle balance`` first. ``make devices`` builds the balance points it needs and then
runs all five corners, ``make results`` writes the tables of ``doc/device_results.rst`` from the
committed files, and ``make plots`` draws fitted against kit curves into ``build/plots/`` with
``scripts/plot_devices.py``.

Transistor sizes and sweeps
---------------------------

``circuitsettle devices --list`` reads every ``cells/*.toml``, loads that cell's subcircuit from
the kit's library and keeps each transistor with a terminal on a kept net. The kept nets are those
the small-signal matrices solve for: every net of the subcircuit except the supplies and the input
ports. The list is the same in every holding phase, so the transmission gate from master to slave
and the slave's feedback devices are on it, and in practice it holds all 152 transistors of the
five cells. Sizes are keyed by model, W, L and ng and come from the netlist at run time, never
copied into the project. An instance with m other than 1, another model or an unknown parameter is
refused, and so are two instances of one size with different diffusion areas or perimeters,
because the sweep keeps one set of them.

.. list-table:: Transistor sizes, all with L = 130 nm
   :header-rows: 1

   * - Size
     - Transistors
     - Cells
   * - nmos_w420n_l130n, pmos_w420n_l130n
     - 35, 28
     - all five
   * - nmos_w740n_l130n, pmos_w1000n_l130n, pmos_w1120n_l130n
     - 29, 14, 14
     - all five
   * - nmos_w550n_l130n, pmos_w840n_l130n
     - 8, 12
     - sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1
   * - nmos_w640n_l130n
     - 3
     - sg13g2_dfrbpq_2, sg13g2_dllrq_1
   * - pmos_w640n_l130n
     - 7
     - sg13g2_sdfbbp_1
   * - nmos_w1480n_l130n_ng2, pmos_w2240n_l130n_ng2
     - 1, 1
     - sg13g2_dfrbpq_2 (the Q driver)

A transistor with ng above 1 is a size of its own, with the suffix ``_ng2``, and the sweep keeps
its instance line exactly as the kit writes it. The kit reports weff of one finger and the current
of all of them: w = 1.48u with ng = 2 gives weff = 760 nm, the same as w = 740n, and twice the
current at every bias. The model's width is therefore ng times weff.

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
784 points per deck. The step is 25 mV at 1.2 V. A size whose transistors balance at a \|Vsb\| with
no level within 0.15 V gets a further body level there, rounded to the sweep's step, so that its
balance window (below) has points. Levels are taken in rising order of \|Vsb\|, and a level added
for one transistor serves the others within 0.15 V of it. Only the 420 nm devices need one. The
input pass gates of the flip-flops (XN4 of sg13g2_dfrbp_1, XN8 of sg13g2_sdfbbp_1) pass Db = VDD
into the transparent master in the slave phase, so both of their ends sit at VDD and nmos_w420n_l130n
gains a level at VDD at every corner. At ss the stacked devices of the feedback paths add 0.45 V to
it and 0.4275 V to pmos_w420n_l130n. The source is
grounded and a p-channel device is swept with negative gate and drain voltages and its body
positive. The sweep file therefore holds node voltages against ground, and ``id`` is the current
into the drain terminal (``-i(vd)``), negative for a conducting p-channel device.

The CV deck saves the operating-point outputs of the PSP instance inside the kit's wrapper during
the sweeps, for example ``save @n.x1.nsg13_lv_nmos[cgg]``. It records the 16 intrinsic
capacitances (cgg to cbb), cgsol, cgdol, cjs, cjd and vth, and the kit's effective geometry and
oxide (weff, leff and lp_tox). These follow PSP's own convention:
cxy = -dQx/dVy for x other than y, so cgs is positive and cds mostly negative, overlap and
junction capacitances are not part of the matrix, and vth of a p-channel device is reported as a
positive number. Values are printed with ``print`` under ``set numdgt=17``, because ``$&`` in an
``echo`` keeps only six digits. Each point is a block between ``point`` and ``point_end``. The
reader wants every point with exactly its names, on the sweep plan's grid to 1 nV, and the deck's
closing counts and ``sweep_end`` line, so an output that is garbled or cut short is an error.

What the model takes from the kit
---------------------------------

Three facts are read from the kit's operating-point output rather than fitted, because the
intrinsic model cannot tell them apart from the fitted parameters. The channel width and length
are PSP's own weff (times ng) and leff (760 nm by 71.2 nm for the 740 nm nmos, 390 nm by 150.8 nm
for the 420 nm pmos), and TOX is the kit's local value lp_tox (2.24 nm for the nmos, 1.97 nm for
the pmos). All three are the same at every bias and corner, and the reader refuses a sweep where
they change.

PSP takes its intrinsic charges over a geometry of its own. With Cox weff leff, the kit's cgg in
strong inversion would need an oxide of 3.6 nm for the nmos and 8.4 nm for the pmos. The charges of
our model are therefore taken over a charge length L_cv, chosen so that the model's cgg equals the
kit's at \|Vgs\| = VDD, \|Vds\| = 0.05 V and Vsb = 0 with the linearised fit of the same set of
points. The currents keep leff.

The fits
--------

``fit_currents`` adjusts a parameter vector with Eigen's Levenberg-Marquardt module to minimise the
relative current error (I_model - I_kit) / max(\|I_kit\|, floor), each squared error taken with
its point's weight. A fit that reaches its step or evaluation limit, meets a non-finite current or
lets a log-space parameter run off by more than a factor of 1e12 comes back unconverged and
without parameters, and the device file then says ``failed`` with the reason. Every parameter is
fitted as its logarithm, as the square root of its value (so that it can reach zero but never pass
it), or as itself.

.. list-table:: Fitted local parameters
   :header-rows: 1

   * - Parameter
     - Fixed start (n and p)
     - Fitted as
   * - VFB (n-equivalent for both polarities)
     - -0.9 V
     - value
   * - NSUB
     - 3e23 m^-3
     - logarithm
   * - MU0
     - 0.03 m^2/Vs (n), 0.01 m^2/Vs (p)
     - logarithm
   * - MUE
     - 1e-8 m/V
     - square root
   * - THESAT
     - 0.5 1/V
     - square root
   * - ALP (channel length modulation)
     - 0.01
     - square root
   * - CF (DIBL term of the lateral field gradient factor)
     - 0.05 1/V
     - square root
   * - AF (body-bias term of the same factor)
     - 0.1 1/V
     - square root

THEMU is held at 1.5, AX at 10, VP at 0.1 V, CS and RS at zero, and F0 at 1. Note that our MUE
multiplies the effective field in V/m, while the kit's PSP 103 source scales the field by 1e-8
first, so our 1e-8 m/V is a PSP MUE of 1. PSP 103's interface-state factor CT is not fitted.

Points with \|Vds\| below 1 mV are left out of everything, because the intrinsic current there is
exactly zero and the kit's is leakage. Both sets of points use a floor of 10 nA. The errors are
then reported over every remaining point, by region, with a floor of 1 pA: subthreshold below
-0.1 V of overdrive Vgs - Vth (by the kit's own vth at each point), moderate inversion from -0.1 V
to 0.2 V, strong inversion above.

.. list-table:: The two sets of fitted points
   :header-rows: 1

   * - Set
     - Points and weights
     - Start
     - Step limit
   * - strong
     - strong-inversion points, weight 1
     - fixed
     - 200 steps, 20,000 passes
   * - balance
     - strong-inversion points at weight 1 and the balance window at weight 4
     - the strong fit of the same path
     - 1000 steps, 50,000 passes

The balance window of a size is every grid point within 0.15 V of the balance \|Vgs\| and \|Vsb\|
of one of the size's transistors, in any cell and loop, so it is the union over the transistors.
A point that is both in strong inversion and in the window counts once, at weight 4, which doubles
its residual. The bias magnitudes have the device's polarity applied and take the source at the
end of lower n-equivalent potential, as on the sweep grid. For example, nmos_w740n_l130n at tt has
47 transistors over all cells and loops: the loop inverters near \|Vgs\| = VDD/2, switches held on
at VDD and devices held off near 0 V. Its window holds 390 of the sweep's points.

The balance fit starts from the strong fit of its own path. A square-root parameter that the
strong fit left below its fixed start keeps that start (MUE of the nmos ends near 1e-15 m/V),
because from zero the first step runs along the flat square root without bound. Started at the
strong fit's own MUE, nmos_w420n_l130n stopped after one step without moving.

Parameters held at zero
~~~~~~~~~~~~~~~~~~~~~~~

Most balance fits end with one to three square-root parameters at zero (MUE, ALP, CF, THESAT or
AF). Near zero the square root has almost no slope and its linear model is poor, so
Levenberg-Marquardt crawls towards the bound and spends most of its steps there. The balance fit
therefore holds such a parameter at zero. Every 10 steps, and whenever the solver stops, each free
square-root parameter is tried at zero with the others where they are. If the weighted error sum
is no higher there, the parameter is held at zero and the fit starts again from that point with
the rest. When the fit then converges, each held parameter is tried at 1e-6 of its start. If the
error sum falls, the minimum lies above the bound, so the parameter is freed again from that value
and the fit goes on. A parameter is held once and freed once at most, and the step limit counts
the steps of every stage. A held parameter is written to the device file as exactly 0, and the
command's output lists it (for example ``held at zero: mue alp cf``). The strong fits hold
nothing and are as before.

A minimum that lies above zero by less than half the trial value is missed, so a held parameter
can end a little short of its best. The unit tests show this limit with a made-up slope. In the
committed fits it does not matter. Over the 162 held parameters of the five corners, setting any
one of them alone to values from 1e-12 to 3 times its fixed start lowered the error sum by at most
1.2e-11 of itself, below the fit's own tolerance of 1e-10.

The restarted solver keeps the variable scales it has grown so far and the difference steps of
the first start. Given fresh scales from the Jacobian, a parameter near zero has almost no scale,
the first steps throw it far off and the solver stops on its step tolerance where it stands. In a
trial that did so, pmos_w2240n_l130n_ng2 at fs ended 0.14 % above its unheld error sum.

Without holding, 7 of the 110 balance fits reached their 1000 steps: both paths of nmos_w550n_l130n
at tt and sf, both of pmos_w2240n_l130n_ng2 at tt and the charge-sheet path of pmos_w640n_l130n at
sf. We traced the tt fits with a one-off driver program, not kept. nmos_w550n_l130n (linearised)
fell from an error norm of 8.33 to 2.4200 in 1000 steps and was still falling by 3e-4 of itself
every 50 steps. ALP wandered between 3e-9 and 4e-4 (the strong fit has 0.147), MUE fell below 1e-14
m/V, and CF crept down from 0.35 to 0.043 1/V while VFB, NSUB and AF moved along with it (-0.87 to
-1.10 V, 9.1e23 to 2.2e24 m^-3 and 0.31 to 0.55 1/V). Left to run, it reached its minimum of
2.416094 after 2120 steps, and after 1653 from the fixed start. The same fit with ALP held at zero
from the start took 36 steps, and with MUE, ALP and CF held it took 13, to the same minimum.
pmos_w2240n_l130n_ng2 had settled to 2e-8 of its error norm per 50 steps near 2.4472, while THESAT,
CF and MUE kept creeping towards zero. With CF held it converged in 42 steps to a slightly lower
sum.

No logarithmic parameter ran onto a plateau in these fits, and the windows of the transistors held
off played no part either. For nmos_w550n_l130n they hold 21 points with kit currents of 2 pA to 0.6
nA, well under the fit's 10 nA floor, which give 0.1 % of the final sum, and pmos_w2240n_l130n_ng2
has none. They matter more for pmos_w640n_l130n, whose window holds only transistors held off or
switched on. At sf its 21 points below 4 nA give 21 % of the final sum of the charge-sheet fit.

Over the five corners, no balance fit ends with a higher weighted error sum than it did without
holding, except by rounding (at most 3.3e-11 of the sum). The largest fall is 1.5 % of the sum, for
pmos_w1120n_l130n (charge sheet) at fs, whose unheld fit had stopped after 127 steps because the sum
no longer fell. The warm start still matters with holding. In trials at tt from the fixed start, the
fits took up to 129 steps against 33, and pmos_w1120n_l130n and pmos_w2240n_l130n_ng2 ended in other
minima with 2.6 to 5.7 times the error sum. The test every 10 steps costs one pass per free
square-root parameter, against 17 per step. Tests every 5, 10, 25, 50 and 100 steps took 53, 45, 58,
81 and 93 s of fit CPU at tt in those trials.

Overlap and junction capacitance are constants, fitted per set of points with that set's
linearised charges and shared by both of its paths. Each is the mean of the kit's total for its
pair less the model's intrinsic part (cgs + cgsol, cgd + cgdol, cbs + cjs and cbd + cjd), and each
path's file section gives the RMS and worst remainder with those constants.

Errors at the balance bias
--------------------------

Every transistor of a size is checked at its own balance, with the node voltages of the balance
file, in every cell and loop. For each of the four fits the file gives the relative error
(model - kit) / \|kit\| of the current into the drain, of gm (its derivative by vg) and of gds
(by vd). The kit's current into the drain is ids for an nmos and -ids for a pmos, because PSP
reports a conducting pmos' ids as positive. gm and gds of the balance file are already the
derivatives of the current into the drain for both polarities. The model's are central
differences over +-1 mV, the rule of ``smallsig::central_difference``. Note that the current of a
conducting pmos is negative, so a positive Id error there means the model conducts less than the
kit. gm and gds are positive for both polarities, and a positive error means the model's is larger.

Most transistors of a cell are not part of the loop's gain at the balance. Some are held off
(gm of 1e-15 to 1e-10 S) and some are switches held on with \|Vds\| near zero, whose gm is 1e-12
to 1e-11 S. Their relative errors run to hundreds or thousands of percent without mattering to
tau. The results
therefore give each size's worst twice: over all of its transistors, and over the transistors
with the gate on one of the loop's two nets (``loop_gate`` in the file), whose gm takes part in the
loop gain.

The device file
---------------

``models/C/devices.toml`` has one ``[[device]]`` table per size.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
   * - ``[[device]]``
     - id, channel, drawn w and l, ng, weff of one finger, leff, temperature, tox, the body
       levels swept, the SHA-256 of both decks
   * - ``[device.window]``
     - transistors of the size over all cells and loops, points in the window
   * - ``[device.strong]``, ``[device.balance]``
     - fitted points, ``leff_cv``, the ``extrinsic`` constants
   * - ``[device.REGION.PATH]``
     - start, steps, the eight parameters, RMS and worst error of the fitted points, errors by
       region, capacitance remainder, or ``failed`` with the reason
   * - ``[[device.bias]]``
     - cell, loop, instance, ``loop_gate``, \|Vgs\|, \|Vds\|, \|Vsb\|, the kit's Id, gm and gds,
       and per set and path the three relative errors

The reader, ``read_device_fits``, refuses a file with a missing set of points, path, parameter or
bias value, and a bias count that differs from the window's transistors. A failed path carries no
parameters and no bias errors. ``fitted_device(devices, id, region, path)`` gives the small-signal
stage its ``smallsig::FittedDevice``: the path's parameters for the current, the same at the
charge length for the charges, and the set's constant gate-source, gate-drain, source-bulk and
drain-bulk capacitances. It refuses a failed fit. ``size_id`` finds the size of a balance-file
transistor from its model and its w, l and ng.

Results
-------

The balance points were made on 2026-12-20 by ``make -j2 balance``. The device files were made
on the same day by ``circuitsettle devices --corner C --jobs 2`` for every corner, one corner after
another on two cores, with the ngspice results taken from the cache. The tables of
``doc/device_results.rst`` are generated from the committed files, and every figure below comes
from them or from the same run's output.

.. include:: device_results.rst

Every fit converged. The strong fits took 10 to 68 steps and the balance fits 8 to 54. 90 of the
110 balance fits hold at least one parameter at zero, most often CF (62 fits) and MUE (55), and 15
freed one or two of them again.

The window points pull the balance fits away from the strong ones. Over strong inversion their RMS
error grows from 1.1 to 3.5 % to 1.3 to 7.7 %, and their worst point lies 18 to 24 % off, where
the strong fits have 8.6 to 12 % (25 % at ff). Moderate inversion improves, to 5.5 to 68 % RMS
from 20 to 70 %, and subthreshold improves for some sizes, most at ss (26 to 72 % from 65 to
74 %). The parameters move a long way to follow the window. The balance fit of pmos_w1000n_l130n
at tt, for example, has THESAT 0.12 1/V where the strong fit has 1.58 1/V.

Where it matters, the balance fit does what it is for. Over the transistors with the gate on a loop
net, the current of the nmos is 4.6 to 16.5 % low with the strong fit at tt, 18.5 to 27.7 % at ss,
0.2 to 3.8 % at ff, 0.7 to 14 % at sf and 9.4 to 18.1 % at fs. With the balance fit it lies between
0.2 % low and 9.9 % high at every corner. The pmos current is within 7 % with both fits.

.. list-table:: gm error of the transistors with the gate on a loop net, both paths (%)
   :header-rows: 1

   * - Corner
     - nmos, strong
     - nmos, balance
     - pmos, strong
     - pmos, balance
   * - tt
     - 6.5 to 10.0
     - 0.5 to 7.1
     - 2.2 to 7.1
     - -8.0 to 3.2
   * - ss
     - -5.1 to -0.1
     - 4.4 to 8.3
     - 1.6 to 7.8
     - -4.8 to 5.2
   * - ff
     - 7.2 to 10.7
     - -1.5 to 6.6
     - -2.5 to 9.0
     - -8.6 to 6.1
   * - sf
     - 7.3 to 10.0
     - 0.2 to 5.5
     - 3.3 to 8.9
     - -5.9 to 1.5
   * - fs
     - 5.3 to 8.9
     - 1.5 to 7.8
     - 1.5 to 7.0
     - -8.2 to 4.6

gm improves less than the current, because the fit weighs currents and not their slopes. The
balance fit brings the worst gm of these transistors from 7.8 to 10.7 % down to 5.9 to 8.6 %, and
at ss it makes the nmos worse (from at most 5.1 % to 8.3 %). It still misses gm by more than 5 % for four
or five sizes at every corner, mostly nmos_w420n_l130n, nmos_w640n_l130n, nmos_w740n_l130n,
pmos_w1000n_l130n and pmos_w1120n_l130n, as listed in the results. gds is the weakest of the three.
With the balance fit it is 11 % low to 52 % high for the nmos and 34 % low to 18 % high for the
pmos.

Over all transistors, the worst errors at the balance bias run to tens, hundreds or thousands of
percent for most sizes. They belong to transistors held off, with a kit current down to 1e-20 A,
and to switches held on with \|Vds\| near zero. The kit's gm of the worst transistor is 1e-15 to
1e-10 S in most rows of the table. The Q drivers of sg13g2_dfrbpq_2 differ. The nmos
(nmos_w1480n_l130n_ng2) is on with Q low, and its gm is 3.5 to 9.4 % low with the strong fit and
2.3 to 7.2 % low with the balance fit. The pmos sits near its threshold (\|Vgs\| = 0.28 V at tt),
where the strong fit's gm is 37 to 74 % low and the balance fit's 12 % low to 31 % high (8.5 to
12.5 % high at tt).

The two paths agree with each other far better than either agrees with the kit. Their RMS errors
differ by at most 0.23 % in the strong fits and 0.20 % in the balance fits (sf). The charge length
comes out at 0.66 to 0.68 of leff for the nmos and 0.23 to 0.26 for the pmos in both sets.

Below threshold the model falls short of the kit with either fit. The kit's devices have 85 mV/dec
(nmos_w740n_l130n) and 89 mV/dec (pmos_w1000n_l130n) at tt and Vds = 0.05 V, while the fitted model
has about 71 mV/dec. The intrinsic model's slope comes from the depletion charge alone
(n = 1 + gamma / (2 sqrt(psi))), and the kit's PSP adds interface-trap charge and short-channel
charge sharing that the chapter's intrinsic equations leave out. The lateral field gradient factor
lowers the body effect and the threshold with Vds, but it cannot steepen one without the other.
MUE ends near zero in every fit: on these curves mobility reduction and velocity saturation bend
the current the same way, and THESAT carries both.

Wider strong fits were tried before the balance window, on 2026-12-20 with the same fitter and the
tt sweeps, through earlier versions of the devices command and one-off driver programs, none of them
kept. Fitted over every point, between 8 and 18 of the 18 fits failed in each variant tried (MUE,
THESAT, ALP and CF in log space or as square roots, with and without a first stage on VFB, NSUB and
MU0, floors of 1 pA and 10 nA), because the subthreshold errors, the largest at the start, steer
the whole fit.

Cost
----

.. list-table:: CPU of the run, per corner (s)
   :header-rows: 1

   * - Corner
     - ngspice (cached)
     - Fits
     - Fits without holding
     - Wall (two cores)
   * - tt
     - 44.1
     - 43.9
     - 413
     - 26 s
   * - ss
     - 43.7
     - 51.9
     - 208
     - 30 s
   * - ff
     - 31.2
     - 66.9
     - 193
     - 37 s
   * - sf
     - 48.5
     - 40.5
     - 562
     - 25 s
   * - fs
     - 38.3
     - 43.8
     - 214
     - 25 s

The ngspice figures are those the cache recorded when the decks were run. The fits without
holding are the same command on the same day with the balance fits as they were before, which
reproduced the earlier files exactly and took 4 min 31 s of wall time at tt and 5 min 16 s at sf.
Fit CPU varies by up to 40 % between runs on this shared machine (ss took 37.9 s and ff 51.4 s
in a run just before), so only the ratio is worth reading. A deck takes 0.51 to 1.22 s of CPU for
IV and 1.8 to 5.3 s for CV, and no size now needs more than 11 s for its four fits. The CI sample
builds the balance points at tt and rebuilds ``models/tt/devices.toml`` from an empty cache, for
signoff's ``[[rebuilt]]`` check against the committed file, so the fits are now a small part of
its time.
