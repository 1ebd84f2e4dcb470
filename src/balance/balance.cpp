#include "balance/balance.h"

#include "balance/fields.h"
#include "spice/deck_template.h"
#include "spice/hash.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <set>
#include <sstream>

namespace circuitsettle::balance {

namespace fs = std::filesystem;

std::string loop_name(Loop loop) {
  switch (loop) {
    case Loop::master: return "master";
    case Loop::slave: return "slave";
    case Loop::latch: return "latch";
  }
  return "";
}

Loop parse_loop(const std::string& text, const std::string& where) {
  for (Loop loop : {Loop::master, Loop::slave, Loop::latch})
    if (text == loop_name(loop)) return loop;
  throw BalanceError(where + ": loop must be master, slave or latch, not '" + text + "'");
}

std::vector<Loop> cell_loops(const kit::CellDescription& cell) {
  if (cell.is_latch()) return {Loop::latch};
  return {Loop::master, Loop::slave};
}

LoopHold loop_hold(const kit::CellDescription& cell, Loop loop) {
  bool latch_loop = loop == Loop::latch;
  if (latch_loop != cell.is_latch())
    throw BalanceError(cell.cell + " has no " + loop_name(loop) + " loop");

  LoopHold hold;
  hold.loop = loop;
  if (loop == Loop::slave) {
    hold.storage_node = cell.slave_storage_node;
    hold.loop_nets = cell.slave_loop_nets;
  } else {
    hold.storage_node = cell.storage_node;
    hold.loop_nets = cell.loop_nets;
  }
  if (hold.storage_node.empty() || hold.loop_nets.size() != 2)
    throw BalanceError(cell.cell + ": the " + loop_name(loop) + " loop has no storage node or loop nets");

  // The master and a latch hold once the active or closing edge has passed, the slave while the
  // clock is back at the level before it
  int after_edge = cell.clock_edge == kit::Edge::rise ? 1 : 0;
  hold.inputs[cell.clock_pin] = loop == Loop::slave ? 1 - after_edge : after_edge;
  hold.inputs[cell.data_pin] = 0;
  for (const auto& [port, level] : cell.side_inputs) hold.inputs[port] = level;
  return hold;
}

std::vector<std::string> kept_nets(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit) {
  std::set<std::string> grounded;
  for (const auto& [port, role] : cell.roles)
    if (role != "output" && role != "output_inverted") grounded.insert(spice::lower(port));
  std::vector<std::string> nets;
  for (const auto& net : subcircuit.nets())
    if (!grounded.count(spice::lower(net))) nets.push_back(net);
  return nets;
}

std::vector<double> zero_crossings(const std::vector<double>& voltage, const std::vector<double>& current) {
  if (voltage.size() != current.size() || voltage.size() < 2)
    throw BalanceError("a zero search needs at least two points and as many currents as voltages");
  std::vector<double> crossings;
  for (std::size_t k = 0; k < current.size(); ++k) {
    if (!std::isfinite(current[k]) || !std::isfinite(voltage[k]))
      throw BalanceError("the swept current or voltage holds a non-number at point " + std::to_string(k));
    if (current[k] == 0) {
      crossings.push_back(voltage[k]);
      continue;
    }
    if (k == 0 || current[k - 1] == 0) continue;
    if ((current[k - 1] < 0) != (current[k] < 0)) {
      double fraction = current[k - 1] / (current[k - 1] - current[k]);
      crossings.push_back(voltage[k - 1] + fraction * (voltage[k] - voltage[k - 1]));
    }
  }
  return crossings;
}

double middle_zero(const std::vector<double>& crossings, const std::string& where) {
  if (crossings.size() != 3) {
    std::ostringstream found;
    found << std::setprecision(6);
    for (std::size_t i = 0; i < crossings.size(); ++i) found << (i ? ", " : " (at ") << crossings[i];
    if (!crossings.empty()) found << " V)";
    throw BalanceError(where + ": the forcing source's current has " + std::to_string(crossings.size()) +
                       " zeros between the rails" + found.str() + ", where a storage loop has exactly three");
  }
  return crossings[1];
}

fs::path balance_file(const std::string& corner, const std::string& cell, Loop loop) {
  return fs::path("build/balance") / corner / (cell + "." + loop_name(loop) + ".toml");
}

namespace {

// TOML keys that are not bare words, such as net names with a dot, are quoted
std::string key(const std::string& text) {
  bool bare = !text.empty() && std::all_of(text.begin(), text.end(), [](char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-';
  });
  return bare ? text : fields::quoted(text);
}

const std::vector<std::pair<const char*, double DeviceAtBalance::*>>& device_values() {
  static const std::vector<std::pair<const char*, double DeviceAtBalance::*>> values = {
      {"vd", &DeviceAtBalance::vd},   {"vg", &DeviceAtBalance::vg},   {"vs", &DeviceAtBalance::vs},
      {"vb", &DeviceAtBalance::vb},   {"ids", &DeviceAtBalance::ids}, {"gm", &DeviceAtBalance::gm},
      {"gds", &DeviceAtBalance::gds}, {"gmb", &DeviceAtBalance::gmb},
  };
  return values;
}

}  // namespace

std::string format_balance(const BalancePoint& point) {
  std::ostringstream out;
  out << "# Written by circuitsettle balance from the kit's PSP operating point at the loop's balance\n"
      << "cell = " << fields::quoted(point.cell) << "\n"
      << "corner = " << fields::quoted(point.corner) << "\n"
      << "loop = " << fields::quoted(loop_name(point.loop)) << "\n"
      << "vdd = " << spice::exact(point.vdd) << "\n"
      << "temperature = " << spice::exact(point.temperature) << "\n"
      << "storage_node = " << fields::quoted(point.hold.storage_node) << "\n"
      << "loop_nets = [";
  for (std::size_t i = 0; i < point.hold.loop_nets.size(); ++i)
    out << (i ? ", " : "") << fields::quoted(point.hold.loop_nets[i]);
  out << "]\n"
      << "zeros = " << point.zeros << "\n"
      << "crossings = [";
  for (std::size_t i = 0; i < point.crossings.size(); ++i) out << (i ? ", " : "") << spice::exact(point.crossings[i]);
  out << "]\n"
      << "balance = " << spice::exact(point.balance) << "\n"
      << "residual_current = " << spice::exact(point.residual_current) << "\n"
      << "coarse_deck_sha256 = " << fields::quoted(point.coarse_key) << "\n"
      << "fine_deck_sha256 = " << fields::quoted(point.fine_key) << "\n"
      << "op_deck_sha256 = " << fields::quoted(point.op_key) << "\n";

  out << "\n[inputs]\n";
  for (const auto& [port, level] : point.hold.inputs) out << key(port) << " = " << level << "\n";
  out << "\n[nets]\n";
  for (const auto& [net, voltage] : point.nets) out << key(net) << " = " << spice::exact(voltage) << "\n";

  for (const auto& device : point.devices) {
    out << "\n[[device]]\n"
        << "name = " << fields::quoted(device.name) << "\n"
        << "model = " << fields::quoted(device.model) << "\n"
        << "drain = " << fields::quoted(device.drain) << "\n"
        << "gate = " << fields::quoted(device.gate) << "\n"
        << "source = " << fields::quoted(device.source) << "\n"
        << "bulk = " << fields::quoted(device.bulk) << "\n";
    for (const auto& [name, member] : device_values()) out << name << " = " << spice::exact(device.*member) << "\n";
    for (const auto& value : operating_values())
      out << value.name << " = " << spice::exact(device.op.*value.member) << "\n";
    out << "[device.instance]\n";
    for (const auto& [name, value] : device.parameters) out << key(name) << " = " << fields::quoted(value) << "\n";
  }
  return out.str();
}

BalancePoint parse_balance(const std::string& file_text, const std::string& source_name) {
  toml::table root = fields::parse(file_text, source_name);
  toml::node_view<const toml::node> table{root};
  const std::string& where = source_name;

  BalancePoint point;
  point.cell = fields::text(table["cell"], where + " cell");
  point.corner = fields::text(table["corner"], where + " corner");
  point.loop = parse_loop(fields::text(table["loop"], where + " loop"), where);
  point.hold.loop = point.loop;
  point.vdd = fields::number(table["vdd"], where + " vdd");
  point.temperature = fields::number(table["temperature"], where + " temperature");
  point.hold.storage_node = fields::text(table["storage_node"], where + " storage_node");
  auto* loop_nets = table["loop_nets"].as_array();
  if (!loop_nets || loop_nets->size() != 2) throw BalanceError(where + ": loop_nets must name two nets");
  for (const auto& net : *loop_nets) {
    auto name = net.value<std::string>();
    if (!name) throw BalanceError(where + ": loop_nets holds a non-string");
    point.hold.loop_nets.push_back(*name);
  }

  auto zeros = table["zeros"].value<int64_t>();
  if (!zeros) throw BalanceError(where + " zeros is missing or not a whole number");
  point.zeros = static_cast<int>(*zeros);
  auto* crossings = table["crossings"].as_array();
  if (!crossings) throw BalanceError(where + " crossings is missing");
  for (const auto& crossing : *crossings) {
    auto value = crossing.value<double>();
    if (!value || !std::isfinite(*value)) throw BalanceError(where + ": crossings holds a non-number");
    point.crossings.push_back(*value);
  }
  if (static_cast<int>(point.crossings.size()) != point.zeros)
    throw BalanceError(where + ": zeros = " + std::to_string(point.zeros) + " but " +
                       std::to_string(point.crossings.size()) + " crossings are listed");
  middle_zero(point.crossings, where);
  point.balance = fields::number(table["balance"], where + " balance");
  point.residual_current = fields::number(table["residual_current"], where + " residual_current");
  point.coarse_key = fields::text(table["coarse_deck_sha256"], where + " coarse_deck_sha256");
  point.fine_key = fields::text(table["fine_deck_sha256"], where + " fine_deck_sha256");
  point.op_key = fields::text(table["op_deck_sha256"], where + " op_deck_sha256");

  auto* inputs = table["inputs"].as_table();
  if (!inputs || inputs->empty()) throw BalanceError(where + ": no [inputs] table");
  for (const auto& [port, level] : *inputs) {
    auto value = level.value<int64_t>();
    if (!value || (*value != 0 && *value != 1))
      throw BalanceError(where + ": input " + std::string(port.str()) + " must be held at 0 or 1");
    point.hold.inputs[std::string(port.str())] = static_cast<int>(*value);
  }
  auto* nets = table["nets"].as_table();
  if (!nets || nets->empty()) throw BalanceError(where + ": no [nets] table");
  for (const auto& [net, voltage] : *nets) {
    auto value = voltage.value<double>();
    if (!value || !std::isfinite(*value)) throw BalanceError(where + ": net " + std::string(net.str()) + " has no voltage");
    point.nets[std::string(net.str())] = *value;
  }
  if (!point.nets.count(point.hold.storage_node))
    throw BalanceError(where + ": the storage node " + point.hold.storage_node + " has no voltage");

  auto* devices = table["device"].as_array();
  if (!devices || devices->empty()) throw BalanceError(where + ": no [[device]] tables");
  for (const auto& node : *devices) {
    auto* device_table = node.as_table();
    if (!device_table) throw BalanceError(where + ": a [[device]] entry is not a table");
    toml::node_view<const toml::node> entry{device_table};
    DeviceAtBalance device;
    device.name = fields::text(entry["name"], where + " device name");
    std::string at = where + " " + device.name;
    device.model = fields::text(entry["model"], at + " model");
    if (device.model != "sg13_lv_nmos" && device.model != "sg13_lv_pmos")
      throw BalanceError(at + ": model " + device.model + " is not sg13_lv_nmos or sg13_lv_pmos");
    device.drain = fields::text(entry["drain"], at + " drain");
    device.gate = fields::text(entry["gate"], at + " gate");
    device.source = fields::text(entry["source"], at + " source");
    device.bulk = fields::text(entry["bulk"], at + " bulk");
    for (const auto& [name, member] : device_values()) device.*member = fields::number(entry[name], at + " " + name);
    for (const auto& value : operating_values())
      device.op.*value.member = fields::number(entry[value.name], at + " " + value.name);
    auto* instance = entry["instance"].as_table();
    if (!instance || instance->empty()) throw BalanceError(at + ": no [device.instance] table");
    for (const auto& [name, value] : *instance) {
      auto parameter = value.value<std::string>();
      if (!parameter) throw BalanceError(at + ": instance parameter " + std::string(name.str()) + " is not a string");
      device.parameters[std::string(name.str())] = *parameter;
    }
    point.devices.push_back(device);
  }
  return point;
}

BalancePoint read_balance(const fs::path& file) {
  if (!fs::exists(file)) throw BalanceError("no balance point " + file.string() + ": run circuitsettle balance first");
  return parse_balance(spice::read_text(file), file.string());
}

}  // namespace circuitsettle::balance
