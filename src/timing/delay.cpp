#include "timing/delay.h"

#include "spice/deck_template.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace circuitsettle::timing {

using spice::exact;

namespace {

constexpr double kFirstEdge = 0.1e-9;     // threshold crossing of the first edge of a transient
constexpr double kLoadPulse = 0.4e-9;     // width of the pulse that loads the old state
constexpr double kDataAhead = 0.3e-9;     // data step after the clock has returned
constexpr double kSetupMargin = 1e-9;     // data settled this long before a timed ramp starts
constexpr double kWindowBase = 0.6e-9;    // past the end of a timed ramp, at no load
// s/F, that is 24 ns/pF of extra observation. At ss, Q_N of sg13g2_dfrbp_1 at 300 fF switches with
// a 1.87 ns transition, so it needs about 6 ns to come within 2 % of its rail, and 12 ns/pF left it
// 30 mV short.
constexpr double kWindowPerLoad = 24e3;
constexpr double kSettledBand = 0.02;     // of VDD: an output this close to its rail has settled

kit::Edge opposite(kit::Edge edge) { return edge == kit::Edge::rise ? kit::Edge::fall : kit::Edge::rise; }

std::string type_for(kit::Edge edge) { return edge == kit::Edge::rise ? "rising_edge" : "falling_edge"; }

double ramp_lead(const kit::Thresholds& thresholds, kit::Edge edge, double transition) {
  auto span = ramp_span(thresholds, edge, 0, transition);
  return -span.start;
}

// Parameters of one point, in the order the deck declares them
std::vector<std::pair<std::string, double>> point_parameters(const DelayDeckPlan& plan, const GridPoint& point) {
  auto times = point_times(plan, point);
  std::vector<std::pair<std::string, double>> parameters = {{"slew", point.slew}, {"load", point.load}};
  if (plan.arc.kind == DelayKind::clock_to_q) {
    parameters.insert(parameters.end(), {{"t_load", times.t_load},
                                         {"t_load_back", times.t_load_back},
                                         {"t_data_one", times.t_data_one},
                                         {"t_data_two", times.t_data_two},
                                         {"t_back", times.t_back}});
  }
  parameters.insert(parameters.end(), {{"t_one", times.t_one}, {"t_two", times.t_two}});
  return parameters;
}

}  // namespace

std::string delay_kind_name(DelayKind kind) { return kind == DelayKind::clock_to_q ? "clock_to_q" : "d_to_q"; }

const std::vector<std::string>& delay_table_names() {
  static const std::vector<std::string> names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return names;
}

double DelayPoint::value(const std::string& table) const {
  if (table == "cell_rise") return cell_rise;
  if (table == "cell_fall") return cell_fall;
  if (table == "rise_transition") return rise_transition;
  if (table == "fall_transition") return fall_transition;
  throw BenchError("no delay table " + table);
}

std::vector<DelayArc> delay_arcs(const CellBench& bench, DelayKind kind, double other_load) {
  const auto& cell = bench.cell;
  auto outputs = output_ports(bench);
  if (outputs.empty()) throw BenchError(bench.title + ": no output to time");
  std::vector<DelayArc> arcs;
  if (kind == DelayKind::d_to_q) {
    if (!cell.is_latch()) throw BenchError(bench.title + ": D to Q is timed on latches only");
    // held open: the level that the opening edge leaves
    int open_level = opposite(cell.clock_edge) == kit::Edge::rise ? 1 : 0;
    for (const auto& output : outputs) {
      DelayArc arc;
      arc.kind = kind;
      arc.pin = output;
      arc.related_pin = cell.data_pin;
      arc.related_edge = kit::Edge::rise;
      arc.timing_type = "combinational";
      arc.output_follows_data = cell.roles.at(output) == "output";
      arc.timing_sense = arc.output_follows_data ? "positive_unate" : "negative_unate";
      arc.held = {{cell.clock_pin, open_level}};
      arcs.push_back(arc);
    }
  } else {
    kit::Edge timed = cell.is_latch() ? opposite(cell.clock_edge) : cell.clock_edge;
    for (const auto& output : outputs) {
      DelayArc arc;
      arc.kind = kind;
      arc.pin = output;
      arc.related_pin = cell.clock_pin;
      arc.related_edge = timed;
      arc.timing_type = type_for(timed);
      arc.timing_sense = "non_unate";
      arc.data_pin = cell.data_pin;
      arc.output_follows_data = cell.roles.at(output) == "output";
      arcs.push_back(arc);
    }
  }
  for (auto& arc : arcs)
    for (const auto& output : outputs)
      if (output != arc.pin) {
        arc.other_output = output;
        arc.other_load = other_load;
      }
  return arcs;
}

std::vector<SideState> other_side_states(const CellBench& bench, const DelayArc& arc) {
  if (arc.kind != DelayKind::clock_to_q) return {};
  std::string enable, scan_data;
  for (const auto& port : input_ports(bench)) {
    if (bench.cell.roles.at(port) == "scan_enable") enable = port;
    if (bench.cell.roles.at(port) == "scan_data") scan_data = port;
  }
  if (enable.empty() || scan_data.empty()) return {};
  auto named = [](const std::string& pin, int level) { return pin + "=" + std::to_string(level); };
  std::vector<SideState> states;
  states.push_back({named(enable, 0) + " " + named(scan_data, 1), arc.data_pin, {{enable, 0}, {scan_data, 1}}});
  for (int level : {0, 1})
    states.push_back({named(enable, 1) + " " + named(arc.data_pin, level), scan_data,
                      {{enable, 1}, {arc.data_pin, level}}});
  return states;
}

PointTimes point_times(const DelayDeckPlan& plan, const GridPoint& point) {
  const auto& thresholds = plan.bench.thresholds;
  const auto& arc = plan.arc;
  kit::Edge first = arc.related_edge;
  kit::Edge second = arc.kind == DelayKind::clock_to_q ? arc.related_edge : opposite(arc.related_edge);
  double settle = kWindowBase + kWindowPerLoad * point.load;

  PointTimes times;
  double trail_one = ramp_span(thresholds, first, 0, point.slew).end;
  double trail_two = ramp_span(thresholds, second, 0, point.slew).end;
  times.window = std::max(trail_one, trail_two) + settle;
  if (arc.kind == DelayKind::clock_to_q) {
    times.t_load = kFirstEdge;
    times.t_load_back = times.t_load + kLoadPulse;
    times.t_data_one = times.t_load_back + kDataAhead;
    double start_one = std::max(times.t_data_one + kSetupMargin, times.t_load + settle);
    times.t_one = start_one + ramp_lead(thresholds, first, point.slew);
    times.t_back = times.t_one + times.window;
    times.t_data_two = times.t_back + kDataAhead;
    times.t_two = times.t_data_two + kSetupMargin + ramp_lead(thresholds, second, point.slew);
  } else {
    times.t_one = kFirstEdge + ramp_lead(thresholds, first, point.slew);
    times.t_two = times.t_one + times.window + ramp_lead(thresholds, second, point.slew);
  }
  // whole picoseconds, so the stop time survives the six digits of $& in the tran line
  times.t_stop = std::ceil((times.t_two + times.window) / 1e-12) * 1e-12;
  return times;
}

std::string render_delay_deck(const DelayDeckPlan& plan, const std::string& template_text) {
  const auto& bench = plan.bench;
  const auto& arc = plan.arc;
  const std::string& where = bench.title;
  if (plan.points.empty()) throw BenchError(where + ": no grid points");
  if (!(plan.fast_transition > 0) || !(plan.t_max > 0))
    throw BenchError(where + ": the fast transition and the step ceiling must be positive");
  kit::Edge first = arc.related_edge;
  kit::Edge second = arc.kind == DelayKind::clock_to_q ? arc.related_edge : opposite(arc.related_edge);

  // every point's edges in order, before any of them reaches the deck
  for (const auto& point : plan.points) {
    if (!(point.slew > 0) || !(point.load > 0)) throw BenchError(where + ": slew and load must be positive");
    auto times = point_times(plan, point);
    const auto& thresholds = bench.thresholds;
    if (arc.kind == DelayKind::clock_to_q) {
      kit::Edge back = opposite(first);
      std::vector<std::pair<double, double>> clock = {
          {times.t_load, plan.fast_transition}, {times.t_load_back, plan.fast_transition},
          {times.t_one, point.slew},           {times.t_back, plan.fast_transition},
          {times.t_two, point.slew}};
      std::vector<kit::Edge> directions = {first, back, first, back, first};
      double last_end = 0;
      for (std::size_t i = 0; i < clock.size(); ++i) {
        auto span = ramp_span(thresholds, directions[i], clock[i].first, clock[i].second);
        if (span.start < last_end) throw BenchError(where + ": clock edges overlap at slew " + exact(point.slew));
        last_end = span.end;
      }
      check_ramps(thresholds, {{kit::Edge::rise, times.t_data_one}, {kit::Edge::fall, times.t_data_two}},
                  plan.fast_transition, where);
    } else {
      check_ramps(thresholds, {{first, times.t_one}, {second, times.t_two}}, point.slew, where);
    }
  }

  // sources
  std::set<std::string> driven = {arc.related_pin};
  std::string related, data;
  if (arc.kind == DelayKind::clock_to_q) {
    kit::Edge back = opposite(first);
    related = ramp_source(bench, arc.related_pin, first == kit::Edge::rise ? 0 : 1,
                          {{first, "t_load", "fast"},
                           {back, "t_load_back", "fast"},
                           {first, "t_one", "slew"},
                           {back, "t_back", "fast"},
                           {first, "t_two", "slew"}});
    data = ramp_source(bench, arc.data_pin, 0,
                       {{kit::Edge::rise, "t_data_one", "fast"}, {kit::Edge::fall, "t_data_two", "fast"}});
    driven.insert(arc.data_pin);
  } else {
    related = ramp_source(bench, arc.related_pin, first == kit::Edge::rise ? 0 : 1,
                          {{first, "t_one", "slew"}, {second, "t_two", "slew"}});
    data = "* no other input moves";
  }
  std::string loads = "cload " + port_node(bench, arc.pin) + " 0 {load}";
  if (!arc.other_output.empty())
    loads += "\ncother " + port_node(bench, arc.other_output) + " 0 " + exact(arc.other_load);

  // parameters: the first point's values in the netlist, every point's in the control block
  auto first_parameters = point_parameters(plan, plan.points.front());
  std::ostringstream declared;
  declared << ".param fast=" << exact(plan.fast_transition);
  for (const auto& [name, value] : first_parameters) declared << " " << name << "=" << exact(value);

  std::ostringstream per_point;
  for (std::size_t k = 0; k < plan.points.size(); ++k) {
    auto times = point_times(plan, plan.points[k]);
    per_point << "  if point eq " << k << "\n";
    for (const auto& [name, value] : point_parameters(plan, plan.points[k]))
      per_point << "    alterparam " << name << " = " << exact(value) << "\n";
    per_point << "    let slew_now = " << exact(plan.points[k].slew) << "\n"
              << "    let load_now = " << exact(plan.points[k].load) << "\n"
              << "    let start_one = " << exact(ramp_span(bench.thresholds, first, times.t_one, plan.points[k].slew).start)
              << "\n"
              << "    let start_two = " << exact(ramp_span(bench.thresholds, second, times.t_two, plan.points[k].slew).start)
              << "\n"
              << "    let t_one_now = " << exact(times.t_one) << "\n"
              << "    let t_two_now = " << exact(times.t_two) << "\n"
              << "    let t_stop = " << exact(times.t_stop) << "\n"
              << "  end\n";
  }

  // searches: the output's first edge after the first timed ramp starts, its second after the second
  kit::Edge out_one = arc.output_follows_data ? kit::Edge::rise : kit::Edge::fall;
  kit::Edge out_two = opposite(out_one);
  double vdd = bench.corner.vdd;
  std::string wave = "v(" + port_node(bench, arc.pin) + ")";
  std::string mid = exact(bench.thresholds.output * vdd);
  std::string low = exact(bench.thresholds.slew_lower * vdd);
  std::string high = exact(bench.thresholds.slew_upper * vdd);
  std::string searches;
  searches += crossing_lines("mid_one", wave, mid, out_one, "start_one");
  searches += crossing_lines("low_one", wave, low, out_one, "start_one");
  searches += crossing_lines("high_one", wave, high, out_one, "start_one");
  searches += crossing_lines("mid_two", wave, mid, out_two, "start_two");
  searches += crossing_lines("low_two", wave, low, out_two, "start_two");
  searches += crossing_lines("high_two", wave, high, out_two, "start_two");

  std::map<std::string, std::string> fields = {
      {"solver_options", plan.solver_options},
      {"parameters", declared.str()},
      {"held", held_inputs(bench, arc.held, driven)},
      {"related_source", related},
      {"data_source", data},
      {"loads", loads},
      {"points", std::to_string(plan.points.size())},
      {"point_parameters", per_point.str()},
      {"output", wave},
      {"searches", searches},
      {"t_max", exact(plan.t_max)},
  };
  return render_cell_deck(bench, template_text, "clock_to_q.sp", fields);
}

std::vector<DelayPoint> read_delay_deck(const spice::DeckOutput& output, const DelayDeckPlan& plan,
                                        const std::string& source_name) {
  const std::string& where = source_name;
  check_point_count(output, plan.points.size(), "grid points", where);

  const auto& thresholds = plan.bench.thresholds;
  double vdd = plan.bench.corner.vdd;
  bool rises_first = plan.arc.output_follows_data;
  std::vector<DelayPoint> results;
  for (std::size_t k = 0; k < plan.points.size(); ++k) {
    const auto& point = output.points[k];
    const auto& grid = plan.points[k];
    std::string at = where + " point " + std::to_string(k);
    DelayPoint result;
    result.point = grid;

    // $& echoes six digits, so the readback only has to tell the grid points apart
    for (const auto& [name, wanted] : {std::pair<std::string, double>{"slew", grid.slew}, {"load", grid.load}})
      if (!point.has(name) || std::fabs(point.at(name) - wanted) > 1e-5 * wanted)
        throw spice::OutputError(at + ": " + name + " does not match the plan");

    double old_level = rises_first ? 0 : vdd;
    double new_level = vdd - old_level;
    auto near = [&](const std::string& name, double level) {
      return std::fabs(point.at(name) - level) <= kSettledBand * vdd;
    };
    auto found = [&](const std::string& name) { return point.at(name + "_found") == 1; };

    if (!point.usable()) {
      result.status = "error: " + point.errors.front();
    } else if (point.at("stop") != 1) {
      result.status = "stopped before the end";
    } else if (!near("level_one", old_level)) {
      result.status = "output not at its old level before the first timed edge";
    } else if (!near("level_two", new_level)) {
      result.status = "output not settled before the second timed edge";
    } else if (!near("level_end", old_level)) {
      result.status = "output not settled at the end";
    } else if (!found("mid_one") || !found("low_one") || !found("high_one") || !found("mid_two") ||
               !found("low_two") || !found("high_two")) {
      result.status = "a threshold crossing is missing";
    } else {
      double derate = thresholds.slew_derate;
      double delay_one = point.at("delay_one");
      double delay_two = point.at("delay_two");
      double transition_one = std::fabs(point.at("span_one")) / derate;
      double transition_two = std::fabs(point.at("span_two")) / derate;
      result.cell_rise = rises_first ? delay_one : delay_two;
      result.cell_fall = rises_first ? delay_two : delay_one;
      result.rise_transition = rises_first ? transition_one : transition_two;
      result.fall_transition = rises_first ? transition_two : transition_one;
      if (!(result.rise_transition > 0) || !(result.fall_transition > 0)) {
        result.status = "a transition is not positive";
      } else {
        result.usable = true;
        result.status = "usable";
      }
    }
    results.push_back(result);
  }
  return results;
}

}  // namespace circuitsettle::timing
