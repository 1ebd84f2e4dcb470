#include "device/stage.h"

#include "device/balance_bias.h"
#include "device/devices.h"
#include "device/psp_fit.h"
#include "device/sweep.h"
#include "kit/corners.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/runner.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <thread>

namespace circuitsettle::device {

namespace fs = std::filesystem;

namespace {

// Every size is fitted on its own, so the fits share out over the jobs with no order between them.
// The file is written in the order of the sweeps whatever the order the fits end in.
std::vector<DeviceFit> fit_in_parallel(const std::vector<DeviceSweep>& sweeps,
                                               const std::map<std::string, std::vector<BalanceBias>>& biases,
                                               int parallel) {
  std::vector<DeviceFit> fits(sweeps.size());
  std::vector<std::string> errors(sweeps.size());
  std::atomic<std::size_t> next{0};
  auto work = [&] {
    for (std::size_t i = next++; i < sweeps.size(); i = next++) {
      try {
        fits[i] = fit_device(sweeps[i], biases.at(sweeps[i].device.id));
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

}  // namespace

int command_devices(const kit::Options& options) {
  auto kit = kit::open_kit(options);
  auto cells = read_cells(kit, "cells");
  auto devices = collect_loop_devices(cells);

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
  auto biases = balance_biases(devices, read_balance_points(cells, corner.name));
  const std::map<DeckKind, std::string> templates = {
      {DeckKind::iv, spice::read_text("decks/device_iv.sp")},
      {DeckKind::cv, spice::read_text("decks/device_cv.sp")}};

  // Two decks per device, IV first, in the order of the device list. Each size's grid gains a body
  // level wherever its balance window would otherwise have none.
  std::vector<SweepPlan> plans;
  std::vector<spice::RunJob> jobs;
  for (const auto& loop_device : devices) {
    plans.push_back(sweep_plan(kit, loop_device, corner));
    plans.back().body_levels = body_levels(biases.at(loop_device.id), corner.vdd / plans.back().steps);
    for (auto kind : {DeckKind::iv, DeckKind::cv})
      jobs.push_back({render_device_deck(plans.back(), kind, templates.at(kind)),
                      fs::path("build/runs/devices") / corner.name / loop_device.id / deck_kind_name(kind)});
  }
  spice::Runner runner(kit.simulator(), "build/cache", !options.no_cache);
  auto results = runner.run_all(jobs, parallel);

  double total_cpu = 0;
  std::vector<DeviceSweep> sweeps;
  for (std::size_t i = 0; i < plans.size(); ++i) {
    const auto& iv = results[2 * i];
    const auto& cv = results[2 * i + 1];
    std::string iv_source = jobs[2 * i].run_dir.string();
    std::string cv_source = jobs[2 * i + 1].run_dir.string();
    auto sweep = read_device_sweep(plans[i], spice::parse_output(iv.output, iv_source),
                                           spice::parse_output(cv.output, cv_source), iv_source, cv_source);
    sweep.iv_key = iv.key;
    sweep.cv_key = cv.key;
    sweep.iv_cpu_seconds = iv.cpu_seconds;
    sweep.cv_cpu_seconds = cv.cpu_seconds;
    sweep.from_cache = iv.from_cache && cv.from_cache;

    fs::path out = fs::path("build/devices") / corner.name / (sweep.device.id + ".toml");
    std::string text = format_device_sweep(sweep);
    parse_device_sweep(text, out.string());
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
  std::vector<DeviceFit> fits = fit_in_parallel(sweeps, biases, parallel);
  int failed = 0;
  double fit_cpu = 0;
  for (std::size_t i = 0; i < sweeps.size(); ++i) {
    const auto& sweep = sweeps[i];
    const auto& fit = fits[i];
    fit_cpu += fit.fit_cpu_seconds;
    fs::path folder = fs::path("build/devices") / corner.name;
    spice::write_text_atomic(folder / (fit.id + ".fit.csv"), format_fit_table(sweep, fit, FitRegion::strong));
    spice::write_text_atomic(folder / (fit.id + ".balance.fit.csv"),
                             format_fit_table(sweep, fit, FitRegion::balance));
    std::cout << std::setprecision(4) << fit.id << " " << corner.name << ": fit " << fit.fit_cpu_seconds
              << " s CPU, window " << fit.window_transistors << " transistors and " << fit.window_points << " points";
    for (auto region : kFitRegions)
      for (auto path : kCurrentPaths) {
        const auto& path_fit = fit.region(region).path(path);
        std::cout << "\n  " << fit_region_name(region) << " " << path_name(path) << ": ";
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
  std::string text = format_device_fits(corner.name, fits);
  spice::write_text_atomic(model_file, text);
  read_device_fits(model_file);
  // The file keeps a failed fit with its reason for a look, and the corner fails
  std::cout << "wrote " << model_file.string() << (failed ? ", with " + std::to_string(failed) + " failed fits" : "")
            << "\n";
  return failed ? 1 : 0;
}

int command_device_results(const kit::Options&) {
  std::vector<CornerFits> corners;
  for (const auto& corner : kit::read_corners("corners.toml"))
    corners.push_back({corner.name, read_device_fits(fs::path("models") / corner.name / "devices.toml")});
  std::cout << format_device_results(corners);
  return 0;
}

}  // namespace circuitsettle::device
