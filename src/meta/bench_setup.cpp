#include "meta/bench_setup.h"

#include "meta/playback.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/stamp.h"

#include <iostream>

namespace circuitsettle::meta {

namespace fs = std::filesystem;

DeckHeader deck_header(const kit::Kit& kit, const kit::Corner& corner) {
  const std::string library = "cornerMOSlv.lib";
  DeckHeader lines;
  lines.stamp = spice::deck_stamp(kit.simulator(), kit.model_files(library));
  lines.header = ".lib " + library + " " + corner.section + "\n.temp " + spice::exact(corner.temperature) +
                 "\n.option seed=1\n.param vdd=" + spice::exact(corner.vdd);
  return lines;
}

BenchPlan sweep_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner, Edge edge,
                     double slew, double load, const fs::path& prepared_netlist) {
  BenchPlan plan;
  plan.title = "circuitsettle offset sweep " + cell.cell + " " + corner.name + " " + kit::edge_name(edge) + " data";
  auto lines = deck_header(kit, corner);
  plan.stamp = lines.stamp;
  plan.header = lines.header;
  if (!fs::exists(prepared_netlist))
    throw kit::KitError("no prepared netlist " + prepared_netlist.string() + ": run prepare first");
  plan.netlist = spice::read_text(prepared_netlist);
  plan.cell = cell;
  plan.ports = spice::parse_subcircuit(plan.netlist, cell.cell, prepared_netlist.string()).ports;
  plan.data_edge = edge;
  plan.vdd = corner.vdd;
  plan.slew = slew;
  plan.load = load;
  plan.thresholds = kit::corner_thresholds(kit, corner);
  plan.capture_deltas = sweep_deltas();
  plan.miss_deltas = sweep_deltas();
  return plan;
}

BenchPlan playback_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                        const ModelFile& model, const EdgeRecord& edge, double vdd, const fs::path& header,
                        const fs::path& netlist) {
  BenchPlan plan;
  plan.title = "circuitsettle playback " + cell.cell + " " + corner.name + " " + kit::edge_name(edge.edge) + " data";
  plan.stamp = spice::deck_stamp(kit.simulator(), {});
  plan.header = ".include " + header.string();
  plan.netlist = ".include " + netlist.string();
  plan.cell = cell;
  plan.ports = spice::read_subcircuit(netlist, cell.cell).ports;
  plan.data_edge = edge.edge;
  plan.vdd = vdd;
  plan.slew = model.slew;
  plan.load = model.load;
  plan.thresholds = kit::corner_thresholds(kit, corner);
  // The balance point must lie within 2 ps of the model's. Wider, doubling steps only measure how
  // far off it is when it does not. The first bracket runs from 2 ps below to 1 ps above the
  // model's delta0, so no bisection point lands on it: where the sweep's own bisection ended on an
  // unresolved point, delta0 is that point, and a symmetric bracket would stop at once there.
  plan.scan_start = edge.delta0 - kPlaybackWindow;
  plan.scan_step = 1.5 * kPlaybackWindow;
  plan.scan_growth = 2;
  plan.scan_limit = 8;
  plan.time_nominal = false;
  plan.observe = edge.observe;
  for (const auto& side : edge.sides)
    (side.side == Side::capture ? plan.capture_deltas : plan.miss_deltas) = playback_deltas(side);

  // The first two bisection points go near the deepest band offset on each side, where the sweep
  // saw the cell resolve. When the balance has not moved they bracket it at once and save some
  // thirty halvings, and when it has they are two more points of an ordinary bisection. The miss
  // seed sits at half its band's end, so that no later midpoint lands on delta0 itself, which
  // is the sweep's own last point and may not resolve.
  for (const auto& side : edge.sides) plan.secant_tau += side.tau / edge.sides.size();
  for (const auto& side : edge.sides)
    plan.seeds.push_back(side.side == Side::capture ? edge.delta0 - side.band_last
                                                    : edge.delta0 + 0.5 * side.band_last);
  return plan;
}

WindowedRun run_windowed(BenchPlan& plan, const std::string& template_text, spice::Runner& runner,
                         const fs::path& run_dir, const std::string& label) {
  WindowedRun run;
  for (;;) {
    run.deck = render_bench(plan, template_text);
    run.result = runner.run(run.deck, run_dir);
    run.cpu_seconds += run.result.cpu_seconds;
    ++run.passes;
    auto output = spice::parse_output(run.result.output, run_dir.string());
    run.sweep = read_sweep(output, plan, run_dir.string());
    double needed = window_needed(run.sweep, plan);
    if (needed <= plan.observe) return run;
    if (run.passes >= kWindowPasses)
      throw std::runtime_error(run_dir.string() + ": after " + std::to_string(run.passes) +
                               " passes the deepest offset still needs a " + spice::exact(needed) + " s window, more than the " +
                               spice::exact(plan.observe) + " s run");
    std::cout << label << ": window " << plan.observe << " s is too short, running again with " << needed << " s\n";
    plan.observe = needed;
  }
}

}  // namespace circuitsettle::meta
