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

// Runs the given points, one transient each, and returns them in the same order
using SimulatePoints = std::function<std::vector<DelayPoint>(const std::vector<GridPoint>&)>;

// A probe in the middle of an index interval, at an end of the other axis
struct GridProbe {
  GridPoint point;
  int axis = 1;  // 1: the middle of a slew interval, 2: of a load interval
  std::string worst_table;
  double worst_ratio = 0;  // |simulated - interpolated| / bound, largest over the four tables
  double final_ratio = 0;  // the same against the finished grid, zero where the probe became a point
  std::string final_table;
};

struct DelayGrid {
  std::vector<double> index_1, index_2;
  std::vector<double> added_1, added_2;
  std::map<std::string, std::vector<std::vector<double>>> tables;
  std::vector<GridProbe> probes;  // every probe of every pass
  int transients = 0;
};

// The grid on the given indices, then up to kMaxRefinePasses passes of probes: the middle of each
// slew interval at the smallest and largest load, and of each load interval at the smallest and
// largest slew (on later passes only the intervals an insertion made). A probe that misses by
// more than kInsertShare of the bound adds its middle to that axis, worst first, at most
// kMaxInsertionsPerAxis in all. An unusable point throws and names it.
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
