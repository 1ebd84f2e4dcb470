#include "flow/pending.h"
#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "meta/bench_setup.h"
#include "meta/fit.h"
#include "meta/model_file.h"
#include "meta/playback.h"
#include "meta/sweep.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <cstdlib>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

namespace fs = std::filesystem;
using namespace circuitsettle;

namespace {

const char* kUsage = R"(usage: circuitsettle COMMAND [options]

  prepare  --cell CELL                       copy the kit's subcircuit to build/netlists/CELL.sp
  sweep    --cell CELL --corner C --edge E    offset sweep of one data edge (rise or fall)
  fit      --cell CELL --corner C             fit both edges and write models/C/CELL.toml
  playback --cell CELL                        signoff bench: replay the model at $SIGNOFF_CORNER
  pending  --check FILE                       print the pending list, fail if an accuracy gate waits there

common options: --kit ihp-sg13g2  --pdk-root DIR  --slew S  --load F  --jobs N  --no-cache
)";

struct Options {
  std::string command;
  std::map<std::string, std::string> values;
  bool no_cache = false;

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
  static const std::set<std::string> known = {"cell", "corner", "edge", "kit", "pdk-root", "slew", "load", "jobs", "check"};
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "--no-cache") {
      options.no_cache = true;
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

struct Context {
  kit::Kit kit;
  kit::CellDescription cell;
  spice::Subcircuit subcircuit;
};

Context open_context(const Options& options) {
  Context context{kit::open_kit(options.get("kit", "ihp-sg13g2"), options.optional("pdk-root")), {}, {}};
  context.cell = kit::load_cell("cells", options.get("cell"));
  context.subcircuit = spice::read_subcircuit(context.kit.cell_library(), context.cell.cell);
  kit::check_against_netlist(context.cell, context.subcircuit);
  return context;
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
  std::string deck = meta::render_bench(plan, spice::read_text("decks/meta_sweep.sp"));
  spice::Runner runner(context.kit, "build/cache", !options.no_cache);
  fs::path run_dir = fs::path("build/runs") / context.cell.cell / corner.name / ("sweep_" + kit::edge_name(edge));
  auto result = runner.run(deck, run_dir);

  // read it once here so a bad result stops the flow at this stage
  auto output = spice::parse_output(result.output, run_dir.string());
  auto sweep = meta::read_sweep(output, plan, run_dir.string());

  fs::path base = sweep_base(corner.name, context.cell.cell, edge);
  spice::write_text_atomic(base.string() + ".sp", deck);
  spice::write_text_atomic(base.string() + ".out", result.output);
  std::ostringstream sidecar;
  sidecar << "# Written by circuitsettle sweep\n"
          << "deck_sha256 = \"" << result.key << "\"\n"
          << "slew = " << spice::exact(slew) << "\nload = " << spice::exact(load) << "\n"
          << "transients = " << sweep.transients << "\n"
          << "cpu_seconds = " << spice::exact(result.cpu_seconds) << "\n"
          << "from_cache = " << (result.from_cache ? "true" : "false") << "\n";
  spice::write_text_atomic(base.string() + ".toml", sidecar.str());

  int usable = 0;
  for (const auto& timed : sweep.timed) usable += timed.usable;
  std::cout << std::setprecision(6) << context.cell.cell << " " << corner.name << " " << kit::edge_name(edge)
            << ": delta0 " << sweep.delta0 << " s, bracket " << sweep.bracket << " s, " << sweep.transients
            << " transients, " << usable << " usable timed points, "
            << (result.from_cache ? std::string("from cache") : std::to_string(result.cpu_seconds) + " s CPU")
            << "\n";
  return 0;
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
  bool first = true;
  for (kit::Edge edge : {kit::Edge::rise, kit::Edge::fall}) {
    fs::path base = sweep_base(corner.name, context.cell.cell, edge);
    fs::path sidecar_path = base.string() + ".toml";
    if (!fs::exists(sidecar_path)) throw std::runtime_error("no sweep record " + sidecar_path.string());
    auto sidecar = toml::parse_file(sidecar_path.string());
    auto slew = sidecar["slew"].value<double>();
    auto load = sidecar["load"].value<double>();
    auto key = sidecar["deck_sha256"].value<std::string>();
    if (!slew || !load || !key) throw std::runtime_error(sidecar_path.string() + " lacks slew, load or deck_sha256");
    if (!first && (*slew != model.slew || *load != model.load))
      throw std::runtime_error("the rise and fall sweeps of " + model.cell + " used different slews or loads");
    model.slew = *slew;
    model.load = *load;
    first = false;

    auto plan = sweep_plan(context, corner, edge, *slew, *load);
    std::string deck = meta::render_bench(plan, spice::read_text("decks/meta_sweep.sp"));
    if (spice::Runner::key_of(deck) != *key)
      throw std::runtime_error(base.string() + ": the sweep was made from another deck; run sweep again");
    std::string out_path = base.string() + ".out";
    auto output = spice::parse_output(spice::read_text(out_path), out_path);
    auto sweep = meta::read_sweep(output, plan, out_path);
    auto fitted = meta::fit_edge(sweep, edge, context.cell.is_latch());
    model.edges.push_back(meta::record_from_fit(fitted, *key));

    for (const auto& side : fitted.sides)
      std::cout << std::setprecision(6) << model.cell << " " << corner.name << " " << kit::edge_name(edge) << " "
                << meta::side_name(side.side) << ": tau " << side.band.tau << " s, tau_deep " << side.band.tau_deep
                << " s, band " << side.band.band_first << " to " << side.band.band_last << " s (" << side.band.points
                << " points), rms " << side.band.rms << " s, T0 " << side.t0 << " s\n";
    std::cout << model.cell << " " << corner.name << " " << kit::edge_name(edge) << ": delta0 " << fitted.delta0
              << " s, Tw " << fitted.tw << " s\n";
  }
  spice::write_text_atomic(out, meta::format_model(model));
  meta::read_model(out);
  std::cout << "wrote " << out.string() << "\n";
  return 0;
}

int command_playback(const Options& options) {
  Context context = open_context(options);
  std::string corner_name = environment("SIGNOFF_CORNER");
  fs::path header = environment("SIGNOFF_HEADER");
  fs::path netlist = environment("SIGNOFF_NETLIST");
  fs::path work = environment("SIGNOFF_DIR");
  double vdd = parse_number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD");
  double temperature = parse_number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP");

  auto model = meta::read_model(fs::path("models") / corner_name / (context.cell.cell + ".toml"));
  if (std::fabs(model.vdd - vdd) > 1e-9 || std::fabs(model.temperature - temperature) > 1e-9)
    throw std::runtime_error("the model of corner " + corner_name + " was made at another supply or temperature");
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, corner_name);

  std::vector<meta::BenchPlan> plans;
  std::vector<spice::RunJob> jobs;
  for (const auto& edge : model.edges) {
    auto plan = meta::playback_plan(context.kit, context.cell, corner, model, edge, vdd, header, netlist);
    jobs.push_back({meta::render_bench(plan, spice::read_text("decks/meta_sweep.sp")),
                    work / ("playback_" + kit::edge_name(edge.edge))});
    plans.push_back(plan);
  }

  int parallel = static_cast<int>(options.number("jobs", "2"));
  spice::Runner runner(context.kit, work / "cache", false);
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

  std::cout << std::setprecision(6) << "worst_ratio = " << figures.worst_ratio << "\n"
            << "balance_error_ps = " << figures.balance_error_ps << "\n"
            << "points = " << figures.points << "\n";
  if (!figures.problems.empty()) {
    std::cerr << "playback: " << figures.problems.size() << " played-back points are unusable\n";
    return 1;
  }
  return 0;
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

}  // namespace

int main(int argc, char** argv) {
  try {
    Options options = parse_options(argc, argv);
    if (options.command == "prepare") return command_prepare(options);
    if (options.command == "sweep") return command_sweep(options);
    if (options.command == "fit") return command_fit(options);
    if (options.command == "playback") return command_playback(options);
    if (options.command == "pending") return command_pending(options);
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
