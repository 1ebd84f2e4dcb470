#include "psp/model.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <utility>

namespace circuitsettle::psp {

namespace {

constexpr double kEpsilon = std::numeric_limits<double>::epsilon();
const double kSqrt2 = std::sqrt(2.0);

// Bias range kept well inside exp() of a double
constexpr double kMaxNormalised = 500.0;

std::string number(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

void require(bool condition, const std::string& name, double value, const char* rule) {
  if (!condition) throw ModelError("PSP " + name + " " + rule + ", got " + number(value));
}

void check_parameters(const Parameters& p) {
  auto positive = [](double v) { return std::isfinite(v) && v > 0; };
  auto non_negative = [](double v) { return std::isfinite(v) && v >= 0; };
  const char* must_be_positive = "must be positive and finite";
  const char* must_not_be_negative = "must be finite and not negative";
  require(positive(p.temperature), "temperature", p.temperature, must_be_positive);
  require(positive(p.width), "width", p.width, must_be_positive);
  require(positive(p.length), "length", p.length, must_be_positive);
  require(std::isfinite(p.vfb), "vfb", p.vfb, "must be finite");
  require(positive(p.nsub), "nsub", p.nsub, must_be_positive);
  require(positive(p.tox), "tox", p.tox, must_be_positive);
  require(positive(p.mu0), "mu0", p.mu0, must_be_positive);
  require(positive(p.mux), "mux", p.mux, must_be_positive);
  require(non_negative(p.mue), "mue", p.mue, must_not_be_negative);
  require(positive(p.themu), "themu", p.themu, must_be_positive);
  require(non_negative(p.cs), "cs", p.cs, must_not_be_negative);
  require(non_negative(p.rs), "rs", p.rs, must_not_be_negative);
  require(non_negative(p.thesat), "thesat", p.thesat, must_not_be_negative);
  require(std::isfinite(p.ax) && p.ax >= 2, "ax", p.ax, "must be finite and at least 2");
  require(non_negative(p.alp), "alp", p.alp, must_not_be_negative);
  require(positive(p.vp), "vp", p.vp, must_be_positive);
  require(positive(p.f0), "f0", p.f0, must_be_positive);
  require(non_negative(p.af), "af", p.af, must_not_be_negative);
  require(std::isfinite(p.bf), "bf", p.bf, "must be finite");
  require(non_negative(p.cf), "cf", p.cf, must_not_be_negative);
}

void check_bias(const Terminals& t) {
  for (auto [name, value] : {std::pair{"vg", t.vg}, {"vd", t.vd}, {"vs", t.vs}, {"vb", t.vb}})
    require(std::isfinite(value), std::string("terminal voltage ") + name, value, "must be finite");
}

// exp(x) - 1 - x - x^2/2 without cancellation near zero
double exp_tail(double x) {
  if (std::abs(x) >= 1) return std::expm1(x) - x - 0.5 * x * x;
  double term = x * x * x / 6, sum = 0;
  for (int k = 4; k <= 22; ++k) {
    sum += term;
    term *= x / k;
  }
  return sum;
}

// Equation (3) in units of phiT: (xg - x)^2 = gf^2 (P(x) + D(x))
struct Normalised {
  double xg = 0, gf = 0, gf2 = 0, xn = 0;
};

// exp(-x) + x - 1
double p_term(double x) {
  if (std::abs(x) < 1) return 0.5 * x * x + exp_tail(-x);
  return std::expm1(-x) + x;
}

// exp(-xn) (exp(x) - m(x)) with m(x) = 1 + x + x^2 / (2 + x^2)
double d_term(double x, double xn) {
  double x2 = x * x;
  if (std::abs(x) < 1) return std::exp(-xn) * (exp_tail(x) + 0.5 * x2 * x2 / (2 + x2));
  return std::exp(x - xn) - std::exp(-xn) * (1 + x + x2 / (2 + x2));
}

double residual(const Normalised& e, double x) {
  double oxide = e.xg - x;
  return oxide * oxide - e.gf2 * (p_term(x) + d_term(x, e.xn));
}

double slope(const Normalised& e, double x) {
  double x2 = x * x;
  double p_slope = -std::expm1(-x);
  double d_slope = std::exp(x - e.xn) - std::exp(-e.xn) * (1 + 4 * x / ((2 + x2) * (2 + x2)));
  return -2 * (e.xg - x) - e.gf2 * (p_slope + d_slope);
}

// The charge-sheet depletion charge sign(x) sqrt(P(x)), in units of gf
double signed_root(double x) {
  double root = std::sqrt(std::max(p_term(x), 0.0));
  return x < 0 ? -root : root;
}

// Linearisation coefficient -dqi/dpsi over Cox; the ratio is 0/0 at flat band
double alpha_of(double x, double gf) {
  double ratio = std::abs(x) < 1e-6 ? kSqrt2 * (1 - x / 3) : -std::expm1(-x) / signed_root(x);
  return 1 + 0.5 * gf * ratio;
}

Normalised normalise(const SurfaceEquation& e) {
  Normalised n;
  n.xg = e.gate / e.thermal;
  n.gf = e.body_factor / std::sqrt(e.thermal);
  n.gf2 = n.gf * n.gf;
  n.xn = (e.phi_b + e.channel) / e.thermal;
  return n;
}

std::string where(const SurfaceEquation& e) {
  return "VGB - VFB = " + number(e.sign * e.gate) + " V, V = " + number(e.sign * e.channel) + " V";
}

double start_normalised(const Normalised& e) {
  if (e.xg == 0) return 0;

  if (e.xg > 0) {
    double small_signal = e.xg / (1 + e.gf / kSqrt2);
    double w = -std::expm1(-small_signal);
    double depletion = e.xg + 0.5 * e.gf2 - e.gf * std::sqrt(std::max(e.xg + 0.25 * e.gf2 - w, 0.0));

    // Strong inversion: exp(x - xn) = ((xg - x)^2 - gf^2 (x - 1)) / gf^2, two fixed-point passes
    auto excess = [&](double x) {
      double oxide = e.xg - x;
      return std::max(oxide * oxide - e.gf2 * (x - 1), 0.0) / e.gf2;
    };
    double above = e.xn + std::log1p(excess(e.xn));
    double below = e.xn + std::log1p(excess(std::min(above, depletion)));
    double inversion = e.xn + std::log1p(excess(std::min(0.5 * (above + below), depletion)));
    // Both asymptotes lie above the root where they cross, so the minimum is rounded off, by half a phiT where they meet
    double gap = depletion - inversion;
    return std::clamp(0.5 * (depletion + inversion - std::sqrt(gap * gap + 1)), 0.0, e.xg);
  }

  // Accumulation, mirrored: exp(y) = 1 + y + (yg - y)^2 / gf^2
  double yg = -e.xg;
  double small_signal = yg / (1 + e.gf / kSqrt2);
  double y = small_signal;
  for (int pass = 0; pass < 2; ++pass) {
    double oxide = yg - y;
    y = std::log1p(y + oxide * oxide / e.gf2);
  }
  return -std::clamp(std::min(small_signal, y), 0.0, yg);
}

struct NewtonResult {
  double x = 0;
  int steps = 0;
  bool converged = false;
};

// Steps that would leave [0, xg] land halfway to the bound they cross
NewtonResult newton_normalised(const Normalised& e, double thermal, double x, int max_steps, bool stop_early) {
  NewtonResult result{x, 0, e.xg == 0};
  if (result.converged) return result;
  double low = std::min(0.0, e.xg), high = std::max(0.0, e.xg);

  while (result.steps < max_steps) {
    double derivative = slope(e, result.x);
    if (!(derivative != 0) || !std::isfinite(derivative)) break;
    double next = result.x - residual(e, result.x) / derivative;
    if (next < low) next = 0.5 * (result.x + low);
    if (next > high) next = 0.5 * (result.x + high);
    double step = next - result.x;
    result.x = next;
    ++result.steps;

    double tolerance = (kBisectionWidth + 4 * kEpsilon * std::abs(next * thermal)) / thermal;
    if (std::abs(step) <= tolerance) {
      result.converged = true;
      if (stop_early) break;
    }
  }
  return result;
}

double softplus(double value, double scale) {
  double ratio = value / scale;
  return ratio > 30 ? value : scale * std::log1p(std::exp(ratio));
}

SurfaceEquation equation_of(double vgb, double vfb, double channel, double gamma, double phi_b, double thermal) {
  SurfaceEquation e;
  e.gate = vgb - vfb;
  e.channel = channel;
  e.body_factor = gamma;
  e.phi_b = phi_b;
  e.thermal = thermal;
  require(std::abs(e.gate) / thermal <= kMaxNormalised, "gate bias VGB - VFB", e.gate, "is out of range");
  require(std::abs(channel) / thermal <= kMaxNormalised, "channel voltage", channel, "is out of range");
  return e;
}

double solve_x(const SurfaceEquation& e) {
  Normalised n = normalise(e);
  NewtonResult result = newton_normalised(n, e.thermal, start_normalised(n), kNewtonLimit, true);
  if (!result.converged)
    throw ModelError("surface potential: Newton did not converge in " + std::to_string(kNewtonLimit) +
                     " steps at " + where(e));
  return result.x;
}

// Smooth minimum of two positive numbers, below both
constexpr double kSharpness = 0.01;

double smooth_min(double a, double b, double sharpness) {
  return 2 * a * b / (a + b + std::sqrt((a - b) * (a - b) + 4 * sharpness * a * b));
}

// Largest root z of c2 z^4 + z - 1 = 0 in (0, 1]
double saturation_root(double c2) {
  double z = 1 / (1 + std::sqrt(std::sqrt(c2)));
  for (int step = 0; step < 5; ++step) z -= (c2 * z * z * z * z + z - 1) / (4 * c2 * z * z * z + 1);
  return z;
}

struct Constants {
  double thermal, cox, gamma, phi_b;
};

Constants constants(const Parameters& p) {
  Constants c;
  c.thermal = kBoltzmann * p.temperature / kCharge;
  c.cox = kOxide / p.tox;
  c.gamma = std::sqrt(2 * kCharge * kSilicon * p.nsub) / c.cox;
  c.phi_b = 2 * c.thermal * std::log(p.nsub / intrinsic_density(p.temperature));
  return c;
}

}  // namespace

double intrinsic_density(double temperature) {
  double ratio = temperature / 300.0;
  double gap = 1.17 - 4.73e-4 * temperature * temperature / (temperature + 636.0);
  double thermal = kBoltzmann * temperature / kCharge;
  return std::sqrt(2.86e25 * 3.10e25) * std::pow(ratio, 1.5) * std::exp(-gap / (2 * thermal));
}

SurfaceEquation surface_equation(const Parameters& parameters, double vgb, double channel) {
  check_parameters(parameters);
  require(std::isfinite(vgb), "VGB", vgb, "must be finite");
  require(std::isfinite(channel), "channel voltage", channel, "must be finite");
  double sign = parameters.channel == Channel::p ? -1 : 1;
  Constants c = constants(parameters);
  SurfaceEquation e = equation_of(sign * vgb, parameters.vfb, sign * channel, c.gamma, c.phi_b, c.thermal);
  e.sign = sign;
  return e;
}

double surface_residual(const SurfaceEquation& equation, double psi) {
  return equation.thermal * equation.thermal *
         residual(normalise(equation), equation.sign * psi / equation.thermal);
}

double explicit_start(const SurfaceEquation& equation) {
  return equation.sign * equation.thermal * start_normalised(normalise(equation));
}

double newton_steps(const SurfaceEquation& equation, double start, int steps) {
  Normalised n = normalise(equation);
  NewtonResult result = newton_normalised(n, equation.thermal, equation.sign * start / equation.thermal, steps, false);
  return equation.sign * equation.thermal * result.x;
}

Solution solve_newton(const SurfaceEquation& equation, int max_steps) {
  Normalised n = normalise(equation);
  NewtonResult result = newton_normalised(n, equation.thermal, start_normalised(n), max_steps, true);
  if (!result.converged)
    throw ModelError("surface potential: Newton did not converge in " + std::to_string(max_steps) + " steps at " +
                     where(equation));
  return Solution{equation.sign * equation.thermal * result.x, result.steps};
}

// Equation (3) gives (xg - 0)^2 > 0 at psi = 0 and -gf^2 (P + D) < 0 at psi = VGB - VFB, so the
// root lies between them whenever P + D > 0 there, which is checked rather than assumed.
Solution solve_bisection(const SurfaceEquation& equation, int max_halvings) {
  Normalised n = normalise(equation);
  if (n.xg == 0) return Solution{0, 0};
  double low = std::min(0.0, n.xg), high = std::max(0.0, n.xg);
  double low_value = residual(n, low), high_value = residual(n, high);
  if (!(low_value * high_value < 0))
    throw ModelError("surface potential: the bracket [0, VGB - VFB] does not hold a root at " + where(equation));

  double width = kBisectionWidth / equation.thermal;
  int halvings = 0;
  while (high - low > width) {
    double middle = 0.5 * (low + high);
    if (middle <= low || middle >= high) break;
    if (halvings == max_halvings)
      throw ModelError("surface potential: bisection met its count of " + std::to_string(max_halvings) +
                       " halvings at " + where(equation));
    double value = residual(n, middle);
    if ((value < 0) == (low_value < 0)) {
      low = middle;
      low_value = value;
    } else {
      high = middle;
    }
    ++halvings;
  }
  return Solution{equation.sign * equation.thermal * 0.5 * (low + high), halvings};
}

OperatingPoint operating_point(const Parameters& parameters, const Terminals& terminals) {
  check_parameters(parameters);
  check_bias(terminals);
  const Parameters& p = parameters;
  double sign = p.channel == Channel::p ? -1 : 1;
  bool hole = p.channel == Channel::p;

  // n-equivalent frame, lower terminal as source
  double vg = sign * terminals.vg, vd = sign * terminals.vd, vs = sign * terminals.vs, vb = sign * terminals.vb;
  OperatingPoint op;
  op.swapped = vd < vs;
  if (op.swapped) std::swap(vd, vs);
  double vgb = vg - vb, vsb = vs - vb, vdb = vd - vb;
  op.vds = vd - vs;

  Constants c = constants(p);
  double thermal = c.thermal, cox = c.cox, gamma = c.gamma, phi_b = c.phi_b;
  op.thermal = thermal;
  op.cox = cox;
  op.gate = vgb - p.vfb;

  // Lateral field gradient factor, even in VDS and taken at the mid channel voltage
  double mid_channel = 0.5 * (vsb + vdb);
  double f = p.f0 / (1 + p.af * softplus(mid_channel, thermal) +
                     p.cf * (std::sqrt(op.vds * op.vds + thermal * thermal) - thermal));
  if (p.bf != 0) f += p.bf * solve_x(equation_of(vgb, p.vfb, mid_channel, gamma, phi_b, thermal)) * thermal;
  require(f > 0, "lateral field gradient factor", f, "must stay positive");
  op.lateral_factor = f;
  gamma *= std::sqrt(f);
  op.body_factor = gamma;

  // Source side
  require(std::abs(vdb) / thermal <= kMaxNormalised, "channel voltage", vdb, "is out of range");
  SurfaceEquation source = equation_of(vgb, p.vfb, vsb, gamma, phi_b, thermal);
  Normalised n = normalise(source);
  double xs = solve_x(source);
  op.psi_source = op.psi_drain = xs * thermal;
  op.vdse = op.vds;
  op.vdsat = std::numeric_limits<double>::infinity();

  // Accumulation keeps psi at both ends equal, which m(u) allows without a kink
  if (n.xg <= 0) {
    op.qg = n.xg - xs;
    op.qb = op.qg;
    op.alpha = alpha_of(xs, n.gf);
    op.qbm = n.gf * signed_root(xs);
    return op;
  }

  double ps = p_term(xs), ds = d_term(xs, n.xn);
  double root_s = signed_root(xs);
  double alpha_s = alpha_of(xs, n.gf);
  double qis = n.gf2 * ds / ((n.xg - xs) + n.gf * root_s);
  double qbs = n.gf * root_s;

  // Mobility factor of Eqs. (15) to (17) from normalised charges
  double carrier_eta = hole ? 1.0 / 3 : 0.5;
  auto mobility_factor = [&](double qi, double qb) {
    double field = cox * thermal * (qb + carrier_eta * qi) / kSilicon;
    double coulomb = qb / (qb + qi);
    double gr = p.mu0 * p.width / p.length * cox * thermal * qi * p.rs;
    return 1 + std::pow(p.mue * field, p.themu) + p.cs * coulomb * coulomb + gr;
  };

  // Saturation voltage from dIDS/dDelta psi = 0, bounded below pinch-off
  if (ds > 1e-100) {
    double theta = p.thesat * thermal / mobility_factor(qis, qbs);
    double long_channel = (qis + alpha_s) / alpha_s;
    if (hole) theta /= std::sqrt(1 + theta * long_channel);
    double y = 2 * theta * long_channel;
    double velocity = long_channel * saturation_root(y * y / 8);
    double a = (n.xg - xs) + 0.5 * n.gf2;
    double pinch_off = n.gf2 * ds / (a + std::sqrt(std::max(a * a - n.gf2 * ds, 0.0)));
    double dx = smooth_min(velocity, pinch_off, kSharpness);

    // D at the drain over D at the source, (pinch_off - dx)(far_root - dx) / (pinch_off far_root),
    // with pinch_off - dx written out so that it keeps its digits when dx sits just below it
    double sum = velocity + pinch_off;
    double spread = std::sqrt((velocity - pinch_off) * (velocity - pinch_off) + 4 * kSharpness * velocity * pinch_off);
    double excess = velocity >= pinch_off
                        ? 4 * kSharpness * velocity * pinch_off / (spread + velocity - pinch_off)
                        : pinch_off - velocity + spread;
    double below_pinch_off = pinch_off * excess / (sum + spread);
    double far_root = 2 * a - pinch_off;
    double ratio = below_pinch_off * (far_root - dx) / (pinch_off * far_root);
    op.vdsat = thermal * (dx - std::log(ratio));
    op.vdse = op.vds * std::pow(1 + std::pow(op.vds / op.vdsat, p.ax), -1 / p.ax);
  }

  // Drain side
  SurfaceEquation drain = equation_of(vgb, p.vfb, vsb + op.vdse, gamma, phi_b, thermal);
  double xd = op.vdse == 0 ? xs : solve_x(drain);
  op.psi_drain = xd * thermal;
  double pd = p_term(xd), dd = d_term(xd, normalise(drain).xn);
  double dx = xd - xs;
  double dpsi = dx * thermal;

  // Midpoint charges. D at the midpoint comes from its end values and curvature, which avoids
  // the cancellation of qg - qb in weak inversion.
  double xm = 0.5 * (xs + xd);
  double em = std::exp(-xm);
  double dm = std::max(0.5 * (ds + dd) + 0.125 * dx * dx * (em - 2 / n.gf2), 0.0);
  double root_m = signed_root(xm);
  double qim = n.gf2 * dm / ((n.xg - xm) + n.gf * root_m);
  double qbm = n.gf * root_m;
  double alpha = alpha_of(xm, n.gf);
  op.qim = qim;
  op.qbm = qbm;
  op.alpha = alpha;

  // Mobility, CLM, velocity saturation
  double gmob = mobility_factor(qim, qbm);
  double clm = p.alp * std::log((1 + (op.vds - dpsi) / p.vp) / (1 + (op.vdse - dpsi) / p.vp));
  double gdl = 1 / (1 + clm + clm * clm);
  double theta = p.thesat / (gmob * gdl);
  double z = theta * theta * dpsi * dpsi;
  if (hole) z /= 1 + theta * dpsi;
  double gvsat = 0.5 * (1 + std::sqrt(1 + 2 * z));
  op.mobility_factor = gmob;
  op.clm_factor = gdl;
  op.gvsat = gvsat;

  // Currents, Eq. (19) and Brews' closed form
  double scale = p.width / p.length * cox * thermal * thermal;
  op.current_linearised = p.mu0 * p.mux / (gmob * gdl) * scale * (qim + alpha) * dx / gvsat;
  double brews = (n.xg + 1) * dx - 0.5 * dx * (xd + xs) - 2.0 / 3 * n.gf * (pd * std::sqrt(pd) - ps * std::sqrt(ps)) +
                 n.gf * (std::sqrt(pd) - std::sqrt(ps));
  // Both paths share the mobility, CLM and velocity saturation factors, so that a fit of each
  // differs only in how the channel charge is integrated
  op.current_charge_sheet = p.mu0 * p.mux / (gmob * gdl) * scale * brews / gvsat;

  // Charges, Eqs. (24) to (32) with Eq. (30) as restored
  double alpha_prime = alpha * (1 + 0.5 * z / (gvsat * gvsat));
  op.h = (qim + alpha) / (alpha_prime * gvsat);
  double fj = 0.5 * dx / op.h;
  op.qg = (n.xg - xm) + dx * fj / 6;
  op.qi = qim + alpha * dx * fj / 6;
  op.qd = 0.5 * (qim - alpha * dx / 6 * (1 - fj - 0.2 * fj * fj));
  op.qs = op.qi - op.qd;
  op.qb = op.qg - op.qi;
  return op;
}

namespace {

// weight is proportional to dy/dpsi
template <typename Weight, typename Inversion, typename Gate>
ChannelCharges integrate(double from, double to, int intervals, Weight weight, Inversion inversion, Gate gate) {
  if (intervals < 2) throw ModelError("channel integration needs at least 2 intervals, got " + std::to_string(intervals));
  if (!(to > from)) throw ModelError("channel integration needs psi_drain > psi_source, got " + number(from) + " and " + number(to));
  double step = (to - from) / intervals;
  double position = 0, qg = 0, qi = 0, qd = 0;
  double last_weight = weight(from), last_qi = inversion(from), last_qg = gate(from);
  double last_position = 0;
  for (int k = 1; k <= intervals; ++k) {
    double x = from + step * k;
    double w = weight(x), q = inversion(x), g = gate(x);
    position += 0.5 * step * (w + last_weight);
    qg += 0.5 * step * (g * w + last_qg * last_weight);
    qi += 0.5 * step * (q * w + last_qi * last_weight);
    qd += 0.5 * step * (position * q * w + last_position * last_qi * last_weight);
    last_weight = w;
    last_qi = q;
    last_qg = g;
    last_position = position;
  }
  ChannelCharges charges;
  charges.qg = qg / position;
  charges.qi = qi / position;
  charges.qd = qd / (position * position);
  charges.qs = charges.qi - charges.qd;
  charges.qb = charges.qg - charges.qi;
  return charges;
}

}  // namespace

ChannelCharges integrate_charge_sheet(const OperatingPoint& point, int intervals) {
  double gf = point.body_factor / std::sqrt(point.thermal);
  double xg = point.gate / point.thermal;
  auto inversion = [&](double x) { return (xg - x) - gf * signed_root(x); };
  auto weight = [&](double x) { return inversion(x) + alpha_of(x, gf); };
  auto gate = [&](double x) { return xg - x; };
  return integrate(point.psi_source / point.thermal, point.psi_drain / point.thermal, intervals, weight, inversion, gate);
}

ChannelCharges integrate_linearised(const OperatingPoint& point, int intervals) {
  double xg = point.gate / point.thermal;
  double xm = 0.5 * (point.psi_source + point.psi_drain) / point.thermal;
  double half = 0.5 * (point.psi_drain - point.psi_source) / point.thermal;
  auto weight = [&](double s) { return point.h - s; };
  auto inversion = [&](double s) { return point.qim - point.alpha * s; };
  auto gate = [&](double s) { return xg - xm - s; };
  return integrate(-half, half, intervals, weight, inversion, gate);
}

double drain_current(const Parameters& parameters, const Terminals& terminals, CurrentPath path) {
  OperatingPoint op = operating_point(parameters, terminals);
  double current = path == CurrentPath::linearised ? op.current_linearised : op.current_charge_sheet;
  if (op.swapped) current = -current;
  return parameters.channel == Channel::p ? -current : current;
}

Charges terminal_charges(const Parameters& parameters, const Terminals& terminals) {
  OperatingPoint op = operating_point(parameters, terminals);
  double scale = parameters.width * parameters.length * op.cox * op.thermal;
  Charges charges;
  charges.qg = scale * op.qg;
  charges.qd = -scale * op.qd;
  charges.qs = -scale * op.qs;
  charges.qb = -scale * op.qb;
  if (op.swapped) std::swap(charges.qd, charges.qs);
  if (parameters.channel == Channel::p) {
    charges.qg = -charges.qg;
    charges.qd = -charges.qd;
    charges.qs = -charges.qs;
    charges.qb = -charges.qb;
  }
  return charges;
}

}  // namespace circuitsettle::psp
