#include "liberty/mapping.h"

#include "kit/liberty.h"
#include "spice/hash.h"

#include <algorithm>
#include <cctype>
#include <functional>
#include <regex>
#include <set>

namespace circuitsettle::liberty {

namespace fs = std::filesystem;

namespace {

std::string trimmed(const std::string& text) {
  auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string pin_of_expression(std::string expression, bool& inverted) {
  expression.erase(std::remove_if(expression.begin(), expression.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); }),
                   expression.end());
  while (expression.size() >= 2 && expression.front() == '(' && expression.back() == ')')
    expression = expression.substr(1, expression.size() - 2);
  inverted = false;
  if (!expression.empty() && expression.front() == '!') {
    inverted = true;
    expression.erase(0, 1);
  } else if (!expression.empty() && expression.back() == '\'') {
    inverted = true;
    expression.pop_back();
  }
  static const std::regex plain_pin("[A-Za-z_][A-Za-z0-9_]*");
  return std::regex_match(expression, plain_pin) ? expression : "";
}

// The value of the one simple attribute of that name in a group; empty when absent, and a repeated
// one throws
std::string attribute(const kit::LibertyStatement& group, const std::string& name) {
  std::string found;
  int count = 0;
  for (const auto& statement : group.children)
    if (statement.kind == kit::LibertyStatement::Kind::simple && statement.name == name) {
      found = statement.value;
      ++count;
    }
  if (count > 1) throw MappingError(group.name + " group repeats attribute " + name);
  return found;
}

// A capacitance attribute of a pin group, or -1 where the pin does not give it
double capacitance_value(const kit::LibertyStatement& pin, const std::string& name, const std::string& where) {
  std::string text = attribute(pin, name);
  if (text.empty()) return -1;
  std::size_t used = 0;
  double value = -1;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !(value >= 0))
    throw MappingError(where + ": " + name + " of pin " + (pin.arguments.empty() ? "?" : pin.arguments[0]) +
                       " is not a capacitance: " + text);
  return value;
}

}  // namespace

double PinCapacitance::load(bool rising) const {
  double edge = rising ? rise : fall;
  return edge >= 0 ? edge : nominal;
}

double CellLibrary::capacitance_unit() const {
  static const std::regex unit(R"(^\s*([0-9.]+)\s*,\s*(ff|pf|nf)\s*$)", std::regex::icase);
  auto found = header.find("capacitive_load_unit");
  std::smatch match;
  if (found == header.end() || !std::regex_match(found->second, match, unit))
    throw MappingError("library " + name + " has no readable capacitive_load_unit");
  std::string prefix = match[2];
  double scale = std::tolower(prefix[0]) == 'f' ? 1e-15 : std::tolower(prefix[0]) == 'p' ? 1e-12 : 1e-9;
  return std::stod(match[1]) * scale;
}

std::string LibraryCell::active_low_clear() const {
  if (!is_flip_flop()) return "";
  auto found = storage_attributes.find("clear");
  if (found == storage_attributes.end()) return "";
  bool inverted = false;
  std::string pin = pin_of_expression(found->second, inverted);
  auto direction = pin_directions.find(pin);
  if (!inverted || direction == pin_directions.end() || direction->second != "input") return "";
  return pin;
}

std::pair<std::string, bool> LibraryCell::clock_pin() const {
  auto found = storage_attributes.find("clocked_on");
  if (found == storage_attributes.end()) return {"", false};
  bool inverted = false;
  std::string pin = pin_of_expression(found->second, inverted);
  auto direction = pin_directions.find(pin);
  if (direction == pin_directions.end() || direction->second != "input") return {"", false};
  return {pin, !inverted};
}

CellLibrary read_cell_library(const kit::LibertyStatement& group, const std::string& source_name) {
  using Kind = kit::LibertyStatement::Kind;
  CellLibrary library;
  if (group.name != "library" || group.arguments.size() != 1 || group.arguments[0].empty())
    throw MappingError(source_name + ": the file does not hold a named library group");
  library.name = group.arguments[0];
  for (const auto& statement : group.children) {
    if (statement.kind == Kind::simple) library.header[statement.name] = statement.value;
    if (statement.kind == Kind::complex) {
      std::string joined;
      for (std::size_t i = 0; i < statement.arguments.size(); ++i) joined += (i ? ", " : "") + statement.arguments[i];
      library.header[statement.name] = joined;
    }
  }
  for (const auto& cell_group : group.children) {
    if (cell_group.kind != Kind::group || cell_group.name != "cell") continue;
    if (cell_group.arguments.size() != 1) throw MappingError(source_name + ": a cell group needs one name");
    LibraryCell cell;
    cell.name = cell_group.arguments[0];
    for (const auto& child : cell_group.children) {
      if (child.kind != Kind::group) continue;
      if (child.name == "ff" || child.name == "latch") {
        if (!cell.storage.empty()) throw MappingError(source_name + ": cell " + cell.name + " has two storage groups");
        cell.storage = child.name;
        for (const auto& attribute_statement : child.children)
          if (attribute_statement.kind == Kind::simple)
            cell.storage_attributes[attribute_statement.name] = attribute_statement.value;
      } else if (child.name == "pin") {
        std::string direction = attribute(child, "direction");
        if (direction != "input" && direction != "output" && direction != "inout" && direction != "internal")
          throw MappingError(source_name + ": pin " + cell.name + "/" + (child.arguments.empty() ? "?" : child.arguments[0]) +
                             " has no valid direction");
        PinCapacitance capacitance;
        capacitance.nominal = capacitance_value(child, "capacitance", source_name);
        capacitance.rise = capacitance_value(child, "rise_capacitance", source_name);
        capacitance.fall = capacitance_value(child, "fall_capacitance", source_name);
        for (const auto& pin : child.arguments) {
          if (pin.empty() || !cell.pin_directions.emplace(pin, direction).second)
            throw MappingError(source_name + ": cell " + cell.name + " names pin '" + pin + "' twice or empty");
          cell.pin_capacitances[pin] = capacitance;
        }
      }
    }
    if (!library.cells.emplace(cell.name, cell).second)
      throw MappingError(source_name + ": cell " + cell.name + " appears twice");
  }
  if (library.cells.empty()) throw MappingError(source_name + ": the library holds no cell");
  return library;
}

CellLibrary load_cell_library(const fs::path& file) {
  if (!fs::is_regular_file(file)) throw MappingError("no Liberty file " + file.string());
  return read_cell_library(kit::read_library(spice::read_text(file), file.string()), file.string());
}

bool Netlist::is_input(const std::string& net) const {
  return std::find(inputs.begin(), inputs.end(), net) != inputs.end();
}

bool Netlist::is_output(const std::string& net) const {
  return std::find(outputs.begin(), outputs.end(), net) != outputs.end();
}

const Instance& Netlist::instance(const std::string& name) const {
  for (const auto& candidate : instances)
    if (candidate.name == name) return candidate;
  throw MappingError("netlist " + module + " has no instance " + name);
}

namespace {

struct Token {
  std::string text;
  int line = 0;
};

std::vector<Token> verilog_tokens(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  std::size_t pos = 0;
  auto fail = [&](const std::string& what) { throw MappingError(source + ":" + std::to_string(line) + ": " + what); };
  while (pos < text.size()) {
    char c = text[pos];
    if (c == '\n') {
      ++line;
      ++pos;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++pos;
    } else if (text.compare(pos, 2, "/*") == 0) {
      auto end = text.find("*/", pos + 2);
      if (end == std::string::npos) fail("comment left open");
      line += static_cast<int>(std::count(text.begin() + pos, text.begin() + end, '\n'));
      pos = end + 2;
    } else if (text.compare(pos, 2, "//") == 0) {
      while (pos < text.size() && text[pos] != '\n') ++pos;
    } else if (text.compare(pos, 2, "(*") == 0) {
      fail("attributes are not read; write the netlist with -noattr");
    } else if (c == '[') {
      fail("vectors and bit selects are not read");
    } else if (c == '\\') {
      std::size_t start = ++pos;
      while (pos < text.size() && !std::isspace(static_cast<unsigned char>(text[pos]))) ++pos;
      if (pos == start) fail("empty escaped name");
      tokens.push_back({text.substr(start, pos - start), line});
    } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$') {
      std::size_t start = pos;
      while (pos < text.size() &&
             (std::isalnum(static_cast<unsigned char>(text[pos])) || text[pos] == '_' || text[pos] == '$' || text[pos] == '\''))
        ++pos;
      tokens.push_back({text.substr(start, pos - start), line});
    } else if (std::string("();,.=").find(c) != std::string::npos) {
      tokens.push_back({std::string(1, c), line});
      ++pos;
    } else {
      fail(std::string("unexpected '") + c + "'");
    }
  }
  return tokens;
}

// 1'b0, 1'h1 and the like, as kLogicZero or kLogicOne; empty for a name
std::string constant_net(const std::string& token, const std::string& where) {
  static const std::regex constant(R"(1'[bhd]([01xXzZ]))");
  std::smatch match;
  if (!std::regex_match(token, match, constant)) {
    if (token.find('\'') != std::string::npos) throw MappingError(where + ": unreadable constant " + token);
    return "";
  }
  std::string digit = match[1];
  if (digit == "0") return kLogicZero;
  if (digit == "1") return kLogicOne;
  throw MappingError(where + ": undriven constant " + token);
}

bool is_name(const std::string& token) {
  return !token.empty() && token.find_first_of("();,.=") == std::string::npos && token.find('\'') == std::string::npos;
}

}  // namespace

Netlist parse_netlist(const std::string& text, const std::string& source_name) {
  auto tokens = verilog_tokens(text, source_name);
  std::size_t at = 0;
  auto where = [&]() {
    int line = at < tokens.size() ? tokens[at].line : (tokens.empty() ? 1 : tokens.back().line);
    return source_name + ":" + std::to_string(line);
  };
  auto next = [&]() -> const std::string& {
    if (at >= tokens.size()) throw MappingError(source_name + ": the netlist ends inside a module");
    return tokens[at++].text;
  };
  auto expect = [&](const std::string& wanted) {
    std::string place = where();
    const std::string& got = next();
    if (got != wanted) throw MappingError(place + ": expected '" + wanted + "', found '" + got + "'");
  };
  auto name = [&]() {
    std::string place = where();
    std::string got = next();
    if (!is_name(got)) throw MappingError(place + ": expected a name, found '" + got + "'");
    return got;
  };

  Netlist netlist;
  expect("module");
  netlist.module = name();
  // items separated by commas up to the closing parenthesis, which may come at once
  auto parenthesised = [&](const std::function<void()>& item) {
    expect("(");
    while (at < tokens.size() && tokens[at].text != ")") {
      item();
      if (at >= tokens.size() || tokens[at].text != ",") break;
      ++at;
    }
    expect(")");
  };

  std::vector<std::string> header_ports;
  parenthesised([&]() { header_ports.push_back(name()); });
  expect(";");

  std::set<std::string> wires;
  std::vector<std::pair<std::string, std::string>> assigns;
  for (;;) {
    std::string place = where();
    std::string word = next();
    if (word == "endmodule") break;
    if (word == "input" || word == "output" || word == "wire") {
      for (;;) {
        std::string net = name();
        if (word == "input") netlist.inputs.push_back(net);
        if (word == "output") netlist.outputs.push_back(net);
        wires.insert(net);
        std::string separator = next();
        if (separator == ";") break;
        if (separator != ",") throw MappingError(place + ": expected ',' or ';' in a declaration");
      }
      continue;
    }
    if (word == "inout") throw MappingError(place + ": inout ports are not read");
    if (word == "assign") {
      std::string left = name();
      expect("=");
      std::string right = next();
      expect(";");
      if (!is_name(right) && constant_net(right, place).empty())
        throw MappingError(place + ": an assign must join two nets or tie a net to a constant");
      assigns.emplace_back(left, right);
      continue;
    }
    if (!is_name(word)) throw MappingError(place + ": unexpected '" + word + "'");

    Instance instance;
    instance.cell = word;
    instance.name = name();
    parenthesised([&]() {
      std::string pin_place = where();
      expect(".");
      std::string pin = name();
      std::string net;
      parenthesised([&]() {
        if (!net.empty()) throw MappingError(pin_place + ": pin " + pin + " names more than one net");
        net = next();
        std::string constant = constant_net(net, pin_place);
        if (!constant.empty()) net = constant;
        else if (!is_name(net)) throw MappingError(pin_place + ": pin " + pin + " is not connected to a net");
      });
      if (!instance.pins.emplace(pin, net).second)
        throw MappingError(pin_place + ": instance " + instance.name + " connects pin " + pin + " twice");
    });
    expect(";");
    for (const auto& other : netlist.instances)
      if (other.name == instance.name) throw MappingError(place + ": instance " + instance.name + " appears twice");
    netlist.instances.push_back(instance);
  }
  if (at != tokens.size()) throw MappingError(where() + ": text after endmodule (only one flat module is read)");

  // ports
  std::vector<std::string> declared = netlist.inputs;
  declared.insert(declared.end(), netlist.outputs.begin(), netlist.outputs.end());
  auto sorted_header = header_ports;
  std::sort(sorted_header.begin(), sorted_header.end());
  std::sort(declared.begin(), declared.end());
  if (sorted_header != declared || std::adjacent_find(declared.begin(), declared.end()) != declared.end())
    throw MappingError(source_name + ": the port list of " + netlist.module + " does not match its input and output lines");

  // Nets that an assign joins take one name, a port's where there is one, so every pin reads the
  // same net as the port it reaches
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& net) -> std::string {
    auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return found->second = root(found->second);
  };
  auto rank = [&](const std::string& net) {
    if (net == kLogicZero || net == kLogicOne) return 3;
    if (netlist.is_input(net)) return 2;
    if (netlist.is_output(net)) return 1;
    return 0;
  };
  for (const auto& [left, right] : assigns) {
    std::string constant = constant_net(right, source_name);
    std::string a = root(left), b = root(constant.empty() ? right : constant);
    if (a == b) continue;
    int rank_a = rank(a), rank_b = rank(b);
    if (rank_a >= 2 && rank_b >= 2)
      throw MappingError(source_name + ": assign joins " + a + " and " + b + ", two driven nets");
    if (rank_b > rank_a || (rank_b == rank_a && b < a)) std::swap(a, b);
    parent[b] = a;
  }
  for (const auto& [left, right] : assigns)
    if (!wires.count(left) || (constant_net(right, source_name).empty() && !wires.count(right)))
      throw MappingError(source_name + ": assign names an undeclared net");
  for (auto& instance : netlist.instances)
    for (auto& [pin, net] : instance.pins) {
      if (net.empty() || net == kLogicZero || net == kLogicOne) continue;
      if (!wires.count(net)) throw MappingError(source_name + ": instance " + instance.name + " pin " + pin + " names undeclared net " + net);
      net = root(net);
    }
  return netlist;
}

Netlist load_netlist(const fs::path& file) {
  if (!fs::is_regular_file(file)) throw MappingError("no netlist " + file.string());
  return parse_netlist(spice::read_text(file), file.string());
}

std::vector<MappedFlipFlop> check_mapping(const Netlist& netlist, const CellLibrary& library, int expected_flip_flops) {
  const std::string& library_name = library.name;
  std::string where = "netlist " + netlist.module;
  std::vector<MappedFlipFlop> flip_flops;
  for (const auto& instance : netlist.instances) {
    std::string what = where + ": instance " + instance.name + " (" + instance.cell + ")";
    auto found = library.cells.find(instance.cell);
    if (found == library.cells.end()) throw MappingError(what + " is not a cell of " + library_name);
    const auto& cell = found->second;
    if (!cell.is_flip_flop())
      throw MappingError(what + " is not a flip-flop" + (cell.storage.empty() ? "" : " but a " + cell.storage));
    std::string clear = cell.active_low_clear();
    if (clear.empty()) throw MappingError(what + " has no active-low clear in " + library_name);
    auto pin = instance.pins.find(clear);
    if (pin == instance.pins.end() || !netlist.is_input(pin->second))
      throw MappingError(what + ": clear pin " + clear + " is not driven from an input port");
    auto [clock, rising] = cell.clock_pin();
    auto clock_net = instance.pins.find(clock);
    if (clock.empty() || clock_net == instance.pins.end() || !netlist.is_input(clock_net->second))
      throw MappingError(what + ": its clock pin is not driven from an input port");
    for (const auto& [pin_name, net] : instance.pins)
      if (!cell.pin_directions.count(pin_name))
        throw MappingError(what + " connects pin " + pin_name + ", which the library cell lacks");
    flip_flops.push_back({instance.name, instance.cell, clear, clock, rising});
  }
  if (static_cast<int>(flip_flops.size()) != expected_flip_flops)
    throw MappingError(where + " holds " + std::to_string(flip_flops.size()) + " flip-flops of " + library_name +
                       ", not " + std::to_string(expected_flip_flops));
  return flip_flops;
}

std::vector<std::string> log_problems(const std::string& log_text) {
  static const std::regex problem(R"(^\s*(warning|error)s?\b.*)", std::regex::icase);
  std::vector<std::string> lines;
  std::size_t start = 0;
  while (start <= log_text.size()) {
    auto end = log_text.find('\n', start);
    std::string line = log_text.substr(start, end == std::string::npos ? std::string::npos : end - start);
    if (std::regex_match(line, problem)) lines.push_back(trimmed(line));
    if (end == std::string::npos) break;
    start = end + 1;
  }
  return lines;
}

}  // namespace circuitsettle::liberty
