#pragma once

#include "meta/sweep.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace circuitsettle::meta {

constexpr double kSlopeTolerance = 0.05;
constexpr int kMinBandPoints = 6;
constexpr double kMinBandDecades = 1.5;

// One side's points in the order timed, shallowest first. Unusable points break a run.
struct LogPoint {
  double delta = 0;
  double tcq = 0;
  bool usable = false;
};

// tcq(Delta) = a - tau ln(Delta) over the band
struct BandFit {
  bool ok = false;
  std::string reason;
  std::size_t first = 0, last = 0;  // indices of the band's shallowest and deepest point
  int points = 0;
  double band_first = 0, band_last = 0;  // offsets at the band's ends
  double a = 0, tau = 0, tau_deep = 0, rms = 0;
  double delta_min = 0, tcq_min = 0;     // the deepest point inside the band
};

// Local slope between points i and i+1, in seconds per natural-log unit
double local_slope(const LogPoint& shallow, const LogPoint& deep);

// The longest run of consecutive usable points whose local slopes all lie within 5 % of the run's
// median slope; a tie goes to the deeper run
BandFit fit_band(const std::vector<LogPoint>& points);

struct SideFit {
  Side side = Side::capture;
  BandFit band;
  double t0 = 0;
};

struct EdgeModel {
  Edge edge = Edge::rise;
  double delta0 = 0, bracket = 0;
  double t_ref = 0, tcq_nominal = 0;
  double tw = 0;
  int transients = 0;
  std::vector<SideFit> sides;                   // capture side, then miss side
};

std::vector<LogPoint> side_points(const SweepResult& sweep, Side side);

// The observation window in which every timed point, and the deepest offset the plan asks for,
// settles kSettleSpare before the transient ends, rounded up to kObserveStep and never shorter than
// the plan's window. The deepest offset is judged on each side's line through its deepest decade of
// usable points.
double window_needed(const SweepResult& sweep, const BenchPlan& plan);

// Fits both sides of the balance offset and takes Tw = T0(capture) + T0(miss). Throws when
// either side has no band.
EdgeModel fit_edge(const SweepResult& sweep, Edge edge, bool latch);

}  // namespace circuitsettle::meta
