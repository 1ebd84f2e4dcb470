#pragma once

#include "kit/corners.h"
#include "kit/kit.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace circuitsettle::kit {

// Reads "attribute : value ;" lines of a Liberty file up to its first cell group
std::map<std::string, std::string> read_liberty_header(const fs::path& liberty);

// Thresholds as fractions of VDD, read from a kit Liberty header
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;
  double output = 0.5;
  double slew_lower = 0.2, slew_upper = 0.8;
  double slew_derate = 1.0;
};

Thresholds thresholds_from_header(const std::map<std::string, std::string>& header, const std::string& where);

// The thresholds of the kit Liberty that corners.toml names for the corner's header
Thresholds corner_thresholds(const Kit& kit, const Corner& corner);

// Index grid of one lu_table_template of a kit Liberty, in SI units (s for a transition, F for a
// capacitance), with the time and capacitance units read from the library's own header
struct IndexTemplate {
  std::string name;
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;
};

IndexTemplate read_index_template(const fs::path& liberty, const std::string& name);
IndexTemplate parse_index_template(const std::string& liberty_text, const std::string& name,
                                   const std::string& source_name);

}  // namespace circuitsettle::kit
