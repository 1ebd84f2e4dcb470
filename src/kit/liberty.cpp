#include "kit/liberty.h"

#include "kit/command.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace circuitsettle::kit {

namespace {

double percent(const std::map<std::string, std::string>& header, const std::string& key, const std::string& where) {
  auto found = header.find(key);
  if (found == header.end()) throw KitError(where + ": Liberty header lacks " + key);
  return parse_number(found->second, where + ": " + key);
}

}  // namespace

std::map<std::string, std::string> read_liberty_header(const fs::path& liberty) {
  if (!fs::exists(liberty)) throw KitError("cannot read Liberty " + liberty.string());
  auto library = read_library_head(spice::read_text(liberty), liberty.string());
  std::map<std::string, std::string> header;
  for (const auto& statement : library.children)
    if (statement.kind == LibertyStatement::Kind::simple) header[statement.name] = statement.value;
  if (header.empty()) throw KitError("Liberty " + liberty.string() + " has no library header");
  return header;
}

namespace {

struct Token {
  enum class Type { word, string, punctuation, end };
  Type type = Type::end;
  std::string text;
  int line = 0;
};

class LibertyLexer {
 public:
  LibertyLexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skip_space();
    Token token;
    token.line = line_;
    if (at_ >= text_.size()) return token;
    char c = text_[at_];
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++at_;
      token.type = Token::Type::punctuation;
      token.text = std::string(1, c);
      return token;
    }
    if (c == '"') {
      std::size_t close = at_ + 1;
      while (close < text_.size() && text_[close] != '"') {
        if (text_[close] == '\\') ++close;
        ++close;
      }
      if (close >= text_.size()) fail("a quoted string is never closed");
      token.type = Token::Type::string;
      token.text = text_.substr(at_ + 1, close - at_ - 1);
      for (char inside : token.text)
        if (inside == '\n') ++line_;
      at_ = close + 1;
      return token;
    }
    std::size_t end = at_;
    while (end < text_.size() && !std::isspace(static_cast<unsigned char>(text_[end])) &&
           std::string("(){}:;,\"").find(text_[end]) == std::string::npos && text_.compare(end, 2, "/*") != 0)
      ++end;
    token.type = Token::Type::word;
    token.text = text_.substr(at_, end - at_);
    at_ = end;
    return token;
  }

  [[noreturn]] void fail(const std::string& message) const {
    throw KitError(source_ + ":" + std::to_string(line_) + ": " + message);
  }

 private:
  void skip_space() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
        ++at_;
      } else if (text_.compare(at_, 2, "/*") == 0) {
        auto close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) fail("a comment is never closed");
        for (std::size_t i = at_; i < close; ++i)
          if (text_[i] == '\n') ++line_;
        at_ = close + 2;
      } else {
        return;
      }
    }
  }

  const std::string& text_;
  std::string source_;
  std::size_t at_ = 0;
  int line_ = 1;
};

bool is_punctuation(const Token& token, char c) {
  return token.type == Token::Type::punctuation && token.text[0] == c;
}

bool is_value(const Token& token) { return token.type == Token::Type::word || token.type == Token::Type::string; }

// Reads the statements of one group up to its closing brace. In the library group a cell group
// ends the head, and true comes back.
bool read_group_body(LibertyLexer& lexer, LibertyStatement& group, bool is_library) {
  while (true) {
    Token name = lexer.next();
    if (name.type == Token::Type::end) lexer.fail("the file ends inside group " + group.name + ": truncated");
    if (is_punctuation(name, '}')) return false;
    if (name.type != Token::Type::word) lexer.fail("expected an attribute or group name, found '" + name.text + "'");

    LibertyStatement statement;
    statement.name = name.text;
    statement.line = name.line;
    Token after = lexer.next();
    if (is_punctuation(after, ':')) {
      Token value = lexer.next();
      if (!is_value(value)) lexer.fail(name.text + " has no value");
      if (!is_punctuation(lexer.next(), ';')) lexer.fail(name.text + " : " + value.text + " is not closed by ';'");
      statement.kind = LibertyStatement::Kind::simple;
      statement.value = value.text;
      group.children.push_back(statement);
      continue;
    }
    if (!is_punctuation(after, '(')) lexer.fail("expected ':' or '(' after " + name.text);

    Token argument = lexer.next();
    while (!is_punctuation(argument, ')')) {
      if (!is_value(argument)) lexer.fail("argument list of " + name.text + " is garbled");
      statement.arguments.push_back(argument.text);
      Token separator = lexer.next();
      if (is_punctuation(separator, ')')) break;
      if (!is_punctuation(separator, ',')) lexer.fail("argument list of " + name.text + " is garbled");
      argument = lexer.next();
    }

    Token end = lexer.next();
    if (is_punctuation(end, ';')) {
      statement.kind = LibertyStatement::Kind::complex;
      group.children.push_back(statement);
      continue;
    }
    if (!is_punctuation(end, '{')) lexer.fail(name.text + " (...) is followed by neither ';' nor '{'");
    statement.kind = LibertyStatement::Kind::group;
    if (is_library && statement.name == "cell") return true;
    read_group_body(lexer, statement, false);
    group.children.push_back(statement);
  }
}

}  // namespace

namespace {

LibertyStatement read_library_group(const std::string& text, const std::string& source_name, bool head_only) {
  LibertyLexer lexer(text, source_name);
  Token name = lexer.next();
  if (name.type == Token::Type::end) lexer.fail("no library group: the file is empty");
  if (name.text != "library") lexer.fail("expected the library group, found '" + name.text + "'");
  LibertyStatement library;
  library.kind = LibertyStatement::Kind::group;
  library.name = name.text;
  library.line = name.line;
  Token open = lexer.next(), library_name = lexer.next(), close = lexer.next(), brace = lexer.next();
  if (!is_punctuation(open, '(') || !is_value(library_name) || !is_punctuation(close, ')') ||
      !is_punctuation(brace, '{'))
    lexer.fail("the library group does not open as library (NAME) {");
  library.arguments.push_back(library_name.text);
  bool reached_cell = read_group_body(lexer, library, head_only);
  if (!head_only && lexer.next().type != Token::Type::end) lexer.fail("text follows the library group");
  if (head_only && !reached_cell) lexer.fail("the library group holds no cell group");
  return library;
}

}  // namespace

LibertyStatement read_library_head(const std::string& text, const std::string& source_name) {
  return read_library_group(text, source_name, true);
}

LibertyStatement read_library(const std::string& text, const std::string& source_name) {
  return read_library_group(text, source_name, false);
}

namespace {

const LibertyStatement* find_statement(const LibertyStatement& group, const std::string& name,
                                       LibertyStatement::Kind kind, const std::string& where) {
  const LibertyStatement* found = nullptr;
  for (const auto& statement : group.children)
    if (statement.name == name && statement.kind == kind) {
      if (found) throw KitError(where + ": " + name + " is given twice (lines " + std::to_string(found->line) +
                                " and " + std::to_string(statement.line) + ")");
      found = &statement;
    }
  return found;
}

std::string header_text(const LibertyStatement& group, const std::string& name, const std::string& where) {
  auto* statement = find_statement(group, name, LibertyStatement::Kind::simple, where);
  if (!statement) throw KitError(where + ": the header lacks " + name);
  if (statement->value.empty()) throw KitError(where + ": " + name + " is empty");
  return statement->value;
}

double header_number(const LibertyStatement& group, const std::string& name, const std::string& where) {
  return parse_number(header_text(group, name, where), where + ": " + name);
}

double threshold(const LibertyStatement& group, const std::string& name, const std::string& where) {
  double value = header_number(group, name, where);
  if (!(value > 0 && value < 100)) throw KitError(where + ": " + name + " must lie between 0 and 100");
  return value;
}

// SI units per Liberty unit, such as 1e-9 for "1ns". The base unit must be the one expected.
double unit_scale(const std::string& text, const std::string& base, const std::string& what, const std::string& where) {
  static const std::map<std::string, double> prefixes = {{"", 1},     {"m", 1e-3},  {"u", 1e-6}, {"n", 1e-9},
                                                         {"p", 1e-12}, {"f", 1e-15}, {"k", 1e3},  {"M", 1e6}};
  static const std::regex form(R"(^([0-9]+(\.[0-9]*)?)([A-Za-z]+)$)");
  std::smatch match;
  std::string unit;
  if (std::regex_match(text, match, form)) unit = match[3];
  bool known = unit.size() >= base.size() && unit.compare(unit.size() - base.size(), base.size(), base) == 0 &&
               prefixes.count(unit.substr(0, unit.size() - base.size()));
  if (!known) throw KitError(where + ": " + what + " '" + text + "' is not a multiple of " + base);
  double scale = std::stod(match[1]) * prefixes.at(unit.substr(0, unit.size() - base.size()));
  if (!(scale > 0)) throw KitError(where + ": " + what + " '" + text + "' is not positive");
  return scale;
}

std::string condition_suffix(double vdd, double temperature) {
  char volts[32];
  std::snprintf(volts, sizeof volts, "%.2f", vdd);
  std::string text = volts;
  text[text.find('.')] = 'p';
  long degrees = std::lround(temperature);
  return text + "V_" + (degrees < 0 ? "m" + std::to_string(-degrees) : std::to_string(degrees)) + "C";
}

}  // namespace

LibertyHeader parse_liberty_header(const std::string& text, const std::string& source_name) {
  auto library = read_library_head(text, source_name);
  const std::string& where = source_name;
  LibertyHeader header;
  header.library = library.arguments.at(0);

  // Units
  header.delay_model = header_text(library, "delay_model", where);
  if (header.delay_model != "table_lookup") throw KitError(where + ": delay_model is not table_lookup");
  header.time_unit = header_text(library, "time_unit", where);
  header.voltage_unit = header_text(library, "voltage_unit", where);
  header.current_unit = header_text(library, "current_unit", where);
  header.pulling_resistance_unit = header_text(library, "pulling_resistance_unit", where);
  header.leakage_power_unit = header_text(library, "leakage_power_unit", where);
  header.seconds_per_time_unit = unit_scale(header.time_unit, "s", "time_unit", where);
  unit_scale(header.voltage_unit, "V", "voltage_unit", where);
  unit_scale(header.current_unit, "A", "current_unit", where);
  unit_scale(header.pulling_resistance_unit, "ohm", "pulling_resistance_unit", where);
  unit_scale(header.leakage_power_unit, "W", "leakage_power_unit", where);

  auto* load = find_statement(library, "capacitive_load_unit", LibertyStatement::Kind::complex, where);
  if (!load) throw KitError(where + ": the header lacks capacitive_load_unit");
  if (load->arguments.size() != 2) throw KitError(where + ": capacitive_load_unit needs a value and a unit");
  header.capacitive_load_value = parse_number(load->arguments[0], where + ": capacitive_load_unit");
  header.capacitive_load_unit = load->arguments[1];
  header.farads_per_capacitance_unit =
      unit_scale(spice::lower(load->arguments[0] + load->arguments[1]), "f", "capacitive_load_unit", where);

  // Thresholds and derate
  header.input_threshold_pct_rise = threshold(library, "input_threshold_pct_rise", where);
  header.input_threshold_pct_fall = threshold(library, "input_threshold_pct_fall", where);
  header.output_threshold_pct_rise = threshold(library, "output_threshold_pct_rise", where);
  header.output_threshold_pct_fall = threshold(library, "output_threshold_pct_fall", where);
  header.slew_lower_threshold_pct_rise = threshold(library, "slew_lower_threshold_pct_rise", where);
  header.slew_lower_threshold_pct_fall = threshold(library, "slew_lower_threshold_pct_fall", where);
  header.slew_upper_threshold_pct_rise = threshold(library, "slew_upper_threshold_pct_rise", where);
  header.slew_upper_threshold_pct_fall = threshold(library, "slew_upper_threshold_pct_fall", where);
  if (!(header.slew_upper_threshold_pct_rise > header.slew_lower_threshold_pct_rise) ||
      !(header.slew_upper_threshold_pct_fall > header.slew_lower_threshold_pct_fall))
    throw KitError(where + ": a slew upper threshold does not lie above its lower one");
  header.slew_derate_from_library = header_number(library, "slew_derate_from_library", where);
  if (!(header.slew_derate_from_library > 0)) throw KitError(where + ": slew_derate_from_library must be positive");

  // Nominal and operating conditions
  header.nom_process = header_number(library, "nom_process", where);
  header.nom_temperature = header_number(library, "nom_temperature", where);
  header.nom_voltage = header_number(library, "nom_voltage", where);
  auto* conditions = find_statement(library, "operating_conditions", LibertyStatement::Kind::group, where);
  if (!conditions) throw KitError(where + ": the header has no operating_conditions group");
  if (conditions->arguments.size() != 1) throw KitError(where + ": operating_conditions needs one name");
  header.operating_conditions = conditions->arguments[0];
  std::string conditions_where = where + " operating_conditions " + header.operating_conditions;
  header.process = header_number(*conditions, "process", conditions_where);
  header.temperature = header_number(*conditions, "temperature", conditions_where);
  header.voltage = header_number(*conditions, "voltage", conditions_where);
  header.default_operating_conditions = header_text(library, "default_operating_conditions", where);
  if (header.default_operating_conditions != header.operating_conditions)
    throw KitError(where + ": default_operating_conditions names " + header.default_operating_conditions +
                   ", which is not the operating_conditions group");
  if (header.voltage != header.nom_voltage || header.temperature != header.nom_temperature)
    throw KitError(where + ": operating conditions and nominal conditions differ");
  return header;
}

LibertyHeader read_kit_header(const fs::path& liberty) {
  if (!fs::exists(liberty)) throw KitError("no kit Liberty " + liberty.string());
  return parse_liberty_header(spice::read_text(liberty), liberty.string());
}

LibertyHeader corner_header(const Kit& kit, const Corner& corner) {
  auto header = read_kit_header(kit.liberty(corner.header_liberty));
  std::string where = "corner " + corner.name;
  if (!corner.reference_liberty.empty()) {
    if (corner.reference_liberty != corner.header_liberty)
      throw KitError(where + ": its kit library " + corner.reference_liberty + " is not the header it takes, " +
                     corner.header_liberty);
    if (header.nom_voltage != corner.vdd || header.nom_temperature != corner.temperature)
      throw KitError(where + ": " + corner.header_liberty + " is not at the corner's voltage and temperature");
    return header;
  }

  // The kit ships a library for every corner but the cross ones, which take the typical header
  if (corner.section != "mos_sf" && corner.section != "mos_fs")
    throw KitError(where + " (" + corner.section + ") names no reference_liberty, but the kit ships a library for it " +
                   "and only the cross corners sf and fs take the typical header");
  header.nom_voltage = header.voltage = corner.vdd;
  header.nom_temperature = header.temperature = corner.temperature;
  header.operating_conditions = corner.name + "_" + condition_suffix(corner.vdd, corner.temperature);
  header.default_operating_conditions = header.operating_conditions;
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
  using Kind = LibertyStatement::Kind;
  std::string where = source_name + " template " + name;
  auto library = read_library_head(liberty_text, source_name);

  // units of the library
  auto one_statement = [&](const LibertyStatement& group, const std::string& statement_name, Kind kind,
                           const std::string& what) -> const LibertyStatement& {
    const LibertyStatement* found = nullptr;
    for (const auto& statement : group.children)
      if (statement.name == statement_name && statement.kind == kind &&
          (kind != Kind::group || (statement.arguments.size() == 1 && statement.arguments[0] == name))) {
        if (found) throw KitError(where + ": " + what + " stands more than once");
        found = &statement;
      }
    if (!found) throw KitError(where + ": no " + what);
    return *found;
  };
  static const std::regex one_unit(R"(^\s*1\s*([A-Za-z]+)\s*$)");
  std::smatch match;
  const std::string time_text = one_statement(library, "time_unit", Kind::simple, "time_unit").value;
  if (!std::regex_match(time_text, match, one_unit)) throw KitError(where + ": no time_unit of 1 s, ns or ps");
  int time = unit_exponent(match[1].str(), 's', where);
  const auto& load = one_statement(library, "capacitive_load_unit", Kind::complex, "capacitive_load_unit");
  if (load.arguments.size() != 2 || load.arguments[0] != "1")
    throw KitError(where + ": no capacitive_load_unit of 1 F, pF or fF");
  int capacitance = unit_exponent(load.arguments[1], 'f', where);

  // the template's group, which must stand once and hold two variables and two indices alone
  const auto& group = one_statement(library, "lu_table_template", Kind::group, "such lu_table_template");
  std::map<std::string, std::string> statements;
  for (const auto& statement : group.children) {
    bool variable = statement.kind == Kind::simple && (statement.name == "variable_1" || statement.name == "variable_2");
    bool index = statement.kind == Kind::complex && statement.arguments.size() == 1 &&
                 (statement.name == "index_1" || statement.name == "index_2");
    if (!variable && !index) throw KitError(where + ": " + statement.name + " makes it no two-dimensional template");
    if (!statements.emplace(statement.name, variable ? statement.value : statement.arguments[0]).second)
      throw KitError(where + ": " + statement.name + " is given twice");
  }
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

namespace circuitsettle::kit {

double parse_min_pulse_width(const std::string& liberty_text, const std::string& source_name, const std::string& cell,
                             const std::string& pin, Edge level, double transition) {
  using Kind = LibertyStatement::Kind;
  std::string where = source_name + " cell " + cell + " pin " + pin;
  auto library = read_library(liberty_text, source_name);
  int time = unit_exponent(header_text(library, "time_unit", source_name).substr(1), 's', source_name);
  if (header_text(library, "time_unit", source_name).rfind("1", 0) != 0)
    throw KitError(source_name + ": time_unit is not 1 s, ns or ps");

  auto only_group = [&](const LibertyStatement& parent, const std::string& name, const std::string& argument,
                        const std::string& what) -> const LibertyStatement& {
    const LibertyStatement* found = nullptr;
    for (const auto& statement : parent.children)
      if (statement.kind == Kind::group && statement.name == name && statement.arguments.size() == 1 &&
          statement.arguments[0] == argument) {
        if (found) throw KitError(where + ": " + what + " stands twice");
        found = &statement;
      }
    if (!found) throw KitError(where + ": no " + what);
    return *found;
  };
  const auto& cell_group = only_group(library, "cell", cell, "cell group");
  const auto& pin_group = only_group(cell_group, "pin", pin, "pin group");

  // a high pulse is the rise_constraint, a low pulse the fall_constraint
  const std::string table_name = level == Edge::rise ? "rise_constraint" : "fall_constraint";
  const LibertyStatement* table = nullptr;
  for (const auto& timing : pin_group.children) {
    if (timing.kind != Kind::group || timing.name != "timing") continue;
    auto* type = find_statement(timing, "timing_type", Kind::simple, where);
    if (!type || type->value != "min_pulse_width") continue;
    for (const auto& child : timing.children)
      if (child.kind == Kind::group && child.name == table_name) {
        if (table) throw KitError(where + ": more than one min_pulse_width " + table_name);
        table = &child;
      }
  }
  if (!table) throw KitError(where + ": no min_pulse_width " + table_name);

  auto* index = find_statement(*table, "index_1", Kind::complex, where);
  auto* values = find_statement(*table, "values", Kind::complex, where);
  if (!index || index->arguments.size() != 1 || !values || values->arguments.size() != 1)
    throw KitError(where + ": the min_pulse_width table needs one index_1 and one row of values");
  auto x = index_values(index->arguments[0], time, where + " index_1");
  std::vector<double> y;
  std::stringstream list(values->arguments[0]);
  std::string item;
  while (std::getline(list, item, ',')) y.push_back(scaled(item, time, where + " values"));
  if (y.size() != x.size()) throw KitError(where + ": the min_pulse_width table has " + std::to_string(y.size()) +
                                           " values for " + std::to_string(x.size()) + " index points");
  if (x.size() < 2 || transition < x.front() || transition > x.back())
    throw KitError(where + ": transition " + spice::exact(transition) + " s lies outside the min_pulse_width table");
  std::size_t k = 0;
  while (k + 2 < x.size() && transition > x[k + 1]) ++k;
  double u = (transition - x[k]) / (x[k + 1] - x[k]);
  return y[k] + u * (y[k + 1] - y[k]);
}

double min_pulse_width(const Kit& kit, const Corner& corner, const std::string& cell, const std::string& pin,
                       Edge level, double transition) {
  std::string library = corner.reference_liberty.empty() ? corner.header_liberty : corner.reference_liberty;
  fs::path file = kit.liberty(library);
  return parse_min_pulse_width(spice::read_text(file), file.string(), cell, pin, level, transition);
}

}  // namespace circuitsettle::kit
