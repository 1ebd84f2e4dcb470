#pragma once

#include "meta/fit.h"

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::meta {

struct SideModel {
  Side side = Side::capture;
  double tau = 0, a = 0, tau_deep = 0;
  double delta_min = 0, tcq_min = 0, t0 = 0;
  double band_first = 0, band_last = 0;
  int points = 0;
  double rms = 0;
};

struct EdgeRecord {
  Edge edge = Edge::rise;
  std::string deck_sha256;
  double delta0 = 0, bracket = 0, t_ref = 0, tcq_nominal = 0, tw = 0;
  double observe = 0;  // time from the reference edge to the end of each transient
  int transients = 0;
  std::vector<SideModel> sides;  // capture, then miss
};

struct ModelFile {
  std::string cell, corner, group;
  double vdd = 0, temperature = 0, slew = 0, load = 0;
  std::vector<EdgeRecord> edges;

  const EdgeRecord& edge(Edge which) const;
};

// tcq_min may lie off its side's line by at most 4 RMS residuals plus 1 ps
constexpr double kDeepPointResiduals = 4;
constexpr double kDeepPointFloor = 1e-12;

EdgeRecord record_from_fit(const EdgeModel& model, const std::string& deck_sha256, double observe);
std::string format_model(const ModelFile& model);
// Refuses a file with a missing or non-numeric field, a non-positive tau, a band out of order, a
// deepest point that is not the band's end, or a tcq_min off its own line. Every reader
// extrapolates from that point, so it must lie on the line the file gives.
ModelFile read_model(const std::filesystem::path& file);
ModelFile parse_model(const std::string& text, const std::string& source_name);

}  // namespace circuitsettle::meta
