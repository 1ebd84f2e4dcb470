#include "timing/constraint.h"

#include "spice/deck_template.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace circuitsettle::timing {

using spice::exact;

namespace {

constexpr double kFirstEdge = 0.1e-9;
// a flip-flop's loading pulse, and every open phase of a latch ahead of the timed cycle
constexpr double kLoadPulse = 0.5e-9;
constexpr double kClosedPhase = 1e-9;
// quiet time after the loading edges before anything else moves
constexpr double kQuiet = 0.3e-9;
// a preparation edge ends at least this long before the constrained edge starts
constexpr double kPreparationGap = 0.2e-9;

kit::Edge opposite(kit::Edge edge) { return edge == kit::Edge::rise ? kit::Edge::fall : kit::Edge::rise; }
int level_after(kit::Edge edge) { return edge == kit::Edge::rise ? 1 : 0; }
kit::Edge edge_to(int level) { return level ? kit::Edge::rise : kit::Edge::fall; }

// Threshold crossing of an edge whose ramp starts at start
double crossing_from(const kit::Thresholds& thresholds, kit::Edge edge, double start, double transition) {
  return start - ramp_span(thresholds, edge, 0, transition).start;
}

std::string pin_with_role(const kit::CellDescription& cell, const std::string& role) {
  for (const auto& [port, port_role] : cell.roles)
    if (port_role == role) return port;
  return "";
}

}  // namespace

std::string constraint_kind_name(ConstraintKind kind) { return kind == ConstraintKind::setup ? "setup" : "hold"; }

std::string history_name(History history) {
  switch (history) {
    case History::steady: return "steady";
    case History::changed: return "changed";
    case History::none: break;
  }
  return "";
}

std::string ConstraintCase::table_name() const {
  return edge == kit::Edge::rise ? "rise_constraint" : "fall_constraint";
}

std::string ConstraintCase::name() const {
  return pin + " " + constraint_kind_name(kind) + " " + table_name() + (pattern.empty() ? "" : " " + pattern);
}

std::string constraint_timing_type(const kit::CellDescription& cell, ConstraintKind kind) {
  return constraint_kind_name(kind) + (cell.clock_edge == kit::Edge::rise ? "_rising" : "_falling");
}

int next_state(const kit::CellDescription& cell, const std::map<std::string, int>& levels) {
  auto level = [&](const std::string& port) {
    auto found = levels.find(port);
    if (found == levels.end()) throw BenchError(cell.cell + ": no level for " + port);
    return found->second;
  };
  std::string enable = pin_with_role(cell, "scan_enable");
  if (enable.empty()) return level(cell.data_pin);
  return level(enable) ? level(pin_with_role(cell, "scan_data")) : level(cell.data_pin);
}

std::vector<ConstraintCase> constraint_cases(const CellBench& bench) {
  const auto& cell = bench.cell;
  std::string scan_data = pin_with_role(cell, "scan_data");
  std::string scan_enable = pin_with_role(cell, "scan_enable");
  std::vector<std::string> pins = {cell.data_pin};
  if (!scan_data.empty()) pins.push_back(scan_data);
  if (!scan_enable.empty()) pins.push_back(scan_enable);

  std::vector<ConstraintCase> cases;
  for (const auto& pin : pins) {
    for (auto kind : {ConstraintKind::setup, ConstraintKind::hold}) {
      for (auto edge : {kit::Edge::rise, kit::Edge::fall}) {
        // the other data inputs: none for D, scan enabled for SCD, both ways round for SCE
        std::vector<std::pair<std::string, std::map<std::string, int>>> patterns;
        if (pin == scan_enable)
          patterns = {{"D0_SCD1", {{cell.data_pin, 0}, {scan_data, 1}}},
                      {"D1_SCD0", {{cell.data_pin, 1}, {scan_data, 0}}}};
        else if (pin == scan_data)
          patterns = {{"", {{scan_enable, 1}}}};
        else
          patterns = {{"", {}}};

        for (auto& [pattern, held] : patterns) {
          std::map<std::string, int> levels = cell.side_inputs;
          for (const auto& [port, level] : held) levels[port] = level;
          int pin_before = 1 - level_after(edge);
          levels[pin] = pin_before;
          if (pin == scan_data) levels[cell.data_pin] = 0;
          int before = next_state(cell, levels);
          levels[pin] = 1 - pin_before;
          int after = next_state(cell, levels);
          if (before == after) continue;

          ConstraintCase c;
          c.kind = kind;
          c.pin = pin;
          c.edge = edge;
          c.pattern = pattern;
          c.held = held;
          c.data_edge = edge_to(after);
          // rise_constraint is the table of the constrained pin rising. A setup search times Q
          // taking the level that edge selects, a hold search Q taking the level selected before
          // it, so the hold rise_constraint of D is read on Q falling.
          bool latch = cell.is_latch();
          if (kind == ConstraintKind::setup) {
            c.pin_initial = pin_before;
            c.q_old = before;
            c.q_new = after;
            c.measure = latch ? Measure::data_to_q : Measure::clock_to_q;
          } else if (latch) {
            // the latch opens on the level ahead of the edge and must keep it
            c.pin_initial = pin_before;
            c.q_old = c.q_new = before;
            c.measure = Measure::excursion;
          } else {
            // the pin starts where the edge takes it, so the first clock pulse loads the opposite
            // of what the timed edge must capture
            c.pin_initial = 1 - pin_before;
            c.preparation = true;
            c.q_old = after;
            c.q_new = before;
            c.measure = Measure::clock_to_q;
          }
          // Scan data is captured with D parked at Q's old level, so a multiplexer that let D
          // through would show as a Q that never moves
          if (pin == scan_data) c.held[cell.data_pin] = c.q_old;
          if (!latch) {
            cases.push_back(c);
            continue;
          }
          for (auto history : {History::steady, History::changed}) {
            c.history = history;
            c.pattern = history_name(history);
            cases.push_back(c);
          }
        }
      }
    }
  }
  return cases;
}

ConstraintTimes constraint_times(const ConstraintDeckPlan& plan) {
  const auto& thresholds = plan.bench.thresholds;
  const auto& cell = plan.bench.cell;
  const auto& c = plan.constraint;
  double fast = plan.fast_transition;

  ConstraintTimes times;
  kit::Edge timed_clock = cell.clock_edge;
  double loaded = 0;
  if (cell.is_latch()) {
    if (plan.closed_phases < 1) throw BenchError(plan.bench.title + " " + c.name() + ": a latch needs a closed phase");
    // Each open phase is as long as a flip-flop's loading pulse, because at ss Q of sg13g2_dllrq_1
    // took about 500 ps to follow D after the opening edge
    kit::Edge open = opposite(timed_clock);
    double opening = kFirstEdge;
    times.loading_edges.push_back(opening);
    for (int phase = 0; phase < plan.closed_phases; ++phase) {
      double closing = crossing_from(thresholds, timed_clock, ramp_span(thresholds, open, opening, fast).end + kLoadPulse, fast);
      double closed_from = ramp_span(thresholds, timed_clock, closing, fast).end;
      opening = crossing_from(thresholds, open, closed_from + kClosedPhase, fast);
      times.loading_edges.push_back(closing);
      times.loading_edges.push_back(opening);
      times.t_history = closed_from + 0.5 * kClosedPhase;
      times.t_closed = closed_from + kClosedPhase;
    }
    loaded = ramp_span(thresholds, open, opening, fast).end + kLoadPulse;
  } else {
    times.loading_edges = {kFirstEdge, kFirstEdge + kLoadPulse};
    loaded = ramp_span(thresholds, opposite(timed_clock), times.loading_edges.back(), fast).end;
  }
  double quiet_from = loaded + kQuiet;

  // Earliest start of anything after the loading edges, as a time relative to the clock edge. Any
  // offset up to the relaxed one on either side fits the same clock time, so most of a search
  // runs at one t_ref and only a bracket widened further moves it.
  kit::Edge pin_edge = c.edge;
  double reach = std::min(plan.offset, -kRelaxedOffset);
  double clock_start = ramp_span(thresholds, timed_clock, 0, plan.point.clock_transition).start;
  double pin_start = ramp_span(thresholds, pin_edge, reach, plan.point.pin_transition).start;
  double earliest = std::min(clock_start, pin_start);
  if (c.preparation) {
    auto preparation = ramp_span(thresholds, opposite(pin_edge), 0, fast);
    earliest = std::min(earliest, std::min(-kRelaxedOffset, pin_start - kPreparationGap - preparation.end) +
                                      preparation.start);
  }
  times.t_ref = quiet_from - earliest;

  double pin_from = times.t_ref + ramp_span(thresholds, pin_edge, plan.offset, plan.point.pin_transition).start;
  if (c.preparation) {
    auto preparation = ramp_span(thresholds, opposite(pin_edge), 0, fast);
    times.t_preparation = std::min(times.t_ref - kRelaxedOffset, pin_from - kPreparationGap - preparation.end);
  }
  times.t_check = std::min(times.t_ref + clock_start, pin_from);
  if (!cell.is_latch()) times.t_closed = times.t_check;
  times.t_stop = times.t_ref + kObserveAfterClock;
  return times;
}

std::string render_constraint_deck(const ConstraintDeckPlan& plan, const std::string& template_text) {
  const auto& bench = plan.bench;
  const auto& cell = bench.cell;
  const auto& c = plan.constraint;
  const std::string where = bench.title + " " + c.name();
  if (!(plan.point.pin_transition > 0) || !(plan.point.clock_transition > 0) || !(plan.fast_transition > 0))
    throw BenchError(where + ": transitions must be positive");
  if (!std::isfinite(plan.offset)) throw BenchError(where + ": offset is not finite");
  auto times = constraint_times(plan);
  const auto& thresholds = bench.thresholds;

  // clock: the loading edges, then the timed edge
  kit::Edge timed_clock = cell.clock_edge;
  kit::Edge first_clock = cell.is_latch() ? opposite(timed_clock) : timed_clock;
  int clock_initial = 1 - level_after(first_clock);
  std::vector<InputEdge> clock_edges;
  std::vector<std::pair<double, RampSpan>> spans;
  kit::Edge clock_edge = first_clock;
  for (double crossing : times.loading_edges) {
    clock_edges.push_back({clock_edge, exact(crossing), exact(plan.fast_transition)});
    spans.push_back({crossing, ramp_span(thresholds, clock_edge, crossing, plan.fast_transition)});
    clock_edge = opposite(clock_edge);
  }
  if (clock_edge != timed_clock) throw BenchError(where + ": the loading edges do not end before a timed edge");
  clock_edges.push_back({timed_clock, "t_ref", exact(plan.point.clock_transition)});
  spans.push_back({times.t_ref, ramp_span(thresholds, timed_clock, times.t_ref, plan.point.clock_transition)});

  // data: a latch whose history is changed starts at the other level and returns while closed
  int pin_initial = c.pin_initial;
  std::vector<InputEdge> pin_edges;
  if (c.history == History::changed) {
    pin_initial = 1 - c.pin_initial;
    pin_edges.push_back({edge_to(c.pin_initial), exact(times.t_history), exact(plan.fast_transition)});
  }
  if (c.preparation) pin_edges.push_back({opposite(c.edge), exact(times.t_preparation), exact(plan.fast_transition)});
  pin_edges.push_back({c.edge, "t_ref+offset", exact(plan.point.pin_transition)});

  // every edge in order, none before time zero
  for (std::size_t i = 1; i < spans.size(); ++i)
    if (spans[i].second.start < spans[i - 1].second.end) throw BenchError(where + ": clock edges overlap");
  if (spans.front().second.start < 0) throw BenchError(where + ": the first clock edge starts before time zero");
  if (c.history == History::changed) {
    auto history = ramp_span(thresholds, edge_to(c.pin_initial), times.t_history, plan.fast_transition);
    const auto& closing = spans[spans.size() - 3].second;
    const auto& opening = spans[spans.size() - 2].second;
    if (history.start < closing.end || history.end > opening.start)
      throw BenchError(where + ": the data edge of the history lies outside the last closed phase");
  }
  double pin_start = times.t_ref + ramp_span(thresholds, c.edge, plan.offset, plan.point.pin_transition).start;
  if (c.preparation) {
    auto preparation = ramp_span(thresholds, opposite(c.edge), times.t_preparation, plan.fast_transition);
    if (preparation.end > pin_start) throw BenchError(where + ": the preparation edge overlaps the constrained one");
    pin_start = preparation.start;
  }
  const auto& last_loading = spans[spans.size() - 2].second;
  double old_state_loaded = cell.is_latch() ? last_loading.end + kLoadPulse : last_loading.end;
  if (pin_start < old_state_loaded + 0.5 * kQuiet)
    throw BenchError(where + ": the constrained pin moves before the old state is loaded");

  std::map<std::string, int> levels = c.held;
  std::set<std::string> driven = {cell.clock_pin, c.pin};
  std::ostringstream loads;
  for (const auto& output : output_ports(bench))
    loads << "c" << spice::lower(output) << " " << port_node(bench, output) << " 0 " << exact(plan.load) << "\n";
  std::string load_text = loads.str();
  load_text.pop_back();

  double vdd = bench.corner.vdd;
  std::map<std::string, std::string> fields = {
      {"solver_options", plan.solver_options},
      {"t_ref", exact(times.t_ref)},
      {"offset", exact(plan.offset)},
      {"held", held_inputs(bench, levels, driven)},
      {"clock_source", ramp_source(bench, cell.clock_pin, clock_initial, clock_edges)},
      {"pin_source", ramp_source(bench, c.pin, pin_initial, pin_edges)},
      {"loads", load_text},
      {"t_stop", exact(times.t_stop)},
      {"t_max", exact(plan.t_max)},
      {"output_node", port_node(bench, cell.output_pin)},
      {"t_check", exact(times.t_check)},
      {"t_closed", exact(times.t_closed)},
      {"threshold", exact(thresholds.output * vdd)},
      {"q_old", exact(c.q_old * vdd)},
  };
  return render_cell_deck(bench, template_text, "constraint.sp", fields);
}

Outcome read_constraint_deck(const spice::DeckOutput& output, const ConstraintDeckPlan& plan,
                             const std::string& source_name) {
  const auto& c = plan.constraint;
  std::string where = source_name + " (" + c.name() + " at offset " + exact(plan.offset) + " s)";
  if (output.points.size() != 1) throw spice::OutputError(where + ": expected one transient");
  const auto& point = output.points.front();
  if (!point.usable()) throw spice::OutputError(where + ": " + point.errors.front());
  if (point.at("stop") != 1) throw spice::OutputError(where + ": the transient stopped early");

  double vdd = plan.bench.corner.vdd;
  double q_closed = point.at("q_closed");
  if (std::fabs(q_closed - c.q_closed() * vdd) > kHeldBand * vdd)
    throw spice::OutputError(where + ": Q is " + exact(q_closed) + " V in the loading phase, not at the level " +
                             std::to_string(c.q_closed()) + " it was loaded with");
  double q_check = point.at("q_check");
  if (std::fabs(q_check - c.q_old * vdd) > kHeldBand * vdd)
    throw spice::OutputError(where + ": Q is " + exact(q_check) + " V before the edges, not at its old level");

  // A latch that lost its level has no excursion worth interpolating: it counts as failing
  bool settled = std::fabs(point.at("q_end") - c.q_new * vdd) <= kHeldBand * vdd;
  if (c.measure == Measure::excursion) return settled ? Outcome{true, point.at("excursion")} : Outcome{};
  if (!settled || point.at("cross") != 1) return {};
  return {true, point.at(c.measure == Measure::clock_to_q ? "tcq" : "tdq")};
}

}  // namespace circuitsettle::timing
