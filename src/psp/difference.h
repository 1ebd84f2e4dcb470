#pragma once

#include <functional>
#include <stdexcept>

namespace circuitsettle::psp {

struct DifferenceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Central difference over +-step, divided by 2 step. Every derivative of the intrinsic model that a
// stage takes (gm, gds, gmb, the intrinsic capacitances) goes through here.
constexpr double kDifferenceStep = 1e-3;  // V
double central_difference(const std::function<double(double)>& function, double at, double step = kDifferenceStep);

}  // namespace circuitsettle::psp
