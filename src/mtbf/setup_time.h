#pragma once

#include "kit/cells.h"

#include <string>

namespace circuitsettle::mtbf {

// The cell's setup time for one data edge from a Liberty text, interpolated bilinearly at the two
// slews (s). A point outside the table, a missing cell, pin, timing group or table, and a garbled
// file are refused.
double setup_time(const std::string& liberty_text, const std::string& source_name, const kit::CellDescription& cell,
                  kit::Edge data_edge, double data_slew, double clock_slew);

}  // namespace circuitsettle::mtbf
