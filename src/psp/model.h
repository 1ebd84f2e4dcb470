#pragma once

#include <stdexcept>

namespace circuitsettle::psp {

// Garbled input or a solver that did not converge
struct ModelError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Channel { n, p };

// Local parameters in SI units under the PSP chapter's names. vfb is given for the n-equivalent
// device, as in the kit's PSP 103 source, so an n and a p device with the same parameters are mirror
// images of each other.
struct Parameters {
  Channel channel = Channel::n;
  double temperature = 300.15;  // K
  double width = 1e-6, length = 1e-6;  // m

  // surface potential
  double vfb = -0.9;   // V
  double nsub = 5e23;  // m^-3
  double tox = 2e-9;   // m

  // mobility, series resistance, velocity saturation
  double mu0 = 5e-2;   // m^2/Vs
  double mux = 1.0;
  double mue = 0.0;    // m/V
  double themu = 1.5;
  double cs = 0.0;
  double rs = 0.0;     // ohm
  double thesat = 0.0; // 1/V
  double ax = 3.0;

  // channel length modulation
  double alp = 0.0;
  double vp = 0.05;    // V

  // lateral field gradient factor
  double f0 = 1.0;
  double af = 0.0;     // 1/V
  double bf = 0.0;     // 1/V
  double cf = 0.0;     // 1/V
};

struct Terminals {
  double vg = 0, vd = 0, vs = 0, vb = 0;  // node voltages, V
};

enum class CurrentPath { linearised, charge_sheet };

// Current into the drain terminal, A
double drain_current(const Parameters& parameters, const Terminals& terminals, CurrentPath path);

struct Charges {
  double qg = 0, qd = 0, qs = 0, qb = 0;  // terminal charges, C
};

Charges terminal_charges(const Parameters& parameters, const Terminals& terminals);

// Everything one evaluation works out, in the n-equivalent frame with the terminal of lower
// potential as source. Potentials in V, charge densities normalised to Cox * phiT.
struct OperatingPoint {
  bool swapped = false;
  double thermal = 0, cox = 0, body_factor = 0, lateral_factor = 1;
  double gate = 0;  // VGB - VFB
  double vds = 0, vdsat = 0, vdse = 0;
  double psi_source = 0, psi_drain = 0;
  double qim = 0, qbm = 0, alpha = 0;
  double mobility_factor = 1, clm_factor = 1, gvsat = 1, h = 0;
  double current_linearised = 0, current_charge_sheet = 0;  // A, n-equivalent and unswapped
  double qg = 0, qi = 0, qd = 0, qs = 0, qb = 0;            // per unit area, normalised
};

OperatingPoint operating_point(const Parameters& parameters, const Terminals& terminals);

// Terminal charges per unit area along the channel by the trapezoidal rule, normalised like
// OperatingPoint: the charge-sheet model's own position of every potential, or the profile of
// Eq. (27) for the linearised qi. Both need psi_drain > psi_source.
struct ChannelCharges {
  double qg = 0, qi = 0, qd = 0, qs = 0, qb = 0;
};

ChannelCharges integrate_charge_sheet(const OperatingPoint& point, int intervals);
ChannelCharges integrate_linearised(const OperatingPoint& point, int intervals);

// Surface-potential equation of one bias, in the n-equivalent frame
struct SurfaceEquation {
  double sign = 1;         // -1 for a p device
  double gate = 0;         // VGB - VFB, V
  double channel = 0;      // V
  double body_factor = 0;  // gamma, V^0.5
  double phi_b = 0;        // 2 phiF, V
  double thermal = 0;      // phiT, V
};

// vgb and channel are the device's own voltages, so negative in inversion for a p device
SurfaceEquation surface_equation(const Parameters& parameters, double vgb, double channel);

// Potentials below are the device's own, V
double surface_residual(const SurfaceEquation& equation, double psi);
double explicit_start(const SurfaceEquation& equation);
double newton_steps(const SurfaceEquation& equation, double start, int steps);

struct Solution {
  double psi = 0;
  int steps = 0;  // Newton steps or halvings taken
};

constexpr int kNewtonLimit = 12;
constexpr int kBisectionLimit = 200;
constexpr double kBisectionWidth = 1e-15;  // V

Solution solve_newton(const SurfaceEquation& equation, int max_steps = kNewtonLimit);
Solution solve_bisection(const SurfaceEquation& equation, int max_halvings = kBisectionLimit);

// Physical constants and the silicon intrinsic density
constexpr double kCharge = 1.602176634e-19;      // C
constexpr double kBoltzmann = 1.380649e-23;      // J/K
constexpr double kVacuum = 8.8541878128e-12;     // F/m
constexpr double kSilicon = 11.8 * kVacuum;
constexpr double kOxide = 3.9 * kVacuum;
double intrinsic_density(double temperature);    // m^-3

}  // namespace circuitsettle::psp
