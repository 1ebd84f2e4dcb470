#pragma once

#include "spice/runner.h"
#include "timing/constraint.h"
#include "timing/search.h"
#include "timing/table_file.h"

#include <filesystem>
#include <ostream>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace circuitsettle::timing {

constexpr int kFirstPointTransients = 16;
// A latch's hold search mostly bisects, because Q's excursion near the closing edge is step-like,
// and with 12 transients three seeded points at ss and sf ended 0.53 ps wide
constexpr int kLaterPointTransients = 16;
constexpr double kNeighbourReach = 100e-12;

// Grid points in the order a chain visits them: along each row of index_1, turning back at the end
// of a row, so every point after the first has its neighbour just before it
std::vector<std::pair<std::size_t, std::size_t>> grid_order(std::size_t rows, std::size_t columns);

// Of two patterns' offsets, the one that asks more of the design: the larger setup or hold time
double worst_offset(const ConstraintCase& constraint, double first, double second);

// Liberty's value of a constraint at an offset: setup = t(clock) - t(pin), hold = t(pin) - t(clock)
double constraint_value(ConstraintKind kind, double offset);

struct PointRecord {
  bool found = false;
  double offset = 0;
  double nominal = 0;  // the pushout's reference at the relaxed offset; zero for a latch hold
  int transients = 0;  // decks run for the point, the nominal among them
  int search_transients = 0;
  int widenings = 0;
  std::vector<SearchStep> steps;
  std::string refusal;
};

// One case searched over the grid, a point at a time. It asks for one transient at a time, so
// many chains can share the cores in lock step.
class ConstraintChain {
 public:
  ConstraintChain(ConstraintCase constraint, std::vector<double> pin_transitions,
                  std::vector<double> clock_transitions, double delta0, double vdd);

  bool done() const { return at_ >= order_.size(); }
  ConstraintPoint point() const;
  double next_offset() const;
  void record(const Outcome& outcome);
  // a transient that could not be judged: the point is refused with the reason
  void fail(const std::string& reason);

  const ConstraintCase& constraint() const { return constraint_; }
  const std::vector<std::vector<PointRecord>>& records() const { return records_; }
  std::string point_name(std::size_t row, std::size_t column) const;

 private:
  void start_point();
  void begin_search(double target, double baseline);
  void advance_search();
  void finish_point();
  bool pushout() const { return constraint_.measure != Measure::excursion; }
  double relaxed() const { return constraint_.relaxed_side() * kRelaxedOffset; }

  ConstraintCase constraint_;
  std::vector<double> pin_transitions_, clock_transitions_;
  double delta0_, vdd_;
  std::vector<std::pair<std::size_t, std::size_t>> order_;
  std::size_t at_ = 0;
  std::vector<std::vector<PointRecord>> records_;
  std::optional<double> last_found_;

  // the point under way
  PointRecord current_;
  bool nominal_pending_ = false;
  Outcome nominal_;
  std::optional<ConstraintSearch> search_;
};

struct ConstraintJob {
  CellBench bench;
  std::vector<double> pin_transitions, clock_transitions;  // CONSTRAINT_4x4 index_1, index_2
  std::map<kit::Edge, double> delta0;                      // balance offset per data edge
  double load = 5e-15;
  int closed_phases = 1;           // a latch's closed phases ahead of the timed cycle
  std::string template_text;
  std::filesystem::path run_root;  // one folder per chain below it
  int jobs = 1;
  std::vector<std::string> only;   // constrained pins or case names to run; all when empty
};

struct ConstraintRun {
  std::vector<ConstraintChain> chains;
  std::vector<double> chain_cpu_seconds;
  std::vector<std::string> deck_keys;
  int transients = 0;
  int cached = 0;
  double cpu_seconds = 0;
};

// Runs every chain of the job, never more than jobs ngspice processes at a time
ConstraintRun run_constraints(const ConstraintJob& job, const spice::Runner& runner);

// Names every refused point, or is empty
std::vector<std::string> refused_points(const ConstraintRun& run);

// The setup and hold arcs of a finished run in SI units, patterns folded to the worst value
TableFile constraint_table_file(const ConstraintJob& job, const ConstraintRun& run);

// Transients per point, widenings, refusals and CPU time of every chain, one line each
void report_constraints(const ConstraintRun& run, std::ostream& out);

// Setup and hold of every constrained pin of a cell on the kit's CONSTRAINT_4x4 grid, seeded from
// the balance offsets in models/CORNER/CELL.toml. Any refused point fails the whole file.
TableFile constraint_tables(const CellBench& bench, const kit::Kit& kit, const spice::Runner& runner, int jobs,
                            const std::filesystem::path& run_root, std::ostream& report);

}  // namespace circuitsettle::timing
