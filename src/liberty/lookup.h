#pragma once

#include <stdexcept>
#include <string>

namespace circuitsettle::liberty {

struct LookupError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One constraint table of a Liberty file: the timing group of pin against related_pin with that
// timing_type, and its rise_constraint or fall_constraint
struct ConstraintTableName {
  std::string cell, pin, related_pin, timing_type, table;
};

// The table's value at a constrained and a related pin transition (s), interpolated bilinearly as
// OpenSTA reads it, in seconds. A point outside the table, a missing cell, pin, timing group or
// table, and a garbled file are refused.
double constraint_lookup(const std::string& liberty_text, const std::string& source_name,
                         const ConstraintTableName& name, double constrained_transition, double related_transition);

}  // namespace circuitsettle::liberty
