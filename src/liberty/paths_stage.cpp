#include "liberty/paths_stage.h"

#include "kit/corners.h"
#include "kit/liberty.h"
#include "liberty/mapping.h"
#include "liberty/pathcheck.h"
#include "liberty/sta_report.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"
#include "spice/runner.h"
#include "spice/stamp.h"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <set>

namespace circuitsettle::liberty {

namespace fs = std::filesystem;

namespace {

// A tool log with any warning or error line fails the step that reads it
void refuse_log_problems(const std::string& log_file, const std::string& tool) {
  if (!fs::is_regular_file(log_file)) throw MappingError("no " + tool + " log " + log_file);
  auto problems = log_problems(spice::read_text(log_file));
  if (problems.empty()) return;
  std::string text = log_file + ": " + tool + " reported " + std::to_string(problems.size()) + " warnings or errors:";
  for (const auto& line : problems) text += "\n  " + line;
  throw MappingError(text);
}

double header_number(const CellLibrary& library, const std::string& key, const std::string& where) {
  auto found = library.header.find(key);
  if (found == library.header.end()) throw PathError(where + ": the library header lacks " + key);
  return kit::parse_number(found->second, where + " " + key);
}

bool same_thresholds(const kit::Thresholds& a, const kit::Thresholds& b) {
  return a.input_rise == b.input_rise && a.input_fall == b.input_fall && a.output == b.output &&
         a.slew_lower == b.slew_lower && a.slew_upper == b.slew_upper && a.slew_derate == b.slew_derate;
}

}  // namespace

int command_mapcheck(const kit::Options& options) {
  std::string netlist_file = options.get("netlist");
  std::string liberty_file = options.get("liberty");
  double expected = options.number("flip-flops", "2");
  if (expected < 1 || expected != std::floor(expected)) throw MappingError("--flip-flops must be a whole number");
  refuse_log_problems(options.get("log"), "Yosys");

  auto library = load_cell_library(liberty_file);
  auto netlist = load_netlist(netlist_file);
  auto flip_flops = check_mapping(netlist, library, static_cast<int>(expected));

  std::set<std::string> cells;
  for (const auto& flip_flop : flip_flops) cells.insert(flip_flop.cell);
  std::cout << "mapcheck: " << netlist.module << " on " << library.name << ": " << flip_flops.size()
            << " flip-flops of the library, each with an active-low clear from an input port\n";
  for (const auto& flip_flop : flip_flops)
    std::cout << "  " << flip_flop.instance << " " << flip_flop.cell << " (clock " << flip_flop.clock_pin
              << (flip_flop.rising ? " rising" : " falling") << ", clear " << flip_flop.clear_pin << ")\n";
  std::cout << "flip_flops = " << flip_flops.size() << "\n";
  for (const auto& cell : cells) std::cout << "cell = " << cell << "\n";
  return 0;
}

int command_pathcheck(const kit::Options& options) {
  auto kit = kit::open_kit(options);
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), options.get("corner"));
  std::string liberty_file = options.get("liberty");
  refuse_log_problems(options.get("log"), "OpenSTA");
  auto netlist = load_netlist(options.get("netlist"));
  auto library = load_cell_library(liberty_file);
  auto report = read_sta_report(options.get("report"));
  auto paths = reported_paths(report, netlist);
  for (const auto& path : paths) check_path_load(path, netlist, library);

  // The library must be of this corner, with the kit header's thresholds
  auto thresholds = kit::thresholds_from_header(library.header, liberty_file);
  if (!same_thresholds(thresholds, kit::corner_thresholds(kit, corner)))
    throw PathError(liberty_file + ": thresholds or derate differ from the kit header of corner " + corner.name);
  if (std::fabs(header_number(library, "nom_voltage", liberty_file) - corner.vdd) > 1e-9 ||
      std::fabs(header_number(library, "nom_temperature", liberty_file) - corner.temperature) > 1e-9)
    throw PathError(liberty_file + ": nominal voltage or temperature is not that of corner " + corner.name);

  PathBench bench;
  bench.title = "circuitsettle path check " + netlist.module + " " + corner.name;
  const std::string models = "cornerMOSlv.lib";
  bench.stamp = spice::deck_stamp(kit.simulator(), kit.model_files(models));
  bench.header = ".lib " + models + " " + corner.section + "\n.temp " + spice::exact(corner.temperature) +
                 "\n.option seed=1\n.param vdd=" + spice::exact(corner.vdd);
  bench.vdd = corner.vdd;
  bench.thresholds = thresholds;
  bench.clock_slew = paths[0].clock_slew;
  bench.clock_edge = paths[0].clock_edge;
  bench.netlist = netlist;
  bench.launch = paths[0].launch;
  bench.launch_output_pin = paths[0].launch_output_pin;
  bench.net = paths[0].net;
  for (const auto& instance : netlist.instances) {
    if (bench.cells.count(instance.cell)) continue;
    auto context = kit::open_cell(kit, instance.cell);
    bench.cells[instance.cell] = context.cell;
    bench.subcircuits[instance.cell] = context.subcircuit;
  }

  std::string deck = render_path_deck(bench, spice::read_text("decks/path_check.sp"));
  spice::Runner runner(kit.simulator(), "build/cache", !options.no_cache);
  fs::path run_dir = fs::path("build/runs/paths") / corner.name / (netlist.module + "." + paths[0].launch_cell);
  auto result = runner.run(deck, run_dir);
  auto arrivals = read_path_output(spice::parse_output(result.output, run_dir.string()), bench, run_dir.string());

  const auto& worst = paths[0].arrival >= paths[1].arrival ? paths[0] : paths[1];
  std::cout << "pathcheck: " << netlist.module << " at " << corner.name << ", " << paths[0].launch << "/"
            << paths[0].launch_clock_pin << " (" << paths[0].launch_cell << ") through " << paths[0].launch_output_pin
            << " to " << paths[0].capture << "/" << paths[0].capture_pin << " (" << paths[0].capture_cell
            << "); OpenSTA's worst edge at the capture pin is " << kit::edge_name(worst.edge) << "\n";
  std::cout << "clock_slew = " << spice::exact(bench.clock_slew) << "\n";
  double worst_error = 0;
  bool passed = true;
  for (const auto& path : paths) {
    std::string edge = kit::edge_name(path.edge);
    double spice_arrival = arrivals.at(path.edge);
    double error = relative_error(path.arrival, spice_arrival);
    std::cout << "sta_setup_" << edge << " = " << spice::exact(path.setup) << "\n"
              << "sta_arrival_" << edge << " = " << spice::exact(path.arrival) << "\n"
              << "spice_arrival_" << edge << " = " << spice::exact(spice_arrival) << "\n"
              << "error_" << edge << " = " << spice::exact(error) << "\n";
    if (std::fabs(error) > std::fabs(worst_error)) worst_error = error;
    passed = passed && within_path_limit(error);
  }
  std::cout << "worst_error = " << spice::exact(worst_error) << "\n"
            << "limit = " << spice::exact(kPathLimit) << "\n"
            << "cpu_seconds = " << spice::exact(result.cpu_seconds) << "\n"
            << "from_cache = " << (result.from_cache ? 1 : 0) << "\n";
  if (!passed) {
    std::cerr << "pathcheck: " << netlist.module << " at " << corner.name << " misses the " << kPathLimit * 100
              << " % limit of the specification\n";
    return 1;
  }
  return 0;
}

}  // namespace circuitsettle::liberty
