#include "timing/pin_cap.h"

#include "spice/deck_template.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace circuitsettle::timing {

using spice::exact;

namespace {

constexpr double kFirstEdge = 0.2e-9;
constexpr double kQuiet = 50e-12;     // before a ramp starts, where no current flows yet
constexpr double kFarAway = 1.0;      // s, edge times of the inputs that are not swung

std::string parameter_of(const std::string& pin, const std::string& which) {
  return which + "_" + spice::lower(pin);
}

}  // namespace

std::map<std::string, int> idle_levels(const CellBench& bench) {
  std::map<std::string, int> levels;
  for (const auto& pin : input_ports(bench)) {
    auto side = bench.cell.side_inputs.find(pin);
    levels[pin] = side == bench.cell.side_inputs.end() ? 0 : side->second;
  }
  return levels;
}

PinCapPlan pin_cap_plan(const CellBench& bench) {
  PinCapPlan plan;
  plan.bench = bench;
  plan.pins = input_ports(bench);
  plan.idle = idle_levels(bench);
  return plan;
}

PinCapTimes pin_cap_times(const PinCapPlan& plan) {
  const auto& thresholds = plan.bench.thresholds;
  PinCapTimes times;
  // the worse of the two directions, so one timeline serves pins that idle high or low
  double lead = 0, trail = 0;
  for (auto edge : {kit::Edge::rise, kit::Edge::fall}) {
    auto span = ramp_span(thresholds, edge, 0, plan.transition);
    lead = std::max(lead, -span.start);
    trail = std::max(trail, span.end);
  }
  times.t_first = kFirstEdge + lead;
  times.first_from = times.t_first - lead - kQuiet;
  times.first_to = times.t_first + trail + plan.settle;
  times.t_second = times.first_to + kQuiet + lead;
  times.second_from = times.t_second - lead - kQuiet;
  times.second_to = times.t_second + trail + plan.settle;
  times.t_stop = std::ceil(times.second_to / 1e-12) * 1e-12 + 1e-12;
  return times;
}

std::string render_pin_cap_deck(const PinCapPlan& plan, const std::string& template_text) {
  const auto& bench = plan.bench;
  const std::string& where = bench.title;
  if (plan.pins.empty()) throw BenchError(where + ": no pins to measure");
  if (!(plan.transition > 0) || !(plan.output_load > 0) || !(plan.settle > 0) || !(plan.t_max > 0))
    throw BenchError(where + ": transition, load, settling time and step ceiling must be positive");
  for (const auto& pin : plan.pins)
    if (!is_input(bench, pin)) throw BenchError(where + ": " + pin + " is no input");
  auto times = pin_cap_times(plan);

  std::ostringstream sources, declared;
  declared << ".param swing_slew=" << exact(plan.transition);
  for (const auto& pin : input_ports(bench)) {
    auto idle = plan.idle.find(pin);
    if (idle == plan.idle.end() || (idle->second != 0 && idle->second != 1))
      throw BenchError(where + ": input " + pin + " has no idle level");
    kit::Edge away = idle->second ? kit::Edge::fall : kit::Edge::rise;
    kit::Edge back = idle->second ? kit::Edge::rise : kit::Edge::fall;
    sources << ramp_source(bench, pin, idle->second,
                           {{away, parameter_of(pin, "first"), "swing_slew"},
                            {back, parameter_of(pin, "second"), "swing_slew"}})
            << "\n";
    declared << " " << parameter_of(pin, "first") << "=" << exact(kFarAway) << " " << parameter_of(pin, "second")
             << "=" << exact(2 * kFarAway);
  }
  std::string source_lines = sources.str();
  source_lines.pop_back();

  std::string loads;
  for (const auto& output : output_ports(bench))
    loads += (loads.empty() ? "" : "\n") + std::string("cload_") + spice::lower(output) + " " +
             port_node(bench, output) + " 0 " + exact(plan.output_load);
  if (loads.empty()) loads = "* no outputs";

  std::ostringstream per_point, currents;
  for (std::size_t k = 0; k < plan.pins.size(); ++k) {
    per_point << "  if point eq " << k << "\n";
    for (const auto& pin : input_ports(bench)) {
      bool swung = pin == plan.pins[k];
      per_point << "    alterparam " << parameter_of(pin, "first") << " = " << exact(swung ? times.t_first : kFarAway)
                << "\n"
                << "    alterparam " << parameter_of(pin, "second") << " = "
                << exact(swung ? times.t_second : 2 * kFarAway) << "\n";
    }
    per_point << "  end\n";
    currents << "  if point eq " << k << "\n    let current = i(" << source_name(plan.pins[k]) << ")\n  end\n";
  }
  std::string per_point_text = per_point.str(), current_text = currents.str();
  per_point_text.pop_back();
  current_text.pop_back();

  std::map<std::string, std::string> fields = {
      {"solver_options", plan.solver_options},
      {"parameters", declared.str()},
      {"sources", source_lines},
      {"loads", loads},
      {"points", std::to_string(plan.pins.size())},
      {"point_parameters", per_point_text},
      {"point_current", current_text},
      {"t_stop", exact(times.t_stop)},
      {"t_max", exact(plan.t_max)},
      {"first_from", exact(times.first_from)},
      {"first_to", exact(times.first_to)},
      {"second_from", exact(times.second_from)},
      {"second_to", exact(times.second_to)},
  };
  return render_cell_deck(bench, template_text, "pin_cap.sp", fields);
}

std::vector<PinCapacitance> read_pin_cap_deck(const spice::DeckOutput& output, const PinCapPlan& plan,
                                              const std::string& source_name) {
  const std::string& where = source_name;
  check_point_count(output, plan.pins.size(), "pins", where);
  double vdd = plan.bench.corner.vdd;
  std::vector<PinCapacitance> capacitances;
  for (std::size_t k = 0; k < plan.pins.size(); ++k) {
    const auto& point = output.points[k];
    const std::string& pin = plan.pins[k];
    std::string at = where + " pin " + pin;
    if (!point.usable()) throw spice::OutputError(at + ": " + point.errors.front());
    if (point.at("stop") != 1) throw spice::OutputError(at + ": the transient stopped before the end");
    // a rising swing draws charge from the source and a falling one returns it
    bool idles_high = plan.idle.at(pin) == 1;
    double rising = idles_high ? point.at("charge_second") : point.at("charge_first");
    double falling = -(idles_high ? point.at("charge_first") : point.at("charge_second"));
    if (!(rising > 0) || !(falling > 0))
      throw spice::OutputError(at + ": a swing's charge has the wrong sign (rise " + exact(rising) + " C, fall " +
                               exact(falling) + " C)");
    capacitances.push_back({pin, rising / vdd, falling / vdd});
  }
  return capacitances;
}

}  // namespace circuitsettle::timing
