#include "mtbf/handoff.h"

#include "spice/deck_template.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace circuitsettle::mtbf {

using spice::exact;

double knee(const meta::SideModel& master, double handoff) { return std::exp((master.a - handoff) / master.tau); }

double edge_knee(const meta::EdgeRecord& master, double handoff) {
  double widest = 0;
  for (const auto& side : master.sides) widest = std::max(widest, knee(side, handoff));
  return widest;
}

namespace {

// Latest handoff at which every side's knee still lies at or above the given offset
double latest_handoff(const meta::ModelFile& master, double knee_offset) {
  double latest = INFINITY;
  for (const auto& edge : master.edges)
    for (const auto& side : edge.sides) latest = std::min(latest, side.a - side.tau * std::log(knee_offset));
  return std::floor(latest / kHandoffStep + 1e-9) * kHandoffStep;
}

}  // namespace

HandoffTimes choose_handoffs(const meta::ModelFile& master, double min_pulse) {
  if (master.edges.empty()) throw std::runtime_error(master.cell + " at " + master.corner + ": no master model");
  HandoffTimes times;
  times.late = latest_handoff(master, kDeepestOffset * std::pow(10.0, kLateKneeDecades));
  times.early = latest_handoff(master, kDeepestOffset * std::pow(10.0, kEarlyKneeDecades));
  times.playback = std::floor(0.5 * (times.early + times.late) / kHandoffStep + 1e-9) * kHandoffStep;
  std::string where = master.cell + " at " + master.corner;
  if (times.early < min_pulse)
    throw std::runtime_error(where + ": the earlier handoff " + exact(times.early) +
                             " s is shorter than the kit's minimum clock pulse of " + exact(min_pulse) + " s");
  if (!(times.early < times.playback && times.playback < times.late))
    throw std::runtime_error(where + ": the handoff times " + exact(times.early) + ", " + exact(times.playback) +
                             " and " + exact(times.late) + " s are not distinct");
  return times;
}

void make_handoff_plan(meta::BenchPlan& plan, const meta::EdgeRecord& master, double handoff) {
  double reach = edge_knee(master, handoff);
  if (!(reach > kDeepestOffset * 10))
    throw std::runtime_error(plan.title + ": the master's knee " + exact(reach) + " s lies too close to the deepest offset");
  plan.handoff = handoff;
  plan.timed_loop_nets = plan.cell.slave_loop_nets;
  if (plan.timed_loop_nets.size() != 2) throw std::runtime_error(plan.cell.cell + ": no slave loop nets to time");

  // Where the master is still unresolved at the handoff, the slave decides, so the outcome flips
  // within the knee of the master's delta0. The first two points straddle that.
  plan.scan_start = master.delta0 - reach;
  plan.scan_step = 2 * reach;
  plan.scan_growth = 2;
  plan.time_nominal = false;

  std::vector<double> deltas;
  for (double delta : meta::sweep_deltas())
    if (delta <= kAboveKnee * reach * (1 + 1e-12)) deltas.push_back(delta);
  plan.capture_deltas = deltas;
  plan.miss_deltas = deltas;

  // Up to six doubling steps, as many as keep the earliest data edge clear of initialisation. A
  // side whose band is shallow puts its knee far out, and the scan must then stop sooner.
  double widest = std::max(deltas.empty() ? 0.0 : deltas.front(), 0.0);
  double ramp = meta::ramp_time(plan.thresholds, plan.slew);
  double room = meta::kSettleAfterInit - meta::kEdgeClearance - meta::lead_time(plan.data_edge, plan.thresholds, ramp);
  plan.scan_limit = 6;
  while (plan.scan_limit > 3 &&
         -plan.scan_start + plan.scan_step * (std::pow(2.0, plan.scan_limit - 1) - 1) + widest > room)
    --plan.scan_limit;
}

double first_handoff_window(const meta::EdgeRecord& master) {
  double deepest = 0;
  for (const auto& side : master.sides) deepest = std::max(deepest, side.a - side.tau * std::log(kDeepestOffset));
  double window = std::max(meta::kObserveAfterEdge, 1.5 * deepest + meta::kSettleSpare);
  return std::ceil(window / meta::kObserveStep - 1e-9) * meta::kObserveStep;
}

meta::BandFit fit_handoff_side(const std::vector<meta::LogPoint>& points, double side_knee) {
  // Fitted on every point, so that a line running on across the knee is seen and refused: that is
  // the master settling before the clock returns, not the slave
  meta::BandFit band = meta::fit_band(points);
  if (band.ok && !(band.tau > 0)) {
    band.ok = false;
    band.reason = "the fitted tau is not positive";
  }
  if (band.ok && band.band_first >= side_knee) {
    band.ok = false;
    band.reason = "the band starts at " + exact(band.band_first) + " s, at or above the master's knee at " +
                  exact(side_knee) + " s, so it may be the master's own line";
  }
  return band;
}

}  // namespace circuitsettle::mtbf
