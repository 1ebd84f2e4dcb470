#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "meta/model_file.h"
#include "meta/sweep.h"
#include "spice/runner.h"

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::meta {

// Model library, temperature, seed and vdd lines of a cell deck at a corner, and the stamp of every
// file they load
struct DeckHeader {
  std::string stamp;
  std::string header;
};
DeckHeader deck_header(const kit::Kit& kit, const kit::Corner& corner);

// Offset sweep of one data edge on the prepared netlist, timing both sides of the balance offset
BenchPlan sweep_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner, Edge edge,
                     double slew, double load, const std::filesystem::path& prepared_netlist);

// Playback of one edge of a model on the netlist and header that signoff hands over
BenchPlan playback_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                        const ModelFile& model, const EdgeRecord& edge, double vdd,
                        const std::filesystem::path& header, const std::filesystem::path& netlist);

// A sweep run until its window holds the deepest offset with kSettleSpare to spare. A slow corner
// can need more than the first window, so the deck is run again with the window its own line asks
// for, at most kWindowPasses times in all; a window that still falls short is an error.
constexpr int kWindowPasses = 3;
struct WindowedRun {
  std::string deck;
  spice::RunResult result;
  SweepResult sweep;
  double cpu_seconds = 0;
  int passes = 0;
};
WindowedRun run_windowed(BenchPlan& plan, const std::string& template_text, spice::Runner& runner,
                         const std::filesystem::path& run_dir, const std::string& label);

}  // namespace circuitsettle::meta
