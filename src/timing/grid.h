#pragma once

#include "timing/delay.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace circuitsettle::timing {

// Signoff's check between grid points allows 5 % or 2 ps, whichever is larger. A probe that
// interpolation misses by more than half of that adds its point to the index.
constexpr double kBetweenRelative = 0.05;
constexpr double kBetweenAbsolute = 2e-12;
constexpr double kInsertShare = 0.5;
constexpr int kMaxInsertionsPerAxis = 4;
constexpr int kMaxRefinePasses = 2;

// How far a grid may grow: passes of probes after the first, and points added on each axis. Once
// those are spent, a probe that the grid still misses by more than the whole bound may add its
// middle in up to extra_passes more passes, up to extra_insertions more points on its axis.
struct RefineLimits {
  int passes = kMaxRefinePasses;
  int insertions_per_axis = kMaxInsertionsPerAxis;
  int extra_passes = 0;
  int extra_insertions = 0;
};

// A point of a two-axis table, by its index_1 and index_2 values
struct IndexPoint {
  double x1 = 0, x2 = 0;
};

// What one point gives: a value for every table, or the reason it gives none
struct PointValues {
  bool usable = false;
  std::string status;
  std::map<std::string, double> values;
};

// Runs the given points and returns them in the same order
using SimulateIndex = std::function<std::vector<PointValues>(const std::vector<IndexPoint>&)>;

// Names and units of the two axes, for messages
struct GridAxes {
  std::string name_1 = "index_1", unit_1, name_2 = "index_2", unit_2;
};

// A probe in the middle of an index interval, at an end of the other axis
struct GridProbe {
  IndexPoint point;
  int axis = 1;  // 1: the middle of an index_1 interval, 2: of an index_2 interval
  std::string worst_table;
  double worst_ratio = 0;  // |simulated - interpolated| / bound, largest over the tables
  double final_ratio = 0;  // the same against the finished grid, zero where the probe became a point
  std::string final_table;
};

struct RefinedGrid {
  std::vector<double> index_1, index_2;
  std::vector<double> added_1, added_2;
  std::map<std::string, std::vector<std::vector<double>>> tables;
  std::vector<GridProbe> probes;  // every probe of every pass
  int points = 0;                 // points simulated, probes among them
};

// The grid on the given indices, then up to limits.passes passes of probes: the middle of each
// index_1 interval at the smallest and largest index_2, and of each index_2 interval at the
// smallest and largest index_1 (on later passes only the intervals an insertion made). A probe
// that misses by more than kInsertShare of the bound in any table adds its middle to that axis,
// worst first, at most limits.insertions_per_axis in all; then the extra ones of the limits serve
// probes of any pass that the grid still misses by more than the bound. An unusable point throws
// and names it.
RefinedGrid refine_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                        const std::vector<std::string>& tables, const GridAxes& axes, const SimulateIndex& simulate,
                        const RefineLimits& limits = {});

// Runs the given points, one transient each, and returns them in the same order
using SimulatePoints = std::function<std::vector<DelayPoint>(const std::vector<GridPoint>&)>;

// The refined grid of the four delay tables on slew by load, one transient a point
using DelayGrid = RefinedGrid;
DelayGrid build_delay_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const SimulatePoints& simulate);

double between_bound(double simulated);

// Points of one other side state, timed on grid points
struct SideStateRun {
  std::string state;
  std::vector<DelayPoint> points;
};

// The side state that slows a delay or transition down most against the grid, as a share of
// the bound there. An unusable point, or one off the grid, throws.
struct SideStateVerdict {
  double slowdown = 0;  // s, largest over every state, point and table
  double worst_ratio = 0;
  std::string worst;    // state, table and point of the largest ratio
};
SideStateVerdict judge_side_states(const DelayGrid& grid, const std::vector<SideStateRun>& runs);

}  // namespace circuitsettle::timing
