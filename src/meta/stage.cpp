#include "meta/stage.h"

#include "kit/corners.h"
#include "meta/bench_setup.h"
#include "meta/fit.h"
#include "meta/model_file.h"
#include "meta/playback.h"
#include "meta/report.h"
#include "meta/sweep.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <optional>
#include <sstream>

namespace circuitsettle::meta {

namespace fs = std::filesystem;

namespace {

BenchPlan prepared_plan(const kit::CellContext& context, const kit::Corner& corner, kit::Edge edge, double slew,
                           double load) {
  return sweep_plan(context.kit, context.cell, corner, edge, slew, load,
                          fs::path("build/netlists") / (context.cell.cell + ".sp"));
}

fs::path sweep_base(const std::string& corner, const std::string& cell, kit::Edge edge) {
  return fs::path("build/sweeps") / corner / (cell + "." + kit::edge_name(edge));
}

// A recorded sweep read back against the plan that made it
struct LoadedSweep {
  BenchPlan plan;
  SweepResult sweep;
  std::string key;
  int passes = 0;
  double cpu_seconds = 0;
};

LoadedSweep load_sweep(const kit::CellContext& context, const kit::Corner& corner, kit::Edge edge) {
  fs::path base = sweep_base(corner.name, context.cell.cell, edge);
  fs::path sidecar_path = base.string() + ".toml";
  if (!fs::exists(sidecar_path)) throw std::runtime_error("no sweep record " + sidecar_path.string());
  auto sidecar = toml::parse_file(sidecar_path.string());
  auto slew = sidecar["slew"].value<double>();
  auto load = sidecar["load"].value<double>();
  auto key = sidecar["deck_sha256"].value<std::string>();
  auto observe = sidecar["observe"].value<double>();
  auto passes = sidecar["passes"].value<int64_t>();
  auto cpu_seconds = sidecar["cpu_seconds"].value<double>();
  if (!slew || !load || !key || !observe || !passes || !cpu_seconds)
    throw std::runtime_error(sidecar_path.string() + " lacks slew, load, observe, passes, cpu_seconds or deck_sha256");

  LoadedSweep loaded;
  loaded.key = *key;
  loaded.passes = static_cast<int>(*passes);
  loaded.cpu_seconds = *cpu_seconds;
  loaded.plan = prepared_plan(context, corner, edge, *slew, *load);
  loaded.plan.observe = *observe;
  std::string deck = render_bench(loaded.plan, spice::read_text("decks/meta_sweep.sp"));
  if (spice::Runner::key_of(deck) != *key)
    throw std::runtime_error(base.string() + ": the sweep was made from another deck; run sweep again");
  std::string out_path = base.string() + ".out";
  auto output = spice::parse_output(spice::read_text(out_path), out_path);
  loaded.sweep = read_sweep(output, loaded.plan, out_path);
  return loaded;
}

}  // namespace

int command_prepare(const kit::Options& options) {
  auto context = kit::open_cell(options);
  fs::path out = fs::path("build/netlists") / (context.cell.cell + ".sp");
  spice::write_text_atomic(out, context.subcircuit.text);
  std::cout << "prepared " << out.string() << " (" << context.subcircuit.devices.size() << " devices)\n";
  return 0;
}

int command_sweep(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  kit::Edge edge = kit::parse_edge(options.get("edge"), "--edge");
  double slew = options.number("slew", "0.0966e-9");
  double load = options.number("load", "5e-15");

  auto plan = prepared_plan(context, corner, edge, slew, load);
  std::string template_text = spice::read_text("decks/meta_sweep.sp");
  spice::Runner runner(context.kit.simulator(), "build/cache", !options.no_cache);
  fs::path run_dir = fs::path("build/runs") / context.cell.cell / corner.name / ("sweep_" + kit::edge_name(edge));

  auto run = run_windowed(plan, template_text, runner, run_dir,
                         context.cell.cell + " " + corner.name + " " + kit::edge_name(edge));
  const auto& result = run.result;
  const auto& sweep = run.sweep;

  fs::path base = sweep_base(corner.name, context.cell.cell, edge);
  spice::write_text_atomic(base.string() + ".sp", run.deck);
  spice::write_text_atomic(base.string() + ".out", result.output);
  std::ostringstream sidecar;
  sidecar << "# Written by circuitsettle sweep\n"
          << "deck_sha256 = \"" << result.key << "\"\n"
          << "slew = " << spice::exact(slew) << "\nload = " << spice::exact(load) << "\n"
          << "observe = " << spice::exact(plan.observe) << "\n"
          << "passes = " << run.passes << "\n"
          << "transients = " << sweep.transients << "\n"
          << "cpu_seconds = " << spice::exact(run.cpu_seconds) << "\n"
          << "from_cache = " << (result.from_cache ? "true" : "false") << "\n";
  spice::write_text_atomic(base.string() + ".toml", sidecar.str());

  int usable = 0;
  for (const auto& timed : sweep.timed) usable += timed.usable;
  std::cout << std::setprecision(6) << context.cell.cell << " " << corner.name << " " << kit::edge_name(edge)
            << ": delta0 " << sweep.delta0 << " s, bracket " << sweep.bracket << " s, " << sweep.transients
            << " transients, " << usable << " usable timed points, "
            << (result.from_cache ? std::string("from cache") : std::to_string(run.cpu_seconds) + " s CPU")
            << "\n";
  return 0;
}

int command_fit(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));

  // a fit that fails must leave no model behind for playback or MTBF to read
  fs::path out = fs::path("models") / corner.name / (context.cell.cell + ".toml");
  fs::remove(out);

  ModelFile model;
  model.cell = context.cell.cell;
  model.corner = corner.name;
  model.group = context.cell.group;
  model.vdd = corner.vdd;
  model.temperature = corner.temperature;
  for (kit::Edge edge : {kit::Edge::rise, kit::Edge::fall}) {
    auto loaded = load_sweep(context, corner, edge);
    if (edge == kit::Edge::fall && (loaded.plan.slew != model.slew || loaded.plan.load != model.load))
      throw std::runtime_error("the rise and fall sweeps of " + model.cell + " used different slews or loads");
    model.slew = loaded.plan.slew;
    model.load = loaded.plan.load;

    auto fitted = fit_edge(loaded.sweep, edge, context.cell.is_latch());
    model.edges.push_back(record_from_fit(fitted, loaded.key, loaded.plan.observe));

    for (const auto& side : fitted.sides)
      std::cout << std::setprecision(6) << model.cell << " " << corner.name << " " << kit::edge_name(edge) << " "
                << side_name(side.side) << ": tau " << side.band.tau << " s, tau_deep " << side.band.tau_deep
                << " s, band " << side.band.band_first << " to " << side.band.band_last << " s (" << side.band.points
                << " points), rms " << side.band.rms << " s, T0 " << side.t0 << " s\n";
    std::cout << model.cell << " " << corner.name << " " << kit::edge_name(edge) << ": delta0 " << fitted.delta0
              << " s, Tw " << fitted.tw << " s\n";
  }

  // the reader's checks run before the file is written, so a refused model never lands on disk
  std::string text = format_model(model);
  parse_model(text, out.string());
  spice::write_text_atomic(out, text);
  std::cout << "wrote " << out.string() << "\n";
  return 0;
}

int command_results(const kit::Options& options) {
  auto kit = kit::open_kit(options);
  auto corners = kit::read_corners("corners.toml");
  std::vector<std::string> cells;
  for (const auto& entry : fs::directory_iterator("cells"))
    if (entry.path().extension() == ".toml") cells.push_back(entry.path().stem().string());
  std::sort(cells.begin(), cells.end());

  std::vector<ReportEdge> edges;
  std::vector<std::string> corner_order;
  for (const auto& corner : corners) {
    corner_order.push_back(corner.name);
    for (const auto& cell : cells) {
      auto context = kit::open_cell(kit, cell);
      fs::path model_path = fs::path("models") / corner.name / (cell + ".toml");
      std::optional<ModelFile> model;
      std::string model_problem = "no model file " + model_path.string();
      if (fs::exists(model_path)) {
        try {
          model = read_model(model_path);
        } catch (const std::exception& error) {
          model_problem = error.what();
        }
      }
      for (kit::Edge edge : {kit::Edge::rise, kit::Edge::fall}) {
        ReportEdge row;
        row.cell = cell;
        row.corner = corner.name;
        row.edge = edge;
        try {
          auto loaded = load_sweep(context, corner, edge);
          row.swept = true;
          row.sweep = loaded.sweep;
          row.observe = loaded.plan.observe;
          row.passes = loaded.passes;
          row.cpu_seconds = loaded.cpu_seconds;
          for (auto side : {Side::capture, Side::miss}) row.ends.push_back(side_end(loaded.sweep, side));
          row.model = fit_edge(loaded.sweep, edge, context.cell.is_latch());
          if (!model)
            row.problem = model_problem;
          else if (model->edge(edge).deck_sha256 != loaded.key)
            row.problem = model_path.string() + " was made from another sweep";
          else
            row.fitted = true;
        } catch (const std::exception& error) {
          row.problem = error.what();
        }
        edges.push_back(row);
      }
    }
  }
  std::cout << format_report(edges, corner_order);
  return 0;
}

int command_playback(const kit::Options& options) {
  std::string part = options.get("part");
  if (part != "balance" && part != "timing") throw std::runtime_error("--part must be balance or timing, got '" + part + "'");
  bool timing = part == "timing";
  auto context = kit::open_cell(options);
  auto bench = kit::signoff_bench();
  const std::string& corner_name = bench.corner;
  const double vdd = bench.vdd;

  auto model = read_model(fs::path("models") / corner_name / (context.cell.cell + ".toml"));
  if (std::fabs(model.vdd - vdd) > 1e-9 || std::fabs(model.temperature - bench.temperature) > 1e-9)
    throw std::runtime_error("the model of corner " + corner_name + " was made at another supply or temperature");
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, corner_name);

  std::vector<BenchPlan> plans;
  std::vector<spice::RunJob> jobs;
  for (const auto& edge : model.edges) {
    auto plan = playback_plan(context.kit, context.cell, corner, model, edge, vdd, bench.header, bench.netlist);
    plan.time_points = timing;
    jobs.push_back({render_bench(plan, spice::read_text("decks/meta_sweep.sp")),
                    bench.work / ("playback_" + kit::edge_name(edge.edge))});
    plans.push_back(plan);
  }

  int parallel = static_cast<int>(options.number("jobs", "2"));
  spice::Runner runner(context.kit.simulator(), bench.work / "cache", false);
  auto results = runner.run_all(jobs, parallel);

  PlaybackFigures figures;
  for (std::size_t i = 0; i < results.size(); ++i) {
    std::string where = jobs[i].run_dir.string();
    auto output = spice::parse_output(results[i].output, where);
    auto played = read_sweep(output, plans[i], where);
    score_edge(model.edges[i], played, figures);
    std::cout << "# " << kit::edge_name(model.edges[i].edge) << ": delta0 model " << std::setprecision(17)
              << model.edges[i].delta0 << " s, played " << played.delta0 << " s, " << played.transients
              << " transients, " << std::setprecision(4) << results[i].cpu_seconds << " s CPU\n";
  }
  for (const auto& point : figures.detail)
    std::cout << "# " << kit::edge_name(point.edge) << " " << side_name(point.side) << " Delta "
              << std::setprecision(6) << point.delta << " s: tcq sim " << point.tcq_sim * 1e12 << " ps, model "
              << point.tcq_model * 1e12 << " ps, ratio " << point.ratio << "\n";
  for (const auto& problem : figures.problems) std::cout << "# unusable: " << problem << "\n";

  std::cout << std::setprecision(6);
  if (timing)
    std::cout << "worst_ratio = " << figures.worst_ratio << "\n" << "points = " << figures.points << "\n";
  else
    std::cout << "balance_error_ps = " << figures.balance_error_ps << "\n";
  if (!figures.problems.empty()) {
    std::cerr << "playback: " << figures.problems.size() << " played-back points are unusable\n";
    return 1;
  }
  return 0;
}

}  // namespace circuitsettle::meta
