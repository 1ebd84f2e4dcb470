#pragma once

#include "spice/runner.h"

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::spice {

// The deck's comment line: ngspice version and the SHA-256 of every file the run depends on
std::string deck_stamp(const SimulatorSetup& setup, const std::vector<std::filesystem::path>& model_files);

}  // namespace circuitsettle::spice
