#include "spice/stamp.h"

#include "spice/hash.h"

#include <sstream>

namespace circuitsettle::spice {

std::string deck_stamp(const SimulatorSetup& setup, const std::vector<std::filesystem::path>& model_files) {
  std::ostringstream out;
  out << ngspice_version();
  for (const auto& file : model_files) out << " " << file.filename().string() << "=" << sha256_file(file);
  out << " .spiceinit=" << sha256_file(setup.spiceinit);
  for (const auto& file : setup.osdi_files) out << " " << file.filename().string() << "=" << sha256_file(file);
  return out.str();
}

}  // namespace circuitsettle::spice
