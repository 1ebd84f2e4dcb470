#include "smallsig/stage.h"

#include "smallsig/loop.h"
#include "kit/corners.h"
#include "spice/hash.h"
#include "spice/stamp.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <ostream>

namespace circuitsettle::smallsig {

namespace fs = std::filesystem;

CellEstimate write_estimate(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit,
                            const kit::Corner& corner, const fs::path& devices_file, std::ostream& log) {
  auto fits = device::read_device_fits(devices_file);

  // a failed stage must leave no estimate behind for the study to read
  fs::path out = estimate_file(corner.name, cell.cell);
  fs::remove(out);

  CellEstimate estimate;
  estimate.cell = cell.cell;
  estimate.corner = corner.name;
  estimate.load = balance::kOutputLoad;
  estimate.devices_sha256 = spice::sha256_file(devices_file);
  for (auto loop : balance::cell_loops(cell)) {
    fs::path balance_path = balance::balance_file(corner.name, cell.cell, loop);
    auto point = balance::read_balance(balance_path);
    if (point.corner != corner.name || point.loop != loop)
      throw balance::BalanceError(balance_path.string() + " holds another corner or loop");
    auto loop_estimate = estimate_loop(cell, subcircuit, point, estimate.load, fits);
    loop_estimate.balance_sha256 = spice::sha256_file(balance_path);
    estimate.loops.push_back(loop_estimate);

    log << cell.cell << " " << corner.name << " " << balance::loop_name(loop) << ":";
    for (const auto& method : loop_estimate.methods) {
      log << " " << method_name(method.method) << " ";
      if (method.tau)
        log << std::setprecision(4) << *method.tau * 1e12 << " ps";
      else
        log << "missing (" << method.missing << ")";
    }
    log << "\n";
  }

  std::string text = format_estimate(estimate);
  parse_estimate(text, out.string());
  spice::write_text_atomic(out, text);
  log << "wrote " << out.string() << "\n";
  return estimate;
}

void kick_bench(const kit::Kit& kit, const kit::CellDescription& cell, balance::Loop loop, const kit::SignoffBench& bench,
                std::ostream& out) {
  auto plan = balance::included_balance_plan(kit, cell, bench.corner, loop, bench.vdd, bench.temperature, bench.header,
                                    bench.netlist);
  spice::Runner runner(kit.simulator(), bench.work / "cache", false);
  auto balance = balance::run_balance(plan, runner, spice::read_text("decks/balance_point.sp"), bench.work / "balance");
  auto kick = transistor_kick(plan, balance.point, runner, spice::read_text("decks/balance_kick.sp"), bench.work / "kick");

  out << std::setprecision(10) << "# " << cell.cell << " " << balance::loop_name(loop) << " at " << bench.corner << ": balance "
      << balance.point.balance << " V, residual " << balance.point.residual_current << " A, kick over " << kick.points
      << " samples, " << std::setprecision(4) << kick.cpu_seconds << " s CPU\n"
      << std::setprecision(8) << "tau_ss_ps = " << kick.tau_ss * 1e12 << "\n"
      << "tau_kick_ps = " << kick.tau_kick * 1e12 << "\n"
      << "error = " << kick.error << "\n";
}

void linear_bench(const kit::Kit& kit, const kit::CellDescription& cell, balance::Loop loop, const std::string& gate_device,
                  const kit::Corner& corner, const fs::path& devices_file, const kit::SignoffBench& bench,
                  std::ostream& out) {
  // The balance of signoff's own netlist, so the linear netlist stands on this circuit's nets and bias
  auto plan = balance::included_balance_plan(kit, cell, corner.name, loop, bench.vdd, bench.temperature, bench.header,
                                    bench.netlist);
  spice::Runner runner(kit.simulator(), bench.work / "cache", false);
  auto point = balance::run_balance(plan, runner, spice::read_text("decks/balance_point.sp"), bench.work / "balance").point;
  auto fits = device::read_device_fits(devices_file);
  std::string template_text = spice::read_text("decks/linear_kick.sp");
  std::string stamp = spice::deck_stamp(kit.simulator(), kit.model_files("cornerMOSlv.lib"));

  double worst_error = 0, worst_gate = 0;
  int checked = 0;
  for (auto method : methods()) {
    if (method == Method::kit) continue;
    std::string name = method_name(method);
    auto check = linear_check(plan.cell, plan.subcircuit, point, plan.load, fits, method, gate_device, corner, stamp,
                              runner, template_text, bench.work / name);
    ++checked;
    out << std::setprecision(8) << "# " << name << ": tau_ss " << check.tau_ss * 1e12 << " ps, linear kick "
        << check.tau_kick * 1e12 << " ps over " << check.points << " samples, error " << check.error << "; "
        << gate_device << " gate capacitance " << check.gate_capacitance_error << " against the kit\n";
    worst_error = std::max(worst_error, check.error);
    worst_gate = std::max(worst_gate, std::fabs(check.gate_capacitance_error));
  }
  out << std::setprecision(8) << "worst_error = " << worst_error << "\n"
      << "gate_capacitance_error = " << worst_gate << "\n"
      << "methods = " << checked << "\n";
}

int command_smallsig(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), options.get("corner"));
  write_estimate(context.cell, context.subcircuit, corner, fs::path("models") / corner.name / "devices.toml", std::cout);
  return 0;
}

int command_kick(const kit::Options& options) {
  auto context = kit::open_cell(options);
  kick_bench(context.kit, context.cell, balance::parse_loop(options.get("loop"), "--loop"), kit::signoff_bench(),
             std::cout);
  return 0;
}

int command_linear_kick(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto bench = kit::signoff_bench();
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), bench.corner);
  linear_bench(context.kit, context.cell, balance::parse_loop(options.get("loop"), "--loop"), options.get("device"),
               corner, fs::path("models") / corner.name / "devices.toml", bench, std::cout);
  return 0;
}

}  // namespace circuitsettle::smallsig
