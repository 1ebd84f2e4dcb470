#include "psp/difference.h"

#include <cmath>
#include <sstream>
#include <string>

namespace circuitsettle::psp {

namespace {

std::string number_text(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

}  // namespace

double central_difference(const std::function<double(double)>& function, double at, double step) {
  if (!(step > 0) || !std::isfinite(step)) throw DifferenceError("difference step " + number_text(step) + " is not positive");
  if (!std::isfinite(at)) throw DifferenceError("difference point is not a finite number");
  double above = function(at + step);
  double below = function(at - step);
  if (!std::isfinite(above) || !std::isfinite(below))
    throw DifferenceError("the function is not finite within " + number_text(step) + " of " + number_text(at));
  return (above - below) / (2 * step);
}

}  // namespace circuitsettle::psp
