#pragma once

#include "spice/runner.h"
#include "timing/constraint.h"
#include "timing/grid.h"
#include "timing/search.h"
#include "timing/table_file.h"

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace circuitsettle::timing {

constexpr int kFirstPointTransients = 16;
// A latch's hold search mostly bisects, because Q's excursion near the closing edge is step-like,
// and with 12 transients three seeded points at ss and sf ended 0.53 ps wide
constexpr int kLaterPointTransients = 16;
constexpr double kNeighbourReach = 100e-12;
// A point added between others is bracketed this far around the offset its neighbours predict
constexpr double kPredictedReach = 25e-12;

// Setup and hold bend hard at small transitions, where a probe of sg13g2_dfrbp_1 at tt missed the
// kit's grid by 9.9 times the bound and two passes of four points left misses of 1.6 times, so
// their grid may grow further than a delay grid. Four passes of eight still left the hold of
// sg13g2_dlhq_1 at sf missed by 1.17 times between clock transitions of 18.6 and 143 ps, so a
// probe missed by the whole bound may add up to four more points in two more passes.
constexpr RefineLimits kConstraintLimits{4, 8, 2, 4};

// Where a search starts: plus and minus reach around offset
struct Seed {
  Seed(double offset, double reach = kNeighbourReach) : offset(offset), reach(reach) {}
  double offset;
  double reach;
};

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
  bool seeded = false;  // bracketed from a neighbour's result rather than from delta0
  std::vector<SearchStep> steps;
  std::string refusal;
};

// One case searched at a list of points in turn. A point with a seed is bracketed around it, one
// without by the last point the chain found plus and minus kNeighbourReach, or by delta0 and the
// relaxed offset while it has found none. It asks for one transient at a time, so many chains
// can share the cores in lock step.
class ConstraintChain {
 public:
  ConstraintChain(ConstraintCase constraint, std::vector<ConstraintPoint> points,
                  std::vector<std::optional<Seed>> seeds, double delta0, double vdd);

  bool done() const { return at_ >= points_.size(); }
  ConstraintPoint point() const;
  double next_offset() const;
  void record(const Outcome& outcome);
  // a transient that could not be judged: the point is refused with the reason
  void fail(const std::string& reason);

  const ConstraintCase& constraint() const { return constraint_; }
  const std::vector<ConstraintPoint>& points() const { return points_; }
  const std::vector<PointRecord>& records() const { return records_; }
  std::string point_name(std::size_t k) const;

 private:
  void start_point();
  void begin_search(double target, double baseline);
  void advance_search();
  void finish_point();
  bool pushout() const { return constraint_.measure != Measure::excursion; }
  double relaxed() const { return constraint_.relaxed_side() * kRelaxedOffset; }

  ConstraintCase constraint_;
  std::vector<ConstraintPoint> points_;
  std::vector<std::optional<Seed>> seeds_;
  double delta0_, vdd_;
  std::size_t at_ = 0;
  std::vector<PointRecord> records_;
  std::optional<double> last_found_;

  // the point under way
  PointRecord current_;
  bool nominal_pending_ = false;
  Outcome nominal_;
  std::optional<ConstraintSearch> search_;
};

std::string point_name(const ConstraintCase& constraint, const ConstraintPoint& point);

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

// The cases of the job's cell that its list asks for, each with its data edge's delta0
std::vector<ConstraintCase> selected_cases(const ConstraintJob& job);

// What the transients of a job cost
struct ChainTotals {
  std::vector<std::string> deck_keys;
  int transients = 0;
  int cached = 0;
  double cpu_seconds = 0;
  std::map<std::string, double> case_cpu_seconds;
};

// Runs the chains to their end side by side, never more than jobs ngspice processes at a time,
// each chain in a folder of its own below the job's run root
void run_chains(std::vector<ConstraintChain>& chains, const ConstraintJob& job, const spice::Runner& runner,
                ChainTotals& totals);

// Runs every chain to its end: run_chains in the product, a synthetic cell in the tests
using DriveChains = std::function<void(std::vector<ConstraintChain>&)>;

using PointKey = std::pair<double, double>;  // constrained pin transition, related pin transition

// The cases of one timing group (a pin's setup or hold, both tables and every pattern) searched
// over a refined grid. Its cases share the grid, so a point added for one table is searched for
// all. The first batch runs one chain per case through the kit's grid in grid order; every later
// point is a chain of its own, seeded from what its case has found.
struct ConstraintGrid {
  std::vector<ConstraintCase> cases;
  RefinedGrid grid;  // tables by table_key
  std::map<std::string, std::map<PointKey, PointRecord>> records;  // by case name, every point searched
};

// "PIN TIMING_TYPE TABLE", as in "D setup_rising rise_constraint"
std::string table_key(const kit::CellDescription& cell, const ConstraintCase& constraint);

// The cases grouped by timing group, in the order the cases come
std::vector<std::vector<ConstraintCase>> cases_by_group(const std::vector<ConstraintCase>& cases);

// The nearest found point of a case to the given one, both axes scaled by their index span, ties
// to the smaller transitions; nothing while the case has found none
std::optional<double> nearest_seed(const std::map<PointKey, PointRecord>& found, const ConstraintPoint& point,
                                   double pin_span, double clock_span);

// The offset that a case's found points predict at a point: along each axis through it, the line
// between the nearest found points on either side, averaged over the axes that have both, with a
// reach of kPredictedReach. Where no axis has both, the nearest found point with kNeighbourReach.
std::optional<Seed> predicted_seed(const std::map<PointKey, PointRecord>& found, const ConstraintPoint& point,
                                   double pin_span, double clock_span);

// Every refused point of the grid is named in the report as it happens, and the grid then throws
// and names the first
ConstraintGrid build_constraint_grid(const kit::CellDescription& cell, const std::vector<ConstraintCase>& cases,
                                     const std::vector<double>& pin_transitions,
                                     const std::vector<double>& clock_transitions,
                                     const std::map<kit::Edge, double>& delta0, double vdd, const DriveChains& drive,
                                     std::ostream& report, const RefineLimits& limits = kConstraintLimits);

// A probe that the finished grid still misses by more than the bound throws, because the table
// would be wrong there
void check_between_points(const kit::CellDescription& cell, const ConstraintGrid& grid);

// The setup and hold arcs of finished grids in SI units, patterns folded to the worst value, each
// arc on the index of its own grid
TableFile constraint_table_file(const ConstraintJob& job, const std::vector<ConstraintGrid>& grids,
                                const ChainTotals& totals);

// Points, transients per point, widenings and CPU time of every case, one line each, and the probes
void report_constraints(const ConstraintGrid& grid, const ChainTotals& totals, std::ostream& out);

// Setup and hold of every constrained pin of a cell on the kit's CONSTRAINT_4x4 grid with the
// points that interpolation needs added, one timing group after another, seeded from the balance
// offsets in models/CORNER/CELL.toml. Any refused point fails the whole file.
TableFile constraint_tables(const CellBench& bench, const kit::Kit& kit, const spice::Runner& runner, int jobs,
                            const std::filesystem::path& run_root, std::ostream& report);

}  // namespace circuitsettle::timing
