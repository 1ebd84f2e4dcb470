#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace circuitsettle::kit {

// Simple attributes of a Liberty file's library group, up to its first cell group
std::map<std::string, std::string> read_liberty_header(const fs::path& liberty);

// One statement of a Liberty file: "name : value ;", "name (arguments) ;" or a group
// "name (arguments) { ... }"
struct LibertyStatement {
  enum class Kind { simple, complex, group };
  Kind kind = Kind::simple;
  std::string name;
  std::string value;
  std::vector<std::string> arguments;
  std::vector<LibertyStatement> children;
  int line = 0;
};

// The library group of a Liberty file, read up to its first cell group. A file that ends before a
// cell group or the library's closing brace, or that breaks the statement syntax, is refused.
LibertyStatement read_library_head(const std::string& text, const std::string& source_name);
// The whole library group, cells included. Nothing may follow its closing brace.
LibertyStatement read_library(const std::string& text, const std::string& source_name);

// What our Liberty must match in the kit's header. The unit scales give SI units per Liberty unit.
struct LibertyHeader {
  std::string library;
  std::string delay_model;
  std::string time_unit, voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
  double capacitive_load_value = 0;
  std::string capacitive_load_unit;  // ff, pf or nf
  double seconds_per_time_unit = 0, farads_per_capacitance_unit = 0;
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  double nom_process = 0, nom_temperature = 0, nom_voltage = 0;
  std::string operating_conditions;
  double process = 0, temperature = 0, voltage = 0;
  std::string default_operating_conditions;
};

LibertyHeader parse_liberty_header(const std::string& text, const std::string& source_name);
LibertyHeader read_kit_header(const fs::path& liberty);

// The header our Liberty of a corner carries. A corner with a kit library of its own takes that
// header and must agree with it on voltage and temperature. A cross corner (mos_sf, mos_fs) has
// none and takes the header that corners.toml names, with its own voltage, temperature and
// operating conditions. Any other corner without a kit library is refused.
LibertyHeader corner_header(const Kit& kit, const Corner& corner);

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

// The kit's minimum pulse width of a pin at one input transition, by linear interpolation inside
// its table; level rise is a high pulse (rise_constraint), fall a low one. A transition outside the
// table is refused.
double parse_min_pulse_width(const std::string& liberty_text, const std::string& source_name, const std::string& cell,
                             const std::string& pin, Edge level, double transition);
// The same from the kit Liberty of the corner, or of its header where the kit ships none
double min_pulse_width(const Kit& kit, const Corner& corner, const std::string& cell, const std::string& pin,
                       Edge level, double transition);

}  // namespace circuitsettle::kit
