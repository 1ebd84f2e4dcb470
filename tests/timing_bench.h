#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "scratch.h"
#include "timing/bench.h"

#include <string>

namespace circuitsettle::testing {

// A cell's timing bench at tt on a freshly prepared netlist
inline timing::CellBench timing_bench(const kit::Kit& kit, const std::string& cell_name, const std::string& task) {
  std::filesystem::path root = SOURCE_ROOT;
  auto cell = kit::load_cell(root / "cells", cell_name);
  auto corner = kit::find_corner(kit::read_corners(root / "corners.toml"), "tt");
  return timing::cell_bench(kit, cell, corner, task, prepared_netlist(kit, cell_name));
}

}  // namespace circuitsettle::testing
