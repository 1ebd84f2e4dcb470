#include "mtbf/stage.h"

#include "balance/balance.h"
#include "kit/corners.h"
#include "kit/liberty.h"
#include "meta/bench_setup.h"
#include "meta/model_file.h"
#include "meta/playback.h"
#include "mtbf/calculator.h"
#include "mtbf/handoff.h"
#include "mtbf/record.h"
#include "mtbf/setup_time.h"
#include "smallsig/estimate.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <sstream>

namespace circuitsettle::mtbf {

namespace fs = std::filesystem;

const meta::SideModel& master_side(const meta::EdgeRecord& edge, Side side) {
  for (const auto& candidate : edge.sides)
    if (candidate.side == side) return candidate;
  throw std::runtime_error("the master model has no " + meta::side_name(side) + " side");
}

namespace {

// Largest spread of Q's lag over the deepest decades that still counts as a fixed lag
constexpr double kSteadyLag = 10e-12;

std::string which_name(int which) { return which == 0 ? "early" : "late"; }

int parse_which(const std::string& text) {
  if (text == "early") return 0;
  if (text == "late") return 1;
  throw std::runtime_error("--handoff must be early or late, got '" + text + "'");
}

fs::path handoff_base(const std::string& corner, const std::string& cell, Edge edge, int which) {
  return fs::path("build/handoff") / corner / (cell + "." + kit::edge_name(edge) + "." + which_name(which));
}

// The handoff times of a cell and corner, from its master model and the kit's minimum high (or
// low) clock pulse at the sweep's slew
HandoffTimes handoff_times(const kit::CellContext& context, const kit::Corner& corner, const meta::ModelFile& model) {
  if (context.cell.is_latch()) throw std::runtime_error(context.cell.cell + " is a latch and has no handoff");
  double pulse = kit::min_pulse_width(context.kit, corner, context.cell.cell, context.cell.clock_pin,
                                      context.cell.clock_edge, model.slew);
  return choose_handoffs(model, pulse);
}

meta::BenchPlan handoff_sweep_plan(const kit::CellContext& context, const kit::Corner& corner,
                                   const meta::ModelFile& model, Edge edge, double handoff) {
  auto plan = meta::sweep_plan(context.kit, context.cell, corner, edge, model.slew, model.load,
                               fs::path("build/netlists") / (context.cell.cell + ".sp"));
  plan.title = "circuitsettle handoff sweep " + context.cell.cell + " " + corner.name + " " + kit::edge_name(edge) +
               " data, clock back at " + spice::exact(handoff) + " s";
  make_handoff_plan(plan, model.edge(edge), handoff);
  plan.observe = first_handoff_window(model.edge(edge));
  return plan;
}

double kit_tau(const smallsig::CellEstimate& estimate, balance::Loop loop, const std::string& where) {
  const auto* found = estimate.loop(loop);
  if (!found) throw std::runtime_error(where + ": no " + balance::loop_name(loop) + " loop");
  const auto& kit = found->method(smallsig::Method::kit);
  if (!kit.tau) throw std::runtime_error(where + ": the kit's operating point gives no tau for the " +
                                         balance::loop_name(loop) + " loop: " + kit.missing);
  return *kit.tau;
}

const meta::LogPoint* point_at(const std::vector<meta::LogPoint>& points, double delta) {
  for (const auto& point : points)
    if (point.usable && std::fabs(point.delta / delta - 1) < 1e-9) return &point;
  return nullptr;
}

}  // namespace

int command_handoff(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  Edge edge = kit::parse_edge(options.get("edge"), "--edge");
  int which = parse_which(options.get("handoff"));

  fs::path model_path = fs::path("models") / corner.name / (context.cell.cell + ".toml");
  auto model = meta::read_model(model_path);
  auto times = handoff_times(context, corner, model);
  double handoff = which == 0 ? times.early : times.late;
  auto plan = handoff_sweep_plan(context, corner, model, edge, handoff);

  spice::Runner runner(context.kit.simulator(), "build/cache", !options.no_cache);
  fs::path run_dir = fs::path("build/runs") / context.cell.cell / corner.name /
                     ("handoff_" + kit::edge_name(edge) + "_" + which_name(which));
  std::string label = context.cell.cell + " " + corner.name + " " + kit::edge_name(edge) + " " + which_name(which);
  auto run = meta::run_windowed(plan, spice::read_text("decks/meta_sweep.sp"), runner, run_dir, label);

  fs::path base = handoff_base(corner.name, context.cell.cell, edge, which);
  spice::write_text_atomic(base.string() + ".sp", run.deck);
  spice::write_text_atomic(base.string() + ".out", run.result.output);
  std::ostringstream sidecar;
  sidecar << "# Written by circuitsettle handoff\n"
          << "deck_sha256 = \"" << run.result.key << "\"\n"
          << "model_sha256 = \"" << spice::sha256_file(model_path) << "\"\n"
          << "handoff = " << spice::exact(handoff) << "\n"
          << "observe = " << spice::exact(plan.observe) << "\n"
          << "passes = " << run.passes << "\n"
          << "transients = " << run.sweep.transients << "\n"
          << "cpu_seconds = " << spice::exact(run.cpu_seconds) << "\n"
          << "from_cache = " << (run.result.from_cache ? "true" : "false") << "\n";
  spice::write_text_atomic(base.string() + ".toml", sidecar.str());

  int usable = 0;
  for (const auto& timed : run.sweep.timed) usable += timed.usable;
  std::cout << std::setprecision(6) << label << ": clock back at " << handoff << " s, flip at " << run.sweep.delta0
            << " s (master " << model.edge(edge).delta0 << " s), " << run.sweep.transients << " transients, " << usable
            << " usable timed points, "
            << (run.result.from_cache ? std::string("from cache") : std::to_string(run.cpu_seconds) + " s CPU") << "\n";
  return 0;
}

int command_handoff_fit(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  fs::path out = record_file(corner.name, context.cell.cell);
  fs::remove(out);

  fs::path model_path = fs::path("models") / corner.name / (context.cell.cell + ".toml");
  auto model = meta::read_model(model_path);
  MtbfRecord record;
  record.cell = context.cell.cell;
  record.corner = corner.name;
  record.model_sha256 = spice::sha256_file(model_path);

  auto estimate_path = smallsig::estimate_file(corner.name, context.cell.cell);
  auto estimate = smallsig::read_estimate(estimate_path);
  if (context.cell.is_latch()) {
    record.tau_ss_master = kit_tau(estimate, balance::Loop::latch, estimate_path.string());
  } else {
    record.tau_ss_master = kit_tau(estimate, balance::Loop::master, estimate_path.string());
    record.tau_ss_slave = kit_tau(estimate, balance::Loop::slave, estimate_path.string());
    auto times = handoff_times(context, corner, model);
    record.playback_handoff = times.playback;

    for (Edge edge : {Edge::rise, Edge::fall}) {
      const auto& master = model.edge(edge);
      EdgeHandoffs fitted;
      fitted.edge = edge;
      std::vector<std::vector<meta::LogPoint>> points[2];
      std::vector<double> lags;
      for (int which = 0; which < 2; ++which) {
        double handoff = which == 0 ? times.early : times.late;
        fs::path base = handoff_base(corner.name, context.cell.cell, edge, which);
        std::string label = context.cell.cell + " " + corner.name + " " + kit::edge_name(edge) + " " + which_name(which);
        if (!fs::exists(base.string() + ".toml"))
          throw std::runtime_error("no handoff sweep " + base.string() + ".toml: run circuitsettle handoff first");
        auto sidecar = toml::parse_file(base.string() + ".toml");
        auto key = sidecar["deck_sha256"].value<std::string>();
        auto model_key = sidecar["model_sha256"].value<std::string>();
        auto observe = sidecar["observe"].value<double>();
        if (!key || !model_key || !observe) throw std::runtime_error(base.string() + ".toml lacks a hash or the window");
        if (*model_key != record.model_sha256)
          throw std::runtime_error(label + ": the handoff sweep was made from another master model; run handoff again");

        auto plan = handoff_sweep_plan(context, corner, model, edge, handoff);
        plan.observe = *observe;
        if (spice::Runner::key_of(meta::render_bench(plan, spice::read_text("decks/meta_sweep.sp"))) != *key)
          throw std::runtime_error(label + ": the handoff sweep was made from another deck; run handoff again");
        std::string out_path = base.string() + ".out";
        auto sweep = meta::read_sweep(spice::parse_output(spice::read_text(out_path), out_path), plan, out_path);

        HandoffRecord handoff_record;
        handoff_record.handoff = handoff;
        handoff_record.deck_sha256 = *key;
        handoff_record.delta0 = sweep.delta0;
        handoff_record.bracket = sweep.bracket;
        handoff_record.observe = *observe;
        handoff_record.transients = sweep.transients;
        for (Side side : {Side::capture, Side::miss}) {
          auto side_points = meta::side_points(sweep, side);
          double side_knee = knee(master_side(master, side), handoff);
          auto band = fit_handoff_side(side_points, side_knee);
          if (!band.ok) throw std::runtime_error(label + " " + meta::side_name(side) + " side: " + band.reason);
          if (side == Side::capture)
            for (const auto& timed : sweep.timed)
              if (timed.side == side && timed.usable && timed.has_tcq50 && timed.delta <= 10 * band.band_last * (1 + 1e-12))
                lags.push_back(timed.tcq - timed.tcq50);
          HandoffSide one;
          one.side = side;
          one.knee = side_knee;
          one.tau = band.tau;
          one.a = band.a;
          one.tau_deep = band.tau_deep;
          one.delta_min = band.delta_min;
          one.tcq_min = band.tcq_min;
          one.band_first = band.band_first;
          one.band_last = band.band_last;
          one.points = band.points;
          one.rms = band.rms;
          handoff_record.sides.push_back(one);
          points[which].push_back(side_points);
          std::cout << std::setprecision(6) << label << " " << meta::side_name(side) << ": tau_s " << band.tau
                    << " s, tau_deep " << band.tau_deep << " s, band " << band.band_first << " to " << band.band_last
                    << " s (" << band.points << " points), knee " << side_knee << " s\n";
        }
        fitted.handoffs.push_back(handoff_record);
      }

      // both handoffs at the deepest offset that lies in both bands
      for (std::size_t s = 0; s < 2; ++s) {
        const auto& early = fitted.handoffs[0].sides[s];
        const auto& late = fitted.handoffs[1].sides[s];
        SideShift shift;
        shift.side = early.side;
        shift.offset = std::max(early.band_last, late.band_last);
        if (shift.offset > std::min(early.band_first, late.band_first))
          throw std::runtime_error(record.cell + " " + corner.name + " " + kit::edge_name(edge) + " " +
                                   meta::side_name(shift.side) + ": the two handoff bands share no offset");
        auto* first = point_at(points[0][s], shift.offset);
        auto* second = point_at(points[1][s], shift.offset);
        if (!first || !second) throw std::runtime_error(record.cell + ": no timed point at the common offset");
        double tau_slave = 0.5 * (early.tau + late.tau);
        double tau_master = master_side(master, shift.side).tau;
        shift.measured = second->tcq - first->tcq;
        double between = fitted.handoffs[1].handoff - fitted.handoffs[0].handoff;
        shift.predicted = between * (1 - tau_slave / tau_master);
        if (!(between - shift.measured > 0))
          throw std::runtime_error(record.cell + " " + corner.name + " " + kit::edge_name(edge) + " " +
                                   meta::side_name(shift.side) + ": the later handoff settles more than " +
                                   spice::exact(between) + " s later, so the master did not regenerate between them");
        shift.master_tau = between * tau_slave / (between - shift.measured);
        fitted.shifts.push_back(shift);
        std::cout << std::setprecision(6) << record.cell << " " << corner.name << " " << kit::edge_name(edge) << " "
                  << meta::side_name(shift.side) << ": at " << shift.offset << " s the later handoff's settling time "
                  << "less the earlier one's is " << shift.measured * 1e12 << " ps, predicted " << shift.predicted * 1e12
                  << " ps; the master's tau between the handoffs " << shift.master_tau * 1e12 << " ps against "
                  << tau_master * 1e12 << " ps fitted\n";
      }
      // Q's last mid-rail crossing tells a chain when the next cell sees the edge. Where it keeps a
      // fixed distance from the settling over the deepest decade of both capture bands, the least
      // of those distances is taken; where it drifts, Q crossed early and hovered, and the lag is
      // taken as zero, which puts the next cell's edge as early as it can be.
      auto [least, greatest] = std::minmax_element(lags.begin(), lags.end());
      bool steady = !lags.empty() && *greatest - *least <= kSteadyLag;
      fitted.q_lag = steady ? *least : 0;
      std::cout << std::setprecision(6) << record.cell << " " << corner.name << " " << kit::edge_name(edge)
                << ": Q's last mid-rail crossing lies "
                << (lags.empty() ? std::string("nowhere in the deepest decades")
                                 : std::to_string(std::lround(*least * 1e12)) + " to " +
                                       std::to_string(std::lround(*greatest * 1e12)) + " ps")
                << " before its settling, so the chain takes a lag of " << fitted.q_lag * 1e12 << " ps\n";
      record.edges.push_back(fitted);
    }
  }

  std::string text = format_record(record);
  parse_record(text, out.string());
  spice::write_text_atomic(out, text);
  std::cout << "wrote " << out.string() << "\n";
  return 0;
}

int command_handoff_playback(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto bench = kit::signoff_bench();
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, bench.corner);
  fs::path model_path = fs::path("models") / corner.name / (context.cell.cell + ".toml");
  auto model = meta::read_model(model_path);
  auto record = read_record(record_file(corner.name, context.cell.cell));
  if (record.model_sha256 != spice::sha256_file(model_path))
    throw std::runtime_error(model_path.string() + " is not the model the handoffs were chosen from");
  if (std::fabs(model.vdd - bench.vdd) > 1e-9 || std::fabs(model.temperature - bench.temperature) > 1e-9)
    throw std::runtime_error("the model of corner " + corner.name + " was made at another supply or temperature");

  std::vector<Edge> edges = {Edge::rise, Edge::fall};
  if (!options.optional("edge").empty()) edges = {kit::parse_edge(options.get("edge"), "--edge")};
  double handoff = record.playback_handoff;

  std::vector<meta::BenchPlan> plans;
  std::vector<spice::RunJob> jobs;
  for (Edge edge : edges) {
    const auto& master = model.edge(edge);
    const auto& fitted = record.edge(edge);
    meta::BenchPlan plan = meta::playback_plan(context.kit, context.cell, corner, model, master, bench.vdd,
                                               bench.header, bench.netlist);
    plan.title = "circuitsettle handoff playback " + context.cell.cell + " " + corner.name + " " +
                 kit::edge_name(edge) + " data, clock back at " + spice::exact(handoff) + " s";
    plan.seeds.clear();
    plan.secant_tau = 0;
    make_handoff_plan(plan, master, handoff);
    plan.observe = std::max(fitted.handoffs[0].observe, fitted.handoffs[1].observe);
    for (std::size_t s = 0; s < 2; ++s) {
      std::vector<double> deltas;
      for (int k = 0; k < 40; ++k) {
        double delta = std::pow(10.0, -11.0 - (k + 0.5) / 4.0);
        bool inside = true;
        for (const auto& one : fitted.handoffs)
          inside = inside && delta < one.sides[s].band_first && delta > one.sides[s].band_last;
        if (inside) deltas.push_back(delta);
      }
      (s == 0 ? plan.capture_deltas : plan.miss_deltas) = deltas;
    }
    jobs.push_back({meta::render_bench(plan, spice::read_text("decks/meta_sweep.sp")),
                    bench.work / ("handoff_playback_" + kit::edge_name(edge))});
    plans.push_back(plan);
  }

  spice::Runner runner(context.kit.simulator(), bench.work / "cache", false);
  auto results = runner.run_all(jobs, static_cast<int>(options.number("jobs", "2")));

  double worst = 0;
  int points = 0;
  std::vector<std::string> problems;
  for (std::size_t i = 0; i < results.size(); ++i) {
    std::string where = jobs[i].run_dir.string();
    auto played = meta::read_sweep(spice::parse_output(results[i].output, where), plans[i], where);
    const auto& master = model.edge(edges[i]);
    const auto& early = record.edge(edges[i]).handoffs[0];
    std::cout << "# " << kit::edge_name(edges[i]) << ": flip at " << std::setprecision(17) << played.delta0 << " s, "
              << played.transients << " transients, " << std::setprecision(4) << results[i].cpu_seconds << " s CPU\n";
    for (const auto& timed : played.timed) {
      std::string name = kit::edge_name(edges[i]) + " " + meta::side_name(timed.side);
      if (!timed.usable) {
        problems.push_back(name + " at " + spice::exact(timed.delta) + " s: " + timed.status);
        continue;
      }
      // the calculator's rule: the extra time in the master at its tau_x, the rest on the
      // earlier handoff's slave line
      const auto& line = early.sides[timed.side == Side::capture ? 0 : 1];
      const auto& master_line = master_side(master, timed.side);
      const auto& shift = record.edge(edges[i]).shifts[timed.side == Side::capture ? 0 : 1];
      double tau_x = std::max({master_line.tau, master_line.tau_deep, record.tau_ss_master, shift.master_tau});
      double extra = handoff - early.handoff;
      double tcq_model = line.a - line.tau * (std::log(timed.delta) + extra / tau_x) + extra;
      double ratio = meta::playback_ratio(timed.tcq, tcq_model);
      worst = std::max(worst, ratio);
      ++points;
      std::cout << "# " << name << " Delta " << std::setprecision(6) << timed.delta << " s: tcq sim "
                << timed.tcq * 1e12 << " ps, model " << tcq_model * 1e12 << " ps, ratio " << ratio << "\n";
    }
  }
  for (const auto& problem : problems) std::cout << "# unusable: " << problem << "\n";
  std::cout << std::setprecision(6) << "worst_ratio = " << worst << "\npoints = " << points << "\n";
  if (!problems.empty()) {
    std::cerr << "handoff-playback: " << problems.size() << " played-back points are unusable\n";
    return 1;
  }
  return 0;
}

Clocking clocking_from_options(const kit::Options& options) {
  for (const auto& [key, value] : options.values)
    if (key.find("hz") != std::string::npos && key != "clock-hz")
      throw MtbfError("--" + key + ": the data rate is given as --data-transitions-per-second, every transition "
                      "counted, so a square wave of f hertz is 2f");
  for (const char* key : {"clock-hz", "duty-cycle", "data-transitions-per-second"})
    if (options.optional(key).empty()) throw MtbfError(std::string("--") + key + " is required");
  Clocking clocking;
  clocking.clock_hz = kit::parse_number(options.get("clock-hz"), "--clock-hz");
  clocking.duty_cycle = kit::parse_number(options.get("duty-cycle"), "--duty-cycle");
  clocking.data_transitions_per_second =
      kit::parse_number(options.get("data-transitions-per-second"), "--data-transitions-per-second");
  double stages = kit::parse_number(options.get("stages", "1"), "--stages");
  if (stages != std::floor(stages) || stages < 1 || stages > 16) throw MtbfError("--stages must be a whole number from 1 to 16");
  clocking.stages = static_cast<int>(stages);
  check_clocking(clocking);
  return clocking;
}

namespace {

Line line_of(const meta::SideModel& side) { return {side.a, side.tau, side.tau_deep, side.delta_min, side.tcq_min}; }

Line line_of(const HandoffSide& side) { return {side.a, side.tau, side.tau_deep, side.delta_min, side.tcq_min}; }

}  // namespace

CornerInput corner_input(const kit::CellDescription& cell, const kit::CellDescription& receiver, const std::string& corner) {
  fs::path model_path = fs::path("models") / corner / (cell.cell + ".toml");
  auto model = meta::read_model(model_path);
  auto record = read_record(record_file(corner, cell.cell));
  if (record.model_sha256 != spice::sha256_file(model_path))
    throw MtbfError(record_file(corner, cell.cell).string() + " was made from another " + model_path.string() +
                    "; run handoff-fit again");
  if (cell.is_latch() != (record.tau_ss_slave == 0))
    throw MtbfError(record_file(corner, cell.cell).string() + " does not match the cell's loops");
  fs::path liberty = fs::path("lib") / ("circuitsettle_" + corner + ".lib");
  if (!fs::exists(liberty)) throw MtbfError("no Liberty " + liberty.string() + " for the setup time");
  std::string liberty_text = spice::read_text(liberty);

  CornerInput input;
  input.corner = corner;
  input.tau_ss_master = record.tau_ss_master;
  input.tau_ss_slave = record.tau_ss_slave;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    EdgeInput& one = edge == Edge::rise ? input.rise : input.fall;
    const auto& master = model.edge(edge);
    for (Side side : {Side::capture, Side::miss}) {
      SideInput& target = side == Side::capture ? one.capture : one.miss;
      target.master = line_of(master_side(master, side));
      if (!cell.is_latch())
        for (const auto& handoff : record.edge(edge).handoffs)
          target.handoffs.push_back({handoff.handoff, line_of(handoff.sides[side == Side::capture ? 0 : 1])});
      if (!cell.is_latch()) target.tau_between = record.edge(edge).shifts[side == Side::capture ? 0 : 1].master_tau;
    }
    if (!cell.is_latch()) {
      one.balance_offset = master.delta0;
      one.q_lag = record.edge(edge).q_lag;
    }
    one.setup = setup_time(liberty_text, liberty.string(), receiver, edge, model.slew, model.slew);
  }
  return input;
}

namespace {

std::string engineering(double value, int digits = 4) {
  std::ostringstream out;
  out << std::setprecision(digits) << value;
  return out.str();
}

}  // namespace

void refuse_unchecked_chain(const Clocking& clocking) {
  if (clocking.stages > 1)
    throw MtbfError("--stages " + std::to_string(clocking.stages) +
                    ": a chain is not reported, because its composed window missed the one timed directly in "
                    "ngspice (circuitsettle chain-check); it waits for a chain measured as one cell");
}

int command_mtbf(const kit::Options& options) {
  auto clocking = clocking_from_options(options);
  refuse_unchecked_chain(clocking);
  auto kit = kit::open_kit(options);
  Synchroniser synchroniser;
  kit::CellDescription first, second;
  bool pair = !options.optional("first").empty() || !options.optional("second").empty();
  if (pair) {
    if (!options.optional("cell").empty()) throw MtbfError("give either --cell or --first and --second");
    first = kit::open_cell(kit, options.get("first")).cell;
    second = kit::open_cell(kit, options.get("second")).cell;
    if (!first.is_latch() || !second.is_latch()) throw MtbfError("--first and --second must both be latches");
    synchroniser.latch_pair = true;
    synchroniser.first_closes = first.clock_edge;
    synchroniser.second_closes = second.clock_edge;
  } else {
    first = kit::open_cell(kit, options.get("cell")).cell;
    if (first.is_latch())
      throw MtbfError(first.cell + " is a latch: give a pair of opposite phase with --first and --second");
    second = first;
  }

  auto corners = kit::read_corners("corners.toml");
  std::vector<std::string> order;
  std::vector<CornerResult> results;
  for (const auto& corner : corners) {
    order.push_back(corner.name);
    results.push_back(corner_result(corner_input(first, second, corner.name), clocking, synchroniser));
  }
  std::size_t worst = worst_corner(results, order);

  // The same first stage with the master's line for the whole time, as if the clock never returned
  std::vector<double> master_only;
  bool compare = !pair && clocking.stages == 1;
  for (std::size_t i = 0; i < results.size() && compare; ++i) {
    auto input = corner_input(first, second, order[i]);
    double log_rate = -INFINITY;
    for (const auto* edge : {&input.rise, &input.fall}) {
      double deadline = (edge == &input.rise ? results[i].rise : results[i].fall).deadline;
      auto capture = latch_side({edge->capture.master, {}, 0}, input.tau_ss_master, deadline);
      auto miss = latch_side({edge->miss.master, {}, 0}, input.tau_ss_master, deadline);
      double log_edge = log_window(capture, miss);
      log_rate = std::max(log_rate, log_edge) + std::log1p(std::exp(-std::fabs(log_rate - log_edge)));
    }
    double rate = clocking.clock_hz * clocking.data_transitions_per_second / 2 * std::exp(log_rate);
    master_only.push_back(1 / rate);
  }

  std::cout << (pair ? first.cell + " then " + second.cell : std::to_string(clocking.stages) + " x " + first.cell)
            << ", clock " << engineering(clocking.clock_hz) << " Hz at duty cycle " << clocking.duty_cycle << ", "
            << engineering(clocking.data_transitions_per_second)
            << " data transitions per second (a square wave has two per period)\n";
  std::cout << "corner  resolution_ps  tau_x_master_ps  tau_x_slave_ps  window_rise_s  window_fall_s  chain_factor  "
               "failures_per_s  mtbf_s      mtbf_years" << (compare ? "  master_only_mtbf_s" : "") << "\n";
  for (std::size_t i = 0; i < results.size(); ++i) {
    const auto& result = results[i];
    double years = result.mtbf / (365.25 * 86400);
    std::cout << std::left << std::setw(8) << result.corner << std::setw(15) << engineering(result.resolution * 1e12)
              << std::setw(17) << engineering(result.tau_x_master * 1e12) << std::setw(16)
              << (pair ? std::string("-") : engineering(result.tau_x_slave * 1e12)) << std::setw(15)
              << engineering(result.window_rise) << std::setw(15) << engineering(result.window_fall) << std::setw(14)
              << engineering(result.chain_factor) << std::setw(16)
              << (result.failure_rate > 0 ? engineering(result.failure_rate)
                                          : "e^" + engineering(result.log_failure_rate, 6))
              << std::setw(12) << engineering(result.mtbf) << std::setw(12) << engineering(years);
    if (compare) std::cout << "  " << engineering(master_only[i]);
    std::cout << "\n";
  }
  const auto& bad = results[worst];
  std::cout << "worst corner: " << bad.corner << " (largest tau used " << engineering(bad.tau_used * 1e12)
            << " ps, MTBF " << engineering(bad.mtbf) << " s)\n";
  return 0;
}

}  // namespace circuitsettle::mtbf
