#include "timing/bench.h"

#include "meta/bench_setup.h"
#include "meta/sweep.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/stamp.h"

#include <algorithm>
#include <sstream>

namespace circuitsettle::timing {

namespace fs = std::filesystem;
using spice::exact;

namespace {

const std::set<std::string> kInputRoles = {"clock", "data", "reset", "set", "scan_data", "scan_enable"};
const std::set<std::string> kOutputRoles = {"output", "output_inverted"};

std::string role_of(const CellBench& bench, const std::string& port) {
  auto role = bench.cell.roles.find(port);
  if (role == bench.cell.roles.end()) throw BenchError(bench.title + ": port " + port + " has no role");
  return role->second;
}

std::string level_text(int level) { return level ? "{vdd}" : "0"; }

// Fraction of the full ramp that lies ahead of the threshold crossing
double lead_fraction(const kit::Thresholds& thresholds, kit::Edge edge) {
  return meta::lead_time(edge, thresholds, 1.0);
}

}  // namespace

fs::path prepared_netlist_path(const std::string& cell) { return fs::path("build/netlists") / (cell + ".sp"); }

CellBench cell_bench(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                     const std::string& task, const fs::path& prepared_netlist) {
  if (!fs::exists(prepared_netlist))
    throw BenchError("no prepared netlist " + prepared_netlist.string() + ": run prepare first");
  CellBench bench;
  bench.title = "circuitsettle " + task + " " + cell.cell + " " + corner.name;
  auto lines = meta::deck_header(kit, corner);
  bench.stamp = lines.stamp;
  bench.header = lines.header;
  bench.netlist = spice::read_text(prepared_netlist);
  bench.ports = spice::parse_subcircuit(bench.netlist, cell.cell, prepared_netlist.string()).ports;
  bench.cell = cell;
  bench.corner = corner;
  bench.thresholds = kit::corner_thresholds(kit, corner);
  for (const auto& port : bench.ports) role_of(bench, port);
  return bench;
}

CellBench signoff_cell_bench(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                             const std::string& task, const fs::path& header, const fs::path& netlist) {
  CellBench bench;
  bench.title = "circuitsettle " + task + " " + cell.cell + " " + corner.name;
  bench.stamp = spice::deck_stamp(kit.simulator(), {});
  bench.header = ".include " + header.string();
  bench.netlist = ".include " + netlist.string();
  bench.ports = spice::read_subcircuit(netlist, cell.cell).ports;
  bench.cell = cell;
  bench.corner = corner;
  bench.thresholds = kit::corner_thresholds(kit, corner);
  for (const auto& port : bench.ports) role_of(bench, port);
  return bench;
}

bool is_input(const CellBench& bench, const std::string& port) { return kInputRoles.count(role_of(bench, port)) != 0; }

std::vector<std::string> input_ports(const CellBench& bench) {
  std::vector<std::string> ports;
  for (const auto& port : bench.ports)
    if (is_input(bench, port)) ports.push_back(port);
  return ports;
}

std::vector<std::string> output_ports(const CellBench& bench) {
  std::vector<std::string> ports;
  for (const auto& port : bench.ports)
    if (kOutputRoles.count(role_of(bench, port))) ports.push_back(port);
  return ports;
}

std::string port_node(const CellBench& bench, const std::string& port) {
  role_of(bench, port);
  return meta::port_node(bench.cell, port);
}

std::string source_name(const std::string& port) { return "v" + spice::lower(port); }

std::string instance_line(const CellBench& bench) {
  std::string line = "xdut";
  for (const auto& port : bench.ports) line += " " + port_node(bench, port);
  return line + " " + bench.cell.cell;
}

std::string supply_lines() { return "vvdd vdd 0 {vdd}\nvvss vss 0 0"; }

std::string held_inputs(const CellBench& bench, const std::map<std::string, int>& levels,
                        const std::set<std::string>& driven) {
  for (const auto& [port, level] : levels)
    if (std::find(bench.ports.begin(), bench.ports.end(), port) == bench.ports.end() || !is_input(bench, port))
      throw BenchError(bench.title + ": " + port + " is no input of " + bench.cell.cell);
  for (const auto& port : driven)
    if (std::find(bench.ports.begin(), bench.ports.end(), port) == bench.ports.end() || !is_input(bench, port))
      throw BenchError(bench.title + ": driven port " + port + " is no input of " + bench.cell.cell);

  std::ostringstream lines;
  for (const auto& port : input_ports(bench)) {
    if (driven.count(port)) continue;
    int level = -1;
    if (auto side = bench.cell.side_inputs.find(port); side != bench.cell.side_inputs.end()) level = side->second;
    if (auto given = levels.find(port); given != levels.end()) level = given->second;
    if (level != 0 && level != 1) throw BenchError(bench.title + ": input " + port + " has no held level");
    lines << source_name(port) << " " << port_node(bench, port) << " 0 " << level_text(level) << "\n";
  }
  std::string text = lines.str();
  if (!text.empty()) text.pop_back();
  return text;
}

RampSpan ramp_span(const kit::Thresholds& thresholds, kit::Edge edge, double crossing, double transition) {
  double ramp = meta::ramp_time(thresholds, transition);
  double start = crossing - lead_fraction(thresholds, edge) * ramp;
  return {start, start + ramp};
}

void check_ramps(const kit::Thresholds& thresholds, const std::vector<std::pair<kit::Edge, double>>& crossings,
                 double transition, const std::string& where) {
  double last_end = 0;
  for (std::size_t i = 0; i < crossings.size(); ++i) {
    auto span = ramp_span(thresholds, crossings[i].first, crossings[i].second, transition);
    if (span.start < last_end || (i == 0 && span.start < 0))
      throw BenchError(where + ": an input edge crossing at " + exact(crossings[i].second) +
                       " s starts before the one ahead of it has ended");
    last_end = span.end;
  }
}

std::string ramp_source(const CellBench& bench, const std::string& port, int initial,
                        const std::vector<InputEdge>& edges) {
  if (!is_input(bench, port)) throw BenchError(bench.title + ": " + port + " is no input to drive");
  if (initial != 0 && initial != 1) throw BenchError(bench.title + ": initial level of " + port + " is not 0 or 1");
  double factor = meta::ramp_time(bench.thresholds, 1.0);
  std::ostringstream pwl;
  pwl << source_name(port) << " " << port_node(bench, port) << " 0 pwl(0 " << level_text(initial);
  int level = initial;
  for (const auto& edge : edges) {
    int next = edge.edge == kit::Edge::rise ? 1 : 0;
    if (next == level) throw BenchError(bench.title + ": edges of " + port + " do not alternate");
    double lead = lead_fraction(bench.thresholds, edge.edge) * factor;
    double trail = factor - lead;
    pwl << " {(" << edge.crossing << ") - " << exact(lead) << "*(" << edge.transition << ")} " << level_text(level)
        << " {(" << edge.crossing << ") + " << exact(trail) << "*(" << edge.transition << ")} " << level_text(next);
    level = next;
  }
  pwl << ")";
  return pwl.str();
}

std::string crossing_lines(const std::string& name, const std::string& wave, const std::string& level,
                           kit::Edge direction, const std::string& after, const std::string& indent) {
  // The first hit is the one with the largest n - index, so a missing crossing leaves first = n
  std::string below = direction == kit::Edge::rise ? "lt" : "gt";
  std::string reached = direction == kit::Edge::rise ? "ge" : "le";
  std::ostringstream out;
  out << indent << "let " << name << "_level = " << wave << " - (" << level << ")\n"
      << indent << "let " << name << "_hit = (" << name << "_level[0,n-2] " << below << " 0)*(" << name
      << "_level[1,n-1] " << reached << " 0)*(time[1,n-1] gt (" << after << "))\n"
      << indent << "let " << name << "_first = n - vecmax(" << name << "_hit*(n - index))\n"
      << indent << "let " << name << "_found = " << name << "_first lt n\n"
      << indent << "let " << name << " = 0\n"
      << indent << "if " << name << "_found eq 1\n"
      << indent << "  let " << name << "_v0 = " << name << "_level[" << name << "_first]\n"
      << indent << "  let " << name << "_v1 = " << name << "_level[" << name << "_first+1]\n"
      << indent << "  let " << name << "_t0 = time[" << name << "_first]\n"
      << indent << "  let " << name << "_t1 = time[" << name << "_first+1]\n"
      << indent << "  let " << name << " = " << name << "_t0 + (" << name << "_t1 - " << name << "_t0)*(0 - " << name
      << "_v0)/(" << name << "_v1 - " << name << "_v0)\n"
      << indent << "end\n";
  return out.str();
}

void check_point_count(const spice::DeckOutput& output, std::size_t expected, const std::string& what,
                       const std::string& source_name) {
  if (!output.has("deck_end")) throw spice::OutputError(source_name + ": output ends before the last point");
  if (output.points.size() != expected || output.at("deck_end") != static_cast<double>(expected))
    throw spice::OutputError(source_name + ": " + std::to_string(output.points.size()) + " points for " +
                             std::to_string(expected) + " " + what);
}

std::string render_cell_deck(const CellBench& bench, const std::string& template_text,
                             const std::string& template_name, std::map<std::string, std::string> fields) {
  for (const auto& shared : {"title", "stamp", "header", "netlist", "instance", "supplies"})
    if (fields.count(shared)) throw BenchError(template_name + ": the deck sets the shared field " + shared);
  fields["title"] = bench.title;
  fields["stamp"] = bench.stamp;
  fields["header"] = bench.header;
  fields["netlist"] = bench.netlist;
  fields["instance"] = instance_line(bench);
  fields["supplies"] = supply_lines();
  return spice::expand_template(template_text, fields, template_name);
}

}  // namespace circuitsettle::timing
