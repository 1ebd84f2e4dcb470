#pragma once

#include "meta/model_file.h"
#include "meta/sweep.h"

#include <string>
#include <vector>

namespace circuitsettle::meta {

constexpr double kPlaybackWindow = 2e-12;
constexpr double kPlaybackPercent = 0.05;
constexpr double kPlaybackFloor = 2e-12;

// Offsets halfway, on a log scale, between the sweep's offsets, strictly inside a side's band
std::vector<double> playback_deltas(const SideModel& side);

struct PlaybackPoint {
  Edge edge = Edge::rise;
  Side side = Side::capture;
  double delta = 0;
  double tcq_sim = 0;
  double tcq_model = 0;
  double ratio = 0;
};

struct PlaybackFigures {
  double worst_ratio = 0;
  double balance_error_ps = 0;  // |delta0_sim - delta0_model| plus half the played bracket
  int points = 0;
  std::vector<PlaybackPoint> detail;
  std::vector<std::string> problems;  // unusable points; any one fails the bench
};

// |tcq_sim - tcq_model| / max(5 % of |tcq_sim|, 2 ps)
double playback_ratio(double tcq_sim, double tcq_model);

// Compares one edge's playback sweep with its model and folds it into the figures
void score_edge(const EdgeRecord& model, const SweepResult& played, PlaybackFigures& figures);

}  // namespace circuitsettle::meta
