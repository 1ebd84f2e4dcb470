#include "psp/claims.h"
#include "psp/difference.h"
#include "psp/model.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

using namespace circuitsettle::psp;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

double thermal_voltage(const Parameters& device) { return kBoltzmann * device.temperature / kCharge; }

double body_factor(const Parameters& device) {
  double cox = 3.9 * kVacuum / device.tox;
  return std::sqrt(2 * kCharge * 11.8 * kVacuum * device.nsub) / cox;
}

Parameters short_device() {
  Parameters device;
  device.length = 0.13e-6;
  device.mue = 0.5e-8;
  device.themu = 1.5;
  device.cs = 0.1;
  device.rs = 50;
  device.thesat = 0.8;
  device.alp = 0.02;
  return device;
}

template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const ModelError& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// Deep depletion: at 5 V channel voltage the inversion term is about exp(-60) and at psi near 1.3 V
// exp(-u) is about exp(-50), so Eq. (3) reads (VGB - VFB - psi)^2 = gamma^2 (psi - phiT). With
// r = sqrt(psi - phiT) that is r^2 + gamma r - (VGB - VFB - phiT) = 0.
TEST(PspSurface, DepletionClosedForm) {
  Parameters device;
  double vgb = 1.0;
  double phit = thermal_voltage(device), gamma = body_factor(device);
  double r = 0.5 * (-gamma + std::sqrt(gamma * gamma + 4 * (vgb - device.vfb - phit)));
  double expected = r * r + phit;

  SurfaceEquation equation = surface_equation(device, vgb, 5.0);
  EXPECT_NEAR(solve_newton(equation).psi, expected, 1e-9);
  EXPECT_NEAR(solve_bisection(equation).psi, expected, 1e-9);
}

TEST(PspSurface, RegionsAgainstBisection) {
  Parameters device;
  for (double vgb : {-1.5, -0.6, device.vfb - 1e-3, device.vfb, device.vfb + 1e-3, 0.3, 1.0, 2.0, 3.0})
    for (double channel : {-0.4, 0.0, 1.0}) {
      SurfaceEquation equation = surface_equation(device, vgb, channel);
      Solution newton = solve_newton(equation), bisection = solve_bisection(equation);
      EXPECT_NEAR(newton.psi, bisection.psi, 2e-15) << "VGB " << vgb << " V " << channel;
      if (vgb < device.vfb) {
        EXPECT_LT(newton.psi, 0);
      }
      if (vgb > device.vfb) {
        EXPECT_GT(newton.psi, 0);
      }
    }
  EXPECT_EQ(solve_newton(surface_equation(device, device.vfb, 0.0)).psi, 0.0);
}

TEST(PspSurface, StrongInversionFollowsChannelVoltage) {
  Parameters device;
  double low = solve_bisection(surface_equation(device, 3.0, 0.0)).psi;
  double high = solve_bisection(surface_equation(device, 3.0, 0.2)).psi;
  EXPECT_NEAR(high - low, 0.2, 0.03);
}

TEST(PspSurface, NewtonCountLimit) {
  Parameters device;
  SurfaceEquation equation = surface_equation(device, 0.0, 0.0);
  int needed = solve_newton(equation).steps;
  ASSERT_GT(needed, 1);
  EXPECT_NO_THROW(solve_newton(equation, needed));
  std::string message = error_of([&] { solve_newton(equation, needed - 1); });
  EXPECT_NE(message.find("did not converge in " + std::to_string(needed - 1) + " steps"), std::string::npos);
}

TEST(PspSurface, BisectionCountLimit) {
  Parameters device;
  SurfaceEquation equation = surface_equation(device, 1.0, 0.0);
  int needed = solve_bisection(equation).steps;
  EXPECT_GE(needed, 45);
  EXPECT_NO_THROW(solve_bisection(equation, needed));
  EXPECT_NE(error_of([&] { solve_bisection(equation, needed - 1); }).find("met its count"), std::string::npos);
}

TEST(PspSurface, PChannelIsMirrored) {
  Parameters n_device, p_device;
  p_device.channel = Channel::p;
  for (double vgb : {-1.0, 0.5, 2.0}) {
    double n_psi = solve_newton(surface_equation(n_device, vgb, 0.3)).psi;
    EXPECT_EQ(solve_newton(surface_equation(p_device, -vgb, -0.3)).psi, -n_psi);
    EXPECT_NEAR(solve_bisection(surface_equation(p_device, -vgb, -0.3)).psi, -n_psi, 2e-15);
  }
}

TEST(PspSurface, BiasRange) {
  Parameters device;
  double limit = 500 * thermal_voltage(device) + device.vfb;
  EXPECT_NO_THROW(solve_newton(surface_equation(device, limit - 0.01, 0.0)));
  EXPECT_NE(error_of([&] { surface_equation(device, limit + 0.01, 0.0); }).find("out of range"), std::string::npos);
}

TEST(PspInput, GarbledValuesAreNamed) {
  Parameters device;
  Terminals bias{1.0, 0.5, 0, 0};
  EXPECT_NE(error_of([&] { drain_current(device, Terminals{kNaN, 0.5, 0, 0}, CurrentPath::linearised); }).find("vg"),
            std::string::npos);
  EXPECT_NE(error_of([&] { terminal_charges(device, Terminals{1.0, 0.5, 0, kNaN}); }).find("vb"), std::string::npos);
  EXPECT_NE(error_of([&] { surface_equation(device, kNaN, 0.0); }).find("VGB"), std::string::npos);

  Parameters bad = device;
  bad.nsub = -1e23;
  EXPECT_NE(error_of([&] { drain_current(bad, bias, CurrentPath::linearised); }).find("nsub"), std::string::npos);
  bad = device;
  bad.tox = 0;
  EXPECT_NE(error_of([&] { terminal_charges(bad, bias); }).find("tox"), std::string::npos);
  bad = device;
  bad.mu0 = kNaN;
  EXPECT_NE(error_of([&] { drain_current(bad, bias, CurrentPath::charge_sheet); }).find("mu0"), std::string::npos);

  bad = device;
  bad.ax = 1.99;
  EXPECT_NE(error_of([&] { drain_current(bad, bias, CurrentPath::linearised); }).find("ax"), std::string::npos);
  bad.ax = 2;
  EXPECT_NO_THROW(drain_current(bad, bias, CurrentPath::linearised));
}

TEST(PspInput, LateralFactorMustStayPositive) {
  Parameters device;
  Terminals bias{1.0, 0.4, 0, 0};
  double psi_f = solve_newton(surface_equation(device, 1.0, 0.2)).psi;
  device.bf = -0.999 * device.f0 / psi_f;
  EXPECT_NO_THROW(drain_current(device, bias, CurrentPath::linearised));
  device.bf = -1.001 * device.f0 / psi_f;
  EXPECT_NE(error_of([&] { drain_current(device, bias, CurrentPath::linearised); }).find("lateral field"),
            std::string::npos);
}

// Brews' closed form, worked here from the two surface potentials. ax = 40 keeps VDSE at VDS.
TEST(PspCurrent, ChargeSheetByHand) {
  Parameters device;
  device.ax = 40;
  Terminals bias{1.5, 0.1, 0, 0};
  OperatingPoint point = operating_point(device, bias);
  ASSERT_NEAR(point.vdse, 0.1, 1e-12);

  double psi_s = solve_bisection(surface_equation(device, 1.5, 0.0)).psi;
  double psi_d = solve_bisection(surface_equation(device, 1.5, 0.1)).psi;
  double phit = thermal_voltage(device), gamma = body_factor(device);
  double cox = 3.9 * kVacuum / device.tox;
  double vg = 1.5 - device.vfb;
  double bracket = (vg + phit) * (psi_d - psi_s) - 0.5 * (psi_d * psi_d - psi_s * psi_s) -
                   2.0 / 3 * gamma * (std::pow(psi_d - phit, 1.5) - std::pow(psi_s - phit, 1.5)) +
                   phit * gamma * (std::sqrt(psi_d - phit) - std::sqrt(psi_s - phit));
  double expected = device.mu0 * device.width / device.length * cox * bracket;

  double charge_sheet = drain_current(device, bias, CurrentPath::charge_sheet);
  EXPECT_NEAR(charge_sheet / expected, 1.0, 1e-6);
  double linearised = drain_current(device, bias, CurrentPath::linearised);
  EXPECT_NEAR(linearised / charge_sheet, 1.0, 0.02);
}

TEST(PspCurrent, SwapReversesExactly) {
  Parameters device = short_device();
  Terminals forward{1.2, 0.7, 0.2, 0}, reverse{1.2, 0.2, 0.7, 0};
  for (auto path : {CurrentPath::linearised, CurrentPath::charge_sheet}) {
    double current = drain_current(device, forward, path);
    EXPECT_GT(current, 0);
    EXPECT_EQ(drain_current(device, reverse, path), -current);
  }
  Charges a = terminal_charges(device, forward), b = terminal_charges(device, reverse);
  EXPECT_EQ(a.qs, b.qd);
  EXPECT_EQ(a.qd, b.qs);
  EXPECT_EQ(a.qg, b.qg);
  EXPECT_EQ(a.qb, b.qb);
  EXPECT_NE(a.qs, a.qd);
}

TEST(PspCurrent, NAndPMirrored) {
  Parameters n_device;
  n_device.alp = 0.02;
  n_device.rs = 50;
  Parameters p_device = n_device;
  p_device.channel = Channel::p;
  Terminals n_bias{1.2, 0.9, 0.1, -0.2}, p_bias{-1.2, -0.9, -0.1, 0.2};
  double n_current = drain_current(n_device, n_bias, CurrentPath::linearised);
  EXPECT_GT(n_current, 0);
  EXPECT_EQ(drain_current(p_device, p_bias, CurrentPath::linearised), -n_current);
  EXPECT_EQ(drain_current(p_device, p_bias, CurrentPath::charge_sheet),
            -drain_current(n_device, n_bias, CurrentPath::charge_sheet));
  Charges n_charges = terminal_charges(n_device, n_bias), p_charges = terminal_charges(p_device, p_bias);
  EXPECT_EQ(p_charges.qg, -n_charges.qg);
  EXPECT_EQ(p_charges.qd, -n_charges.qd);
  EXPECT_EQ(p_charges.qs, -n_charges.qs);
  EXPECT_EQ(p_charges.qb, -n_charges.qb);
}

// Holes see a third of the inversion charge in Eeff and the softer velocity saturation, both of
// which raise the current of the p device
TEST(PspCurrent, HolePiecesRaiseTheCurrent) {
  Parameters n_device = short_device();
  Parameters p_device = n_device;
  p_device.channel = Channel::p;
  double n_current = drain_current(n_device, Terminals{1.2, 1.2, 0, 0}, CurrentPath::linearised);
  double p_current = drain_current(p_device, Terminals{-1.2, -1.2, 0, 0}, CurrentPath::linearised);
  EXPECT_LT(p_current, -n_current);
}

TEST(PspCurrent, SaturatesWithDrainVoltage) {
  Parameters device = short_device();
  double last = 0;
  for (double vds = 0.05; vds <= 1.5; vds += 0.05) {
    double current = drain_current(device, Terminals{1.2, vds, 0, 0}, CurrentPath::linearised);
    EXPECT_GT(current, last) << vds;
    last = current;
  }
  double linear = drain_current(device, Terminals{1.2, 0.05, 0, 0}, CurrentPath::linearised) / 0.05;
  double saturated = drain_current(device, Terminals{1.2, 1.5, 0, 0}, CurrentPath::linearised) -
                     drain_current(device, Terminals{1.2, 1.45, 0, 0}, CurrentPath::linearised);
  EXPECT_LT(saturated / 0.05, 0.1 * linear);
}

TEST(PspCharges, NeutralToRounding) {
  Parameters device = short_device();
  for (Terminals bias : {Terminals{-1.0, 0.3, 0, 0}, Terminals{0.3, 0.3, 0, 0}, Terminals{1.2, 0.05, 0, 0},
                         Terminals{1.2, 1.2, 0, -0.3}, Terminals{1.2, 0.4, 0.4, 0}}) {
    Charges charges = terminal_charges(device, bias);
    double scale = std::abs(charges.qg) + std::abs(charges.qb);
    EXPECT_NEAR(charges.qg + charges.qb + charges.qs + charges.qd, 0, 1e-14 * scale);
  }
  Charges equal = terminal_charges(device, Terminals{1.2, 0.4, 0.4, 0});
  EXPECT_EQ(equal.qs, equal.qd);
  EXPECT_LT(equal.qs, 0);
}

// Eq. (30) with the minus sign restored against the Eq. (27) profile integrated numerically
TEST(PspCharges, WardDuttonAgainstProfile) {
  Parameters device = short_device();
  for (double vds : {0.1, 0.6, 1.2}) {
    OperatingPoint point = operating_point(device, Terminals{1.2, vds, 0, 0});
    ChannelCharges profile = integrate_linearised(point, 4000);
    EXPECT_NEAR(point.qd / profile.qd, 1, 1e-6) << vds;
    EXPECT_NEAR(point.qg / profile.qg, 1, 1e-6) << vds;
    EXPECT_NEAR(point.qi / profile.qi, 1, 1e-6) << vds;

    double dpsi = (point.psi_drain - point.psi_source) / point.thermal;
    double printed = 0.5 * point.qim + point.alpha * dpsi / 12 *
                                           (1 - dpsi / (2 * point.h) - dpsi * dpsi / (20 * point.h * point.h));
    EXPECT_GT(std::abs(printed / profile.qd - 1), 0.01) << vds;
  }
}

TEST(PspCharges, AgainstChargeSheetIntegration) {
  Parameters device;
  device.tox = 2.5e-9;
  device.vfb = -0.8;
  OperatingPoint point = operating_point(device, Terminals{1.5, 1.0, 0, 0});
  ChannelCharges sheet = integrate_charge_sheet(point, 20000);
  EXPECT_NEAR(point.qd / sheet.qd, 1, 0.01);
  EXPECT_NEAR(point.qs / sheet.qs, 1, 0.01);
  EXPECT_NEAR(point.qg / sheet.qg, 1, 0.01);
}

TEST(PspCharges, IntegrationInput) {
  Parameters device;
  OperatingPoint point = operating_point(device, Terminals{1.5, 1.0, 0, 0});
  EXPECT_NO_THROW(integrate_charge_sheet(point, 2));
  EXPECT_NE(error_of([&] { integrate_charge_sheet(point, 1); }).find("intervals"), std::string::npos);
  OperatingPoint flat = operating_point(device, Terminals{1.5, 0, 0, 0});
  EXPECT_NE(error_of([&] { integrate_linearised(flat, 100); }).find("psi_drain"), std::string::npos);
}

TEST(PspClaims, RangeKeepsLeastAndGreatestInEitherOrder) {
  Range forward, backward;
  forward.add(1.0, "a");
  forward.add(2.0, "b");
  backward.add(2.0, "b");
  backward.add(1.0, "a");
  for (const Range& range : {forward, backward}) {
    EXPECT_EQ(range.low, 1.0);
    EXPECT_EQ(range.low_at, "a");
    EXPECT_EQ(range.high, 2.0);
    EXPECT_EQ(range.high_at, "b");
  }
  Range equal;
  equal.add(3.0, "first");
  equal.add(3.0, "second");
  EXPECT_EQ(equal.high_at, "first");
  EXPECT_EQ(equal.low_at, "first");
  EXPECT_THROW(equal.add(kNaN, "c"), ModelError);
}

TEST(PspClaims, Grid) {
  EXPECT_EQ(steps(0.0, 1.0, 0.25).size(), 5u);
  EXPECT_EQ(steps(0.5, 0.5, 0.1).size(), 1u);
  EXPECT_THROW(steps(1.0, 0.0, 0.1), ModelError);
  EXPECT_THROW(steps(0.0, 1.0, 0.0), ModelError);
  EXPECT_THROW(steps(kNaN, 1.0, 0.1), ModelError);
}

TEST(PspClaims, SolverAccuracyListsBisectionFailures) {
  Parameters device;
  SolverAccuracy accuracy = solver_accuracy("test", device, {1.0, 2.0}, {0.0});
  EXPECT_EQ(accuracy.points, 2);
  EXPECT_TRUE(accuracy.bisection_failures.empty());
  EXPECT_TRUE(accuracy.failures.empty());
  EXPECT_LT(accuracy.converged.high, 2e-15);
  EXPECT_GE(accuracy.start.high, accuracy.two_steps.high);
}

TEST(PspClaims, BenchmarkCount) {
  EXPECT_THROW(run_benchmark(0), ModelError);
  Benchmark benchmark = run_benchmark(1);
  EXPECT_EQ(benchmark.evaluations, 1407);
  EXPECT_EQ(benchmark.current_calls, 441);
}

// Differences

TEST(PspDifference, LinearChargeGivesItsCapacitance) {
  double c = 3.7e-15;
  EXPECT_NEAR(central_difference([&](double v) { return c * v; }, 0.6) / c - 1, 0, 1e-12);
  EXPECT_NEAR(central_difference([&](double v) { return c * v; }, -0.45) / c - 1, 0, 1e-12);
}

TEST(PspDifference, CubicGivesItsDerivativePlusTheStepTerm) {
  // (f(x + h) - f(x - h)) / 2h = 3x^2 + h^2 for f = x^3
  double x = 0.6, h = kDifferenceStep;
  EXPECT_NEAR(central_difference([](double v) { return v * v * v; }, x), 3 * x * x + h * h, 1e-12);
  EXPECT_NEAR(central_difference([](double v) { return v * v * v; }, x, 1e-2), 3 * x * x + 1e-4, 1e-12);
}

TEST(PspDifference, BadStepOrFunctionThrows) {
  EXPECT_THROW(central_difference([](double v) { return v; }, 0.6, 0), DifferenceError);
  EXPECT_THROW(central_difference([](double v) { return v; }, 0.6, -1e-3), DifferenceError);
  EXPECT_THROW(central_difference([](double v) { return v; }, kNaN), DifferenceError);
  EXPECT_THROW(central_difference([](double v) { return v > 0.6 ? kNaN : v; }, 0.6), DifferenceError);
}
