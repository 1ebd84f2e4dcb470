#include "mtbf/second.h"

#include "kit/corners.h"
#include "meta/bench_setup.h"
#include "meta/model_file.h"
#include "mtbf/calculator.h"
#include "mtbf/handoff.h"
#include "mtbf/record.h"
#include "mtbf/stage.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <sstream>

namespace circuitsettle::mtbf {

namespace fs = std::filesystem;

constexpr double kMeasurableOffset = 1e-20;

double offset_at_deadline(const std::vector<meta::LogPoint>& points, double deadline, const std::string& where) {
  for (std::size_t i = 0; i + 1 < points.size(); ++i) {
    const auto& shallow = points[i];
    const auto& deep = points[i + 1];
    if (!(deep.delta < shallow.delta)) throw std::runtime_error(where + ": offsets must shrink from one point to the next");
    if (!shallow.usable || !deep.usable) continue;
    if (shallow.tcq <= deadline && deadline < deep.tcq) {
      double share = (deadline - shallow.tcq) / (deep.tcq - shallow.tcq);
      return std::log(shallow.delta) + share * (std::log(deep.delta) - std::log(shallow.delta));
    }
  }
  throw std::runtime_error(where + ": no two usable timed points straddle the deadline " + spice::exact(deadline) + " s");
}

std::vector<double> fine_offsets(double around) {
  std::vector<double> offsets;
  for (int k = -6; k <= 6; ++k) offsets.push_back(around * std::pow(10.0, -k / 20.0));
  return offsets;
}

std::vector<double> wide_offsets(double around) {
  std::vector<double> offsets;
  for (int k = -4; k <= 8; ++k) {
    double delta = around * std::pow(10.0, -k / 4.0);
    if (delta >= 1e-21 && delta <= 1e-11) offsets.push_back(delta);
  }
  return offsets;
}

std::string chain_subcircuit(const kit::CellDescription& cell, const std::vector<std::string>& ports,
                             const std::string& name, double load) {
  std::ostringstream text;
  text << ".subckt " << name;
  for (const auto& port : ports) text << " " << port;
  text << "\n";
  for (int stage = 1; stage <= 2; ++stage) {
    text << "x" << stage;
    for (const auto& port : ports) {
      const std::string& role = cell.roles.at(port);
      if (port == cell.data_pin)
        text << " " << (stage == 1 ? port : "q1");
      else if (port == cell.output_pin)
        text << " " << (stage == 1 ? "q1" : port);
      else if (role == "output_inverted")
        text << " " << (stage == 1 ? "q1n" : port);
      else
        text << " " << port;
    }
    text << " " << cell.cell << "\n";
  }
  std::string ground;
  for (const auto& port : ports)
    if (cell.roles.at(port) == "ground") ground = port;
  if (ground.empty()) throw std::runtime_error(cell.cell + " has no ground port");
  text << "cq1 q1 " << ground << " " << spice::exact(load) << "\n.ends " << name << "\n";
  return text.str();
}

namespace {

struct CheckSetup {
  kit::CellContext context;
  kit::SignoffBench bench;
  kit::Corner corner;
  meta::ModelFile model;
  MtbfRecord record;
  Clocking clocking;
  Edge edge = Edge::rise;
  CornerResult calculated;
};

CheckSetup check_setup(const kit::Options& options, int stages) {
  CheckSetup setup{kit::open_cell(options), kit::signoff_bench(), {}, {}, {}, {}, Edge::rise, {}};
  if (setup.context.cell.is_latch()) throw std::runtime_error("the check needs a flip-flop");
  auto corners = kit::read_corners("corners.toml");
  setup.corner = kit::find_corner(corners, setup.bench.corner);
  setup.model = meta::read_model(fs::path("models") / setup.corner.name / (setup.context.cell.cell + ".toml"));
  setup.record = read_record(record_file(setup.corner.name, setup.context.cell.cell));
  if (std::fabs(setup.model.vdd - setup.bench.vdd) > 1e-9 || std::fabs(setup.model.temperature - setup.bench.temperature) > 1e-9)
    throw std::runtime_error("the model of corner " + setup.corner.name + " was made at another supply or temperature");
  setup.edge = kit::parse_edge(options.get("edge"), "--edge");

  kit::Options clocking = options;
  clocking.values["data-transitions-per-second"] = "2e7";
  clocking.values["stages"] = std::to_string(stages);
  setup.clocking = clocking_from_options(clocking);
  setup.calculated = corner_result(corner_input(setup.context.cell, setup.context.cell, setup.corner.name),
                                   setup.clocking, Synchroniser{});
  return setup;
}

// The sweep deck on signoff's netlist, its search around the handoff's flip
meta::BenchPlan check_plan(const CheckSetup& setup, const std::string& title) {
  const auto& master = setup.model.edge(setup.edge);
  auto plan = meta::playback_plan(setup.context.kit, setup.context.cell, setup.corner, setup.model, master,
                                  setup.bench.vdd, setup.bench.header, setup.bench.netlist);
  plan.title = title;
  plan.seeds.clear();
  make_handoff_plan(plan, master, setup.clocking.duty_cycle / setup.clocking.clock_hz);

  // Near the flip both checks settle with the slave's tau, so the search steps by secant on it
  plan.secant_tau = 0;
  const auto& early = setup.record.edge(setup.edge).handoffs.front();
  for (const auto& side : early.sides) plan.secant_tau += side.tau / static_cast<double>(early.sides.size());
  return plan;
}

struct Measured {
  double log_capture = 0, log_miss = 0;
  int transients = 0;
};

Measured run_check(meta::BenchPlan& plan, const CheckSetup& setup, double deadline, const std::string& run_name) {
  spice::Runner runner(setup.context.kit.simulator(), setup.bench.work / "cache", false);
  auto run = meta::run_windowed(plan, spice::read_text("decks/meta_sweep.sp"), runner, setup.bench.work / run_name,
                                run_name);
  Measured measured;
  measured.transients = run.sweep.transients;
  for (Side side : {Side::capture, Side::miss}) {
    auto points = meta::side_points(run.sweep, side);
    for (const auto& point : points)
      std::cout << "# " << meta::side_name(side) << " Delta " << std::setprecision(6) << point.delta << " s: "
                << (point.usable ? std::to_string(point.tcq * 1e12) + " ps" : std::string("unusable")) << "\n";
    double log_offset = offset_at_deadline(points, deadline, run_name + " " + meta::side_name(side) + " side");
    (side == Side::capture ? measured.log_capture : measured.log_miss) = log_offset;
  }
  std::cout << "# flip at " << std::setprecision(17) << run.sweep.delta0 << " s, " << run.sweep.transients
            << " transients, " << std::setprecision(4) << run.cpu_seconds << " s CPU\n";
  return measured;
}

void report(double direct, double calculated, const std::string& what) {
  double error = std::fabs(direct / calculated - 1);
  std::cout << std::setprecision(6) << "# " << what << ": direct " << direct << " s, calculator " << calculated << " s\n"
            << "window_direct = " << direct << "\nwindow_calculated = " << calculated << "\nerror = " << error << "\n";
}

}  // namespace

int command_window_check(const kit::Options& options) {
  auto setup = check_setup(options, 1);
  const auto& result = setup.edge == Edge::rise ? setup.calculated.rise : setup.calculated.fall;
  for (const auto* side : {&result.capture, &result.miss})
    if (std::exp(side->log_delta) < kMeasurableOffset)
      throw std::runtime_error("the calculator's offset " + spice::exact(std::exp(side->log_delta)) +
                               " s lies below what a sweep can time; choose a shorter clock period");

  auto plan = check_plan(setup, "circuitsettle window check " + setup.context.cell.cell + " " + setup.corner.name + " " +
                                    kit::edge_name(setup.edge) + " data");
  plan.capture_deltas = fine_offsets(result.capture.delta);
  plan.miss_deltas = fine_offsets(result.miss.delta);
  plan.observe = std::max(plan.observe, std::ceil((result.deadline + 1.5e-9) / meta::kObserveStep) * meta::kObserveStep);
  auto measured = run_check(plan, setup, result.deadline, "window_" + kit::edge_name(setup.edge));

  std::cout << std::setprecision(6) << "# deadline " << result.deadline * 1e12 << " ps, clock back at "
            << setup.clocking.duty_cycle / setup.clocking.clock_hz * 1e12 << " ps; capture side direct "
            << std::exp(measured.log_capture) << " s, calculator " << result.capture.delta << " s; miss side direct "
            << std::exp(measured.log_miss) << " s, calculator " << result.miss.delta << " s\n";
  report(std::exp(measured.log_capture) + std::exp(measured.log_miss), result.window,
         "window of " + kit::edge_name(setup.edge) + " data");
  return 0;
}

int command_chain_check(const kit::Options& options) {
  auto setup = check_setup(options, 2);
  const auto& result = setup.edge == Edge::rise ? setup.calculated.rise : setup.calculated.fall;
  const auto& cell = setup.context.cell;
  double period = 1 / setup.clocking.clock_hz;
  double handoff_time = setup.clocking.duty_cycle * period;
  double chain_window = std::exp(result.log_window + result.log_chain_factor);
  if (chain_window < 2 * kMeasurableOffset)
    throw std::runtime_error("the calculator's chain window " + spice::exact(chain_window) +
                             " s lies below what a sweep can time; choose a shorter clock period");

  auto plan = check_plan(setup, "circuitsettle chain check " + cell.cell + " " + setup.corner.name + " " +
                                    kit::edge_name(setup.edge) + " data");

  // The chain as a cell of its own, with the second flip-flop's slave timed
  const std::string name = "circuitsettle_chain2";
  plan.netlist += "\n" + chain_subcircuit(cell, plan.ports, name, setup.model.load);
  plan.cell.cell = name;
  plan.timed_loop_nets = {"x2." + cell.slave_loop_nets.at(0), "x2." + cell.slave_loop_nets.at(1)};

  // A second loading pulse gives the second flip-flop the old value too, and the clock runs one
  // more period and returns, so that the second flip-flop samples once and then holds
  auto timeline = meta::make_timeline(cell, plan.thresholds, plan.slew);
  Edge active = cell.clock_edge, back = active == Edge::rise ? Edge::fall : Edge::rise;
  plan.extra_clock_edges = {{timeline.t_load + 0.4e-9, back},
                            {timeline.t_load + 0.7e-9, active},
                            {timeline.t_ref + period, active},
                            {timeline.t_ref + period + handoff_time, back}};

  // The second stage fails where the first one's Q lands on its balance, on the capture side of the
  // first one's flip at the calculator's arrival offset; the scan steps from well before that
  // The flip moves away from the master's delta0 once the slave decides, so the scan starts from
  // the flip of the handoff sweep nearest in time and doubles its steps
  double first = std::exp(result.log_arrival_offset);
  const auto& handoffs = setup.record.edge(setup.edge).handoffs;
  const HandoffRecord* nearest = &handoffs.front();
  for (const auto& handoff : handoffs)
    if (std::fabs(handoff.handoff - handoff_time) < std::fabs(nearest->handoff - handoff_time)) nearest = &handoff;
  plan.scan_start = nearest->delta0 - 30 * first;
  plan.scan_step = 10 * first;
  plan.scan_growth = 2;
  plan.scan_limit = 8;
  // The chain's settling is less straight than one cell's and the calculator's figure a rougher
  // guess, so the offsets span three decades around it
  plan.capture_deltas = wide_offsets(0.5 * chain_window);
  plan.miss_deltas = wide_offsets(0.5 * chain_window);
  double deadline = period + result.deadline;
  plan.observe = std::max(plan.observe, std::ceil((deadline + 1.5e-9) / meta::kObserveStep) * meta::kObserveStep);
  auto measured = run_check(plan, setup, deadline, "chain_" + kit::edge_name(setup.edge));

  std::cout << std::setprecision(6) << "# period " << period * 1e12 << " ps, clock back at " << handoff_time * 1e12
            << " ps, second stage's deadline " << deadline * 1e12 << " ps after the first edge\n";
  report(std::exp(measured.log_capture) + std::exp(measured.log_miss), chain_window,
         "two-stage window of " + kit::edge_name(setup.edge) + " data");
  return 0;
}

}  // namespace circuitsettle::mtbf
