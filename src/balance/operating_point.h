#pragma once

#include <array>

namespace circuitsettle::balance {

// PSP 103 operating-point outputs of the kit's instance, as ngspice reports them. The intrinsic
// matrix follows PSP's convention cxy = -dQx/dVy for x != y and cxx = dQx/dVx, so cgs is positive
// and cds is mostly negative. Overlap and junction values are apart from it.
struct OperatingPoint {
  double cgg = 0, cgd = 0, cgs = 0, cgb = 0;
  double cdg = 0, cdd = 0, cds = 0, cdb = 0;
  double csg = 0, csd = 0, css = 0, csb = 0;
  double cbg = 0, cbd = 0, cbs = 0, cbb = 0;
  double cgsol = 0, cgdol = 0;
  double cjs = 0, cjd = 0;
  // PSP reports a p-channel threshold mirrored, so it is positive for both polarities here
  double vth = 0;
  // Effective geometry and TOX of the kit's own local parameters
  double weff = 0, leff = 0, lp_tox = 0;
};

struct OperatingValue {
  const char* name;
  double OperatingPoint::*member;
};
const std::array<OperatingValue, 24>& operating_values();

}  // namespace circuitsettle::balance
