#pragma once

#include "kit/cells.h"
#include "meta/fit.h"

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::mtbf {

// One side of a handoff sweep: the slave's line below the master's knee
struct HandoffSide {
  meta::Side side = meta::Side::capture;
  double knee = 0;  // the master's knee on this side at this handoff
  double tau = 0, a = 0, tau_deep = 0;
  double delta_min = 0, tcq_min = 0;
  double band_first = 0, band_last = 0;
  int points = 0;
  double rms = 0;
};

struct HandoffRecord {
  double handoff = 0;       // clock back this long after the reference edge, s
  std::string deck_sha256;
  double delta0 = 0, bracket = 0;  // where the slave's outcome flips
  double observe = 0;
  int transients = 0;
  std::vector<HandoffSide> sides;  // capture, then miss
};

// The two handoffs at a common deep offset: the later one's settling time minus the earlier one's,
// measured and as (h2 - h1)(1 - tau_s/tau_m) predicts it, and the master's tau that the measured
// shift gives, (h2 - h1) tau_s / (h2 - h1 - measured)
struct SideShift {
  meta::Side side = meta::Side::capture;
  double offset = 0, measured = 0, predicted = 0;
  double master_tau = 0;
};

struct EdgeHandoffs {
  kit::Edge edge = kit::Edge::rise;
  std::vector<HandoffRecord> handoffs;  // earlier, then later
  std::vector<SideShift> shifts;        // capture, then miss
  // Settling time less Q's last mid-rail crossing over the deepest decade of both capture bands,
  // zero where it does not stay fixed; a chain needs the time at which Q crosses the next cell's
  // threshold
  double q_lag = 0;
};

// models/CORNER/CELL.mtbf.toml: the kit's small-signal tau of every loop, and for a flip-flop the
// handoff fits of both data edges and the third handoff time that playback uses
struct MtbfRecord {
  std::string cell, corner;
  std::string model_sha256;  // of models/CORNER/CELL.toml, whose master lines chose the handoffs
  double tau_ss_master = 0;  // a latch's one loop
  double tau_ss_slave = 0;   // zero for a latch
  double playback_handoff = 0;
  std::vector<EdgeHandoffs> edges;

  const EdgeHandoffs& edge(kit::Edge which) const;
};

std::filesystem::path record_file(const std::string& corner, const std::string& cell);

std::string format_record(const MtbfRecord& record);
// Refuses a missing or non-numeric field, a flip-flop without both edges and both handoffs, a band
// that is not below its knee, and a tcq_min off its own line (4 RMS residuals plus 1 ps, as for the
// master's model)
MtbfRecord parse_record(const std::string& text, const std::string& source_name);
MtbfRecord read_record(const std::filesystem::path& file);

}  // namespace circuitsettle::mtbf
