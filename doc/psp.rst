Intrinsic PSP model
===================

``src/psp/`` is our C++ version of the intrinsic model in the PSP chapter (PSP: An advanced
surface-potential-based MOSFET model, Sections 2.1 to 2.4). It gives the drain current and the four
terminal charges of one device from its local parameters and node voltages, and it runs no ngspice.
The device fits and the small-signal stage call it through ``src/psp/model.h``:

.. code-block:: c++

   psp::Parameters nmos;                       // local parameters, SI units
   nmos.vfb = -0.9; nmos.nsub = 5e23; nmos.tox = 2e-9;
   double id = psp::drain_current(nmos, {1.2, 0.6, 0, 0}, psp::CurrentPath::linearised);
   psp::Charges q = psp::terminal_charges(nmos, {1.2, 0.6, 0, 0});

Every evaluation solves the surface-potential equation at the source and at the drain end, builds
the midpoint charges of the symmetric linearisation and derives the current and the charges from
them. Garbled input (a NaN bias, a negative NSUB, a TOX of zero, an AX below 2) and a solver that
does not converge throw ``psp::ModelError`` with a message that names the value.

Parameters
----------

The names are the chapter's, in lower case. All are local parameters at the device temperature, so
nothing is scaled with temperature except phiT and the intrinsic density.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Default
     - Meaning
   * - ``channel``
     -
     - n
     - n or p
   * - ``temperature``
     - K
     - 300.15
     - device temperature
   * - ``width``, ``length``
     - m
     - 1e-6
     - W, L
   * - ``vfb``
     - V
     - -0.9
     - flat-band voltage of the n-equivalent device
   * - ``nsub``
     - m^-3
     - 5e23
     - substrate doping
   * - ``tox``
     - m
     - 2e-9
     - oxide thickness (relative permittivity 3.9)
   * - ``mu0``, ``mux``
     - m^2/Vs, 1
     - 0.05, 1
     - low-field mobility and the non-universality factor of Eq. (15)
   * - ``mue``, ``themu``
     - m/V, 1
     - 0, 1.5
     - surface roughness and phonon term (MUE Eeff)^THEMU, Eeff in V/m
   * - ``cs``
     - 1
     - 0
     - Coulomb scattering
   * - ``rs``
     - ohm
     - 0
     - series resistance of Eq. (17)
   * - ``thesat``
     - 1/V
     - 0
     - velocity saturation
   * - ``ax``
     - 1
     - 3
     - smoothness of Eq. (22), at least 2
   * - ``alp``, ``vp``
     - 1, V
     - 0, 0.05
     - channel length modulation
   * - ``f0``, ``af``, ``bf``, ``cf``
     - 1, 1/V, 1/V, 1/V
     - 1, 0, 0, 0
     - lateral field gradient factor (F0, Af, Bf, Cf of Eqs. (6) and (7))

The defaults are the device of the chapter's Fig. 3 with every short-channel effect off. Silicon
permittivity is 11.8 eps0 as in the kit's PSP 103 source. The intrinsic density follows the usual
Nc = 2.86e25 m^-3, Nv = 3.10e25 m^-3 (both scaled with T^1.5) and Eg(T) = 1.17 - 4.73e-4 T^2 / (T +
636) eV, which gives 1.07e16 m^-3 at 300 K.

Sign convention
---------------

A p device is computed as the n device it mirrors. Its node voltages are negated, ``vfb`` is taken
as given (the kit's PSP 103 source does the same), and the current and charges are negated on the
way out. The current is the current into the drain terminal, so it is positive for an n device with
vd > vs and negative for a p device with vd < vs. Inside, the terminal at the lower potential is
always the source. Swapping drain and source of a device therefore runs the same arithmetic and
returns exactly the negated current, with QS and QD exchanged. Only two pieces depend on the type:
eta in Eq. (16) (1/2 for electrons, 1/3 for holes) and the velocity saturation of holes, for which
(theta_sat dpsi)^2 is divided by 1 + theta_sat dpsi as the chapter says after Eq. (21).

Surface potential
-----------------

Eq. (3) is solved in units of phiT, with x = psi/phiT and xg = (VGB - VFB)/phiT:

    (xg - x)^2 = G^2 [exp(-x) + x - 1 + exp(-(2 phiF + V)/phiT) (exp(x) - m(x))]

where G = gamma / sqrt(phiT). The chapter's Eq. (4) is broken in the extracted text. We read the
exact form from the kit's PSP 103 source, m(x) = 1 + x + x^2 / (2 + x^2). Near x = 0 both brackets
lose their digits to cancellation, so they are summed as exp(x) - 1 - x - x^2/2 by series below |x|
= 1 and the remaining terms are added in closed form.

The two solvers share this residual:

* Newton starts from our explicit estimate and takes steps until a step is below 1e-15 V plus four
  rounding units of psi. It allows 12 steps (``kNewtonLimit``) and throws if it has not converged
  by then. A step that would leave [0, VGB - VFB] is replaced by half the way to the bound.
* Bisection halves [0, VGB - VFB] until it is 1e-15 V wide or no double lies inside, with a count
  of 200 halvings (``kBisectionLimit``). The bracket holds the root because the residual is xg^2 > 0
  at x = 0 and -G^2 (P + D) at x = xg. The well-conditioned m(u) keeps P + D positive there, and the
  solver checks the two signs rather than assuming them, so a bias where they agree (possible only
  for channel voltages far below -2 phiF) is refused with an error.

Our explicit start is our own and is much cruder than the chapter's approximation. In depletion and
inversion it takes the smaller of the depletion solution and a strong-inversion estimate (three
fixed-point passes on exp(x - xn) = ((xg - x)^2 - G^2 (x - 1)) / G^2), rounded off by half a phiT
where the two cross. In accumulation it takes the smaller of the small-signal solution and two
fixed-point passes of the mirrored equation. The measured errors are in the claims below. Newton
makes up for the crude start in at most 5 steps on the claims grid.

Drain current
-------------

With dpsi = psi_sd - psi_ss and psi_m their mean, the linearised path follows Eqs. (9) to (20):

    IDS = MU0 mux / (Gmob GdL) * W/L * (qim + alpha phiT) * dpsi / Gvsat

Gmob is the denominator of Eq. (15) with Eqs. (16) and (17), GdL the channel length modulation
factor and Gvsat Eq. (20) with theta_sat = THESAT / (Gmob GdL). qim is not taken as qg - qb at the
midpoint, which cancels badly in weak inversion. Instead the bracket D of Eq. (3) is carried to the
midpoint from its two end values and its curvature, and qim = G^2 Dm / (qgm + qbm). alpha is -dqi/dpsi
of the charge-sheet model at psi_m. In accumulation (VGB < VFB) the drain end is set equal to the
source end, which m(u) allows without a kink, so the current is zero there.

The charge-sheet path is Brews' closed form between the same two surface potentials, divided by
the same Gmob, GdL and Gvsat as the linearised path, so that the device fits of the two paths
differ only in how the channel charge is integrated. With those effects off it is the original
charge-sheet current, the reference for the linearisation. psi - phiT under its
square roots is replaced by phiT (x - 1 + exp(-x)), which differs by exp(-x) in inversion and keeps
the form defined down to flat band.

Where the chapter is silent we chose our own forms. None of them was fitted to anything.

.. list-table::
   :header-rows: 1

   * - Piece
     - Our form
     - Why
   * - Vdsat
     - dIDS/d(dpsi) = 0 of Eq. (19) with qim = qis - alpha dpsi/2 gives dpsi (1 + sqrt(1 + 2
       theta_sat^2 dpsi^2)) = 2 qis*/alpha, with theta_sat from the mobility factor at the source,
       solved by five Newton steps on a quartic. The result is
       bounded below pinch-off by a smooth minimum, and Vdsat = dpsi - phiT ln(Dd/Ds) converts it
       to a voltage.
     - The chapter only says that Vdsat comes from dIDS/d(dpsi) = 0. The conversion is exact for
       the parabolic part of Eq. (3).
   * - VDSE
     - Eq. (22) as printed, always on, with Vdsat from the row above
     - The drain-end surface potential is solved at VSB + VDSE. Both current paths use it.
   * - CLM
     - dL = ALP ln((1 + (VDS - dpsi)/VP) / (1 + (VDSE - dpsi)/VP)), GdL = 1/(1 + dL + dL^2),
       dividing L
     - read from the kit's PSP 103 source, the chapter only cites its origin
   * - Lateral factor
     - f = F0 / (1 + Af phiT ln(1 + exp(Vm/phiT)) + Cf (sqrt(VDS^2 + phiT^2) - phiT)) + Bf psi_f,
       NSUB scaled by f everywhere. Vm is the mean channel voltage and psi_f the surface potential
       there with f = 1, solved only when Bf is not zero.
     - Eq. (7) leaves FSB, FDIBL and psi_f open. These choices keep f0 positive and are even in VDS,
       so Gummel symmetry holds. A bias where f falls to zero throws.
   * - p-channel Vdsat
     - theta_sat divided by sqrt(1 + theta_sat qis*/alpha) before the quartic
     - the chapter's substitution needs dpsi, which is not known yet

Intrinsic charges
-----------------

The charges follow Eqs. (24) to (32) with H = qim* / (alpha' Gvsat). Per unit area and over Cox:

    QG = qgm + dpsi^2 / (12 H)
    QI = qim + alpha dpsi^2 / (12 H)
    QD = qim/2 - alpha dpsi/12 (1 - dpsi/(2H) - dpsi^2/(20 H^2))

with QS = QI - QD and QB = QG - QI, so the four terminal charges sum to zero to rounding. CLM is
left out of the charges.

The extracted text of Eq. (30) reads "qim/2 + alpha dpsi/12 (...)". The minus sign is restored, as
in the kit's PSP 103 source. It was checked two ways. The Ward-Dutton integral of Eq. (26) over the
linearised profile of Eq. (27), done by the trapezoidal rule, matches the restored form to 3e-9 and
misses the printed form by 2.7 % to 47 % (the unit test ``PspCharges.WardDuttonAgainstProfile``
and claim (c) below). Against the charge-sheet model integrated along the channel the restored form
is within 0.13 % on the same grid (claim (c)).

The chapter's claims recomputed
-------------------------------

``build/circuitsettle psp-claims`` prints the figures below. They were taken from the run of
``taskset -c 0 build/circuitsettle psp-claims`` on 2026-12-20 at 08:00:55 UTC (commit bf6c32c), which
took 0.12 s. The command runs in ``make check`` after the unit tests. It prints figures, never pass
marks. The charge-sheet path later took the linearised path's mobility, CLM and velocity saturation
factors, which are all 1 in these claims, and ``build/circuitsettle psp-claims`` at commit 10a5453
printed the same figures (a) to (c) again.

(a) Linearised over charge-sheet current. Both paths share the surface potentials, with NSUB =
5e23 m^-3, tox = 2 nm, mu = 0.05 m^2/Vs, W/L = 1, VBS = 0, VDS from 0.05 to 2 V by 0.05 V and the
default AX of 3.

.. list-table::
   :header-rows: 1

   * - Conditions
     - VGS (V)
     - Ratio, least
     - Ratio, greatest
   * - Fig. 3, VFB = -0.9 V
     - 0.5
     - 0.999648
     - 0.999975
   * - Fig. 3, VFB = -0.9 V
     - 1.0
     - 0.998785
     - 0.999991
   * - Fig. 3, VFB = -0.9 V
     - 1.5
     - 0.998323
     - 0.999995
   * - Fig. 3, VFB = -0.9 V
     - 2.0
     - 0.998195
     - 0.999997
   * - Fig. 4, VFB = -0.8 V
     - 0 to 2 by 0.25
     - 0.998199 (VGS = 2 V, VDS = 2 V)
     - 1.000000 (to six digits, VGS = 0 V)

The gap we measure is at most 0.18 %, well inside the chapter's 1 to 2 %.

(b) Surface potential against bisection, over VGB from -1 to 3 V by 0.02 V and V = -0.6, -0.4,
-0.2, 0, 0.5, 1 and 2 V (1407 points per device). The first device is the one of Fig. 3. The second
(NSUB = 1e23 m^-3, tox = 5 nm) is our own choice, to vary the body factor.

.. list-table::
   :header-rows: 1

   * - Largest error
     - Fig. 3 device
     - Second device
   * - explicit start
     - 38.7 mV (VGB 2.46 V, V 2 V)
     - 29.9 mV (VGB 1.32 V, V 1 V)
   * - after one Newton step
     - 0.98 mV
     - 1.06 mV
   * - after two Newton steps
     - 2.9 uV
     - 4.0 uV
   * - converged Newton
     - 6.7e-16 V
     - 6.7e-16 V
   * - Newton steps, greatest
     - 5 (VGB -0.42 V, V -0.6 V)
     - 5 (VGB -0.52 V, V -0.6 V)
   * - bisection halvings, greatest
     - 53
     - 53

No bias needed Newton's last allowed step, no bisection met its count and no Newton solve failed.
The least counts are 0 at the grid point VGB = VFB, where both solvers return 0 at once. The
chapter's approximation is better than 1 nV by itself. Ours is tens of millivolts off and still 3 to
4 uV off after two Newton steps, so it is far cruder, and the Newton steps that follow carry the
accuracy.

(c) Ward-Dutton charges over the charge-sheet channel charge integrated along the channel (20000
trapezoids in psi, the position of each potential from Eq. (8)), minus 1. The conditions are those
of Fig. 7 (NSUB = 5e23 m^-3, tox = 2.5 nm, VFB = -0.8 V, VBS = 0), with VGS from 0.5 to 2 V by 0.25
V and VDS = 0.1, 0.5, 1 and 2 V (28 points).

.. list-table::
   :header-rows: 1

   * - Charge
     - Least
     - Greatest
   * - QG
     - -4.4e-5
     - 4.3e-5
   * - QD
     - -1.26e-3 (VGS 2 V, VDS 2 V)
     - -1.9e-5
   * - QS
     - -2.44e-3 (VGS 2 V, VDS 2 V)
     - -1.9e-5
   * - QB
     - 1.2e-5
     - 5.30e-3 (VGS 2 V, VDS 2 V)
   * - QD, Eq. (30) sign as printed
     - 2.7e-2
     - 0.47
   * - QD over the Eq. (27) profile integrated
     - 1.7e-10
     - 2.8e-9

QB shows the largest gap because it is the difference QG - QI, and QI is 0.2 % low in saturation.

Benchmark
---------

``build/circuitsettle psp-benchmark --count N`` solves a fixed list of 1407 surface-potential
equations (the Fig. 3 device over the grid of claim (b)) N times with each solver, then calls
``drain_current`` N times over 441 biases (VGS and VDS from 0 to 2 V by 0.1 V). There is no time
limit. It is not part of ``make check``.

Two runs of ``taskset -c 0 build/circuitsettle psp-benchmark --count 100`` on 2026-12-20 at 08:00:55
UTC (commit bf6c32c, core 0, while another job held cores 2 to 7) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - First run
     - Second run
   * - start and Newton, per second
     - 0.99e6
     - 1.10e6
   * - bisection, per second
     - 0.17e6
     - 0.18e6
   * - ratio
     - 5.7
     - 6.0
   * - ``drain_current``, calls per second
     - 0.22e6
     - 0.26e6

The machine was shared, so the figures are noisy, by about 10 % between the two runs.

Tests
-----

``tests/test_psp.cpp`` holds the unit tests. The depletion case compares both solvers with the
closed form of Eq. (3) without its exponential terms, a quadratic in sqrt(psi - phiT), worked in the
test. The charge-sheet current is compared with Brews' formula worked in the test from two
bisection potentials, to 1e-6, and the linearised current with it to 2 %.

Limits
------

* |VGB - VFB| and every channel voltage must stay within 500 phiT (12.9 V at 300 K) so that the
  exponentials stay finite. Beyond that the model throws.
* At a drain-source voltage of a few nV, dpsi is the difference of two surface potentials of
  about 1 V and keeps only about 8 significant digits. The kit's PSP 103 source has a special
  expansion there, which we do not have.
* Quantum-mechanical and poly-depletion corrections, the bias-dependent body factor, the extrinsic
  model and the NQS model of the chapter are not built.
