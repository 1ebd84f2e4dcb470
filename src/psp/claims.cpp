#include "psp/claims.h"

#include <chrono>
#include <cmath>
#include <iomanip>
#include <ostream>
#include <sstream>

namespace circuitsettle::psp {

void Range::add(double value, const std::string& where) {
  if (std::isnan(value)) throw ModelError("figure at " + where + " is not a number");
  if (empty || value < low) {
    low = value;
    low_at = where;
  }
  if (empty || value > high) {
    high = value;
    high_at = where;
  }
  empty = false;
}

std::vector<double> steps(double first, double last, double step) {
  if (!(step > 0) || !(last >= first) || !std::isfinite(first) || !std::isfinite(last))
    throw ModelError("bad grid from " + std::to_string(first) + " to " + std::to_string(last) + " by " +
                     std::to_string(step));
  std::vector<double> values;
  long count = std::lround((last - first) / step);
  for (long k = 0; k <= count; ++k) values.push_back(first + step * static_cast<double>(k));
  return values;
}

namespace {

std::string bias(const char* first, double a, const char* second, double b) {
  std::ostringstream text;
  text << first << " = " << a << " V, " << second << " = " << b << " V";
  return text.str();
}

double relative(double value, double reference) { return (value - reference) / std::abs(reference); }

Parameters figure_device(double vfb, double tox) {
  Parameters device;
  device.vfb = vfb;
  device.tox = tox;
  device.nsub = 5e23;
  device.mu0 = 5e-2;
  device.width = device.length = 1e-6;
  return device;
}

}  // namespace

CurrentGap current_gap(const std::string& figure, const Parameters& device, const std::vector<double>& vgs,
                       const std::vector<double>& vds) {
  CurrentGap gap;
  gap.figure = figure;
  for (double gate : vgs)
    for (double drain : vds) {
      Terminals terminals{gate, drain, 0, 0};
      double linearised = drain_current(device, terminals, CurrentPath::linearised);
      double charge_sheet = drain_current(device, terminals, CurrentPath::charge_sheet);
      gap.ratio.add(linearised / charge_sheet, bias("VGS", gate, "VDS", drain));
      ++gap.points;
    }
  return gap;
}

SolverAccuracy solver_accuracy(const std::string& device_name, const Parameters& device,
                               const std::vector<double>& vgb, const std::vector<double>& channel) {
  SolverAccuracy accuracy;
  accuracy.device = device_name;
  for (double voltage : channel)
    for (double gate : vgb) {
      std::string where = bias("VGB", gate, "V", voltage);
      SurfaceEquation equation = surface_equation(device, gate, voltage);
      ++accuracy.points;

      Solution reference;
      try {
        reference = solve_bisection(equation);
      } catch (const ModelError& error) {
        accuracy.bisection_failures.push_back(where + ": " + error.what());
        continue;
      }
      accuracy.halvings.add(reference.steps, where);

      double start = explicit_start(equation);
      accuracy.start.add(std::abs(start - reference.psi), where);
      accuracy.one_step.add(std::abs(newton_steps(equation, start, 1) - reference.psi), where);
      accuracy.two_steps.add(std::abs(newton_steps(equation, start, 2) - reference.psi), where);

      try {
        Solution newton = solve_newton(equation);
        accuracy.newton_steps.add(newton.steps, where);
        accuracy.converged.add(std::abs(newton.psi - reference.psi), where);
        if (newton.steps == kNewtonLimit) accuracy.newton_at_limit.push_back(where);
      } catch (const ModelError& error) {
        accuracy.failures.push_back(where + ": " + error.what());
      }
    }
  return accuracy;
}

ChargeAccuracy charge_accuracy(const Parameters& device, const std::vector<double>& vgs,
                               const std::vector<double>& vds, int intervals) {
  ChargeAccuracy accuracy;
  for (double gate : vgs)
    for (double drain : vds) {
      std::string where = bias("VGS", gate, "VDS", drain);
      OperatingPoint point = operating_point(device, Terminals{gate, drain, 0, 0});
      ChannelCharges sheet = integrate_charge_sheet(point, intervals);
      ChannelCharges profile = integrate_linearised(point, intervals);

      double dpsi = (point.psi_drain - point.psi_source) / point.thermal;
      double extracted = 0.5 * point.qim + point.alpha * dpsi / 12 *
                                                (1 - dpsi / (2 * point.h) - dpsi * dpsi / (20 * point.h * point.h));
      accuracy.qg.add(relative(point.qg, sheet.qg), where);
      accuracy.qd.add(relative(point.qd, sheet.qd), where);
      accuracy.qs.add(relative(point.qs, sheet.qs), where);
      accuracy.qb.add(relative(point.qb, sheet.qb), where);
      accuracy.qd_extracted.add(relative(extracted, sheet.qd), where);
      accuracy.qd_profile.add(relative(point.qd, profile.qd), where);
      ++accuracy.points;
    }
  return accuracy;
}

Benchmark run_benchmark(int count) {
  if (count < 1) throw ModelError("benchmark count must be at least 1, got " + std::to_string(count));
  Parameters device = figure_device(-0.9, 2e-9);
  std::vector<SurfaceEquation> equations;
  for (double voltage : {-0.6, -0.4, -0.2, 0.0, 0.5, 1.0, 2.0})
    for (double gate : steps(-1.0, 3.0, 0.02)) equations.push_back(surface_equation(device, gate, voltage));
  std::vector<Terminals> terminals;
  for (double gate : steps(0.0, 2.0, 0.1))
    for (double drain : steps(0.0, 2.0, 0.1)) terminals.push_back(Terminals{gate, drain, 0, 0});

  using Clock = std::chrono::steady_clock;
  auto seconds = [](Clock::time_point from) { return std::chrono::duration<double>(Clock::now() - from).count(); };
  Benchmark benchmark;
  double newton_sum = 0, bisection_sum = 0, current_sum = 0;

  auto begin = Clock::now();
  for (int pass = 0; pass < count; ++pass)
    for (const auto& equation : equations) newton_sum += solve_newton(equation).psi;
  benchmark.newton_seconds = seconds(begin);

  begin = Clock::now();
  for (int pass = 0; pass < count; ++pass)
    for (const auto& equation : equations) bisection_sum += solve_bisection(equation).psi;
  benchmark.bisection_seconds = seconds(begin);

  begin = Clock::now();
  for (int pass = 0; pass < count; ++pass)
    for (const auto& bias : terminals) current_sum += drain_current(device, bias, CurrentPath::linearised);
  benchmark.current_seconds = seconds(begin);

  benchmark.evaluations = static_cast<long>(equations.size()) * count;
  benchmark.current_calls = static_cast<long>(terminals.size()) * count;
  benchmark.checksum = newton_sum - bisection_sum + current_sum;
  return benchmark;
}

void write_benchmark(std::ostream& out, const Benchmark& benchmark, int count) {
  double newton_rate = benchmark.evaluations / benchmark.newton_seconds;
  double bisection_rate = benchmark.evaluations / benchmark.bisection_seconds;
  out << std::setprecision(4);
  out << "passes = " << count << "\n"
      << "surface_potential_evaluations = " << benchmark.evaluations << " per solver\n"
      << "newton_per_second = " << newton_rate << "\n"
      << "bisection_per_second = " << bisection_rate << "\n"
      << "newton_over_bisection = " << newton_rate / bisection_rate << "\n"
      << "drain_current_calls = " << benchmark.current_calls << "\n"
      << "drain_current_per_second = " << benchmark.current_calls / benchmark.current_seconds << "\n"
      << "checksum = " << std::setprecision(12) << benchmark.checksum << "\n";
}

namespace {

void write_range(std::ostream& out, const std::string& name, const Range& range, bool both = true) {
  if (range.empty) {
    out << "  " << name << ": none\n";
    return;
  }
  if (both) out << "  " << name << " least " << range.low << " at " << range.low_at << "\n";
  out << "  " << name << (both ? " greatest " : " ") << range.high << " at " << range.high_at << "\n";
}

void write_list(std::ostream& out, const std::string& name, const std::vector<std::string>& items) {
  out << "  " << name << ": " << (items.empty() ? "none" : std::to_string(items.size())) << "\n";
  for (const auto& item : items) out << "    " << item << "\n";
}

}  // namespace

void write_claims(std::ostream& out) {
  out << std::setprecision(4);

  // (a) current gap
  out << "(a) linearised over charge-sheet drain current, VBS = 0, W/L = 1, NSUB = 5e23 m^-3, mu = 0.05 m^2/Vs\n";
  Parameters figure3 = figure_device(-0.9, 2e-9);
  std::vector<double> drain = steps(0.05, 2.0, 0.05);
  for (double gate : {0.5, 1.0, 1.5, 2.0}) {
    CurrentGap gap = current_gap("Fig. 3", figure3, {gate}, drain);
    out << std::setprecision(6) << "  Fig. 3 (tox 2 nm, VFB -0.9 V) VGS = " << gate << " V: ratio " << gap.ratio.low << " to "
        << gap.ratio.high << " over VDS 0.05 to 2 V\n";
  }
  CurrentGap figure4 = current_gap("Fig. 4", figure_device(-0.8, 2e-9), steps(0.0, 2.0, 0.25), drain);
  out << "  Fig. 4 (tox 2 nm, VFB -0.8 V), VGS 0 to 2 V by 0.25, VDS 0.05 to 2 V by 0.05, " << figure4.points
      << " points\n";
  write_range(out, "ratio", figure4.ratio);
  out << std::setprecision(4);

  // (b) solver accuracy
  out << "(b) surface potential against bisection, |error| in V, VGB -1 to 3 V by 0.02, V = -0.6 to 2 V\n";
  std::vector<double> channel = {-0.6, -0.4, -0.2, 0.0, 0.5, 1.0, 2.0};
  Parameters second = figure_device(-0.9, 5e-9);
  second.nsub = 1e23;
  for (const auto& [name, device] : {std::pair{std::string("NSUB 5e23 m^-3, tox 2 nm, VFB -0.9 V"), figure3},
                                     std::pair{std::string("NSUB 1e23 m^-3, tox 5 nm, VFB -0.9 V"), second}}) {
    SolverAccuracy accuracy = solver_accuracy(name, device, steps(-1.0, 3.0, 0.02), channel);
    out << " device " << accuracy.device << ", " << accuracy.points << " points\n";
    write_range(out, "explicit start", accuracy.start, false);
    write_range(out, "one Newton step", accuracy.one_step, false);
    write_range(out, "two Newton steps", accuracy.two_steps, false);
    write_range(out, "converged Newton", accuracy.converged, false);
    write_range(out, "Newton steps", accuracy.newton_steps);
    write_range(out, "bisection halvings", accuracy.halvings);
    write_list(out, "Newton at its last allowed step (" + std::to_string(kNewtonLimit) + ")",
               accuracy.newton_at_limit);
    write_list(out, "bisection failures, count of " + std::to_string(kBisectionLimit) + " met or no bracket",
               accuracy.bisection_failures);
    write_list(out, "Newton failures", accuracy.failures);
  }

  // (c) charges
  Parameters figure7 = figure_device(-0.8, 2.5e-9);
  ChargeAccuracy charges = charge_accuracy(figure7, steps(0.5, 2.0, 0.25), {0.1, 0.5, 1.0, 2.0}, 20000);
  out << "(c) Ward-Dutton charges over the charge-sheet channel integrated numerically, minus 1, tox 2.5 nm, VFB "
         "-0.8 V, VGS 0.5 to 2 V by 0.25, VDS 0.1, 0.5, 1, 2 V, "
      << charges.points << " points\n";
  write_range(out, "QG", charges.qg);
  write_range(out, "QD", charges.qd);
  write_range(out, "QS", charges.qs);
  write_range(out, "QB", charges.qb);
  write_range(out, "QD with Eq. (30) sign as printed", charges.qd_extracted);
  write_range(out, "QD over the Eq. (27) profile integrated", charges.qd_profile);
}

}  // namespace circuitsettle::psp
