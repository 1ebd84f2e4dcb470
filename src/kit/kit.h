#pragma once

#include "spice/runner.h"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::kit {

namespace fs = std::filesystem;

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The one kit this project characterises. Every path is read where the kit installed it.
struct Kit {
  std::string name;
  fs::path pdk_root;

  fs::path root() const { return pdk_root / name; }
  fs::path cell_library() const;
  fs::path spiceinit() const;
  fs::path models_dir() const;
  fs::path liberty(const std::string& library_name) const;
  fs::path cell_lef() const;

  // OSDI files that .spiceinit loads, with $PDK_ROOT and $PDK expanded
  std::vector<fs::path> osdi_files() const;
  // A model library and every file it includes, followed through .include and .lib lines
  std::vector<fs::path> model_files(const std::string& library_file) const;
  // Environment that ngspice needs to find the kit through .spiceinit
  std::map<std::string, std::string> environment() const;
  // .spiceinit, its environment and its OSDI files, as the runner and the deck stamp take them
  spice::SimulatorSetup simulator() const;
};

// name must be ihp-sg13g2; pdk_root defaults to $PDK_ROOT, then /opt/pdk
Kit open_kit(const std::string& name, const std::string& pdk_root = "");

}  // namespace circuitsettle::kit
