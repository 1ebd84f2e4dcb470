#include "liberty/pathcheck.h"

#include "spice/deck_template.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

namespace circuitsettle::liberty {

using kit::Edge;
using spice::exact;

namespace {

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

bool agrees(double a, double b) { return std::fabs(a - b) <= 2.5e-6 * std::max(1.0, std::fabs(a) + std::fabs(b)); }

struct PinRow {
  std::string instance, pin, cell;
};

PinRow pin_row(const ReportRow& row, const std::string& where) {
  static const std::regex pattern(R"(^(\S+)/([^/\s]+) \(([^()\s]+)\)$)");
  std::smatch match;
  if (!std::regex_match(row.description, match, pattern))
    throw PathError(where + ": line " + std::to_string(row.line) + " is not a pin of a cell: " + row.description);
  return {match[1], match[2], match[3]};
}

Edge row_edge(const ReportRow& row, const std::string& where) {
  if (row.edge == '^') return Edge::rise;
  if (row.edge == 'v') return Edge::fall;
  throw PathError(where + ": line " + std::to_string(row.line) + " has no edge mark");
}

const std::string& role_of(const kit::CellDescription& cell, const std::string& pin) {
  for (const auto& [port, role] : cell.roles)
    if (spice::lower(port) == spice::lower(pin)) return role;
  throw PathError("cell " + cell.cell + " has no pin " + pin);
}

bool is_output_role(const std::string& role) { return role == "output" || role == "output_inverted"; }

// The net an instance connects to a subcircuit port, matched without case as in SPICE
const std::string* connection(const Instance& instance, const std::string& port) {
  for (const auto& [pin, net] : instance.pins)
    if (spice::lower(pin) == spice::lower(port)) return &net;
  return nullptr;
}

std::string net_of_pin(const Netlist& netlist, const std::string& instance_name, const std::string& pin) {
  const auto* net = connection(netlist.instance(instance_name), pin);
  return net ? *net : "";
}

double lead_time(Edge edge, const kit::Thresholds& thresholds, double ramp) {
  return edge == Edge::rise ? thresholds.input_rise * ramp : (1 - thresholds.input_fall) * ramp;
}

std::string level_text(int level) { return level ? "{vdd}" : "0"; }

std::string sanitized(const std::string& name) {
  std::string text;
  for (char c : name) text += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
  return text;
}

// The first clock edge must start after time zero, and every clock edge must be over before the
// data pin starts to change
constexpr double kLongestRamp = 0.3e-9;

}  // namespace

std::vector<ReportedPath> reported_paths(const StaReport& report, const Netlist& netlist) {
  static const std::regex clock_pattern(R"(^clock (\S+) \((rise|fall) edge\)$)");
  std::vector<ReportedPath> paths;
  for (const auto& path : report.paths) {
    std::string where = "OpenSTA path at report line " + std::to_string(path.line);
    if (path.path_type != "max") throw PathError(where + ": path type is " + path.path_type + ", not max");
    const auto& rows = path.arrival_rows;
    if (rows.size() != 6)
      throw PathError(where + ": expected the clock edge, its network delay, the launch clock pin, the launch output, "
                      "the capture pin and the arrival, found " + std::to_string(rows.size()) + " lines");

    ReportedPath reported;
    std::smatch match;
    if (!std::regex_match(rows[0].description, match, clock_pattern))
      throw PathError(where + ": the path does not start at a clock edge");
    reported.clock_edge = match[2] == "rise" ? Edge::rise : Edge::fall;
    double clock_time = rows[0].at("Time");
    if (rows[1].description.rfind("clock network delay", 0) != 0 || rows[1].at("Delay") != 0)
      throw PathError(where + ": the clock network must add no delay, because the bench drives the clock pins directly");

    auto launch_clock = pin_row(rows[2], where);
    auto launch_output = pin_row(rows[3], where);
    auto capture = pin_row(rows[4], where);
    if (launch_output.instance != launch_clock.instance)
      throw PathError(where + ": the launch output is not on the instance whose clock pin starts the path");
    if (row_edge(rows[2], where) != reported.clock_edge || !agrees(rows[2].at("Time"), clock_time))
      throw PathError(where + ": the clock does not reach " + rows[2].description + " at the clock edge");
    reported.edge = row_edge(rows[3], where);
    if (row_edge(rows[4], where) != reported.edge)
      throw PathError(where + ": the capture pin sees another edge than the launch output");
    if (rows[5].description != "data arrival time" || !agrees(rows[4].at("Time"), rows[5].at("Time")))
      throw PathError(where + ": the arrival is not that of the capture pin");

    reported.launch = launch_clock.instance;
    reported.launch_cell = launch_clock.cell;
    reported.launch_clock_pin = launch_clock.pin;
    reported.launch_output_pin = launch_output.pin;
    reported.capture = capture.instance;
    reported.capture_cell = capture.cell;
    reported.capture_pin = capture.pin;
    reported.clock_slew = rows[2].at("Slew") * report.time_unit;
    reported.load = rows[3].at("Cap") * report.capacitance_unit;
    reported.arrival = (path.data_arrival - clock_time) * report.time_unit;
    if (!(reported.clock_slew > 0) || !(reported.arrival > 0))
      throw PathError(where + ": clock slew and arrival must be positive");

    bool has_setup = false;
    for (const auto& row : path.required_rows)
      if (row.description == "library setup time") {
        reported.setup = -row.at("Delay") * report.time_unit;
        has_setup = true;
      }
    if (!has_setup) throw PathError(where + ": the path has no library setup time");
    if (!path.met) throw PathError(where + ": the setup check fails at the report's clock period");

    // against the netlist
    if (netlist.instance(reported.launch).cell != reported.launch_cell ||
        netlist.instance(reported.capture).cell != reported.capture_cell)
      throw PathError(where + ": a cell in the report is not the netlist's");
    reported.net = net_of_pin(netlist, reported.launch, reported.launch_output_pin);
    if (reported.net.empty() || reported.net == kLogicZero || reported.net == kLogicOne ||
        reported.net != net_of_pin(netlist, reported.capture, reported.capture_pin))
      throw PathError(where + ": in the netlist " + reported.launch + "/" + reported.launch_output_pin + " does not drive " +
                      reported.capture + "/" + reported.capture_pin + " directly");
    paths.push_back(reported);
  }

  if (paths.size() != 2 || paths[0].edge == paths[1].edge)
    throw PathError("the OpenSTA report must hold one path for each edge at the capture pin, found " +
                    std::to_string(paths.size()) + " paths");
  const auto& a = paths[0];
  const auto& b = paths[1];
  if (a.launch != b.launch || a.capture != b.capture || a.capture_pin != b.capture_pin ||
      a.launch_output_pin != b.launch_output_pin || a.clock_edge != b.clock_edge || !agrees(a.clock_slew, b.clock_slew))
    throw PathError("the two OpenSTA paths do not run between the same pins with the same clock");
  if (paths[0].edge != Edge::rise) std::swap(paths[0], paths[1]);
  return paths;
}

void check_path_load(const ReportedPath& path, const Netlist& netlist, const CellLibrary& library) {
  double pins = 0;
  for (const auto& instance : netlist.instances) {
    auto cell = library.cells.find(instance.cell);
    if (cell == library.cells.end()) throw PathError("instance " + instance.name + " is not a cell of " + library.name);
    for (const auto& [pin, net] : instance.pins) {
      if (net != path.net) continue;
      auto direction = cell->second.pin_directions.find(pin);
      if (direction == cell->second.pin_directions.end())
        throw PathError(instance.cell + " has no pin " + pin + " in " + library.name);
      if (direction->second != "input") continue;
      double load = cell->second.pin_capacitances.at(pin).load(path.edge == Edge::rise);
      if (load < 0) throw PathError(instance.cell + "/" + pin + " has no capacitance in " + library.name);
      pins += load;
    }
  }
  pins *= library.capacitance_unit();
  // the report rounds to 1e-6 of its unit, which is at least 1 aF below what we compare
  if (std::fabs(path.load - pins) > 1e-18 + 1e-6 * pins)
    throw PathError("OpenSTA loads " + path.launch + "/" + path.launch_output_pin + " with " + exact(path.load) +
                    " F, but the input pins on net " + path.net + " give " + exact(pins) + " F in " + library.name);
}

PathTimeline path_timeline(const PathBench& bench) {
  const auto& launch = bench.netlist.instance(bench.launch);
  auto described = bench.cells.find(launch.cell);
  if (described == bench.cells.end()) throw PathError("no description of cell " + launch.cell);
  const auto& cell = described->second;
  if (cell.is_latch()) throw PathError("the launch cell " + cell.cell + " is a latch; the bench times flip-flops");
  if (cell.clock_edge != bench.clock_edge)
    throw PathError("OpenSTA clocks " + bench.launch + " on the other edge than the kit cell " + cell.cell);

  PathTimeline timeline;
  const auto& thresholds = bench.thresholds;
  timeline.ramp = bench.clock_slew * thresholds.slew_derate / (thresholds.slew_upper - thresholds.slew_lower);
  if (!(timeline.ramp > 0) || timeline.ramp > kLongestRamp)
    throw PathError("a clock slew of " + exact(bench.clock_slew) + " s is outside what the path bench can ramp");

  Edge active = cell.clock_edge;
  for (int i = 0; i < 3; ++i) {
    double edge = kFirstEdge + i * kClockPeriod;
    timeline.clock_edges.push_back({edge, active});
    timeline.clock_edges.push_back({edge + 0.5 * kClockPeriod, opposite(active)});
  }
  timeline.measured_edges = {kFirstEdge + kClockPeriod, kFirstEdge + 2 * kClockPeriod};
  timeline.t_stop = timeline.measured_edges.back() + kObserveAfterLast;

  // output 0, then 1 at the first measured edge, then 0 at the second
  int inverted = role_of(cell, bench.launch_output_pin) == "output_inverted" ? 1 : 0;
  if (!is_output_role(role_of(cell, bench.launch_output_pin)))
    throw PathError(bench.launch + "/" + bench.launch_output_pin + " is not an output");
  timeline.data_levels = {{0.0, 0 ^ inverted},
                          {kFirstEdge + kDataAfterEdge, 1 ^ inverted},
                          {timeline.measured_edges[0] + kDataAfterEdge, 0 ^ inverted}};
  return timeline;
}

std::string render_path_deck(const PathBench& bench, const std::string& template_text) {
  const auto& netlist = bench.netlist;
  const auto& launch = netlist.instance(bench.launch);
  auto timeline = path_timeline(bench);
  const auto& launch_cell = bench.cells.at(launch.cell);
  const auto& thresholds = bench.thresholds;

  // node names
  std::map<std::string, std::string> node_owner;
  auto node_of = [&](const std::string& net) -> std::string {
    if (net == kLogicZero) return "vss";
    if (net == kLogicOne) return "vdd";
    std::string node = "n_" + sanitized(net);
    auto [owner, fresh] = node_owner.emplace(node, net);
    if (!fresh && owner->second != net)
      throw PathError("nets " + owner->second + " and " + net + " would share the SPICE node " + node);
    return node;
  };

  const std::string* clock_net = connection(launch, launch_cell.clock_pin);
  const std::string* data_net = connection(launch, launch_cell.data_pin);
  if (!clock_net || !netlist.is_input(*clock_net))
    throw PathError("the clock pin of " + bench.launch + " is not driven from an input port");
  if (!data_net || !netlist.is_input(*data_net) || *data_net == *clock_net)
    throw PathError("the data pin of " + bench.launch + " is not driven from an input port of its own");
  if (net_of_pin(netlist, bench.launch, bench.launch_output_pin) != bench.net)
    throw PathError("the timed net " + bench.net + " is not the output of " + bench.launch);

  // instances, every port of the kit subcircuit in its order
  std::ostringstream instances;
  std::set<std::string> instance_names;
  std::vector<std::string> cells_used;
  for (const auto& instance : netlist.instances) {
    auto subcircuit = bench.subcircuits.find(instance.cell);
    auto described = bench.cells.find(instance.cell);
    if (subcircuit == bench.subcircuits.end() || described == bench.cells.end())
      throw PathError("instance " + instance.name + ": no kit subcircuit or description of " + instance.cell);
    if (std::find(cells_used.begin(), cells_used.end(), instance.cell) == cells_used.end())
      cells_used.push_back(instance.cell);
    for (const auto& [pin, net] : instance.pins)
      if (!subcircuit->second.has_port(pin))
        throw PathError("instance " + instance.name + " connects " + pin + ", which " + instance.cell + " lacks");

    std::string name = "x_" + sanitized(instance.name);
    if (!instance_names.insert(name).second) throw PathError("two instances would share the SPICE name " + name);
    instances << name;
    for (const auto& port : subcircuit->second.ports) {
      const std::string& role = role_of(described->second, port);
      const std::string* net = connection(instance, port);
      if (role == "power")
        instances << " vdd";
      else if (role == "ground")
        instances << " vss";
      else if (net && !net->empty())
        instances << " " << node_of(*net);
      else if (is_output_role(role))
        instances << " " << node_of(instance.name + "." + port + ".open");
      else
        throw PathError("instance " + instance.name + " leaves input pin " + port + " open");
    }
    instances << " " << instance.cell << "\n";
  }

  std::ostringstream subcircuits;
  for (const auto& cell : cells_used) subcircuits << bench.subcircuits.at(cell).text << "\n";

  // clock
  std::ostringstream clock;
  int level = timeline.clock_edges.front().second == Edge::rise ? 0 : 1;
  clock << "0 " << level_text(level);
  for (const auto& [time, edge] : timeline.clock_edges) {
    double start = time - lead_time(edge, thresholds, timeline.ramp);
    int next = edge == Edge::rise ? 1 : 0;
    clock << " " << exact(start) << " " << level_text(level) << " " << exact(start + timeline.ramp) << " " << level_text(next);
    level = next;
  }

  // data of the launch flip-flop, a ramp like the clock's at each change
  std::ostringstream data;
  level = timeline.data_levels.front().second;
  data << "0 " << level_text(level);
  for (std::size_t i = 1; i < timeline.data_levels.size(); ++i) {
    auto [time, next] = timeline.data_levels[i];
    if (next == level) continue;
    double start = time - lead_time(next ? Edge::rise : Edge::fall, thresholds, timeline.ramp);
    data << " " << exact(start) << " " << level_text(level) << " " << exact(start + timeline.ramp) << " " << level_text(next);
    level = next;
  }

  // every other input port holds the level its cells' descriptions give the pins it reaches
  std::ostringstream sources;
  sources << "vclock " << node_of(*clock_net) << " 0 pwl(" << clock.str() << ")\n";
  sources << "vdata " << node_of(*data_net) << " 0 pwl(" << data.str() << ")\n";
  for (const auto& port : netlist.inputs) {
    if (port == *clock_net || port == *data_net) continue;
    int held = -1;
    for (const auto& instance : netlist.instances)
      for (const auto& [pin, net] : instance.pins) {
        if (net != port) continue;
        const auto& cell = bench.cells.at(instance.cell);
        int pin_level = -1;
        for (const auto& [side_pin, side_level] : cell.side_inputs)
          if (spice::lower(side_pin) == spice::lower(pin)) pin_level = side_level;
        if (pin_level < 0)
          throw PathError("input port " + port + " reaches " + instance.name + "/" + pin + ", which has no held level");
        if (held >= 0 && held != pin_level)
          throw PathError("input port " + port + " reaches pins that must be held at different levels");
        held = pin_level;
      }
    if (held >= 0) sources << "vhold_" << sanitized(port) << " " << node_of(port) << " 0 " << level_text(held) << "\n";
  }

  // windows: the clock around each measured edge, then the output until the next edge begins
  std::ostringstream window_start, window_end, on_output, rising, levels;
  Edge active = launch_cell.clock_edge;
  double clock_level = (active == Edge::rise ? thresholds.input_rise : thresholds.input_fall) * bench.vdd;
  double output_level = thresholds.output * bench.vdd;
  for (std::size_t m = 0; m < timeline.measured_edges.size(); ++m) {
    double edge = timeline.measured_edges[m];
    double opens = edge - timeline.ramp;
    double closes = m + 1 < timeline.measured_edges.size() ? timeline.measured_edges[m + 1] - timeline.ramp : timeline.t_stop;
    std::string separator = m ? " " : "";
    window_start << separator << exact(opens) << " " << exact(opens);
    window_end << separator << exact(edge + timeline.ramp) << " " << exact(closes);
    on_output << separator << "0 1";
    rising << separator << (active == Edge::rise ? 1 : 0) << " " << (m == 0 ? 1 : 0);
    levels << separator << exact(clock_level) << " " << exact(output_level);
  }

  std::map<std::string, std::string> fields = {
      {"title", bench.title},
      {"stamp", bench.stamp},
      {"header", bench.header},
      {"subcircuits", subcircuits.str()},
      {"sources", sources.str()},
      {"instances", instances.str()},
      {"t_step", "1e-12"},
      {"t_stop", exact(timeline.t_stop)},
      {"t_max", "0.9973e-12"},
      {"window_start", window_start.str()},
      {"window_end", window_end.str()},
      {"on_output", on_output.str()},
      {"rising", rising.str()},
      {"level", levels.str()},
      {"output_node", node_of(bench.net)},
      {"clock_node", node_of(*clock_net)},
  };
  return spice::expand_template(template_text, fields, "path_check.sp");
}

std::map<Edge, double> read_path_output(const spice::DeckOutput& output, const PathBench& bench,
                                        const std::string& source_name) {
  auto timeline = path_timeline(bench);
  std::size_t expected = 2 * timeline.measured_edges.size();
  if (!output.has("measurements") || output.at("measurements") != static_cast<double>(expected) ||
      output.points.size() != expected)
    throw PathError(source_name + ": the run ended before every window was measured");
  if (output.at("t_end") < timeline.t_stop - 1e-15) throw PathError(source_name + ": the transient stopped early");

  auto count = [&](const spice::OutputPoint& point, const std::string& name, const std::string& where) {
    double value = point.at(name);
    long rounded = std::lround(value);
    if (std::fabs(value - static_cast<double>(rounded)) > 1e-6) throw PathError(where + ": " + name + " is not a count");
    return rounded;
  };

  std::map<Edge, double> arrivals;
  for (std::size_t m = 0; m < timeline.measured_edges.size(); ++m) {
    Edge edge = m == 0 ? Edge::rise : Edge::fall;
    double crossing[2] = {0, 0};
    for (int wave = 0; wave < 2; ++wave) {
      const auto& point = output.points[2 * m + wave];
      std::string where = source_name + " " + (wave ? "output " : "clock ") + kit::edge_name(edge) + " window";
      if (point.index != static_cast<long>(2 * m + wave)) throw PathError(where + ": points out of order");
      if (!point.usable()) throw PathError(where + ": " + point.errors.front());
      long found = count(point, "crossings", where);
      if (found == 0) throw PathError(where + ": no crossing of the threshold");
      if (found > 1 || count(point, "reverse", where) != 0)
        throw PathError(where + ": the wave crosses its threshold more than once");
      crossing[wave] = point.at("crossing");
      if (wave == 1) {
        double old_level = edge == Edge::rise ? 0 : bench.vdd;
        double new_level = bench.vdd - old_level;
        double band = 0.1 * bench.vdd;
        if (std::fabs(point.at("open_level") - old_level) > band || std::fabs(point.at("close_level") - new_level) > band)
          throw PathError(where + ": the output is not at its rail before and after the edge");
      }
    }
    double arrival = crossing[1] - crossing[0];
    if (!(arrival > 0)) throw PathError(source_name + ": the output crosses before the clock");
    arrivals[edge] = arrival;
  }
  return arrivals;
}

double relative_error(double sta_arrival, double spice_arrival) {
  if (!(spice_arrival > 0)) throw PathError("the transistor-level arrival must be positive");
  return (sta_arrival - spice_arrival) / spice_arrival;
}

bool within_path_limit(double error) { return std::fabs(error) <= kPathLimit; }

}  // namespace circuitsettle::liberty
