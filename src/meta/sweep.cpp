#include "meta/sweep.h"

#include "spice/deck_template.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <tuple>

namespace circuitsettle::meta {

using spice::exact;

namespace {

std::string level_text(int level) { return level ? "{vdd}" : "0"; }

}  // namespace

std::string port_node(const kit::CellDescription& cell, const std::string& port) {
  auto role = cell.roles.at(port);
  if (role == "power") return "vdd";
  if (role == "ground") return "vss";
  return spice::lower(port);
}

// Liberty's transition times the derate is the time between the slew thresholds
double ramp_time(const Thresholds& thresholds, double transition) {
  return transition * thresholds.slew_derate / (thresholds.slew_upper - thresholds.slew_lower);
}

double lead_time(Edge edge, const Thresholds& thresholds, double ramp) {
  return edge == Edge::rise ? thresholds.input_rise * ramp : (1 - thresholds.input_fall) * ramp;
}

Timeline make_timeline(const kit::CellDescription& cell, const Thresholds& thresholds, double slew, double observe) {
  Timeline timeline;
  timeline.ramp = ramp_time(thresholds, slew);
  timeline.init_end = timeline.t_second + timeline.ramp;
  timeline.t_ref = timeline.init_end + kSettleAfterInit;
  timeline.t_stop = timeline.t_ref + observe;

  Edge active = cell.clock_edge;
  Edge other = active == Edge::rise ? Edge::fall : Edge::rise;
  if (cell.is_latch()) {
    // the latch opens once to load the old state and stays open until its closing edge
    timeline.clock_edges = {{timeline.t_load, other}, {timeline.t_ref, active}};
  } else {
    timeline.clock_edges = {{timeline.t_load, active}, {timeline.t_second, other}, {timeline.t_ref, active}};
  }
  return timeline;
}

std::vector<double> sweep_deltas() {
  std::vector<double> deltas;
  for (int k = 0; k <= 40; ++k) deltas.push_back(std::pow(10.0, -11.0 - k / 4.0));
  return deltas;
}

std::string side_name(Side side) { return side == Side::capture ? "capture" : "miss"; }

SearchLines search_lines(const BenchPlan& plan) {
  // Without seeds or a secant tau this is the plain midpoint line, so a sweep deck reads as it
  // always has and keeps the key its committed model records
  SearchLines lines;
  lines.offset = "    let off = 0.5*(cap_off + miss_off)";
  if (plan.secant_tau < 0 || !std::isfinite(plan.secant_tau)) throw kit::KitError(plan.title + ": secant tau must be positive");
  if (plan.secant_tau > 0) {
    // Near the balance the settling time is a - tau ln|off - delta0| on each side, so
    // exp(-tcq/tau) measures the distance from delta0. Two points on one side give delta0 at
    // once, because a cancels. Otherwise the step weighs the two ends of the bracket by that
    // distance; the sides' a differ by tens of picoseconds, so the end kept twice in a row has its
    // weight halved (the Illinois rule) and the step cannot stall at one end. A pair whose second
    // point came less than twice as close is not used, because near the bracket's floor the
    // settling times differ by solver noise and the estimate lands on the last point again.
    const std::string tau = exact(plan.secant_tau);
    // The deck passes the part of an offset below one attosecond as yoctoseconds with six digits,
    // so a step within a yoctosecond of an end would run that end again
    const std::string floor = exact(kSecantShareFloor), quantum = exact(2 * kOffsetQuantum);
    lines.state = R"(
let cap_timed = 0
let miss_timed = 0
let cap_tcq = 0
let miss_tcq = 0
let cap_weight = 1
let miss_weight = 1
let last_end = -1
let last_off = 0
let last_tcq = 0
let last_timed = 0
let pair_ready = 0
let pair_gap = 0
let pair_ratio = 0)";
    lines.carry = R"(
    let point_timed = {$result_plot}.settle_any
    let point_tcq = {$result_plot}.settle_time)";
    lines.update = R"(
    if state ge 0
      let pair_ready = 0
      if state eq last_end
        if point_timed + last_timed eq 2
          let pair_ready = 1
          let pair_gap = off - last_off
          let pair_ratio = exp((last_tcq - point_tcq)/)" + tau + R"()
        end
      end
      let last_off = off
      let last_tcq = point_tcq
      let last_timed = point_timed
    end)";
    for (const auto& [state, end, other] : {std::tuple<const char*, const char*, const char*>{"1", "cap", "miss"},
                                            {"0", "miss", "cap"}})
      lines.update += std::string("\n    if state eq ") + state + "\n      let " + end + "_timed = point_timed\n      let " +
                       end + "_tcq = point_tcq\n      let " + end + "_weight = 1\n      if last_end eq " + state +
                       "\n        let " + other + "_weight = " + other + "_weight/2\n      end\n      let last_end = " +
                       state + "\n    end";
    lines.offset += R"(
    let share_floor = )" + floor + R"(
    if share_floor lt )" + quantum + R"(/abs(miss_off - cap_off)
      let share_floor = )" + quantum + R"(/abs(miss_off - cap_off)
    end
    if cap_timed + miss_timed eq 2
      let t_low = cap_tcq
      if miss_tcq lt t_low
        let t_low = miss_tcq
      end
      let p_cap = cap_weight*exp((t_low - cap_tcq)/)" + tau + R"()
      let p_miss = miss_weight*exp((t_low - miss_tcq)/)" + tau + R"()
      let share = p_cap/(p_cap + p_miss)
      if share lt share_floor
        let share = share_floor
      end
      if share gt 1 - share_floor
        let share = 1 - share_floor
      end
      let off = cap_off + share*(miss_off - cap_off)
    end
    if pair_ready eq 1
      if pair_ratio lt )" + exact(kPairRatioLimit) + R"(
        let pair_off = last_off + pair_ratio*pair_gap/(1 - pair_ratio)
        let share = (pair_off - cap_off)/(miss_off - cap_off)
        if share gt share_floor
          if share lt 1 - share_floor
            let off = pair_off
          end
        end
      end
    end)";
  }
  if (static_cast<int>(plan.seeds.size()) > plan.max_halvings) throw kit::KitError(plan.title + ": more seeds than halvings");
  for (std::size_t i = 0; i < plan.seeds.size(); ++i)
    lines.offset += "\n    if halvings eq " + std::to_string(i) + "\n      let seed = " + exact(plan.seeds[i]) +
                 "\n      if (seed - cap_off)*(seed - miss_off) lt 0\n        let off = seed\n      end\n    end";

  return lines;
}

std::string render_bench(const BenchPlan& plan, const std::string& template_text) {
  const auto& cell = plan.cell;
  Timeline timeline = make_timeline(cell, plan.thresholds, plan.slew, plan.observe);
  const std::string where = plan.title;
  if (plan.handoff < 0 || !std::isfinite(plan.handoff)) throw kit::KitError(where + ": the handoff time must be positive");
  if (plan.handoff > 0) {
    if (cell.is_latch()) throw kit::KitError(where + ": a latch has no handoff");
    Edge back = cell.clock_edge == Edge::rise ? Edge::fall : Edge::rise;
    if (timeline.t_ref + plan.handoff + kEdgeClearance > timeline.t_stop)
      throw kit::KitError(where + ": the clock returns less than " + exact(kEdgeClearance) + " s before the transient stops");
    timeline.clock_edges.push_back({timeline.t_ref + plan.handoff, back});
  }
  for (const auto& edge : plan.extra_clock_edges) {
    if (!(edge.first > 0 && edge.first + kEdgeClearance <= timeline.t_stop))
      throw kit::KitError(where + ": a further clock edge at " + exact(edge.first) + " s lies outside the transient");
    timeline.clock_edges.push_back(edge);
  }
  std::stable_sort(timeline.clock_edges.begin(), timeline.clock_edges.end(),
                   [](const auto& left, const auto& right) { return left.first < right.first; });
  const auto& loop_nets = plan.timed_loop_nets.empty() ? cell.loop_nets : plan.timed_loop_nets;
  if (loop_nets.size() != 2) throw kit::KitError(where + ": two loop nets must be timed");

  if (plan.capture_deltas.empty() && plan.miss_deltas.empty()) throw kit::KitError(where + ": no offsets to time");
  if (!plan.time_points && plan.time_nominal)
    throw kit::KitError(where + ": a deck that ends with the bisection cannot time the nominal point");
  if (!(plan.observe > 0)) throw kit::KitError(where + ": the observation window must be positive");
  if (plan.scan_limit < 2 || plan.max_halvings < 1 || plan.scan_step <= 0 || plan.scan_growth < 1)
    throw kit::KitError(where + ": scan or bisection limits make no search");

  // widest offsets the deck can ask for
  double reach = 0, step = plan.scan_step;
  for (int i = 0; i + 1 < plan.scan_limit; ++i, step *= plan.scan_growth) reach += step;
  double widest_delta = 0;
  for (double d : plan.capture_deltas) widest_delta = std::max(widest_delta, d);
  for (double d : plan.miss_deltas) widest_delta = std::max(widest_delta, d);
  if (plan.time_nominal) widest_delta = std::max(widest_delta, plan.relaxed);
  double earliest = plan.scan_start - reach - widest_delta;
  double latest = plan.scan_start + reach + widest_delta;

  Edge old_edge = plan.data_edge;
  double data_lead = lead_time(old_edge, plan.thresholds, timeline.ramp);
  double data_trail = timeline.ramp - data_lead;
  double first_data_start = timeline.t_ref + earliest - data_lead;
  if (first_data_start < timeline.init_end + kEdgeClearance)
    throw kit::KitError(where + ": a data edge could start at " + exact(first_data_start) + " s, less than " +
                        exact(kEdgeClearance) + " s after initialisation ends at " + exact(timeline.init_end) + " s");
  if (timeline.t_ref + latest + data_trail > timeline.t_stop)
    throw kit::KitError(where + ": a data edge could end after the transient stops");
  for (const auto& [time, edge] : timeline.clock_edges)
    if (time - lead_time(edge, plan.thresholds, timeline.ramp) < 0)
      throw kit::KitError(where + ": a clock edge starts before time zero");

  // clock waveform
  std::ostringstream clock;
  Edge first = timeline.clock_edges.front().second;
  int level = first == Edge::rise ? 0 : 1;
  clock << "0 " << level_text(level);
  for (const auto& [time, edge] : timeline.clock_edges) {
    double start = time - lead_time(edge, plan.thresholds, timeline.ramp);
    int next = edge == Edge::rise ? 1 : 0;
    if (next == level) throw kit::KitError(where + ": clock edges do not alternate");
    clock << " " << exact(start) << " " << level_text(level) << " " << exact(start + timeline.ramp) << " "
          << level_text(next);
    level = next;
  }

  std::ostringstream sides;
  for (const auto& [port, held] : cell.side_inputs)
    sides << "v" << spice::lower(port) << " " << spice::lower(port) << " 0 " << level_text(held) << "\n";

  std::ostringstream nodes;
  for (std::size_t i = 0; i < plan.ports.size(); ++i) {
    if (!cell.roles.count(plan.ports[i])) throw kit::KitError(where + ": port " + plan.ports[i] + " has no role");
    nodes << (i ? " " : "") << port_node(cell, plan.ports[i]);
  }

  std::ostringstream deltas, flags;
  bool first_value = true;
  for (double d : plan.capture_deltas) {
    deltas << (first_value ? "" : " ") << exact(d);
    flags << (first_value ? "" : " ") << 1;
    first_value = false;
  }
  for (double d : plan.miss_deltas) {
    deltas << (first_value ? "" : " ") << exact(d);
    flags << (first_value ? "" : " ") << 0;
    first_value = false;
  }
  auto search = search_lines(plan);
  int timed = plan.time_points ? static_cast<int>(plan.capture_deltas.size() + plan.miss_deltas.size()) : 0;
  int max_points = plan.scan_limit + plan.max_halvings + timed + 2;

  bool rising = plan.data_edge == Edge::rise;
  std::map<std::string, std::string> fields = {
      {"title", plan.title},
      {"stamp", plan.stamp},
      {"header", plan.header},
      {"data_lead", exact(data_lead)},
      {"data_trail", exact(data_trail)},
      {"t_ref", exact(timeline.t_ref)},
      {"netlist", plan.netlist},
      {"side_inputs", sides.str()},
      {"clock_node", spice::lower(cell.clock_pin)},
      {"clock_pwl", clock.str()},
      {"data_node", spice::lower(cell.data_pin)},
      {"data_old", rising ? "0" : "{vdd}"},
      {"data_new", rising ? "{vdd}" : "0"},
      {"instance_nodes", nodes.str()},
      {"cell", cell.cell},
      {"output_node", spice::lower(cell.output_pin)},
      {"loop_a", loop_nets[0]},
      {"loop_b", loop_nets[1]},
      {"load", exact(plan.load)},
      {"t_stop", exact(timeline.t_stop)},
      {"t_from", exact(timeline.init_end)},
      {"threshold", exact(plan.thresholds.output * plan.vdd)},
      {"q_new", exact(rising ? plan.vdd : 0.0)},
      {"resolve_band", exact(plan.resolve_fraction * plan.vdd)},
      {"settle_band", exact(plan.settle_fraction * plan.vdd)},
      {"vdd_level", exact(plan.vdd)},
      {"timed_delta", deltas.str()},
      {"timed_side", flags.str()},
      {"scan_start", exact(plan.scan_start)},
      {"scan_step", exact(plan.scan_step)},
      {"scan_growth", exact(plan.scan_growth)},
      {"scan_limit", std::to_string(plan.scan_limit)},
      {"max_halvings", std::to_string(plan.max_halvings)},
      {"min_bracket", exact(plan.min_bracket)},
      {"max_points", std::to_string(max_points)},
      {"relaxed", exact(plan.relaxed)},
      {"after_search", plan.time_points ? "2" : "4"},
      {"after_timed", plan.time_nominal ? "3" : "4"},
      {"bisection_offset", search.offset},
      {"secant_state", search.state},
      {"secant_carry", search.carry},
      {"secant_update", search.update},
      {"t_step", "1e-12"},
      {"t_max", exact(plan.t_max)},
  };
  return spice::expand_template(template_text, fields, "meta_sweep.sp");
}

double offset_from_parts(double sign, double picoseconds, double attoseconds, double yoctoseconds) {
  return sign * (picoseconds * 1e-12 + attoseconds * 1e-18 + yoctoseconds * 1e-24);
}

SweepResult read_sweep(const spice::DeckOutput& output, const BenchPlan& plan, const std::string& source_name) {
  const std::string where = source_name;
  if (!output.has("sweep_end")) throw spice::OutputError(where + ": output ends before the search finished");
  if (output.at("sweep_end") != static_cast<double>(output.points.size()))
    throw spice::OutputError(where + ": sweep_end does not match the number of points");
  if (output.at("failed") != 0) {
    std::string reason = "the search failed";
    if (output.has("scan_unresolved")) reason = "a scan point did not resolve or did not finish";
    if (output.has("scan_no_bracket")) reason = "the scan found no capturing and missing pair";
    if (output.has("point_limit")) reason = "the point limit was reached";
    throw spice::OutputError(where + ": " + reason);
  }

  SweepResult result;
  auto part = [&](const std::string& prefix) {
    return offset_from_parts(output.at(prefix + "_sign"), output.at(prefix + "_ps"), output.at(prefix + "_as"),
                             output.at(prefix + "_ys"));
  };
  result.cap_offset = part("cap");
  result.miss_offset = part("miss");
  result.delta0 = 0.5 * (result.cap_offset + result.miss_offset);
  result.bracket = std::fabs(result.cap_offset - result.miss_offset);
  result.halvings = static_cast<int>(output.at("halvings"));
  result.unresolved_stop = output.at("unresolved_stop") != 0;
  double cap_dir = result.cap_offset < result.miss_offset ? -1 : 1;

  std::size_t timed_count = plan.time_points ? plan.capture_deltas.size() + plan.miss_deltas.size() : 0;
  std::vector<bool> seen(timed_count, false);
  for (const auto& point : output.points) {
    std::string at = where + " point " + std::to_string(point.index);
    int phase = static_cast<int>(point.at("phase"));
    if (point.has("inside_bracket")) {
      if (phase != 2) throw spice::OutputError(at + ": only a timed point can lie inside the bracket");
    } else {
      ++result.transients;
    }

    double offset = 0;
    bool old_state_loaded = true;
    if (!point.has("inside_bracket")) {
      offset = offset_from_parts(point.at("off_sign"), point.at("off_ps"), point.at("off_as"), point.at("off_ys"));
      // Q must hold the old value when initialisation ends, or the point times the wrong transition
      double q_old = plan.data_edge == Edge::rise ? 0.0 : plan.vdd;
      old_state_loaded = point.has("q_init") && std::fabs(point.at("q_init") - q_old) <= kOldStateBand * plan.vdd;
      if (!old_state_loaded && phase != 2)
        throw spice::OutputError(at + ": Q does not hold the old value when initialisation ends");
    }

    if (phase == 0 || phase == 1) {
      if (phase == 1) result.bisection_offsets.push_back(offset);
      continue;
    }
    if (phase == 3) {
      bool good = point.usable() && point.at("stop") == 1 && point.at("cross") == 1 && point.at("state") == 1;
      if (!good) throw spice::OutputError(at + ": the nominal clock-to-Q transient has no usable crossing");
      result.has_nominal = true;
      result.tcq_nominal = point.at("tcq");
      continue;
    }
    if (phase != 2) throw spice::OutputError(at + ": unknown phase");

    auto index = static_cast<std::size_t>(point.at("delta_index"));
    if (index >= timed_count || seen[index]) throw spice::OutputError(at + ": timed index out of range or repeated");
    seen[index] = true;
    TimedPoint timed;
    bool capture_flag = point.at("side") == 1;
    timed.side = index < plan.capture_deltas.size() ? Side::capture : Side::miss;
    if (capture_flag != (timed.side == Side::capture)) throw spice::OutputError(at + ": side flag disagrees with plan");
    timed.delta = timed.side == Side::capture ? plan.capture_deltas[index]
                                              : plan.miss_deltas[index - plan.capture_deltas.size()];
    timed.errors = point.errors;
    if (point.has("inside_bracket")) {
      timed.status = "inside the balance bracket";
      result.timed.push_back(timed);
      continue;
    }
    timed.ran = true;
    timed.offset = offset;
    double expected = result.delta0 + cap_dir * (timed.side == Side::capture ? 1 : -1) * timed.delta;
    if (std::fabs(offset - expected) > 1e-6 * timed.delta + 1e-23)
      throw spice::OutputError(at + ": offset " + exact(offset) + " is not delta0 " + exact(result.delta0) +
                               (timed.side == Side::capture ? " on the capture side" : " on the miss side"));
    timed.state = static_cast<int>(point.at("state"));
    int wanted = timed.side == Side::capture ? 1 : 0;
    if (!point.usable())
      timed.status = "error: " + point.errors.front();
    else if (point.at("stop") != 1)
      timed.status = "stopped before the end";
    else if (!old_state_loaded)
      timed.status = "old state not loaded";
    else if (timed.state < 0)
      timed.status = "unresolved at the end";
    else if (timed.state != wanted)
      timed.status = "resolved to the other side";
    else if (point.at("cross") != 1)
      timed.status = "no crossing of Q";
    else {
      timed.tcq = point.at("tcq");
      if (point.has("cross50") && point.at("cross50") == 1) {
        timed.tcq50 = point.at("tcq50");
        timed.has_tcq50 = true;
      }
      timed.usable = true;
      timed.status = "usable";
    }
    result.timed.push_back(timed);
  }
  for (std::size_t i = 0; i < timed_count; ++i)
    if (!seen[i]) throw spice::OutputError(where + ": timed point " + std::to_string(i) + " is missing");
  if (plan.time_nominal && !result.has_nominal) throw spice::OutputError(where + ": no nominal clock-to-Q point");
  return result;
}

}  // namespace circuitsettle::meta
