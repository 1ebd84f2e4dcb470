#include "balance/balance_run.h"

#include "balance/operating_point.h"
#include "spice/stamp.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iomanip>
#include <ostream>
#include <regex>
#include <set>
#include <sstream>

namespace circuitsettle::balance {

namespace fs = std::filesystem;

std::string deck_name(BalanceDeck deck) {
  switch (deck) {
    case BalanceDeck::coarse: return "coarse";
    case BalanceDeck::fine: return "fine";
    case BalanceDeck::op: return "op";
  }
  return "";
}

const std::array<const char*, 4>& conductance_names() {
  static const std::array<const char*, 4> names = {"ids", "gm", "gds", "gmb"};
  return names;
}

namespace {

const std::set<std::string> kInputRoles = {"clock", "data", "reset", "set", "scan_data", "scan_enable"};

bool is_input(const kit::CellDescription& cell, const std::string& port) {
  auto role = cell.roles.find(port);
  return role != cell.roles.end() && kInputRoles.count(role->second);
}

std::string port_node(const kit::CellDescription& cell, const std::string& port) {
  auto role = cell.roles.find(port);
  if (role == cell.roles.end()) throw BalanceError(cell.cell + ": port " + port + " has no role");
  if (role->second == "power") return "vdd";
  if (role->second == "ground") return "vss";
  return spice::lower(port);
}

// Net and instance names go into ngspice vector names and paths, so only plain words pass
void check_word(const std::string& name, const std::string& what, const std::string& where) {
  bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  });
  if (!plain) throw BalanceError(where + ": " + what + " '" + name + "' is not a plain word");
}

std::string net_value_name(const std::string& net) { return "v_" + spice::lower(net); }

std::string device_path(const spice::Device& device, const std::string& where) {
  std::string model = spice::lower(device.model);
  if (model != "sg13_lv_nmos" && model != "sg13_lv_pmos")
    throw BalanceError(where + ": device " + device.name + " is a " + device.model +
                       ", not an sg13_lv_nmos or sg13_lv_pmos instance");
  if (std::tolower(static_cast<unsigned char>(device.name[0])) != 'x')
    throw BalanceError(where + ": device " + device.name + " is not a kit subcircuit instance");
  check_word(device.name, "device", where);
  // The PSP instance sits inside the kit's wrapper subcircuit as N<model>
  return "n.xdut." + spice::lower(device.name) + ".n" + model;
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::size_t position = 0;
  while (position < text.size()) {
    std::size_t end = text.find_first_of("\r\n", position);
    if (end == std::string::npos) end = text.size();
    lines.push_back(text.substr(position, end - position));
    position = end + 1;
  }
  return lines;
}

// parse_output passes over lines it does not know. Inside a point we print values alone, so any
// other line there means ngspice said something about that point. Error lines are left to
// parse_output, which ties them to their point.
void check_point_lines(const std::string& text, const std::string& source) {
  static const std::regex value_line(R"(^[A-Za-z_][A-Za-z0-9_]* = .*$)");
  bool inside = false;
  long open = -1;
  for (const auto& line : split_lines(text)) {
    if (line.rfind("point = ", 0) == 0) {
      inside = true;
      open = std::atol(line.c_str() + 8);
      continue;
    }
    if (line.rfind("point_end = ", 0) == 0) {
      inside = false;
      continue;
    }
    if (inside && !line.empty() && !std::regex_match(line, value_line) && !spice::is_error_line(line))
      throw BalanceError(source + ": unparsed line in point " + std::to_string(open) + ": " + line);
  }
}

void expect_names(const std::map<std::string, double>& values, const std::set<std::string>& names,
                  const std::string& where) {
  for (const auto& name : names)
    if (!values.count(name)) throw BalanceError(where + ": no value " + name);
  for (const auto& [name, value] : values)
    if (!names.count(name)) throw BalanceError(where + ": unexpected value " + name);
}

void expect_closed(const spice::DeckOutput& output, const std::string& source) {
  if (!output.has("balance_end"))
    throw BalanceError(source + ": no balance_end line, the output is truncated or the deck stopped early");
}

std::string voltage_list(const std::vector<double>& voltages) {
  std::ostringstream out;
  out << std::setprecision(6);
  for (std::size_t i = 0; i < voltages.size(); ++i) out << (i ? ", " : "") << voltages[i];
  return out.str();
}

}  // namespace

// ngspice node of a net as seen from the top level
std::string net_node(const BalancePlan& plan, const std::string& net) {
  if (plan.subcircuit.has_port(net)) return port_node(plan.cell, net);
  return "xdut." + spice::lower(net);
}

std::map<std::string, std::string> deck_fields(const BalancePlan& plan, BalanceDeck deck) {
  const std::string where = plan.title;
  const auto& cell = plan.cell;

  std::set<std::string> held;
  for (const auto& [port, level] : plan.hold.inputs) {
    if (!plan.subcircuit.has_port(port) || !is_input(cell, port))
      throw BalanceError(where + ": " + port + " is held but is no input port of " + cell.cell);
    held.insert(port);
  }

  std::ostringstream inputs, nodes;
  for (std::size_t i = 0; i < plan.subcircuit.ports.size(); ++i) {
    const std::string& port = plan.subcircuit.ports[i];
    nodes << (i ? " " : "") << port_node(cell, port);
    if (!is_input(cell, port)) continue;
    if (!held.count(port)) throw BalanceError(where + ": input " + port + " has no held level");
    std::string node = spice::lower(port);
    inputs << "v" << node << " " << node << " 0 " << (plan.hold.inputs.at(port) ? spice::exact(plan.vdd) : "0") << "\n";
  }

  std::set<std::string> value_names;
  std::ostringstream nets;
  for (const auto& net : plan.subcircuit.nets()) {
    check_word(net, "net", where);
    std::string name = net_value_name(net);
    if (!value_names.insert(name).second) throw BalanceError(where + ": two nets share the name " + net);
    nets << "  let " << name << " = v(" << net_node(plan, net) << ")\n  print " << name << "\n";
  }

  std::ostringstream devices;
  for (std::size_t i = 0; i < plan.subcircuit.devices.size(); ++i)
    devices << (i ? " " : "") << device_path(plan.subcircuit.devices[i], where);

  check_word(plan.hold.storage_node, "storage node", where);
  if (plan.subcircuit.has_port(plan.hold.storage_node))
    throw BalanceError(where + ": the storage node " + plan.hold.storage_node + " is a port");

  // the template puts its own line end after each list
  std::string net_lines = nets.str(), input_lines = inputs.str();
  if (!net_lines.empty()) net_lines.pop_back();
  if (!input_lines.empty()) input_lines.pop_back();
  return {
      {"title", plan.title + " " + deck_name(deck)},
      {"stamp", plan.stamp},
      {"header", plan.header},
      {"netlist", plan.netlist},
      {"vdd", spice::exact(plan.vdd)},
      {"inputs", input_lines},
      {"instance_nodes", nodes.str()},
      {"cell", cell.cell},
      {"output_node", port_node(cell, cell.output_pin)},
      {"load", spice::exact(plan.load)},
      {"storage_node", spice::lower(plan.hold.storage_node)},
      {"net_values", net_lines},
      {"devices", devices.str()},
  };
}

BalancePlan balance_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner, Loop loop,
                         const fs::path& prepared_netlist) {
  if (!fs::exists(prepared_netlist))
    throw BalanceError("no prepared netlist " + prepared_netlist.string() + ": run prepare first");
  BalancePlan plan;
  plan.title = "circuitsettle balance point " + cell.cell + " " + corner.name + " " + loop_name(loop);
  const std::string library = "cornerMOSlv.lib";
  plan.stamp = spice::deck_stamp(kit.simulator(), kit.model_files(library));
  plan.header = ".lib " + library + " " + corner.section + "\n.temp " + spice::exact(corner.temperature) +
                "\n.option seed=1";
  plan.netlist = spice::read_text(prepared_netlist);
  plan.cell = cell;
  plan.subcircuit = spice::parse_subcircuit(plan.netlist, cell.cell, prepared_netlist.string());
  kit::check_against_netlist(cell, plan.subcircuit);
  plan.corner = corner.name;
  plan.vdd = corner.vdd;
  plan.temperature = corner.temperature;
  plan.hold = loop_hold(cell, loop);
  return plan;
}

BalancePlan included_balance_plan(const kit::Kit& kit, const kit::CellDescription& cell, const std::string& corner,
                                  Loop loop, double vdd, double temperature, const fs::path& header,
                                  const fs::path& netlist) {
  BalancePlan plan;
  plan.title = "circuitsettle balance point " + cell.cell + " " + corner + " " + loop_name(loop);
  plan.stamp = spice::deck_stamp(kit.simulator(), {});
  plan.header = ".include " + header.string();
  plan.netlist = ".include " + netlist.string();
  plan.cell = cell;
  plan.subcircuit = spice::read_subcircuit(netlist, cell.cell);
  kit::check_against_netlist(cell, plan.subcircuit);
  plan.corner = corner;
  plan.vdd = vdd;
  plan.temperature = temperature;
  plan.hold = loop_hold(cell, loop);
  return plan;
}

SweepWindow coarse_window(double vdd) {
  SweepWindow window;
  window.start = 0;
  window.stop = vdd;
  window.step = kCoarseStep;
  window.points = static_cast<int>(std::lround(vdd / kCoarseStep)) + 1;
  return window;
}

SweepWindow fine_window(double middle) {
  SweepWindow window;
  window.start = middle - kFineHalfWidth;
  window.stop = middle + kFineHalfWidth;
  window.step = kFineStep;
  window.points = static_cast<int>(std::lround(2 * kFineHalfWidth / kFineStep)) + 1;
  return window;
}

std::string render_sweep_deck(const BalancePlan& plan, BalanceDeck deck, const SweepWindow& window,
                              const std::string& template_text) {
  if (deck == BalanceDeck::op) throw BalanceError(plan.title + ": the op deck has no sweep window");
  double last = window.start + (window.points - 1) * window.step;
  if (!(window.step > 0) || std::fabs(last - window.stop) > kSweepTolerance)
    throw BalanceError(plan.title + ": sweep window " + spice::exact(window.start) + " to " +
                       spice::exact(window.stop) + " V does not hold " + std::to_string(window.points) +
                       " points " + spice::exact(window.step) + " V apart");
  auto fields = deck_fields(plan, deck);
  fields["sweep"] = "1";
  fields["force"] = spice::exact(window.start);
  fields["start"] = spice::exact(window.start);
  fields["stop"] = spice::exact(window.stop);
  fields["step"] = spice::exact(window.step);
  return spice::expand_template(template_text, fields, "balance_point.sp");
}

std::string render_op_deck(const BalancePlan& plan, double balance, const std::string& template_text) {
  auto fields = deck_fields(plan, BalanceDeck::op);
  fields["sweep"] = "0";
  fields["force"] = spice::exact(balance);
  // the sweep branch never runs here and is given the balance alone
  fields["start"] = spice::exact(balance);
  fields["stop"] = spice::exact(balance);
  fields["step"] = spice::exact(kFineStep);
  return spice::expand_template(template_text, fields, "balance_point.sp");
}

ForcedSweep read_forced_sweep(const std::string& output_text, const SweepWindow& window, const std::string& source) {
  check_point_lines(output_text, source);
  auto output = spice::parse_output(output_text, source);
  expect_closed(output, source);
  expect_names(output.values, {"points", "balance_end"}, source);
  if (output.at("points") != window.points || output.points.size() != static_cast<std::size_t>(window.points))
    throw BalanceError(source + ": " + std::to_string(output.points.size()) + " points (points = " +
                       spice::exact(output.at("points")) + "), the window has " + std::to_string(window.points));

  ForcedSweep sweep;
  for (const auto& point : output.points) {
    std::string at = source + " point " + std::to_string(point.index);
    if (!point.usable()) throw BalanceError(at + ": " + point.errors.front());
    expect_names(point.values, {"storage", "current"}, at);
    double expected = window.start + point.index * window.step;
    if (std::fabs(point.at("storage") - expected) > kSweepTolerance)
      throw BalanceError(at + ": storage = " + spice::exact(point.at("storage")) + " V, the window has " +
                         spice::exact(expected) + " V");
    sweep.storage.push_back(point.at("storage"));
    sweep.current.push_back(point.at("current"));
  }
  return sweep;
}

OperatingDump read_operating_dump(const std::string& output_text, const BalancePlan& plan, double balance,
                                  const std::string& source) {
  check_point_lines(output_text, source);
  auto output = spice::parse_output(output_text, source);
  expect_closed(output, source);

  std::map<std::string, std::string> net_of_value;
  for (const auto& net : plan.subcircuit.nets()) net_of_value[net_value_name(net)] = net;
  std::set<std::string> top = {"current", "devices", "balance_end"};
  for (const auto& [name, net] : net_of_value) top.insert(name);
  expect_names(output.values, top, source);

  const auto& devices = plan.subcircuit.devices;
  if (output.at("devices") != static_cast<double>(devices.size()) || output.points.size() != devices.size())
    throw BalanceError(source + ": " + std::to_string(output.points.size()) + " device blocks (devices = " +
                       spice::exact(output.at("devices")) + "), " + plan.cell.cell + " has " +
                       std::to_string(devices.size()) + " transistors");

  OperatingDump dump;
  dump.current = output.at("current");
  for (const auto& [name, net] : net_of_value) dump.nets[net] = output.at(name);

  double storage = dump.nets.at(plan.hold.storage_node);
  if (std::fabs(storage - balance) > kSweepTolerance)
    throw BalanceError(source + ": the storage node " + plan.hold.storage_node + " is at " + spice::exact(storage) +
                       " V, not at the forced " + spice::exact(balance) + " V");

  std::set<std::string> block_names;
  for (const char* name : conductance_names()) block_names.insert(name);
  for (const auto& value : operating_values()) block_names.insert(value.name);

  for (std::size_t i = 0; i < devices.size(); ++i) {
    const auto& point = output.points[i];
    const auto& kit_device = devices[i];
    std::string at = source + " device " + kit_device.name + " (point " + std::to_string(i) + ")";
    if (!point.usable()) throw BalanceError(at + ": " + point.errors.front());
    expect_names(point.values, block_names, at);

    DeviceAtBalance device;
    device.name = kit_device.name;
    device.model = spice::lower(kit_device.model);
    device.parameters = kit_device.parameters;
    device.drain = kit_device.nodes[0];
    device.gate = kit_device.nodes[1];
    device.source = kit_device.nodes[2];
    device.bulk = kit_device.nodes[3];
    device.vd = dump.nets.at(device.drain);
    device.vg = dump.nets.at(device.gate);
    device.vs = dump.nets.at(device.source);
    device.vb = dump.nets.at(device.bulk);
    device.ids = point.at("ids");
    device.gm = point.at("gm");
    device.gds = point.at("gds");
    device.gmb = point.at("gmb");
    for (const auto& value : operating_values()) device.op.*value.member = point.at(value.name);
    dump.devices.push_back(device);
  }
  return dump;
}

FineCrossing fine_crossing(const ForcedSweep& fine, const std::string& where) {
  auto crossings = zero_crossings(fine.storage, fine.current);
  if (crossings.size() != 1)
    throw BalanceError(where + ": the fine sweep has " + std::to_string(crossings.size()) + " crossings" +
                       (crossings.empty() ? "" : " (" + voltage_list(crossings) + " V)") +
                       ", where exactly one must lie in it");

  FineCrossing crossing;
  crossing.balance = crossings.front();
  std::size_t k = 1;
  while (k + 1 < fine.storage.size() && fine.storage[k] < crossing.balance) ++k;
  crossing.step_change = std::fabs(fine.current[k] - fine.current[k - 1]);
  return crossing;
}

void check_residual(double residual, double step_change, const std::string& where) {
  if (!std::isfinite(residual) || !(std::fabs(residual) < step_change))
    throw BalanceError(where + ": the forcing current at the balance is " + spice::exact(residual) +
                       " A, not below the " + spice::exact(step_change) + " A change over one fine step");
}

BalanceRun run_balance(const BalancePlan& plan, const spice::Runner& runner, const std::string& template_text,
                       const fs::path& run_base) {
  BalanceRun run;
  BalancePoint& point = run.point;
  point.cell = plan.cell.cell;
  point.corner = plan.corner;
  point.loop = plan.hold.loop;
  point.vdd = plan.vdd;
  point.temperature = plan.temperature;
  point.hold = plan.hold;

  auto run_deck = [&](BalanceDeck deck, const std::string& text) {
    fs::path dir = run_base / deck_name(deck);
    auto result = runner.run(text, dir);
    run.decks[deck] = {result.key, result.cpu_seconds, result.from_cache};
    return result.output;
  };

  // coarse sweep, rail to rail
  auto coarse = coarse_window(plan.vdd);
  std::string source = (run_base / "coarse").string();
  std::string output = run_deck(BalanceDeck::coarse, render_sweep_deck(plan, BalanceDeck::coarse, coarse, template_text));
  auto coarse_sweep = read_forced_sweep(output, coarse, source);
  point.crossings = zero_crossings(coarse_sweep.storage, coarse_sweep.current);
  point.zeros = static_cast<int>(point.crossings.size());
  double middle = middle_zero(point.crossings, source);

  // fine sweep around the middle zero
  auto fine = fine_window(middle);
  source = (run_base / "fine").string();
  output = run_deck(BalanceDeck::fine, render_sweep_deck(plan, BalanceDeck::fine, fine, template_text));
  auto fine_sweep = read_forced_sweep(output, fine, source);
  auto crossing = fine_crossing(fine_sweep, source);
  point.balance = crossing.balance;

  // operating point at the balance
  source = (run_base / "op").string();
  output = run_deck(BalanceDeck::op, render_op_deck(plan, point.balance, template_text));
  auto dump = read_operating_dump(output, plan, point.balance, source);
  check_residual(dump.current, crossing.step_change, source);
  point.residual_current = dump.current;
  point.nets = dump.nets;
  point.devices = dump.devices;

  point.coarse_key = run.decks.at(BalanceDeck::coarse).key;
  point.fine_key = run.decks.at(BalanceDeck::fine).key;
  point.op_key = run.decks.at(BalanceDeck::op).key;
  return run;
}

int write_balance_points(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                         const std::vector<Loop>& loops, const spice::Runner& runner, std::ostream& out) {
  std::string template_text = spice::read_text("decks/balance_point.sp");
  fs::path netlist = fs::path("build/netlists") / (cell.cell + ".sp");
  int refused = 0;
  for (Loop loop : loops) {
    std::string label = cell.cell + " " + corner.name + " " + loop_name(loop);
    // a refused loop must leave no balance file behind for the small-signal stage to read
    fs::path file = balance_file(corner.name, cell.cell, loop);
    fs::remove(file);
    try {
      auto plan = balance_plan(kit, cell, corner, loop, netlist);
      auto run = run_balance(plan, runner, template_text,
                             fs::path("build/runs") / cell.cell / corner.name / ("balance_" + loop_name(loop)));
      std::string text = format_balance(run.point);
      parse_balance(text, file.string());
      spice::write_text_atomic(file, text);

      const auto& point = run.point;
      const std::string& other = point.hold.loop_nets.at(0) == point.hold.storage_node ? point.hold.loop_nets.at(1)
                                                                                        : point.hold.loop_nets.at(0);
      out << label << ": " << point.zeros << " zeros (" << voltage_list(point.crossings) << " V), balance "
          << std::setprecision(10) << point.balance << " V, " << other << " " << point.nets.at(other) << " V, residual "
          << std::setprecision(3) << point.residual_current << " A, CPU";
      for (BalanceDeck deck : {BalanceDeck::coarse, BalanceDeck::fine, BalanceDeck::op}) {
        const auto& deck_run = run.decks.at(deck);
        out << " " << deck_name(deck) << " " << std::setprecision(3) << deck_run.cpu_seconds << " s"
            << (deck_run.from_cache ? " (cached)" : "");
      }
      out << ", wrote " << file.string() << "\n";
    } catch (const std::exception& error) {
      out << label << ": refused: " << error.what() << "\n";
      ++refused;
    }
  }
  return refused;
}

}  // namespace circuitsettle::balance
