#include "timing/stage.h"

#include "kit/corners.h"
#include "kit/liberty.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"
#include "spice/runner.h"
#include "timing/bench.h"
#include "timing/constraint_table.h"
#include "timing/delay.h"
#include "timing/grid.h"
#include "timing/pin_cap.h"
#include "timing/table_file.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iomanip>
#include <iostream>

namespace circuitsettle::timing {

namespace fs = std::filesystem;
using spice::exact;

namespace {

const char* kDelayTemplate = "TIMING_DELAY_7x7ds1";

// What every kind of table shares while it is built: the cell, the runner and the file
struct TableRun {
  kit::CellContext context;
  kit::Corner corner;
  spice::Runner runner;
  int jobs = 1;
  fs::path run_base;
  TableFile file;
  int decks = 0;

  CellBench bench(const std::string& task) const {
    return cell_bench(context.kit, context.cell, corner, task, prepared_netlist_path(context.cell.cell));
  }

  // Runs the decks side by side, at most jobs at once, and keeps their keys and CPU time
  std::vector<spice::DeckOutput> run(const std::vector<std::string>& deck_texts, const std::string& name) {
    std::vector<spice::RunJob> jobs_to_run;
    for (const auto& text : deck_texts)
      jobs_to_run.push_back({text, run_base / (name + "_" + std::to_string(decks++))});
    auto results = runner.run_all(jobs_to_run, jobs);
    std::vector<spice::DeckOutput> outputs;
    for (std::size_t k = 0; k < results.size(); ++k) {
      if (std::find(file.deck_sha256.begin(), file.deck_sha256.end(), results[k].key) == file.deck_sha256.end())
        file.deck_sha256.push_back(results[k].key);
      file.cpu_seconds += results[k].cpu_seconds;
      outputs.push_back(spice::parse_output(results[k].output, jobs_to_run[k].run_dir.string()));
    }
    return outputs;
  }
};

// Every point of one arc, split into one deck per job
std::vector<DelayPoint> simulate_arc(TableRun& run, const DelayDeckPlan& base, const std::vector<GridPoint>& points,
                                     const std::string& name, const std::string& template_text) {
  std::size_t parts = std::min(points.size(), static_cast<std::size_t>(std::max(run.jobs, 1)));
  std::vector<DelayDeckPlan> plans;
  std::vector<std::string> decks;
  for (std::size_t part = 0; part < parts; ++part) {
    DelayDeckPlan plan = base;
    plan.points.clear();
    for (std::size_t k = part; k < points.size(); k += parts) plan.points.push_back(points[k]);
    decks.push_back(render_delay_deck(plan, template_text));
    plans.push_back(plan);
  }
  auto outputs = run.run(decks, name);
  std::map<std::pair<double, double>, DelayPoint> found;
  for (std::size_t part = 0; part < parts; ++part)
    for (const auto& result : read_delay_deck(outputs[part], plans[part], name))
      found[{result.point.slew, result.point.load}] = result;
  std::vector<DelayPoint> ordered;
  for (const auto& point : points) ordered.push_back(found.at({point.slew, point.load}));
  return ordered;
}

std::string arc_name(const DelayArc& arc) { return arc.related_pin + "_" + arc.pin; }

// The side states at the corners of the grid, against the grid's own values there. A state that
// slows anything down by more than the share of the bound that adds a grid point fails, because
// the table would then have to come from that state.
void check_side_states(TableRun& run, const DelayDeckPlan& base, const DelayGrid& grid, TimingArc& arc,
                       const std::string& template_text) {
  auto states = other_side_states(base.bench, base.arc);
  if (states.empty()) return;
  std::vector<GridPoint> corners;
  for (double slew : {grid.index_1.front(), grid.index_1.back()})
    for (double load : {grid.index_2.front(), grid.index_2.back()}) corners.push_back({slew, load});

  std::vector<SideStateRun> runs;
  for (const auto& state : states) {
    DelayDeckPlan plan = base;
    plan.arc.data_pin = state.data_pin;
    plan.arc.held = state.held;
    runs.push_back({state.name, simulate_arc(run, plan, corners, arc_name(base.arc) + "_side", template_text)});
    arc.transients += static_cast<int>(corners.size());
    run.file.transients += static_cast<int>(corners.size());
    arc.side_states.push_back(state.name);
  }
  auto verdict = judge_side_states(grid, runs);
  arc.side_state_slowdown = verdict.slowdown;
  std::cout << "  side states: " << verdict.slowdown * 1e12 << " ps slower at most, worst " << verdict.worst << " ("
            << verdict.worst_ratio << " of the bound)\n";
  if (verdict.worst_ratio > kInsertShare)
    throw BenchError(arc_name(base.arc) + ": side state " + verdict.worst + " is slower by more than " +
                     exact(kInsertShare) + " of the bound, so the table would have to come from that state");
}

void delay_tables(TableRun& run, DelayKind kind) {
  auto bench = run.bench("tables " + delay_kind_name(kind));
  auto grid_template = kit::read_index_template(run.context.kit.liberty(run.corner.header_liberty), kDelayTemplate);
  std::string template_text = spice::read_text("decks/clock_to_q.sp");
  double other_load = grid_template.index_2.front();

  for (const auto& delay_arc : delay_arcs(bench, kind, other_load)) {
    DelayDeckPlan base{bench, delay_arc, {}};
    base.fast_transition = grid_template.index_1.front();
    std::string name = arc_name(delay_arc);
    int decks_before = run.decks;
    auto simulate = [&](const std::vector<GridPoint>& points) {
      return simulate_arc(run, base, points, name, template_text);
    };
    auto grid = build_delay_grid(grid_template.index_1, grid_template.index_2, simulate);

    TimingArc arc;
    arc.pin = delay_arc.pin;
    arc.related_pin = delay_arc.related_pin;
    arc.timing_type = delay_arc.timing_type;
    arc.timing_sense = delay_arc.timing_sense;
    arc.variable_1 = grid_template.variable_1;
    arc.variable_2 = grid_template.variable_2;
    arc.index_1 = grid.index_1;
    arc.index_2 = grid.index_2;
    arc.added_index_1 = grid.added_1;
    arc.added_index_2 = grid.added_2;
    arc.tables = grid.tables;
    arc.transients = grid.points;
    arc.other_pin = delay_arc.other_output;
    arc.other_pin_load = delay_arc.other_load;
    run.file.transients += grid.points;

    const GridProbe* worst = nullptr;
    for (const auto& probe : grid.probes)
      if (!worst || probe.final_ratio > worst->final_ratio) worst = &probe;
    double worst_probe = worst ? worst->final_ratio : 0;
    std::cout << std::setprecision(6) << run.context.cell.cell << " " << run.corner.name << " " << name << ": "
              << grid.index_1.size() << " by " << grid.index_2.size() << " points, " << grid.added_1.size()
              << " slews and " << grid.added_2.size() << " loads added, " << grid.probes.size()
              << " probes (worst " << worst_probe << " of the bound on the final grid), " << grid.points << " transients in "
              << run.decks - decks_before << " decks\n";
    if (worst)
      std::cout << "  worst probe " << worst->final_table << " at slew " << worst->point.x1 * 1e9 << " ns, load " << worst->point.x2 * 1e12
                << " pF\n";
    for (double slew : grid.added_1) std::cout << "  added slew " << slew * 1e9 << " ns\n";
    for (double load : grid.added_2) std::cout << "  added load " << load * 1e12 << " pF\n";

    check_side_states(run, base, grid, arc, template_text);
    run.file.arcs.push_back(arc);
  }
}

void pin_capacitance_table(TableRun& run) {
  auto plan = pin_cap_plan(run.bench("tables pin_capacitance"));
  auto outputs = run.run({render_pin_cap_deck(plan, spice::read_text("decks/pin_cap.sp"))}, "pin_cap");
  run.file.capacitances = read_pin_cap_deck(outputs.front(), plan, (run.run_base / "pin_cap").string());
  run.file.transients += static_cast<int>(plan.pins.size());
  for (const auto& capacitance : run.file.capacitances)
    std::cout << std::setprecision(6) << run.context.cell.cell << " " << run.corner.name << " " << capacitance.pin
              << ": rise " << capacitance.rise * 1e15 << " fF, fall " << capacitance.fall * 1e15 << " fF\n";
}

void constraint_table(TableRun& run) {
  run.file = constraint_tables(run.bench("tables constraint"), run.context.kit, run.runner, run.jobs, run.run_base,
                               std::cout);
  run.decks = run.file.transients;
}

using KindBuilder = std::function<void(TableRun&)>;

const std::map<std::string, KindBuilder>& kinds() {
  static const std::map<std::string, KindBuilder> table = {
      {"clock_to_q", [](TableRun& run) { delay_tables(run, DelayKind::clock_to_q); }},
      {"d_to_q", [](TableRun& run) { delay_tables(run, DelayKind::d_to_q); }},
      {"pin_capacitance", pin_capacitance_table},
      {"constraint", constraint_table},
  };
  return table;
}

}  // namespace

int command_tables(const kit::Options& options) {
  std::string kind = options.get("kind");
  auto builder = kinds().find(kind);
  if (builder == kinds().end()) {
    std::string known;
    for (const auto& [name, unused] : kinds()) known += (known.empty() ? "" : ", ") + name;
    throw std::runtime_error("unknown table kind " + kind + " (known: " + known + ")");
  }

  auto context = kit::open_cell(options);
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), options.get("corner"));
  fs::path out = table_file_path(corner.name, context.cell.cell, kind);
  // a table that fails must leave nothing behind for the Liberty writer to read
  fs::remove(out);

  TableRun run{context, corner, spice::Runner(context.kit.simulator(), "build/cache", !options.no_cache),
               static_cast<int>(options.number("jobs", "1")),
               fs::path("build/runs") / context.cell.cell / corner.name / ("tables_" + kind),
               {}};
  if (run.jobs < 1) throw std::runtime_error("--jobs must be at least 1");
  run.file.cell = context.cell.cell;
  run.file.corner = corner.name;
  run.file.kind = kind;
  run.file.vdd = corner.vdd;
  run.file.temperature = corner.temperature;
  builder->second(run);

  std::string text = format_table_file(run.file);
  parse_table_file(text, out.string());
  spice::write_text_atomic(out, text);
  std::cout << "wrote " << out.string() << ": " << run.file.transients << " transients, " << run.decks << " decks, "
            << run.file.cpu_seconds << " s CPU\n";
  return 0;
}

}  // namespace circuitsettle::timing
