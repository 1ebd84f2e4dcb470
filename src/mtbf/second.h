#pragma once

#include "kit/command.h"
#include "meta/fit.h"

#include <string>
#include <vector>

namespace circuitsettle::mtbf {

// ln of the offset at which a side's settling time reaches the deadline, interpolated linearly in
// tcq between the two timed points that straddle it. Points run from the largest offset down. No
// usable pair around the deadline is an error.
double offset_at_deadline(const std::vector<meta::LogPoint>& points, double deadline, const std::string& where);

// Offsets spaced 1/20 of a decade, from 0.3 of a decade above to 0.3 below the given one
std::vector<double> fine_offsets(double around);

// Offsets spaced a quarter of a decade, from one decade above to two decades below the given one,
// inside 1e-21 to 1e-11 s
std::vector<double> wide_offsets(double around);

// Two flip-flops of one cell in series as a subcircuit with the cell's own ports: D drives the
// first, the first's Q (node q1, loaded with load) drives the second's D, and the second's outputs
// are the ports
std::string chain_subcircuit(const kit::CellDescription& cell, const std::vector<std::string>& ports,
                             const std::string& name, double load);

// signoff benches at $SIGNOFF_CORNER
int command_window_check(const kit::Options& options);
int command_chain_check(const kit::Options& options);

}  // namespace circuitsettle::mtbf
