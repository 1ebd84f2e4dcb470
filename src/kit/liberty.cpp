#include "kit/liberty.h"

#include <fstream>
#include <regex>

namespace circuitsettle::kit {

namespace {

double percent(const std::map<std::string, std::string>& header, const std::string& key, const std::string& where) {
  auto found = header.find(key);
  if (found == header.end()) throw KitError(where + ": Liberty header lacks " + key);
  try {
    std::size_t used = 0;
    double value = std::stod(found->second, &used);
    if (used != found->second.size()) throw std::invalid_argument(key);
    return value;
  } catch (const std::exception&) {
    throw KitError(where + ": " + key + " is not a number: " + found->second);
  }
}

}  // namespace

std::map<std::string, std::string> read_liberty_header(const fs::path& liberty) {
  std::ifstream in(liberty);
  if (!in) throw KitError("cannot read Liberty " + liberty.string());
  static const std::regex attribute(R"re(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*"?([^";]*)"?\s*;\s*$)re");
  static const std::regex cell_group(R"(^\s*cell\s*\()");
  std::map<std::string, std::string> header;
  std::string line;
  int depth = 0;
  while (std::getline(in, line)) {
    if (std::regex_search(line, cell_group)) break;
    std::smatch match;
    if (depth == 1 && std::regex_match(line, match, attribute)) header[match[1]] = match[2];
    for (char c : line) {
      if (c == '{') ++depth;
      if (c == '}') --depth;
    }
  }
  if (header.empty()) throw KitError("Liberty " + liberty.string() + " has no library header");
  return header;
}

Thresholds thresholds_from_header(const std::map<std::string, std::string>& header, const std::string& where) {
  Thresholds t;
  t.input_rise = percent(header, "input_threshold_pct_rise", where) / 100;
  t.input_fall = percent(header, "input_threshold_pct_fall", where) / 100;
  double output_rise = percent(header, "output_threshold_pct_rise", where) / 100;
  double output_fall = percent(header, "output_threshold_pct_fall", where) / 100;
  // The last crossing of Q can go either way, so one output threshold must serve both
  if (output_rise != output_fall) throw KitError(where + ": rise and fall output thresholds differ");
  t.output = output_rise;
  t.slew_lower = percent(header, "slew_lower_threshold_pct_rise", where) / 100;
  t.slew_upper = percent(header, "slew_upper_threshold_pct_rise", where) / 100;
  if (t.slew_lower != percent(header, "slew_lower_threshold_pct_fall", where) / 100 ||
      t.slew_upper != percent(header, "slew_upper_threshold_pct_fall", where) / 100)
    throw KitError(where + ": rise and fall slew thresholds differ");
  t.slew_derate = percent(header, "slew_derate_from_library", where);
  if (!(t.slew_upper > t.slew_lower) || t.slew_derate <= 0)
    throw KitError(where + ": slew thresholds or derate make no ramp");
  return t;
}

Thresholds corner_thresholds(const Kit& kit, const Corner& corner) {
  auto liberty = kit.liberty(corner.header_liberty);
  return thresholds_from_header(read_liberty_header(liberty), liberty.string());
}

}  // namespace circuitsettle::kit
