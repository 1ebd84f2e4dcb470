#pragma once

#include "spice/output.h"
#include "timing/bench.h"
#include "timing/table_file.h"

#include <map>
#include <string>
#include <vector>

namespace circuitsettle::timing {

// Every input of the cell is swung once up and once down (or down and up when it idles high)
// while the others stay at their idle levels, and the charge its own source delivers over each
// swing, divided by the swing, is its capacitance.
struct PinCapPlan {
  CellBench bench;
  std::vector<std::string> pins;    // inputs to measure, one transient each
  std::map<std::string, int> idle;  // idle level of every input
  double transition = 96.6e-12;
  double output_load = 1e-15;   // on every output
  double settle = 1e-9;         // after a ramp ends, before its charge is counted as complete
  double t_max = 49.73e-12;
  std::string solver_options = "reltol=1e-5 trtol=1";
};

// Idle levels: the cell file's side inputs, and every other input low
std::map<std::string, int> idle_levels(const CellBench& bench);

PinCapPlan pin_cap_plan(const CellBench& bench);

struct PinCapTimes {
  double t_first = 0, t_second = 0;
  double first_from = 0, first_to = 0, second_from = 0, second_to = 0;  // charge windows
  double t_stop = 0;
};
PinCapTimes pin_cap_times(const PinCapPlan& plan);

std::string render_pin_cap_deck(const PinCapPlan& plan, const std::string& template_text);

// Capacitances in the plan's pin order. A pin whose transient failed, whose charge has the wrong
// sign, or which is missing from the output throws.
std::vector<PinCapacitance> read_pin_cap_deck(const spice::DeckOutput& output, const PinCapPlan& plan,
                                              const std::string& source_name);

}  // namespace circuitsettle::timing
