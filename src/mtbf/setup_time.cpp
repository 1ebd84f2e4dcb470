#include "mtbf/setup_time.h"

#include "liberty/lookup.h"
#include "mtbf/calculator.h"

namespace circuitsettle::mtbf {

double setup_time(const std::string& liberty_text, const std::string& source_name, const kit::CellDescription& cell,
                  kit::Edge data_edge, double data_slew, double clock_slew) {
  liberty::ConstraintTableName name{cell.cell, cell.data_pin, cell.clock_pin,
                                    cell.clock_edge == kit::Edge::rise ? "setup_rising" : "setup_falling",
                                    data_edge == kit::Edge::rise ? "rise_constraint" : "fall_constraint"};
  try {
    return liberty::constraint_lookup(liberty_text, source_name, name, data_slew, clock_slew);
  } catch (const liberty::LookupError& error) {
    throw MtbfError(error.what());
  }
}

}  // namespace circuitsettle::mtbf
