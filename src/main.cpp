#include "device/balance_bias.h"
#include "device/devices.h"
#include "device/sweep.h"
#include "device/psp_fit.h"
#include "flow/pending.h"
#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "meta/bench_setup.h"
#include "spice/stamp.h"
#include "meta/fit.h"
#include "meta/model_file.h"
#include "meta/playback.h"
#include "meta/report.h"
#include "meta/sweep.h"
#include "psp/claims.h"
#include "smallsig/estimate.h"
#include "study/study.h"
#include "smallsig/balance.h"
#include "smallsig/balance_run.h"
#include "smallsig/stage.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <thread>
#include <toml++/toml.hpp>

namespace fs = std::filesystem;
using namespace circuitsettle;

namespace {

constexpr int kWindowPasses = 3;

const char* kUsage = R"(usage: circuitsettle COMMAND [options]

  prepare  --cell CELL                       copy the kit's subcircuit to build/netlists/CELL.sp
  sweep    --cell CELL --corner C --edge E    offset sweep of one data edge (rise or fall)
  fit      --cell CELL --corner C             fit both edges and write models/C/CELL.toml
  playback --cell CELL --part balance|timing   signoff bench at $SIGNOFF_CORNER: the balance search alone, or
                                              the search and the model replayed at offsets the fit never saw
  results                                     tables of every cell and corner swept, for doc/results.rst
  device-results                              error tables of every committed device fit, for doc/device_results.rst
  pending  --check FILE                       print the pending list, fail if an accuracy gate waits there
  psp-claims                                  recompute the PSP chapter's claims with our intrinsic model
  psp-benchmark [--count N]                   surface-potential evaluations per second, N passes (default 100)
  balance  --cell CELL --corner C [--loop L]  hold each loop (master, slave or latch) at its balance and write
                                              build/balance/C/CELL.LOOP.toml with the kit's operating point
  kick     --cell CELL --loop L               signoff bench: tau_ss from the kit's operating point at $SIGNOFF_CORNER
                                              against a 1 uV kick from the balance point
  smallsig --cell CELL --corner C             tau_ss of every loop by the kit's operating point and the four fits,
                                              from build/balance/C and models/C/devices.toml, written to
                                              build/study/C/CELL.toml
  linear-kick --cell CELL --loop L --device X signoff bench: each fit's small-signal devices at the balance of
                                              signoff's netlist as a linear netlist, kicked in ngspice against
                                              the C++ eigenvalue, and the gate capacitance of transistor X
                                              against the kit's
  study                                       tables of doc/study_results.rst, and build/study/study.csv
  devices  --corner C [--list] [--out FILE]  IV and CV sweeps of every transistor size of the cells at C,
                                             written to build/devices/C/ID.toml, the strong and balance fits of
                                             each on both paths, and their errors at every transistor's balance
                                             bias from build/balance/C, written to models/C/devices.toml;
                                             --list prints the sizes and cells

common options: --kit ihp-sg13g2  --pdk-root DIR  --slew S  --load F  --jobs N  --no-cache
)";

struct Options {
  std::string command;
  std::map<std::string, std::string> values;
  bool no_cache = false;
  bool list = false;

  std::string get(const std::string& key, const std::string& fallback = "") const {
    auto found = values.find(key);
    if (found != values.end()) return found->second;
    if (fallback.empty()) throw std::runtime_error("missing option --" + key);
    return fallback;
  }
  std::string optional(const std::string& key) const {
    auto found = values.find(key);
    return found == values.end() ? "" : found->second;
  }
  double number(const std::string& key, const std::string& fallback) const;
};

double parse_number(const std::string& text, const std::string& what) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size()) throw std::runtime_error(what + " is not a number: '" + text + "'");
  return value;
}

double Options::number(const std::string& key, const std::string& fallback) const {
  return parse_number(get(key, fallback), "--" + key);
}

Options parse_options(int argc, char** argv) {
  if (argc < 2) throw std::runtime_error(kUsage);
  Options options;
  options.command = argv[1];
  static const std::set<std::string> known = {"cell", "corner", "edge", "kit", "pdk-root", "slew", "load", "jobs", "check", "count", "out", "loop", "device", "part"};
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "--no-cache") {
      options.no_cache = true;
      continue;
    }
    if (word == "--list") {
      options.list = true;
      continue;
    }
    if (word.rfind("--", 0) != 0 || i + 1 >= argc || !known.count(word.substr(2)))
      throw std::runtime_error("unknown or incomplete option " + word + "\n" + kUsage);
    options.values[word.substr(2)] = argv[++i];
  }
  return options;
}

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
  return value;
}

// What signoff hands a command bench: the corner, its model header and netlist, a run folder
smallsig::SignoffBench signoff_bench() {
  smallsig::SignoffBench bench;
  bench.corner = environment("SIGNOFF_CORNER");
  bench.header = environment("SIGNOFF_HEADER");
  bench.netlist = environment("SIGNOFF_NETLIST");
  bench.work = environment("SIGNOFF_DIR");
  bench.vdd = parse_number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD");
  bench.temperature = parse_number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP");
  return bench;
}

struct Context {
  kit::Kit kit;
  kit::CellDescription cell;
  spice::Subcircuit subcircuit;
};

Context open_context(const kit::Kit& kit, const std::string& cell) {
  Context context{kit, {}, {}};
  context.cell = kit::load_cell("cells", cell);
  context.subcircuit = spice::read_subcircuit(context.kit.cell_library(), context.cell.cell);
  kit::check_against_netlist(context.cell, context.subcircuit);
  return context;
}

Context open_context(const Options& options) {
  return open_context(kit::open_kit(options.get("kit", "ihp-sg13g2"), options.optional("pdk-root")),
                      options.get("cell"));
}

meta::BenchPlan sweep_plan(const Context& context, const kit::Corner& corner, kit::Edge edge, double slew,
                           double load) {
  return meta::sweep_plan(context.kit, context.cell, corner, edge, slew, load,
                          fs::path("build/netlists") / (context.cell.cell + ".sp"));
}

fs::path sweep_base(const std::string& corner, const std::string& cell, kit::Edge edge) {
  return fs::path("build/sweeps") / corner / (cell + "." + kit::edge_name(edge));
}

int command_prepare(const Options& options) {
  Context context = open_context(options);
  fs::path out = fs::path("build/netlists") / (context.cell.cell + ".sp");
  spice::write_text_atomic(out, context.subcircuit.text);
  std::cout << "prepared " << out.string() << " (" << context.subcircuit.devices.size() << " devices)\n";
  return 0;
}

int command_sweep(const Options& options) {
  Context context = open_context(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  kit::Edge edge = kit::parse_edge(options.get("edge"), "--edge");
  double slew = options.number("slew", "0.0966e-9");
  double load = options.number("load", "5e-15");

  auto plan = sweep_plan(context, corner, edge, slew, load);
  std::string template_text = spice::read_text("decks/meta_sweep.sp");
  spice::Runner runner(context.kit, "build/cache", !options.no_cache);
  fs::path run_dir = fs::path("build/runs") / context.cell.cell / corner.name / ("sweep_" + kit::edge_name(edge));

  // A slow corner can need more than the first window, so the sweep is run again with the window
  // its own line asks for. A window that still falls short after the last pass is an error.
  std::string deck;
  spice::RunResult result;
  meta::SweepResult sweep;
  double cpu_seconds = 0;
  int passes = 0;
  for (;;) {
    deck = meta::render_bench(plan, template_text);
    result = runner.run(deck, run_dir);
    cpu_seconds += result.cpu_seconds;
    ++passes;
    auto output = spice::parse_output(result.output, run_dir.string());
    sweep = meta::read_sweep(output, plan, run_dir.string());
    double needed = meta::window_needed(sweep, plan);
    if (needed <= plan.observe) break;
    if (passes >= kWindowPasses)
      throw std::runtime_error(run_dir.string() + ": after " + std::to_string(passes) + " passes the deepest offset still needs a " +
                               spice::exact(needed) + " s window, more than the " + spice::exact(plan.observe) + " s run");
    std::cout << context.cell.cell << " " << corner.name << " " << kit::edge_name(edge) << ": window "
              << plan.observe << " s is too short, running again with " << needed << " s\n";
    plan.observe = needed;
  }

  fs::path base = sweep_base(corner.name, context.cell.cell, edge);
  spice::write_text_atomic(base.string() + ".sp", deck);
  spice::write_text_atomic(base.string() + ".out", result.output);
  std::ostringstream sidecar;
  sidecar << "# Written by circuitsettle sweep\n"
          << "deck_sha256 = \"" << result.key << "\"\n"
          << "slew = " << spice::exact(slew) << "\nload = " << spice::exact(load) << "\n"
          << "observe = " << spice::exact(plan.observe) << "\n"
          << "passes = " << passes << "\n"
          << "transients = " << sweep.transients << "\n"
          << "cpu_seconds = " << spice::exact(cpu_seconds) << "\n"
          << "from_cache = " << (result.from_cache ? "true" : "false") << "\n";
  spice::write_text_atomic(base.string() + ".toml", sidecar.str());

  int usable = 0;
  for (const auto& timed : sweep.timed) usable += timed.usable;
  std::cout << std::setprecision(6) << context.cell.cell << " " << corner.name << " " << kit::edge_name(edge)
            << ": delta0 " << sweep.delta0 << " s, bracket " << sweep.bracket << " s, " << sweep.transients
            << " transients, " << usable << " usable timed points, "
            << (result.from_cache ? std::string("from cache") : std::to_string(cpu_seconds) + " s CPU")
            << "\n";
  return 0;
}

// A recorded sweep read back against the plan that made it
struct LoadedSweep {
  meta::BenchPlan plan;
  meta::SweepResult sweep;
  std::string key;
  int passes = 0;
  double cpu_seconds = 0;
};

LoadedSweep load_sweep(const Context& context, const kit::Corner& corner, kit::Edge edge) {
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
  loaded.plan = sweep_plan(context, corner, edge, *slew, *load);
  loaded.plan.observe = *observe;
  std::string deck = meta::render_bench(loaded.plan, spice::read_text("decks/meta_sweep.sp"));
  if (spice::Runner::key_of(deck) != *key)
    throw std::runtime_error(base.string() + ": the sweep was made from another deck; run sweep again");
  std::string out_path = base.string() + ".out";
  auto output = spice::parse_output(spice::read_text(out_path), out_path);
  loaded.sweep = meta::read_sweep(output, loaded.plan, out_path);
  return loaded;
}

int command_fit(const Options& options) {
  Context context = open_context(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));

  // a fit that fails must leave no model behind for playback or MTBF to read
  fs::path out = fs::path("models") / corner.name / (context.cell.cell + ".toml");
  fs::remove(out);

  meta::ModelFile model;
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

    auto fitted = meta::fit_edge(loaded.sweep, edge, context.cell.is_latch());
    model.edges.push_back(meta::record_from_fit(fitted, loaded.key, loaded.plan.observe));

    for (const auto& side : fitted.sides)
      std::cout << std::setprecision(6) << model.cell << " " << corner.name << " " << kit::edge_name(edge) << " "
                << meta::side_name(side.side) << ": tau " << side.band.tau << " s, tau_deep " << side.band.tau_deep
                << " s, band " << side.band.band_first << " to " << side.band.band_last << " s (" << side.band.points
                << " points), rms " << side.band.rms << " s, T0 " << side.t0 << " s\n";
    std::cout << model.cell << " " << corner.name << " " << kit::edge_name(edge) << ": delta0 " << fitted.delta0
              << " s, Tw " << fitted.tw << " s\n";
  }

  // the reader's checks run before the file is written, so a refused model never lands on disk
  std::string text = meta::format_model(model);
  meta::parse_model(text, out.string());
  spice::write_text_atomic(out, text);
  std::cout << "wrote " << out.string() << "\n";
  return 0;
}

int command_device_results(const Options&) {
  std::vector<device::CornerFits> corners;
  for (const auto& corner : kit::read_corners("corners.toml"))
    corners.push_back({corner.name, device::read_device_fits(fs::path("models") / corner.name / "devices.toml")});
  std::cout << device::format_device_results(corners);
  return 0;
}

int command_results(const Options& options) {
  auto kit = kit::open_kit(options.get("kit", "ihp-sg13g2"), options.optional("pdk-root"));
  auto corners = kit::read_corners("corners.toml");
  std::vector<std::string> cells;
  for (const auto& entry : fs::directory_iterator("cells"))
    if (entry.path().extension() == ".toml") cells.push_back(entry.path().stem().string());
  std::sort(cells.begin(), cells.end());

  std::vector<meta::ReportEdge> edges;
  std::vector<std::string> corner_order;
  for (const auto& corner : corners) {
    corner_order.push_back(corner.name);
    for (const auto& cell : cells) {
      Context context = open_context(kit, cell);
      fs::path model_path = fs::path("models") / corner.name / (cell + ".toml");
      std::optional<meta::ModelFile> model;
      std::string model_problem = "no model file " + model_path.string();
      if (fs::exists(model_path)) {
        try {
          model = meta::read_model(model_path);
        } catch (const std::exception& error) {
          model_problem = error.what();
        }
      }
      for (kit::Edge edge : {kit::Edge::rise, kit::Edge::fall}) {
        meta::ReportEdge row;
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
          for (auto side : {meta::Side::capture, meta::Side::miss}) row.ends.push_back(meta::side_end(loaded.sweep, side));
          row.model = meta::fit_edge(loaded.sweep, edge, context.cell.is_latch());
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
  std::cout << meta::format_report(edges, corner_order);
  return 0;
}

int command_playback(const Options& options) {
  std::string part = options.get("part");
  if (part != "balance" && part != "timing") throw std::runtime_error("--part must be balance or timing, got '" + part + "'");
  bool timing = part == "timing";
  Context context = open_context(options);
  auto bench = signoff_bench();
  const std::string& corner_name = bench.corner;
  const double vdd = bench.vdd;

  auto model = meta::read_model(fs::path("models") / corner_name / (context.cell.cell + ".toml"));
  if (std::fabs(model.vdd - vdd) > 1e-9 || std::fabs(model.temperature - bench.temperature) > 1e-9)
    throw std::runtime_error("the model of corner " + corner_name + " was made at another supply or temperature");
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, corner_name);

  std::vector<meta::BenchPlan> plans;
  std::vector<spice::RunJob> jobs;
  for (const auto& edge : model.edges) {
    auto plan = meta::playback_plan(context.kit, context.cell, corner, model, edge, vdd, bench.header, bench.netlist);
    plan.time_points = timing;
    jobs.push_back({meta::render_bench(plan, spice::read_text("decks/meta_sweep.sp")),
                    bench.work / ("playback_" + kit::edge_name(edge.edge))});
    plans.push_back(plan);
  }

  int parallel = static_cast<int>(options.number("jobs", "2"));
  spice::Runner runner(context.kit, bench.work / "cache", false);
  auto results = runner.run_all(jobs, parallel);

  meta::PlaybackFigures figures;
  for (std::size_t i = 0; i < results.size(); ++i) {
    std::string where = jobs[i].run_dir.string();
    auto output = spice::parse_output(results[i].output, where);
    auto played = meta::read_sweep(output, plans[i], where);
    meta::score_edge(model.edges[i], played, figures);
    std::cout << "# " << kit::edge_name(model.edges[i].edge) << ": delta0 model " << std::setprecision(17)
              << model.edges[i].delta0 << " s, played " << played.delta0 << " s, " << played.transients
              << " transients, " << std::setprecision(4) << results[i].cpu_seconds << " s CPU\n";
  }
  for (const auto& point : figures.detail)
    std::cout << "# " << kit::edge_name(point.edge) << " " << meta::side_name(point.side) << " Delta "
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

// Every size is fitted on its own, so the fits share out over the jobs with no order between them.
// The file is written in the order of the sweeps whatever the order the fits end in.
std::vector<device::DeviceFit> fit_in_parallel(const std::vector<device::DeviceSweep>& sweeps,
                                               const std::map<std::string, std::vector<device::BalanceBias>>& biases,
                                               int parallel) {
  std::vector<device::DeviceFit> fits(sweeps.size());
  std::vector<std::string> errors(sweeps.size());
  std::atomic<std::size_t> next{0};
  auto work = [&] {
    for (std::size_t i = next++; i < sweeps.size(); i = next++) {
      try {
        fits[i] = device::fit_device(sweeps[i], biases.at(sweeps[i].device.id));
      } catch (const std::exception& error) {
        errors[i] = error.what();
      }
    }
  };
  std::vector<std::thread> workers;
  for (int k = 1; k < std::max(parallel, 1); ++k) workers.emplace_back(work);
  work();
  for (auto& worker : workers) worker.join();
  for (const auto& error : errors)
    if (!error.empty()) throw std::runtime_error(error);
  return fits;
}

int command_devices(const Options& options) {
  auto kit = kit::open_kit(options.get("kit", "ihp-sg13g2"), options.optional("pdk-root"));
  auto cells = device::read_cells(kit, "cells");
  auto devices = device::collect_loop_devices(cells);

  if (options.list) {
    std::cout << std::left << std::setw(24) << "device" << std::setw(14) << "model" << std::setw(8) << "W (nm)"
              << std::setw(8) << "L (nm)" << std::setw(4) << "ng" << std::setw(13) << "transistors" << "cells\n";
    for (const auto& device : devices) {
      std::cout << std::setw(24) << device.id << std::setw(14) << device.model << std::setw(8)
                << std::lround(device.w * 1e9) << std::setw(8) << std::lround(device.l * 1e9) << std::setw(4)
                << device.fingers << std::setw(13) << device.instances.size();
      for (std::size_t i = 0; i < device.cells.size(); ++i) std::cout << (i ? " " : "") << device.cells[i];
      std::cout << "\n";
    }
    return 0;
  }

  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  int parallel = static_cast<int>(options.number("jobs", "1"));
  auto biases = device::balance_biases(devices, device::read_balance_points(cells, corner.name));
  const std::map<device::DeckKind, std::string> templates = {
      {device::DeckKind::iv, spice::read_text("decks/device_iv.sp")},
      {device::DeckKind::cv, spice::read_text("decks/device_cv.sp")}};

  // Two decks per device, IV first, in the order of the device list. Each size's grid gains a body
  // level wherever its balance window would otherwise have none.
  std::vector<device::SweepPlan> plans;
  std::vector<spice::RunJob> jobs;
  for (const auto& loop_device : devices) {
    plans.push_back(device::sweep_plan(kit, loop_device, corner));
    plans.back().body_levels = device::body_levels(biases.at(loop_device.id), corner.vdd / plans.back().steps);
    for (auto kind : {device::DeckKind::iv, device::DeckKind::cv})
      jobs.push_back({device::render_device_deck(plans.back(), kind, templates.at(kind)),
                      fs::path("build/runs/devices") / corner.name / loop_device.id / device::deck_kind_name(kind)});
  }
  spice::Runner runner(kit, "build/cache", !options.no_cache);
  auto results = runner.run_all(jobs, parallel);

  double total_cpu = 0;
  std::vector<device::DeviceSweep> sweeps;
  for (std::size_t i = 0; i < plans.size(); ++i) {
    const auto& iv = results[2 * i];
    const auto& cv = results[2 * i + 1];
    std::string iv_source = jobs[2 * i].run_dir.string();
    std::string cv_source = jobs[2 * i + 1].run_dir.string();
    auto sweep = device::read_device_sweep(plans[i], spice::parse_output(iv.output, iv_source),
                                           spice::parse_output(cv.output, cv_source), iv_source, cv_source);
    sweep.iv_key = iv.key;
    sweep.cv_key = cv.key;
    sweep.iv_cpu_seconds = iv.cpu_seconds;
    sweep.cv_cpu_seconds = cv.cpu_seconds;
    sweep.from_cache = iv.from_cache && cv.from_cache;

    fs::path out = fs::path("build/devices") / corner.name / (sweep.device.id + ".toml");
    std::string text = device::format_device_sweep(sweep);
    device::parse_device_sweep(text, out.string());
    spice::write_text_atomic(out, text);
    total_cpu += sweep.iv_cpu_seconds + sweep.cv_cpu_seconds;
    std::cout << std::setprecision(4) << sweep.device.id << " " << corner.name << ": " << sweep.points.size()
              << " points, IV " << sweep.iv_cpu_seconds << " s, CV " << sweep.cv_cpu_seconds << " s CPU"
              << (sweep.from_cache ? " (cached)" : "") << ", wrote " << out.string() << "\n";

    sweeps.push_back(std::move(sweep));
  }
  std::cout << std::setprecision(4) << devices.size() << " devices at " << corner.name << ": " << total_cpu
            << " s CPU in ngspice\n";

  // Both regions and both current paths of every device, then one file for the corner
  std::vector<device::DeviceFit> fits = fit_in_parallel(sweeps, biases, parallel);
  int failed = 0;
  double fit_cpu = 0;
  for (std::size_t i = 0; i < sweeps.size(); ++i) {
    const auto& sweep = sweeps[i];
    const auto& fit = fits[i];
    fit_cpu += fit.fit_cpu_seconds;
    fs::path folder = fs::path("build/devices") / corner.name;
    spice::write_text_atomic(folder / (fit.id + ".fit.csv"), device::format_fit_table(sweep, fit, device::FitRegion::strong));
    spice::write_text_atomic(folder / (fit.id + ".balance.fit.csv"),
                             device::format_fit_table(sweep, fit, device::FitRegion::balance));
    std::cout << std::setprecision(4) << fit.id << " " << corner.name << ": fit " << fit.fit_cpu_seconds
              << " s CPU, window " << fit.window_transistors << " transistors and " << fit.window_points << " points";
    for (auto region : device::kFitRegions)
      for (auto path : device::kCurrentPaths) {
        const auto& path_fit = fit.region(region).path(path);
        std::cout << "\n  " << device::fit_region_name(region) << " " << device::path_name(path) << ": ";
        if (path_fit.result.converged) {
          std::cout << path_fit.result.iterations << " steps over " << fit.region(region).points << " points, rms "
                    << path_fit.result.rms_error << ", worst " << path_fit.result.worst_error;
          if (!path_fit.result.held.empty()) {
            std::cout << ", held at zero:";
            for (const auto& name : path_fit.result.held) std::cout << " " << name;
          }
          if (path_fit.result.releases > 0) std::cout << ", " << path_fit.result.releases << " freed again";
        } else {
          std::cout << "FAILED (" << path_fit.result.reason << ")";
          ++failed;
        }
      }
    std::cout << "\n";
  }
  std::cout << std::setprecision(4) << devices.size() << " devices at " << corner.name << ": " << fit_cpu
            << " s CPU in the fits\n";
  fs::path model_file = fs::path(options.get("out", "models/" + corner.name + "/devices.toml"));
  std::string text = device::format_device_fits(corner.name, fits);
  spice::write_text_atomic(model_file, text);
  device::read_device_fits(model_file);
  // The file keeps a failed fit with its reason for a look, and the corner fails
  std::cout << "wrote " << model_file.string() << (failed ? ", with " + std::to_string(failed) + " failed fits" : "")
            << "\n";
  return failed ? 1 : 0;
}

int command_balance(const Options& options) {
  Context context = open_context(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  auto loops = smallsig::cell_loops(context.cell);
  if (!options.optional("loop").empty()) {
    auto loop = smallsig::parse_loop(options.get("loop"), "--loop");
    if (std::find(loops.begin(), loops.end(), loop) == loops.end())
      throw std::runtime_error(context.cell.cell + " has no " + options.get("loop") + " loop");
    loops = {loop};
  }

  spice::Runner runner(context.kit, "build/cache", !options.no_cache);
  int refused = smallsig::write_balance_points(context.kit, context.cell, corner, loops, runner, std::cout);
  if (refused) std::cerr << "balance: " << refused << " of " << loops.size() << " loops refused\n";
  return refused ? 1 : 0;
}

int command_pending(const Options& options) {
  std::string file = options.get("check");
  auto rows = flow::parse_pending(spice::read_text(file), file);
  int gates = 0;
  for (const auto& row : rows)
    if (flow::is_accuracy_gate(row.key)) {
      std::cerr << file << ":" << row.line << ": accuracy gate " << row.key << " may not wait on the pending list\n";
      ++gates;
    }
  std::cout << rows.size() << " pending rows, " << gates << " of them accuracy gates\n";
  return gates ? 1 : 0;
}

int command_psp_claims(const Options&) {
  psp::write_claims(std::cout);
  return 0;
}

int command_psp_benchmark(const Options& options) {
  double count = options.number("count", "100");
  if (!(count >= 1 && count <= 1e7) || count != std::floor(count))
    throw std::runtime_error("--count must be a whole number from 1 to 1e7, got " + options.get("count"));
  int passes = static_cast<int>(count);
  psp::write_benchmark(std::cout, psp::run_benchmark(passes), passes);
  return 0;
}

}  // namespace

int command_kick(const Options& options) {
  Context context = open_context(options);
  smallsig::kick_bench(context.kit, context.cell, smallsig::parse_loop(options.get("loop"), "--loop"), signoff_bench(),
                       std::cout);
  return 0;
}

int command_smallsig(const Options& options) {
  Context context = open_context(options);
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), options.get("corner"));
  smallsig::write_estimate(context.cell, context.subcircuit, corner, fs::path("models") / corner.name / "devices.toml",
                           std::cout);
  return 0;
}

int command_linear_kick(const Options& options) {
  Context context = open_context(options);
  auto bench = signoff_bench();
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), bench.corner);
  smallsig::linear_bench(context.kit, context.cell, smallsig::parse_loop(options.get("loop"), "--loop"),
                         options.get("device"), corner, fs::path("models") / corner.name / "devices.toml", bench,
                         std::cout);
  return 0;
}

int command_study(const Options&) {
  auto rows = study::collect_rows("cells", "corners.toml", "models");
  spice::write_text_atomic("build/study/study.csv", study::format_csv(rows));
  std::cout << study::format_study(rows);
  return 0;
}

int main(int argc, char** argv) {
  try {
    Options options = parse_options(argc, argv);
    if (options.command == "prepare") return command_prepare(options);
    if (options.command == "sweep") return command_sweep(options);
    if (options.command == "fit") return command_fit(options);
    if (options.command == "playback") return command_playback(options);
    if (options.command == "results") return command_results(options);
    if (options.command == "pending") return command_pending(options);
    if (options.command == "psp-claims") return command_psp_claims(options);
    if (options.command == "psp-benchmark") return command_psp_benchmark(options);
    if (options.command == "devices") return command_devices(options);
    if (options.command == "balance") return command_balance(options);
    if (options.command == "kick") return command_kick(options);
    if (options.command == "smallsig") return command_smallsig(options);
    if (options.command == "linear-kick") return command_linear_kick(options);
    if (options.command == "study") return command_study(options);
    if (options.command == "device-results") return command_device_results(options);
    if (options.command == "help" || options.command == "--help") {
      std::cout << kUsage;
      return 0;
    }
    throw std::runtime_error("unknown command " + options.command + "\n" + kUsage);
  } catch (const std::exception& error) {
    std::cerr << "circuitsettle: " << error.what() << "\n";
    return 2;
  }
}
