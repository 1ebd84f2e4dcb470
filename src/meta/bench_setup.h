#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "meta/model_file.h"
#include "meta/sweep.h"

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::meta {

// Model library, temperature, seed and vdd lines of a cell deck at a corner, and the stamp of every
// file they load
struct CornerHeader {
  std::string stamp;
  std::string header;
};
CornerHeader corner_header(const kit::Kit& kit, const kit::Corner& corner);

// Offset sweep of one data edge on the prepared netlist, timing both sides of the balance offset
BenchPlan sweep_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner, Edge edge,
                     double slew, double load, const std::filesystem::path& prepared_netlist);

// Playback of one edge of a model on the netlist and header that signoff hands over
BenchPlan playback_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                        const ModelFile& model, const EdgeRecord& edge, double vdd,
                        const std::filesystem::path& header, const std::filesystem::path& netlist);

}  // namespace circuitsettle::meta
