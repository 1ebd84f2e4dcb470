#include "balance/operating_point.h"

namespace circuitsettle::balance {

const std::array<OperatingValue, 24>& operating_values() {
  static const std::array<OperatingValue, 24> values = {{
      {"cgg", &OperatingPoint::cgg},     {"cgd", &OperatingPoint::cgd},     {"cgs", &OperatingPoint::cgs},
      {"cgb", &OperatingPoint::cgb},     {"cdg", &OperatingPoint::cdg},     {"cdd", &OperatingPoint::cdd},
      {"cds", &OperatingPoint::cds},     {"cdb", &OperatingPoint::cdb},     {"csg", &OperatingPoint::csg},
      {"csd", &OperatingPoint::csd},     {"css", &OperatingPoint::css},     {"csb", &OperatingPoint::csb},
      {"cbg", &OperatingPoint::cbg},     {"cbd", &OperatingPoint::cbd},     {"cbs", &OperatingPoint::cbs},
      {"cbb", &OperatingPoint::cbb},     {"cgsol", &OperatingPoint::cgsol}, {"cgdol", &OperatingPoint::cgdol},
      {"cjs", &OperatingPoint::cjs},     {"cjd", &OperatingPoint::cjd},     {"vth", &OperatingPoint::vth},
      {"weff", &OperatingPoint::weff},   {"leff", &OperatingPoint::leff},   {"lp_tox", &OperatingPoint::lp_tox},
  }};
  return values;
}

}  // namespace circuitsettle::balance
