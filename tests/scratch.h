#pragma once

#include "kit/kit.h"
#include "spice/hash.h"
#include "spice/netlist.h"

#include <filesystem>
#include <string>

namespace circuitsettle::testing {

// An empty folder under build/test_scratch
inline std::filesystem::path scratch(const std::string& name) {
  std::filesystem::path dir = std::filesystem::path(SOURCE_ROOT) / "build/test_scratch" / name;
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir);
  return dir;
}

// The kit's subcircuit written out as prepare would, so a test needs no earlier stage
inline std::filesystem::path prepared_netlist(const kit::Kit& kit, const std::string& cell) {
  std::filesystem::path file = std::filesystem::path(SOURCE_ROOT) / "build/test_scratch/netlists" / (cell + ".sp");
  spice::write_text_atomic(file, spice::read_subcircuit(kit.cell_library(), cell).text);
  return file;
}

}  // namespace circuitsettle::testing
