#include "kit/cells.h"

#include <toml++/toml.hpp>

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

}  // namespace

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
}

}  // namespace circuitsettle::kit
