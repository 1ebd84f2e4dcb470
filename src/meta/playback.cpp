#include "meta/playback.h"

#include <algorithm>
#include <cmath>

namespace circuitsettle::meta {

std::vector<double> playback_deltas(const SideModel& side) {
  std::vector<double> deltas;
  for (int k = 0; k < 40; ++k) {
    double delta = std::pow(10.0, -11.0 - (k + 0.5) / 4.0);
    if (delta < side.band_first && delta > side.band_last) deltas.push_back(delta);
  }
  return deltas;
}

double playback_ratio(double tcq_sim, double tcq_model) {
  return std::fabs(tcq_sim - tcq_model) / std::max(kPlaybackPercent * std::fabs(tcq_sim), kPlaybackFloor);
}

void score_edge(const EdgeRecord& model, const SweepResult& played, PlaybackFigures& figures) {
  // half the played bracket counts as error, so a search that stops early cannot pass as exact
  double error = std::fabs(played.delta0 - model.delta0) + 0.5 * played.bracket;
  figures.balance_error_ps = std::max(figures.balance_error_ps, error * 1e12);
  for (const auto& timed : played.timed) {
    const SideModel* side = nullptr;
    for (const auto& candidate : model.sides)
      if (candidate.side == timed.side) side = &candidate;
    if (!side) {
      figures.problems.push_back(kit::edge_name(model.edge) + " " + side_name(timed.side) +
                                 ": point timed on a side the model does not fit");
      continue;
    }
    if (!timed.usable) {
      figures.problems.push_back(kit::edge_name(model.edge) + " " + side_name(timed.side) + " at " +
                                 std::to_string(timed.delta) + " s: " + timed.status);
      continue;
    }
    PlaybackPoint point;
    point.edge = model.edge;
    point.side = timed.side;
    point.delta = timed.delta;
    point.tcq_sim = timed.tcq;
    point.tcq_model = side->a - side->tau * std::log(timed.delta);
    point.ratio = playback_ratio(point.tcq_sim, point.tcq_model);
    figures.worst_ratio = std::max(figures.worst_ratio, point.ratio);
    ++figures.points;
    figures.detail.push_back(point);
  }
}

}  // namespace circuitsettle::meta
