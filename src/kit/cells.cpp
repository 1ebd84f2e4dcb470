#include "kit/cells.h"

#include <toml++/toml.hpp>

#include <cctype>
#include <set>

namespace circuitsettle::kit {

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

Edge parse_edge(const std::string& text, const std::string& where) {
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw KitError(where + ": edge must be rise or fall, not '" + text + "'");
}

namespace {

const std::set<std::string> kRoles = {"clock", "data", "reset", "set", "scan_data", "scan_enable",
                                      "output", "output_inverted", "power", "ground"};

std::string required_string(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value || value->empty()) throw KitError(where + ": missing " + key);
  return *value;
}

// Liberty precedence from loose to tight: | and +, then & and * (or a space), then ^, then ! and '
class ExpressionReader {
 public:
  ExpressionReader(const std::string& text, const std::string& where) : text_(text), where_(where) {}

  std::set<std::string> read() {
    if (peek() == '\0') fail("is empty");
    read_or();
    if (peek() != '\0') fail("has '" + text_.substr(at_) + "' left over");
    return names_;
  }

 private:
  char peek() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    return at_ < text_.size() ? text_[at_] : '\0';
  }
  static bool starts_name(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
  bool starts_operand(char c) { return starts_name(c) || c == '!' || c == '(' || c == '0' || c == '1'; }

  void read_or() {
    read_and();
    while (peek() == '|' || peek() == '+') {
      ++at_;
      read_and();
    }
  }
  void read_and() {
    read_xor();
    while (true) {
      char c = peek();
      if (c == '&' || c == '*') {
        ++at_;
      } else if (!starts_operand(c)) {
        return;
      }
      read_xor();
    }
  }
  void read_xor() {
    read_unary();
    while (peek() == '^') {
      ++at_;
      read_unary();
    }
  }
  void read_unary() {
    char c = peek();
    if (c == '!') {
      ++at_;
      read_unary();
      return;
    }
    if (c == '(') {
      ++at_;
      read_or();
      if (peek() != ')') fail("has an unclosed '('");
      ++at_;
    } else if (c == '0' || c == '1') {
      ++at_;
    } else if (starts_name(c)) {
      std::size_t start = at_;
      while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
      names_.insert(text_.substr(start, at_ - start));
    } else {
      fail(c == '\0' ? "ends where an operand belongs" : "has '" + std::string(1, c) + "' where an operand belongs");
    }
    while (peek() == '\'') ++at_;
  }
  [[noreturn]] void fail(const std::string& message) {
    throw KitError(where_ + ": expression \"" + text_ + "\" " + message);
  }

  const std::string& text_;
  std::string where_;
  std::size_t at_ = 0;
  std::set<std::string> names_;
};

bool is_output_role(const std::string& role) { return role == "output" || role == "output_inverted"; }
bool is_input_role(const std::string& role) { return !is_output_role(role) && role != "power" && role != "ground"; }

LibertyCell read_liberty_table(const toml::table& table, const CellDescription& cell, const std::string& file) {
  const std::string where = file + " [liberty]";
  static const std::set<std::string> keys = {"state",   "next_state", "clocked_on",        "data_in",
                                             "enable",  "clear",      "preset",            "clear_preset_var1",
                                             "clear_preset_var2", "function"};
  for (const auto& [key, value] : table)
    if (!keys.count(std::string(key.str()))) throw KitError(where + ": unknown key " + std::string(key.str()));

  LibertyCell liberty;
  liberty.present = true;
  auto* state = table["state"].as_array();
  if (!state || state->size() != 2 || !(*state)[0].value<std::string>() || !(*state)[1].value<std::string>())
    throw KitError(where + ": state must name the two state variables, such as [\"IQ\", \"IQN\"]");
  liberty.state = *(*state)[0].value<std::string>();
  liberty.state_inverted = *(*state)[1].value<std::string>();
  for (const auto& name : {liberty.state, liberty.state_inverted}) {
    if (name.empty() || cell.roles.count(name)) throw KitError(where + ": state variable '" + name + "' is a pin or empty");
    if (liberty_expression_names(name, where) != std::set<std::string>{name})
      throw KitError(where + ": state variable '" + name + "' is not a plain name");
  }
  if (liberty.state == liberty.state_inverted) throw KitError(where + ": the two state variables are the same");

  auto optional_text = [&](const char* key) {
    auto* node = table.get(key);
    if (!node) return std::string();
    auto value = node->value<std::string>();
    if (!value || value->empty()) throw KitError(where + ": " + key + " is not a text");
    return *value;
  };
  liberty.next_state = optional_text("next_state");
  liberty.clocked_on = optional_text("clocked_on");
  liberty.data_in = optional_text("data_in");
  liberty.enable = optional_text("enable");
  liberty.clear = optional_text("clear");
  liberty.preset = optional_text("preset");
  liberty.clear_preset_var1 = optional_text("clear_preset_var1");
  liberty.clear_preset_var2 = optional_text("clear_preset_var2");

  // Group attributes
  bool latch = cell.is_latch();
  const std::string& kind = cell.group;
  if (latch && (liberty.data_in.empty() || liberty.enable.empty() || !liberty.next_state.empty() || !liberty.clocked_on.empty()))
    throw KitError(where + ": a latch takes data_in and enable, and no next_state or clocked_on");
  if (!latch && (liberty.next_state.empty() || liberty.clocked_on.empty() || !liberty.data_in.empty() || !liberty.enable.empty()))
    throw KitError(where + ": an ff takes next_state and clocked_on, and no data_in or enable");
  bool both = !liberty.clear.empty() && !liberty.preset.empty();
  bool has_vars = !liberty.clear_preset_var1.empty() || !liberty.clear_preset_var2.empty();
  if (both && (liberty.clear_preset_var1.empty() || liberty.clear_preset_var2.empty()))
    throw KitError(where + ": with both clear and preset, clear_preset_var1 and clear_preset_var2 must say what the " +
                   kind + " holds when both are asserted");
  if (!both && has_vars) throw KitError(where + ": clear_preset_var1 and var2 need both clear and preset");
  for (const auto& value : {liberty.clear_preset_var1, liberty.clear_preset_var2})
    if (has_vars && value != "L" && value != "H" && value != "N" && value != "T" && value != "X")
      throw KitError(where + ": clear_preset_var must be one of L, H, N, T, X, not '" + value + "'");

  for (const auto& [key, expression] :
       {std::pair<std::string, std::string>{"next_state", liberty.next_state}, {"clocked_on", liberty.clocked_on},
        {"data_in", liberty.data_in}, {"enable", liberty.enable}, {"clear", liberty.clear}, {"preset", liberty.preset}}) {
    if (expression.empty()) continue;
    for (const auto& name : liberty_expression_names(expression, where + " " + key)) {
      auto role = cell.roles.find(name);
      if (role == cell.roles.end() || !is_input_role(role->second))
        throw KitError(where + ": " + key + " names '" + name + "', which is not an input pin of the cell");
    }
  }

  // Output functions
  auto* functions = table["function"].as_table();
  if (!functions) throw KitError(where + ": missing [liberty.function] with the function of every output");
  for (const auto& [pin_key, node] : *functions) {
    std::string pin(pin_key.str());
    auto role = cell.roles.find(pin);
    if (role == cell.roles.end() || !is_output_role(role->second))
      throw KitError(where + ": function given for '" + pin + "', which is not an output pin of the cell");
    auto expression = node.value<std::string>();
    if (!expression || expression->empty()) throw KitError(where + ": function of " + pin + " is not a text");
    for (const auto& name : liberty_expression_names(*expression, where + " function of " + pin)) {
      auto named = cell.roles.find(name);
      bool input = named != cell.roles.end() && is_input_role(named->second);
      if (!input && name != liberty.state && name != liberty.state_inverted)
        throw KitError(where + ": function of " + pin + " names '" + name +
                       "', which is neither an input pin nor a state variable");
    }
    liberty.functions[pin] = *expression;
  }
  for (const auto& [port, role] : cell.roles)
    if (is_output_role(role) && !liberty.functions.count(port))
      throw KitError(where + ": output " + port + " has no function");
  return liberty;
}

}  // namespace

std::set<std::string> liberty_expression_names(const std::string& expression, const std::string& where) {
  return ExpressionReader(expression, where).read();
}

CellDescription read_cell_description(const std::filesystem::path& file) {
  const std::string where = file.string();
  if (!std::filesystem::exists(file)) throw KitError("no cell description " + where);
  toml::table table;
  try {
    table = toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    throw KitError(where + ": " + std::string(error.description()));
  }

  CellDescription cell;
  cell.cell = required_string(table, "cell", where);
  cell.group = required_string(table, "group", where);
  if (cell.group != "ff" && cell.group != "latch") throw KitError(where + ": group must be ff or latch");
  cell.storage_node = required_string(table, "storage_node", where);

  auto* pins = table["pins"].as_table();
  if (!pins) throw KitError(where + ": missing [pins]");
  for (const auto& [port, role_node] : *pins) {
    auto role = role_node.value<std::string>();
    if (!role || !kRoles.count(*role)) throw KitError(where + ": pin " + std::string(port.str()) + " has no known role");
    cell.roles[std::string(port.str())] = *role;
  }
  auto single = [&](const std::string& role) {
    std::string found;
    for (const auto& [port, port_role] : cell.roles)
      if (port_role == role) {
        if (!found.empty()) throw KitError(where + ": more than one " + role + " pin");
        found = port;
      }
    if (found.empty()) throw KitError(where + ": no " + role + " pin");
    return found;
  };
  cell.clock_pin = single("clock");
  cell.data_pin = single("data");
  cell.output_pin = single("output");
  single("power");
  single("ground");

  auto* clock = table["clock"].as_table();
  if (!clock) throw KitError(where + ": missing [clock]");
  cell.clock_edge = parse_edge(required_string(*clock, "edge", where), where);

  if (auto* sides = table["side_inputs"].as_table()) {
    for (const auto& [port, level_node] : *sides) {
      auto level = level_node.value<int64_t>();
      if (!level || (*level != 0 && *level != 1))
        throw KitError(where + ": side input " + std::string(port.str()) + " must be held at 0 or 1");
      cell.side_inputs[std::string(port.str())] = static_cast<int>(*level);
    }
  }
  for (const auto& [port, role] : cell.roles) {
    bool is_input = role == "reset" || role == "set" || role == "scan_data" || role == "scan_enable";
    if (is_input && !cell.side_inputs.count(port)) throw KitError(where + ": input " + port + " has no held level");
  }
  for (const auto& [port, level] : cell.side_inputs) {
    auto role = cell.roles.find(port);
    if (role == cell.roles.end() || role->second == "clock" || role->second == "data" ||
        role->second.rfind("output", 0) == 0 || role->second == "power" || role->second == "ground")
      throw KitError(where + ": " + port + " cannot be a held side input");
  }

  auto read_loop = [&](const toml::table& from, const std::string& what) {
    auto* loop = from["loop_nets"].as_array();
    if (!loop || loop->size() != 2) throw KitError(where + ": " + what + "loop_nets must name the two nets of the storage loop");
    std::vector<std::string> nets;
    for (const auto& net : *loop) {
      auto name = net.value<std::string>();
      if (!name) throw KitError(where + ": " + what + "loop_nets holds a value that is not a net name");
      nets.push_back(*name);
    }
    return nets;
  };
  cell.loop_nets = read_loop(table, "");

  // Only a flip-flop has a slave, and every flip-flop must name it
  auto* slave = table["slave"].as_table();
  if (cell.is_latch() && slave) throw KitError(where + ": a latch has no [slave]");
  if (!cell.is_latch()) {
    if (!slave) throw KitError(where + ": a flip-flop needs [slave] with its loop_nets and storage_node");
    cell.slave_loop_nets = read_loop(*slave, "slave ");
    cell.slave_storage_node = required_string(*slave, "storage_node", where + " [slave]");
  }

  if (auto* node = table.get("liberty")) {
    auto* liberty = node->as_table();
    if (!liberty) throw KitError(where + ": liberty is not a table");
    cell.liberty = read_liberty_table(*liberty, cell, where);
  }
  return cell;
}

CellDescription load_cell(const std::filesystem::path& cells_dir, const std::string& cell) {
  auto file = cells_dir / (cell + ".toml");
  if (!std::filesystem::exists(file)) throw KitError("unknown cell " + cell + ": no " + file.string());
  auto description = read_cell_description(file);
  if (description.cell != cell) throw KitError(file.string() + " describes " + description.cell + ", not " + cell);
  return description;
}

void check_against_netlist(const CellDescription& description, const spice::Subcircuit& subcircuit) {
  const std::string where = "cell " + description.cell;
  for (const auto& port : subcircuit.ports)
    if (!description.roles.count(port)) throw KitError(where + ": kit port " + port + " has no role");
  for (const auto& [port, role] : description.roles)
    if (!subcircuit.has_port(port)) throw KitError(where + ": pin " + port + " is not a port of the kit subcircuit");
  auto nets = subcircuit.nets();
  for (const auto& net : description.loop_nets)
    if (!nets.count(net)) throw KitError(where + ": loop net " + net + " is not in the kit subcircuit");
  if (!nets.count(description.storage_node))
    throw KitError(where + ": storage node " + description.storage_node + " is not in the kit subcircuit");
  for (const auto& net : description.slave_loop_nets)
    if (!nets.count(net)) throw KitError(where + ": slave loop net " + net + " is not in the kit subcircuit");
  if (!description.slave_storage_node.empty() && !nets.count(description.slave_storage_node))
    throw KitError(where + ": slave storage node " + description.slave_storage_node + " is not in the kit subcircuit");

  // Every pin the Liberty group and functions name
  const auto& liberty = description.liberty;
  std::vector<std::string> expressions = {liberty.next_state, liberty.clocked_on, liberty.data_in,
                                          liberty.enable,     liberty.clear,      liberty.preset};
  for (const auto& [pin, function] : liberty.functions) {
    if (!subcircuit.has_port(pin)) throw KitError(where + ": Liberty function given for " + pin + ", which is no kit port");
    expressions.push_back(function);
  }
  for (const auto& expression : expressions) {
    if (expression.empty()) continue;
    for (const auto& name : liberty_expression_names(expression, where))
      if (name != liberty.state && name != liberty.state_inverted && !subcircuit.has_port(name))
        throw KitError(where + ": Liberty names " + name + ", which is not a port of the kit subcircuit");
  }
}

}  // namespace circuitsettle::kit
