Device fits
===========

The small-signal stage needs our intrinsic PSP model (``doc/psp.rst``) for every transistor of
every storage loop, so its local parameters are fitted to ngspice sweeps of the kit's sg13_lv_nmos
and sg13_lv_pmos at every corner. ``circuitsettle devices --corner C`` does the whole job for one
corner: it lists the loop devices, sweeps each one, fits it twice (once with the
symmetric-linearised current and once with the charge-sheet current) and writes
``models/C/devices.toml``. ``make devices`` runs all five corners, ``make results`` writes the error
tables of ``doc/device_results.rst`` from the committed files, and ``make plots`` draws fitted against
kit curves into ``build/plots/`` with ``scripts/plot_devices.py``.

Loop devices and sweeps
-----------------------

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
capacitances (cgg to cbb), cgsol, cgdol, cjs, cjd and vth, and the kit's effective geometry and
oxide (weff, leff and lp_tox). These follow PSP's own convention:
cxy = -dQx/dVy for x other than y, so cgs is positive and cds mostly negative, overlap and
junction capacitances are not part of the matrix, and vth of a p-channel device is reported as a
positive number. Values are printed with ``print`` under ``set numdgt=17``, because ``$&`` in an
``echo`` keeps only six digits. Each point is a block between ``point`` and ``point_end``. The
reader wants every point with exactly its names, on the sweep plan's grid to 1 nV, and the deck's closing
counts and ``sweep_end`` line, so an output that is garbled or cut short is an error.

What the model takes from the kit
---------------------------------

Three facts are read from the kit's operating-point output rather than fitted, because the
intrinsic model cannot tell them apart from the fitted parameters. The channel width and length
are PSP's own weff and leff (760 nm by 71.2 nm for the 740 nm nmos, 390 nm by 150.8 nm for the
420 nm pmos), and TOX is the kit's local value lp_tox (2.24 nm for the nmos, 1.97 nm for the pmos).
All three are the same at every bias and corner, and the reader refuses a sweep where they change.

PSP takes its intrinsic charges over a geometry of its own. With Cox weff leff, the kit's cgg in
strong inversion would need an oxide of 3.6 nm for the nmos and 8.4 nm for the pmos. The charges of
our model are therefore taken over a charge length L_cv, chosen so that the model's cgg equals the
kit's at \|Vgs\| = VDD, \|Vds\| = 0.05 V and Vsb = 0. L_cv/leff comes out at 0.66 to 0.68 for the
nmos and 0.24 to 0.26 for the pmos at every corner. The currents keep leff.

The fit
-------

``fit_currents`` adjusts a parameter vector with Eigen's Levenberg-Marquardt module to minimise the
relative current error (I_model - I_kit) / max(\|I_kit\|, floor), from a fixed start and with at
most 200 steps and 20,000 passes of the model over the points. A fit that reaches either limit,
meets a non-finite current or lets a log-space parameter run off by more than a factor of 1e12
comes back unconverged and without parameters, and the device file then says ``failed`` with the
reason. Every parameter is fitted as its logarithm, as the square root of its value (so that it
can reach zero but never pass it), or as itself.

.. list-table:: Fitted local parameters
   :header-rows: 1

   * - Parameter
     - Start (n and p)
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
first, so our 1e-8 m/V is a PSP MUE of 1.

The fit runs on the strong-inversion points only, those with an overdrive Vgs - Vth above 0.2 V by
the kit's own vth at each point, with a floor of 10 nA. Points with \|Vds\| below 1 mV are left out
of everything, because the intrinsic current there is exactly zero and the kit's is leakage. The
errors are then reported over every remaining point, by region, with a floor of 1 pA: subthreshold
below -0.1 V of overdrive, moderate inversion from -0.1 V to 0.2 V, strong inversion above.

Wider fits were tried first, on 2026-12-20 with the same fitter and the tt sweeps, through earlier
versions of the devices command and one-off driver programs, none of them kept. Fitted over every
point, between 8 and 18 of the 18 fits failed in each variant tried (MUE, THESAT, ALP and CF in log
space or as square roots, with and without a first stage on VFB, NSUB and MU0, floors of 1 pA and 10
nA). In log space one of them ran off towards zero, and as square roots the fits met their 200
steps, because the subthreshold errors, the largest at the start, steer the whole fit. Started from
the strong-inversion result and fitted over moderate and strong inversion, pmos_w420n_l130n traded
its strong-inversion current for the kit's threshold region (THESAT from 1.66 to 1.7e-4 1/V, MU0
from 0.0113 to 0.0076 m^2/Vs, worst error 39 %), and nmos_w740n_l130n did not settle within 200
steps. Fitted over strong inversion alone, all 90 fits of ``make devices`` converge in 14 to 68
steps from the same start.

Overlap and junction capacitance are constants, fitted once per device with the linearised fit's
charges and shared by both paths. Each is the mean of the kit's total for its pair less the
model's intrinsic part (cgs + cgsol, cgd + cgdol, cbs + cjs and cbd + cjd), and each path's file
section gives the RMS and worst remainder with those constants.

Results
-------

``make devices`` on 2026-12-20 (five corners as five jobs on the 8-core machine, 1 min 14 s wall)
fitted all 9 devices at all 5 corners, and every one of the 90 fits converged. The tables of
``doc/device_results.rst`` are generated from the committed files.

.. include:: device_results.rst

In strong inversion the model follows the kit to 1.1 to 2.6 % RMS, with the worst point 3.4 to
18.5 % off. The worst device is nmos_w420n_l130n at every corner (18.5 % at ff), at the corner of
the output curves where Vgs and Vds are both highest. Below threshold the model falls well short
of the kit: 20 to 67 % RMS in moderate inversion and 65 to 96 % in subthreshold, where the model's
current is too low.

The reason is the subthreshold slope. The kit's devices have 85 mV/dec (nmos_w740n_l130n) and
89 mV/dec (pmos_w1000n_l130n) at tt and Vds = 0.05 V, while the fitted model has about 71 mV/dec.
The intrinsic model's slope comes from the depletion charge alone (n = 1 + gamma / (2 sqrt(psi))),
and the kit's PSP adds interface-trap charge and short-channel charge sharing that the chapter's
intrinsic equations leave out. The lateral field gradient factor lowers the body effect and the
threshold with Vds, but it cannot steepen one without the other, so a fit that matches the
strong-inversion current puts the model's threshold too high and its subthreshold current too low.
MUE ends near zero in every fit: on these curves mobility reduction and velocity saturation bend
the current the same way, and THESAT (1.6 to 2.0 1/V at tt) carries both.

Where the storage loops balance, about \|Vgs\| = \|Vds\| = VDD/2, the model is close to the kit for
the pmos (0.0 to 7.1 % low over the corners) and at ff, but the nmos is 6 to 7 % low at fs, 11 to
12 % at tt, 18 % at sf and 22 to 23 % at ss (from ``build/devices/C/ID.fit.csv`` of the same run, transfer
curve at Vds = VDD/2 and Vsb = 0). The small-signal stage will carry those errors into its fitted
tau estimates.

The two paths agree with each other far better than either agrees with the kit. Their RMS errors
differ by at most 0.23 % (ff) and by 0.10 % or less at the other corners, in every region. This is
the same size as the gap that ``circuitsettle psp-claims`` recomputed for the chapter's Figs. 3
and 4 (at most 0.18 %, where the chapter reports 1 to 2 %), so the linearisation costs nothing
measurable against the kit.

Cost
----

Measured in the same run, a deck took 0.66 to 1.04 s of CPU for IV and 2.2 to 3.4 s for CV, so a
corner's nine devices take 32 to 35 s in ngspice. Both fits of one device took 0.8 to 6.2 s of CPU,
and 90 s for the 36 devices of ss, ff, sf and fs. The CI sample rebuilds ``models/tt/devices.toml``
from an empty cache and signoff's ``[[rebuilt]]`` check compares it with the committed file, so all
nine sizes are rebuilt at tt rather than only the five of the two sample cells, which costs about a
minute.
