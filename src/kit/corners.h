#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace circuitsettle::kit {

struct Corner {
  std::string name;
  std::string section;         // section of cornerMOSlv.lib
  double vdd = 0;
  double temperature = 0;
  std::string header_liberty;  // kit Liberty whose header gives thresholds and units
  std::string reference_liberty;  // kit Liberty of this exact corner, empty where the kit ships none
};

std::vector<Corner> read_corners(const std::filesystem::path& file);
Corner find_corner(const std::vector<Corner>& corners, const std::string& name);

}  // namespace circuitsettle::kit
