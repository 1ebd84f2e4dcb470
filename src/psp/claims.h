#pragma once

#include "psp/model.h"

#include <iosfwd>
#include <string>
#include <vector>

namespace circuitsettle::psp {

// Least and greatest of a set of figures, with the bias each came from; the first of equal
// values is kept
struct Range {
  bool empty = true;
  double low = 0, high = 0;
  std::string low_at, high_at;
  void add(double value, const std::string& where);
};

// (a) linearised over charge-sheet current on one figure's grid
struct CurrentGap {
  std::string figure;
  Range ratio;
  int points = 0;
};

CurrentGap current_gap(const std::string& figure, const Parameters& device, const std::vector<double>& vgs,
                       const std::vector<double>& vds);

// (b) surface-potential error against bisection
struct SolverAccuracy {
  std::string device;
  Range start, one_step, two_steps, converged;  // |psi - psi_bisection|, V
  Range newton_steps, halvings;
  std::vector<std::string> newton_at_limit, bisection_failures, failures;
  int points = 0;
};

SolverAccuracy solver_accuracy(const std::string& device_name, const Parameters& device,
                               const std::vector<double>& vgb, const std::vector<double>& channel);

// (c) Ward-Dutton charges against the charge-sheet channel integrated numerically, relative
// differences; qd_extracted uses Eq. (30) with the sign as printed in the chapter's text
struct ChargeAccuracy {
  Range qg, qd, qs, qb, qd_extracted, qd_profile;
  int points = 0;
};

ChargeAccuracy charge_accuracy(const Parameters& device, const std::vector<double>& vgs,
                               const std::vector<double>& vds, int intervals);

// Evaluations per second on one core over a fixed bias list, count passes of it
struct Benchmark {
  long evaluations = 0;
  double newton_seconds = 0, bisection_seconds = 0, current_seconds = 0;
  long current_calls = 0;
  double checksum = 0;
};

Benchmark run_benchmark(int count);

std::vector<double> steps(double first, double last, double step);

void write_claims(std::ostream& out);
void write_benchmark(std::ostream& out, const Benchmark& benchmark, int count);

}  // namespace circuitsettle::psp
