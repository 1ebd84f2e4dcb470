#include "kit/liberty.h"

#include <cctype>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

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

namespace {

// Power of ten of a unit such as ns or pf, from its prefix
int unit_exponent(const std::string& unit, char base, const std::string& where) {
  static const std::map<char, int> prefixes = {{'f', -15}, {'p', -12}, {'n', -9}, {'u', -6}, {'m', -3}};
  std::string lower;
  for (char c : unit) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (lower.size() == 1 && lower[0] == base) return 0;
  if (lower.size() != 2 || lower[1] != base || !prefixes.count(lower[0]))
    throw KitError(where + ": unit " + unit + " is not understood");
  return prefixes.at(lower[0]);
}

// A Liberty number in SI units. The exponent is shifted in the text, so 0.0186 ns reads exactly
// as the literal 0.0186e-9 would.
double scaled(const std::string& text, int exponent, const std::string& where) {
  static const std::regex number(R"(^\s*([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+))?\s*$)");
  std::smatch match;
  if (!std::regex_match(text, match, number)) throw KitError(where + ": '" + text + "' is not a number");
  int shifted = exponent + (match[2].matched ? std::stoi(match[2].str()) : 0);
  return std::stod(match[1].str() + "e" + std::to_string(shifted));
}

std::vector<double> index_values(const std::string& quoted, int exponent, const std::string& where) {
  std::vector<double> values;
  std::stringstream list(quoted);
  std::string item;
  while (std::getline(list, item, ',')) values.push_back(scaled(item, exponent, where));
  if (values.empty()) throw KitError(where + ": empty index");
  for (std::size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) throw KitError(where + ": index does not rise strictly");
  return values;
}

int variable_exponent(const std::string& variable, int time, int capacitance, const std::string& where) {
  static const std::set<std::string> transitions = {"input_net_transition", "constrained_pin_transition",
                                                    "related_pin_transition", "input_transition_time"};
  if (transitions.count(variable)) return time;
  if (variable == "total_output_net_capacitance") return capacitance;
  throw KitError(where + ": index variable '" + variable + "' is not known");
}

}  // namespace

IndexTemplate parse_index_template(const std::string& liberty_text, const std::string& name,
                                   const std::string& source_name) {
  std::string where = source_name + " template " + name;
  static const std::regex plain_name("^[A-Za-z_][A-Za-z0-9_]*$");
  if (!std::regex_match(name, plain_name)) throw KitError(where + ": not a template name");
  static const std::regex cell_group(R"(\n\s*cell\s*\()");
  std::smatch cell;
  std::string head = std::regex_search(liberty_text, cell, cell_group)
                         ? liberty_text.substr(0, static_cast<std::size_t>(cell.position()))
                         : liberty_text;

  // units of the library
  static const std::regex time_unit(R"re(\btime_unit\s*:\s*"?\s*1\s*([A-Za-z]+)\s*"?\s*;)re");
  static const std::regex load_unit(R"(\bcapacitive_load_unit\s*\(\s*1\s*,\s*([A-Za-z]+)\s*\)\s*;)");
  std::smatch match;
  if (!std::regex_search(head, match, time_unit)) throw KitError(where + ": no time_unit of 1 s, ns or ps");
  int time = unit_exponent(match[1].str(), 's', where);
  if (!std::regex_search(head, match, load_unit)) throw KitError(where + ": no capacitive_load_unit of 1 F, pF or fF");
  int capacitance = unit_exponent(match[1].str(), 'f', where);

  // the template's group, which must stand once and close
  std::regex opening("\\blu_table_template\\s*\\(\\s*" + name + "\\s*\\)\\s*\\{");
  auto first = std::sregex_iterator(head.begin(), head.end(), opening);
  if (first == std::sregex_iterator()) throw KitError(where + ": no such lu_table_template");
  if (std::next(first) != std::sregex_iterator()) throw KitError(where + ": the template stands more than once");
  std::size_t body_start = static_cast<std::size_t>(first->position() + first->length());
  std::size_t body_end = head.find('}', body_start);
  if (body_end == std::string::npos || head.find('{', body_start) < body_end)
    throw KitError(where + ": the template's group does not close");
  std::string body = head.substr(body_start, body_end - body_start);

  static const std::regex variable_line(R"(^\s*(variable_[0-9])\s*:\s*([A-Za-z_]+)\s*$)");
  static const std::regex index_line(R"re(^\s*(index_[0-9])\s*\(\s*"([^"]*)"\s*\)\s*$)re");
  std::map<std::string, std::string> statements;
  std::stringstream parts(body);
  std::string statement;
  while (std::getline(parts, statement, ';')) {
    if (statement.find_first_not_of(" \t\r\n") == std::string::npos) continue;
    std::smatch part;
    std::string key, value;
    if (std::regex_match(statement, part, variable_line) || std::regex_match(statement, part, index_line)) {
      key = part[1].str();
      value = part[2].str();
    } else {
      throw KitError(where + ": cannot read '" + statement + "'");
    }
    if (!statements.emplace(key, value).second) throw KitError(where + ": " + key + " is given twice");
  }
  for (const auto& [key, value] : statements)
    if (key != "variable_1" && key != "variable_2" && key != "index_1" && key != "index_2")
      throw KitError(where + ": " + key + " makes it no two-dimensional template");
  for (const auto* key : {"variable_1", "variable_2", "index_1", "index_2"})
    if (!statements.count(key)) throw KitError(where + ": " + key + " is missing");

  IndexTemplate grid;
  grid.name = name;
  grid.variable_1 = statements["variable_1"];
  grid.variable_2 = statements["variable_2"];
  grid.index_1 = index_values(statements["index_1"], variable_exponent(grid.variable_1, time, capacitance, where),
                              where + " index_1");
  grid.index_2 = index_values(statements["index_2"], variable_exponent(grid.variable_2, time, capacitance, where),
                              where + " index_2");
  return grid;
}

IndexTemplate read_index_template(const fs::path& liberty, const std::string& name) {
  std::ifstream in(liberty);
  if (!in) throw KitError("cannot read Liberty " + liberty.string());
  std::stringstream text;
  text << in.rdbuf();
  return parse_index_template(text.str(), name, liberty.string());
}

}  // namespace circuitsettle::kit
