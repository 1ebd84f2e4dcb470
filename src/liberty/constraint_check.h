#pragma once

#include "kit/command.h"
#include "timing/constraint.h"

#include <string>
#include <vector>

namespace circuitsettle::liberty {

// One setup or hold table searched directly at a pair of transitions, on or off the written grid
struct ConstraintPick {
  std::string pin;
  timing::ConstraintKind kind = timing::ConstraintKind::setup;
  kit::Edge edge = kit::Edge::rise;  // of the constrained pin, as in rise_constraint
  bool any_history = true;           // every history of a latch, as the table keeps the worse
  timing::History history = timing::History::none;
};

// The cases of the cell that the pick names: every pattern of the table (the two of a scan enable
// or of a latch's histories), or the one history asked for. A pick that matches none throws and
// lists the cases.
std::vector<timing::ConstraintCase> pick_cases(const std::vector<timing::ConstraintCase>& cases,
                                               const ConstraintPick& pick);

// |table - direct| over max(5 % of |direct|, 2 ps)
double table_error_ratio(double direct, double table);

// circuitsettle constraint-check: a signoff bench that searches one constraint directly on
// signoff's netlist and holds the written Liberty's bilinear value to it
int command_constraint_check(const kit::Options& options);

}  // namespace circuitsettle::liberty
