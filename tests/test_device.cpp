#include "device/devices.h"
#include "device/fit.h"
#include "device/psp_fit.h"
#include "device/sweep.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <mutex>
#include <unistd.h>

using namespace circuitsettle;
using namespace circuitsettle::device;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

// Kit sweeps shared by the tests below
struct KitRun {
  SweepPlan plan;
  std::string iv_output, cv_output;
  DeviceSweep sweep;
};

const KitRun& kit_run(const std::string& id) {
  static std::mutex guard;
  static std::map<std::string, KitRun> runs;
  std::lock_guard<std::mutex> lock(guard);
  if (runs.count(id)) return runs.at(id);

  auto kit = kit::open_kit("ihp-sg13g2");
  auto devices = collect_loop_devices(read_cells(kit, kRoot / "cells"));
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
  KitRun run;
  run.plan = sweep_plan(kit, find_device(devices, id), corner);
  // ctest runs each test in its own process, several at once, so every process runs in its own
  // folder and they share a cache
  fs::path dir = kRoot / "build/test_scratch/device" / (id + "_" + std::to_string(::getpid()));
  spice::Runner runner(kit, kRoot / "build/test_scratch/device_cache");
  run.iv_output = runner
                      .run(render_device_deck(run.plan, DeckKind::iv, spice::read_text(kRoot / "decks/device_iv.sp")),
                           dir / "iv")
                      .output;
  run.cv_output = runner
                      .run(render_device_deck(run.plan, DeckKind::cv, spice::read_text(kRoot / "decks/device_cv.sp")),
                           dir / "cv")
                      .output;
  fs::remove_all(dir);
  run.sweep = read_device_sweep(run.plan, spice::parse_output(run.iv_output, "iv"),
                                spice::parse_output(run.cv_output, "cv"), "iv", "cv");
  return runs.emplace(id, run).first->second;
}

DeviceSweep read_outputs(const KitRun& run, const std::string& iv, const std::string& cv) {
  return read_device_sweep(run.plan, spice::parse_output(iv, "iv"), spice::parse_output(cv, "cv"), "iv", "cv");
}

// Replaces the value of the first line "name = ..." after the marker
std::string replace_value(std::string text, const std::string& marker, const std::string& name, const std::string& value) {
  std::size_t at = text.find(name + " = ", text.find(marker));
  std::size_t end = text.find('\n', at);
  return text.replace(at, end - at, name + " = " + value);
}

// An EKV-style interpolation with a specific current, threshold, slope factor and mobility reduction
double toy_current(const std::vector<double>& p, const SweepPoint& point) {
  const double thermal = 0.025852;
  double vgs = point.vg - point.vs, vds = point.vd - point.vs;
  double forward = std::log1p(std::exp((vgs - p[1]) / (2 * p[2] * thermal)));
  double reverse = std::log1p(std::exp((vgs - p[1] - p[2] * vds) / (2 * p[2] * thermal)));
  return p[0] * (forward * forward - reverse * reverse) / (1 + p[3] * vgs);
}

const std::vector<double> kToyTruth = {2e-6, 0.45, 1.3, 0.5};

std::vector<SweepPoint> toy_points() {
  std::vector<SweepPoint> points;
  for (double vd : {0.05, 0.6, 1.2})
    for (int k = 0; k <= 48; ++k) {
      SweepPoint point;
      point.vg = 0.025 * k;
      point.vd = vd;
      point.op.vth = 0.45;
      point.id = toy_current(kToyTruth, point);
      points.push_back(point);
    }
  return points;
}

std::vector<FitParameter> toy_start() {
  return {{"specific_current", 1e-6, true, false},
          {"threshold", 0.3, false, false},
          {"slope", 1.5, true, false},
          {"mobility_reduction", 0.2, true, false}};
}

SweepPoint at_overdrive(double value) {
  SweepPoint point;
  point.vg = 0.5;
  point.op.vth = 0.5 - value;
  return point;
}

}  // namespace

// Device list

TEST(DeviceList, NineLoopSizesOfTheKitCells) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto devices = collect_loop_devices(read_cells(kit, kRoot / "cells"));
  const std::vector<std::string> all = {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
                                        "sg13g2_sdfbbp_1"};
  const std::vector<std::string> flops_and_latches = {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_dlhq_1",
                                                      "sg13g2_dllrq_1"};
  const std::map<std::string, std::vector<std::string>> expected = {
      {"nmos_w420n_l130n", all},
      {"nmos_w550n_l130n", {"sg13g2_sdfbbp_1"}},
      {"nmos_w640n_l130n", {"sg13g2_dllrq_1"}},
      {"nmos_w740n_l130n", flops_and_latches},
      {"pmos_w1000n_l130n", flops_and_latches},
      {"pmos_w1120n_l130n", {"sg13g2_dlhq_1", "sg13g2_dllrq_1"}},
      {"pmos_w420n_l130n", all},
      {"pmos_w640n_l130n", {"sg13g2_sdfbbp_1"}},
      {"pmos_w840n_l130n", {"sg13g2_sdfbbp_1"}},
  };
  ASSERT_EQ(devices.size(), expected.size());
  for (const auto& device : devices) {
    ASSERT_TRUE(expected.count(device.id)) << device.id;
    EXPECT_EQ(device.cells, expected.at(device.id)) << device.id;
    EXPECT_EQ(device.model, device.channel == Channel::n ? "sg13_lv_nmos" : "sg13_lv_pmos");
    EXPECT_DOUBLE_EQ(device.l, 130e-9);
  }
  EXPECT_DOUBLE_EQ(find_device(devices, "pmos_w1120n_l130n").w, 1.12e-6);
  EXPECT_THROW(find_device(devices, "nmos_w100n_l130n"), DeviceError);
}

namespace {

std::vector<LoopDevice> devices_of(const std::string& body) {
  std::string library = ".subckt cell A Z VDD VSS\n" + body + ".ends\n";
  CellNetlist cell;
  cell.description.cell = "cell";
  cell.description.loop_nets = {"x", "y"};
  cell.subcircuit = spice::parse_subcircuit(library, "cell", "made-up library");
  return collect_loop_devices({cell});
}

const std::string kDiffusion = " ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06";

}  // namespace

TEST(DeviceList, KeepsOnlyTransistorsOnTheLoop) {
  auto devices = devices_of("XN1 x A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n" +
                            "XN2 Z A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1" + kDiffusion + "\n" +
                            "XP1 y x VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1" + kDiffusion + "\n");
  ASSERT_EQ(devices.size(), 2u);
  EXPECT_EQ(devices[0].id, "nmos_w420n_l130n");
  EXPECT_EQ(devices[1].id, "pmos_w1000n_l130n");
  EXPECT_EQ(devices[1].polarity(), -1);
  EXPECT_EQ(devices[0].instance_line(), "ad=1.428e-13 as=1.428e-13 l=130.00n m=1 ng=1 pd=1.52e-06 ps=1.52e-06 w=420.00n");
}

TEST(DeviceList, RefusesWhatItCannotSweep) {
  const std::string nmos = "XN1 x A VSS VSS sg13_lv_nmos w=420.00n l=130.00n";
  EXPECT_THROW(devices_of(nmos + " ng=2 m=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=2" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of("XN1 x A VSS VSS sg13_hv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=1 nrd=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=1" + kDiffusion + "\n" +
                          "XN2 y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1 ad=2e-13 as=1.428e-13 pd=1.52e-06 "
                          "ps=1.52e-06\n"),
               DeviceError);
  EXPECT_THROW(devices_of("XN1 Z A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of("XN1 x A VSS VSS sg13_lv_nmos w=420.5n l=130.00n ng=1 m=1" + kDiffusion + "\n"), DeviceError);
}

TEST(DeviceList, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(spice_number("420.00n", "t"), 420e-9);
  EXPECT_DOUBLE_EQ(spice_number("1.12u", "t"), 1.12e-6);
  EXPECT_DOUBLE_EQ(spice_number("1.428e-13", "t"), 1.428e-13);
  EXPECT_DOUBLE_EQ(spice_number("2Meg", "t"), 2e6);
  EXPECT_THROW(spice_number("", "t"), DeviceError);
  EXPECT_THROW(spice_number("u1", "t"), DeviceError);
  EXPECT_THROW(spice_number("1.2x", "t"), DeviceError);
}

// Decks and their output

TEST(DeviceSweep, PlanCoversTheGridAtEveryCorner) {
  auto corners = kit::read_corners(kRoot / "corners.toml");
  LoopDevice device;
  device.id = "pmos_w420n_l130n";
  device.model = "sg13_lv_pmos";
  device.channel = Channel::p;
  device.parameters = {{"w", "420.00n"}, {"l", "130.00n"}};
  auto plan = sweep_plan(device, kit::find_corner(corners, "ss"), "stamp");
  EXPECT_EQ(plan.curves().size(), 16u);
  EXPECT_EQ(plan.points(), 16 * 49);
  EXPECT_EQ(plan.drain_levels, (std::vector<double>{0.05, 0.54, 1.08}));
  EXPECT_DOUBLE_EQ(plan.gate_levels.front(), 0.36);
  EXPECT_DOUBLE_EQ(plan.gate_levels.back(), 1.08);
  std::string deck = render_device_deck(plan, DeckKind::iv, spice::read_text(kRoot / "decks/device_iv.sp"));
  EXPECT_NE(deck.find("foreach body 0 0.59999999999999998\n"), std::string::npos);
  EXPECT_NE(deck.find("dc vg 0 -1.0800000000000001 -0.022500000000000003"), std::string::npos);
  EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_ss\n.temp 125\n.option seed=1"), std::string::npos);
  EXPECT_NE(deck.find("set num_threads=1"), std::string::npos);
  std::string cv = render_device_deck(plan, DeckKind::cv, spice::read_text(kRoot / "decks/device_cv.sp"));
  EXPECT_NE(cv.find("@n.x1.nsg13_lv_pmos[cgsol]"), std::string::npos);
}

TEST(DeviceSweep, KitSweepReadsBack) {
  const auto& run = kit_run("nmos_w740n_l130n");
  const auto& sweep = run.sweep;
  ASSERT_EQ(sweep.points.size(), 784u);
  // The transfer curve at Vds = VDD ends at the strongest bias, with a current of some 100 uA
  const auto& strong = sweep.points[3 * 49 - 1];
  EXPECT_NEAR(strong.vg, 1.2, 1e-12);
  EXPECT_NEAR(strong.vd, 1.2, 1e-12);
  EXPECT_GT(strong.id, 1e-4);
  EXPECT_LT(strong.id, 1e-3);
  EXPECT_GT(strong.op.cgg, 0);
  EXPECT_GT(strong.op.cgsol, 0);
  EXPECT_GT(strong.op.cjd, 0);
  EXPECT_GT(strong.op.vth, 0.2);
  // reverse body bias raises the threshold
  EXPECT_GT(sweep.points[8 * 49].op.vth, sweep.points[0].op.vth);
  EXPECT_NEAR(sweep.points[8 * 49].vb, -0.6, 1e-12);

  auto round_trip = parse_device_sweep(format_device_sweep(sweep), "round trip");
  ASSERT_EQ(round_trip.points.size(), sweep.points.size());
  EXPECT_EQ(round_trip.points[100].id, sweep.points[100].id);
  EXPECT_EQ(round_trip.points[100].op.cjs, sweep.points[100].op.cjs);
  EXPECT_EQ(round_trip.curves.size(), 16u);
  EXPECT_EQ(round_trip.device.cells, sweep.device.cells);
}

TEST(DeviceSweep, GarbledOutputFails) {
  const auto& run = kit_run("nmos_w740n_l130n");
  EXPECT_THROW(read_outputs(run, replace_value(run.iv_output, "point = 100\n", "id", "1.2.3e-05"), run.cv_output),
               spice::OutputError);
  EXPECT_THROW(read_outputs(run, replace_value(run.iv_output, "point = 100\n", "id", ""), run.cv_output),
               spice::OutputError);
  EXPECT_THROW(read_outputs(run, run.iv_output, replace_value(run.cv_output, "point = 7\n", "cgdol", "nan")),
               spice::OutputError);
  // a renamed value leaves the point without its current
  std::string renamed = run.iv_output;
  std::size_t at = renamed.find("id = ", renamed.find("point = 100\n"));
  renamed.replace(at, 2, "ix");
  EXPECT_THROW(read_outputs(run, renamed, run.cv_output), spice::OutputError);
  // an error line inside a point
  std::string failed = run.iv_output;
  failed.insert(failed.find("point_end = 5\n"), "doAnalyses: TRAN:  Timestep too small\n");
  EXPECT_THROW(read_outputs(run, failed, run.cv_output), spice::OutputError);
  // the same point voltages must come back from both decks
  EXPECT_THROW(read_outputs(run, run.iv_output, replace_value(run.cv_output, "point = 7\n", "vg", "0.2")),
               spice::OutputError);
}

TEST(DeviceSweep, TruncatedOutputFails) {
  const auto& run = kit_run("nmos_w740n_l130n");
  // inside a point, between two points, and empty
  std::string inside = run.iv_output.substr(0, run.iv_output.find("vb = ", run.iv_output.find("point = 400\n")));
  std::string between = run.iv_output.substr(0, run.iv_output.find("point = 400\n"));
  EXPECT_THROW(read_outputs(run, inside, run.cv_output), spice::OutputError);
  EXPECT_THROW(read_outputs(run, between, run.cv_output), spice::OutputError);
  EXPECT_THROW(read_outputs(run, run.iv_output, ""), spice::OutputError);
  // every point present but the closing lines lost
  std::string unclosed = run.cv_output.substr(0, run.cv_output.find("points = "));
  EXPECT_THROW(read_outputs(run, run.iv_output, unclosed), spice::OutputError);
}

// A second simulation of the same instance, an operating point at one grid bias, must give the
// sweep's drain current. Swapped drain and source or a factor of 2 would be far outside 1e-5.
TEST(DeviceSweep, CurrentMatchesASeparateOperatingPoint) {
  auto kit = kit::open_kit("ihp-sg13g2");
  for (const std::string id : {"nmos_w740n_l130n", "pmos_w1000n_l130n"}) {
    const auto& run = kit_run(id);
    double sign = run.plan.device.polarity();
    // transfer curve at Vds = VDD/2 with reverse body bias, Vgs = 0.8 V (index 32)
    const auto& point = run.sweep.points[8 * 49 + 49 + 32];
    ASSERT_NEAR(point.vg, sign * 0.8, 1e-12) << id;
    ASSERT_NEAR(point.vd, sign * 0.6, 1e-12) << id;
    ASSERT_NEAR(point.vb, -sign * 0.6, 1e-12) << id;

    std::string deck = "* circuitsettle operating point check\n" + run.plan.header +
                       "\n.option reltol=1e-6 abstol=1e-15\n"
                       "vd d 0 " + spice::exact(point.vd) + "\nvg g 0 " + spice::exact(point.vg) +
                       "\nvs s 0 0\nvb b 0 " + spice::exact(point.vb) + "\nx1 d g s b " + run.plan.device.model + " " +
                       run.plan.device.instance_line() +
                       "\n.control\nset num_threads=1\nset numdgt=17\nop\nlet id = -i(vd)\nprint id\nquit 0\n.endc\n.end\n";
    spice::Runner runner(kit, kRoot / "build/test_scratch/device_cache", false);
    fs::path dir = kRoot / "build/test_scratch/device" / ("op_" + id + "_" + std::to_string(::getpid()));
    auto result = runner.run(deck, dir);
    fs::remove_all(dir);
    double id_op = spice::parse_output(result.output, "op").at("id");
    EXPECT_NEAR(point.id, id_op, 1e-5 * std::fabs(id_op)) << id;
    EXPECT_GT(sign * id_op, 1e-6) << id;
  }
}

// Fitter

TEST(DeviceFit, RecoversToyParametersFromAnotherStart) {
  auto points = toy_points();
  // the second start has the slope factor at 1, whose logarithm is zero
  for (const auto& start : {toy_start(), std::vector<FitParameter>{{"specific_current", 1e-5, true, false},
                                                                     {"threshold", 0.2, false, false},
                                                                     {"slope", 1.0, true, false},
                                                                     {"mobility_reduction", 0.05, true, false}}}) {
    auto result = fit_currents(points, start, toy_current);
    ASSERT_TRUE(result.converged) << result.reason;
    for (std::size_t i = 0; i < kToyTruth.size(); ++i)
      EXPECT_NEAR(result.parameters[i], kToyTruth[i], 1e-3 * std::fabs(kToyTruth[i])) << result.names[i];
    EXPECT_LT(result.worst_error, 1e-6);
    EXPECT_GT(result.iterations, 1);
  }
}

TEST(DeviceFit, ParameterRunningOffFails) {
  // With MINPACK's own first step the mobility reduction of this start falls to about 1e-68
  FitOptions options;
  options.step_bound = 100;
  auto result = fit_currents(toy_points(), toy_start(), toy_current, options);
  EXPECT_FALSE(result.converged);
  EXPECT_TRUE(result.parameters.empty());
  EXPECT_NE(result.reason.find("mobility_reduction ran off"), std::string::npos) << result.reason;
}

namespace {

// Currents of 1 mA/V times (Vgs + 0.1 V), which a single scale fits exactly
double scale_current(const std::vector<double>& p, const SweepPoint& point) { return p[0] * (point.vg + 0.1); }

std::vector<SweepPoint> scale_points() {
  std::vector<SweepPoint> points;
  for (int k = 0; k <= 10; ++k) {
    SweepPoint point;
    point.vg = 0.1 * k;
    point.id = scale_current({1e-3}, point);
    points.push_back(point);
  }
  return points;
}

}  // namespace

// A scale that the data put a factor of 1e12 times 1.01 from its start runs off, one 0.99 times
// that factor away does not
TEST(DeviceFit, RunOffLimitJustPastFails) {
  auto points = scale_points();
  FitOptions options;
  options.step_bound = 100;
  for (double factor : {0.99, 1.01}) {
    double start = 1e-3 * factor * kRunOffFactor;
    auto result = fit_currents(points, {{"scale", start, true, false}}, scale_current, options);
    if (factor < 1) {
      ASSERT_TRUE(result.converged) << result.reason;
      EXPECT_NEAR(result.parameters[0], 1e-3, 1e-9);
    } else {
      EXPECT_FALSE(result.converged);
      EXPECT_NE(result.reason.find("scale ran off"), std::string::npos) << result.reason;
    }
  }
}

// From 1e12 below, the model's current changes by less than rounding of the relative error, so
// the Jacobian is zero and the fit would stop at its start
TEST(DeviceFit, ParameterWithoutEffectFails) {
  auto points = scale_points();
  auto result = fit_currents(points, {{"scale", 1e-15, true, false}}, scale_current);
  EXPECT_FALSE(result.converged);
  EXPECT_NE(result.reason.find("scale has no effect"), std::string::npos) << result.reason;
  EXPECT_TRUE(result.parameters.empty());
}

TEST(DeviceFit, FixedParameterStaysAtItsStart) {
  auto start = toy_start();
  start[3] = {"mobility_reduction", 0.5, true, true};
  auto result = fit_currents(toy_points(), start, toy_current);
  ASSERT_TRUE(result.converged) << result.reason;
  EXPECT_EQ(result.parameters[3], 0.5);
  EXPECT_NEAR(result.parameters[1], 0.45, 1e-3 * 0.45);
}

TEST(DeviceFit, IterationLimitJustPastFails) {
  auto points = toy_points();
  auto free_run = fit_currents(points, toy_start(), toy_current);
  ASSERT_TRUE(free_run.converged) << free_run.reason;
  int needed = free_run.iterations;

  FitOptions options;
  options.max_iterations = needed;
  auto enough = fit_currents(points, toy_start(), toy_current, options);
  EXPECT_TRUE(enough.converged) << enough.reason;
  EXPECT_EQ(enough.parameters, free_run.parameters);

  options.max_iterations = needed - 1;
  auto short_run = fit_currents(points, toy_start(), toy_current, options);
  EXPECT_FALSE(short_run.converged);
  EXPECT_TRUE(short_run.parameters.empty());
  EXPECT_NE(short_run.reason.find("iteration limit"), std::string::npos) << short_run.reason;
}

TEST(DeviceFit, EvaluationLimitFails) {
  FitOptions options;
  options.max_evaluations = 5;
  auto result = fit_currents(toy_points(), toy_start(), toy_current, options);
  EXPECT_FALSE(result.converged);
  EXPECT_TRUE(result.parameters.empty());
}

TEST(DeviceFit, RefusesBadInputs) {
  auto points = toy_points();
  auto start = toy_start();
  start[0].start = 0;
  EXPECT_THROW(fit_currents(points, start, toy_current), std::invalid_argument);
  auto fixed = toy_start();
  for (auto& p : fixed) p.fixed = true;
  EXPECT_THROW(fit_currents(points, fixed, toy_current), std::invalid_argument);
  EXPECT_THROW(fit_currents({}, toy_start(), toy_current), std::invalid_argument);

  auto not_finite = [](const std::vector<double>&, const SweepPoint&) { return std::nan(""); };
  auto result = fit_currents(points, toy_start(), not_finite);
  EXPECT_FALSE(result.converged);
  EXPECT_TRUE(result.parameters.empty());
}

TEST(DeviceFit, RelativeErrorUsesTheFloor) {
  EXPECT_NEAR(relative_error(1.1e-6, 1e-6, kCurrentFloor), 0.1, 1e-12);
  EXPECT_NEAR(relative_error(-1.1e-6, -1e-6, kCurrentFloor), -0.1, 1e-12);
  EXPECT_NEAR(relative_error(2e-13, 1e-13, kCurrentFloor), 0.1, 1e-12);
  EXPECT_NEAR(relative_error(1e-13, 2e-13, kCurrentFloor), -0.1, 1e-12);
}

// Regions

TEST(DeviceRegions, BoundsJustPastEachSide) {
  EXPECT_EQ(classify_overdrive(-0.1 - 1e-9), Region::subthreshold);
  EXPECT_EQ(classify_overdrive(-0.1 + 1e-9), Region::moderate);
  EXPECT_EQ(classify_overdrive(0.2 - 1e-9), Region::moderate);
  EXPECT_EQ(classify_overdrive(0.2 + 1e-9), Region::strong);
  EXPECT_EQ(classify_overdrive(-0.1), Region::moderate);
  EXPECT_EQ(classify_overdrive(0.2), Region::moderate);

  SweepPoint pmos;
  pmos.vg = -0.8;
  pmos.op.vth = 0.45;
  EXPECT_NEAR(overdrive(pmos, Channel::p), 0.35, 1e-12);
  EXPECT_NEAR(overdrive(pmos, Channel::n), -1.25, 1e-12);
}

TEST(DeviceRegions, WorstErrorInEitherOrder) {
  std::vector<SweepPoint> points = {at_overdrive(-0.3), at_overdrive(-0.2), at_overdrive(0.5), at_overdrive(0.6)};
  for (auto& p : points) p.id = 1e-6;
  for (bool swapped : {false, true}) {
    std::vector<double> model = {1.1e-6, 1.3e-6, 0.98e-6, 1.01e-6};
    if (swapped) {
      std::swap(model[0], model[1]);
      std::swap(model[2], model[3]);
    }
    auto errors = region_errors(points, Channel::n, model);
    const auto& sub = errors[static_cast<std::size_t>(Region::subthreshold)];
    const auto& strong = errors[static_cast<std::size_t>(Region::strong)];
    const auto& moderate = errors[static_cast<std::size_t>(Region::moderate)];
    EXPECT_EQ(sub.points, 2);
    EXPECT_NEAR(sub.worst, 0.3, 1e-12);
    EXPECT_EQ(sub.worst_point, swapped ? 0 : 1);
    EXPECT_NEAR(sub.rms, std::sqrt((0.01 + 0.09) / 2), 1e-12);
    EXPECT_NEAR(strong.worst, 0.02, 1e-12);
    EXPECT_EQ(strong.worst_point, swapped ? 3 : 2);
    EXPECT_EQ(moderate.points, 0);
    EXPECT_EQ(moderate.worst_point, -1);
  }
  EXPECT_THROW(region_errors(points, Channel::n, {1e-6}), std::invalid_argument);
}

// Extrinsic capacitance

TEST(DeviceCapacitance, RecoversMadeUpConstants) {
  auto intrinsic = [](const SweepPoint& p) {
    IntrinsicCapacitance c;
    c.cgs = 3e-16 * (1 + p.vg);
    c.cgd = 1e-16 * (1 + p.vd);
    c.cbs = 2e-17 * (1 + p.vg * p.vd);
    c.cbd = 1e-17 * (2 - p.vd);
    return c;
  };
  std::vector<SweepPoint> points;
  for (int k = 0; k < 5; ++k) {
    SweepPoint p;
    p.vg = 0.3 * k;
    p.vd = 1.2 - 0.2 * k;
    auto c = intrinsic(p);
    // the kit splits each total its own way; only the sum counts
    p.op.cgs = 0.5 * c.cgs;
    p.op.cgsol = 0.5 * c.cgs + 4.7e-16;
    p.op.cgd = c.cgd;
    p.op.cgdol = 4.5e-16;
    p.op.cbs = c.cbs;
    p.op.cjs = 3.1e-16;
    p.op.cbd = c.cbd - 1e-18;
    p.op.cjd = 2.5e-16 + 1e-18;
    points.push_back(p);
  }
  auto fit = fit_extrinsic(points, intrinsic);
  EXPECT_NEAR(fit.gate_source.value, 4.7e-16, 1e-28);
  EXPECT_NEAR(fit.gate_drain.value, 4.5e-16, 1e-28);
  EXPECT_NEAR(fit.source_junction.value, 3.1e-16, 1e-28);
  EXPECT_NEAR(fit.drain_junction.value, 2.5e-16, 1e-28);
  EXPECT_NEAR(fit.gate_source.rms, 0, 1e-28);
  EXPECT_EQ(fit.drain_junction.points, 5);
  EXPECT_THROW(fit_extrinsic({}, intrinsic), std::invalid_argument);
}

TEST(DeviceCapacitance, WorstResidualInEitherOrder) {
  auto none = [](const SweepPoint&) { return IntrinsicCapacitance{}; };
  for (bool swapped : {false, true}) {
    std::vector<SweepPoint> points(4);
    std::vector<double> overlap = {1e-16, 2e-16, 3e-16, 6e-16};
    if (swapped) std::reverse(overlap.begin(), overlap.end());
    for (std::size_t i = 0; i < 4; ++i) points[i].op.cgdol = overlap[i];
    auto fit = fit_extrinsic(points, none);
    EXPECT_NEAR(fit.gate_drain.value, 3e-16, 1e-28);
    EXPECT_NEAR(fit.gate_drain.worst, 3e-16, 1e-28);
    EXPECT_NEAR(fit.gate_drain.rms, std::sqrt((4 + 1 + 0 + 9) / 4.0) * 1e-16, 1e-28);
  }
}

TEST(DeviceSweep, GarbledSweepFileFails) {
  const auto& run = kit_run("nmos_w740n_l130n");
  std::string text = format_device_sweep(run.sweep);
  EXPECT_THROW(parse_device_sweep(text.substr(0, text.size() / 2), "truncated"), DeviceError);
  std::string short_column = text;
  std::size_t at = short_column.find("\nid = [");
  short_column.replace(short_column.find(", ", at), 2, "]\nid_rest = [");
  EXPECT_THROW(parse_device_sweep(short_column, "short column"), DeviceError);
  std::string renamed = text;
  renamed.replace(renamed.find("device = \"nmos_w740n_l130n\""), 27, "device = \"nmos_w750n_l130n\"");
  EXPECT_THROW(parse_device_sweep(renamed, "renamed"), DeviceError);
  EXPECT_THROW(parse_device_sweep("", "empty"), DeviceError);
}

// Local-parameter fits of the intrinsic model

namespace {

const std::vector<std::string> kFitNames = {"vfb", "nsub", "mu0", "mue", "thesat", "alp", "cf", "af"};
const std::vector<double> kFitTruth = {-0.80, 6e23, 0.012, 2e-8, 1.5, 0.12, 0.15, 0.08};

// The kit sweep's grid and operating points with currents made by the model from kFitTruth
DeviceSweep made_sweep(psp::CurrentPath path) {
  DeviceSweep sweep = kit_run("nmos_w740n_l130n").sweep;
  auto truth = apply(base_parameters(sweep), kFitNames, kFitTruth);
  for (auto& point : sweep.points) point.id = model_current(truth, point, path);
  return sweep;
}

const PathFit& path_of(const DeviceFit& fit, psp::CurrentPath path) {
  return path == psp::CurrentPath::linearised ? fit.linearised : fit.charge_sheet;
}

}  // namespace

TEST(DevicePspFit, RecoversKnownParametersOnBothPaths) {
  ASSERT_EQ(fit_parameters(Channel::n).size(), kFitNames.size());
  for (auto path : {psp::CurrentPath::linearised, psp::CurrentPath::charge_sheet}) {
    auto fit = fit_device(made_sweep(path));
    const auto& result = path_of(fit, path).result;
    ASSERT_TRUE(result.converged) << path_name(path) << ": " << result.reason;
    ASSERT_EQ(result.names, kFitNames);
    for (std::size_t i = 0; i < kFitNames.size(); ++i)
      EXPECT_NEAR(result.parameters[i] / kFitTruth[i], 1.0, 1e-3) << path_name(path) << " " << kFitNames[i];
  }
}

TEST(DevicePspFit, IterationLimitJustPastFails) {
  auto sweep = made_sweep(psp::CurrentPath::linearised);
  int needed = fit_device(sweep).linearised.result.iterations;
  ASSERT_GT(needed, 1);

  auto options = device_fit_options();
  options.max_iterations = needed;
  EXPECT_TRUE(fit_device(sweep, options).linearised.result.converged);
  options.max_iterations = needed - 1;
  auto short_fit = fit_device(sweep, options);
  EXPECT_FALSE(short_fit.linearised.result.converged);
  EXPECT_NE(short_fit.linearised.result.reason.find("iteration limit"), std::string::npos);
  EXPECT_TRUE(short_fit.linearised.result.parameters.empty());

  // a failed path is written as failed, without parameters, and reads back as such
  fs::path file = kRoot / "build/test_scratch" / ("short_fit_" + std::to_string(::getpid()) + ".toml");
  spice::write_text_atomic(file, format_device_fits("tt", {short_fit}));
  auto stored = read_device_fits(file);
  fs::remove(file);
  ASSERT_EQ(stored.size(), 1u);
  EXPECT_FALSE(stored[0].linearised.converged);
  EXPECT_NE(stored[0].linearised.reason.find("iteration limit"), std::string::npos);
  std::string text = format_device_fits("tt", {short_fit});
  std::string linearised = text.substr(text.find("[device.linearised]"));
  linearised = linearised.substr(0, linearised.find("[device.charge_sheet]"));
  EXPECT_NE(linearised.find("failed = "), std::string::npos);
  EXPECT_EQ(linearised.find("vfb = "), std::string::npos);
}

TEST(DevicePspFit, LeavesOutPointsWithoutDrainVoltage) {
  DeviceSweep sweep;
  for (double vds : {0.0, 0.999e-3, 1.001e-3, -1.001e-3, -0.999e-3}) {
    SweepPoint point;
    point.vd = vds;
    sweep.points.push_back(point);
  }
  auto kept = fit_points(sweep);
  ASSERT_EQ(kept.size(), 2u);
  EXPECT_DOUBLE_EQ(kept[0].vd, 1.001e-3);
  EXPECT_DOUBLE_EQ(kept[1].vd, -1.001e-3);
}

// The committed fit at tt against the kit's own current and against the model called directly
TEST(DevicePspFit, CommittedFitFollowsTheKitInStrongInversion) {
  auto stored = read_device_fits(kRoot / "models/tt/devices.toml");
  for (const std::string id : {"nmos_w740n_l130n", "pmos_w1000n_l130n"}) {
    auto entry = std::find_if(stored.begin(), stored.end(), [&](const StoredDevice& d) { return d.id == id; });
    ASSERT_NE(entry, stored.end()) << id;
    const auto& run = kit_run(id);
    double sign = run.plan.device.polarity();

    // transfer curve at Vds = VDD/2 and Vsb = 0, Vgs = VDD (index 48)
    const auto& point = run.sweep.points[49 + 48];
    ASSERT_NEAR(point.vg, sign * 1.2, 1e-12) << id;
    ASSERT_NEAR(point.vd, sign * 0.6, 1e-12) << id;
    for (const auto* path : {&entry->linearised, &entry->charge_sheet}) {
      ASSERT_TRUE(path->converged) << id;
      double model = psp::drain_current(path->parameters, {point.vg, point.vd, point.vs, point.vb},
                                        path == &entry->linearised ? psp::CurrentPath::linearised
                                                                   : psp::CurrentPath::charge_sheet);
      EXPECT_NEAR(model / point.id, 1.0, path->worst_error) << id;

      // source and drain swapped gives the opposite sign
      double swapped = psp::drain_current(path->parameters, {point.vg, point.vs, point.vd, point.vb},
                                          psp::CurrentPath::linearised);
      EXPECT_LT(swapped * point.id, 0) << id;
    }
  }
}

TEST(DevicePspFit, ChargeLengthGivesTheKitGateCapacitance) {
  const auto& sweep = kit_run("nmos_w740n_l130n").sweep;
  auto fit = fit_device(sweep);
  ASSERT_TRUE(fit.linearised.result.converged) << fit.linearised.result.reason;
  EXPECT_GT(fit.charge_length, 0.3 * fit.leff);
  EXPECT_LT(fit.charge_length, 1.5 * fit.leff);

  const auto& point = sweep.points[48];
  ASSERT_NEAR(point.vg, 1.2, 1e-12);
  auto p = fit.linearised.parameters;
  p.length = fit.charge_length;
  double step = 1e-4;
  double cgg = (psp::terminal_charges(p, {point.vg + step, point.vd, point.vs, point.vb}).qg -
                psp::terminal_charges(p, {point.vg - step, point.vd, point.vs, point.vb}).qg) /
               (2 * step);
  EXPECT_NEAR(cgg / point.op.cgg, 1.0, 1e-6);
  EXPECT_NEAR(fit.tox, point.op.lp_tox, 1e-15);
}

TEST(DevicePspFit, ReaderRefusesGarbledFiles) {
  std::string text = spice::read_text(kRoot / "models/tt/devices.toml");
  fs::path file = kRoot / "build/test_scratch" / ("garbled_fit_" + std::to_string(::getpid()) + ".toml");
  auto refused = [&](const std::string& garbled) {
    spice::write_text_atomic(file, garbled);
    try {
      read_device_fits(file);
    } catch (const DeviceError& error) {
      return std::string(error.what());
    }
    return std::string();
  };

  spice::write_text_atomic(file, text);
  EXPECT_EQ(read_device_fits(file).size(), 9u);
  EXPECT_NE(refused(replace_value(text, "[device.linearised]", "mu0", "nan")).find("mu0"), std::string::npos);
  EXPECT_NE(refused(replace_value(text, "[[device]]", "tox", "\"thin\"")).find("tox"), std::string::npos);
  EXPECT_NE(refused(text.substr(0, text.size() / 2) + "\n[[device]\n").find("garbled_fit"), std::string::npos);
  std::string no_path = text;
  std::size_t at = no_path.find("[device.charge_sheet]");
  no_path.replace(at, std::string("[device.charge_sheet]").size(), "[device.other]");
  // the capacitance table below still makes an empty charge_sheet table, so its first value is missing
  EXPECT_NE(refused(no_path).find("charge_sheet vfb is missing"), std::string::npos);
  EXPECT_NE(refused("corner = \"tt\"\n").find("no [[device]]"), std::string::npos);
  fs::remove(file);
}

TEST(DevicePspFit, ResultTableNamesTheWorstDeviceInEitherOrder) {
  auto device = [](const std::string& id, double worst) {
    StoredDevice d;
    d.id = id;
    d.base.length = 1e-7;
    d.charge_length = 5e-8;
    for (auto* path : {&d.linearised, &d.charge_sheet}) {
      path->converged = true;
      for (std::size_t r = 0; r < 3; ++r) path->regions[r] = {static_cast<Region>(r), 10, 0.01, 0.02, -1};
      path->regions[static_cast<std::size_t>(Region::strong)].worst = worst;
    }
    return d;
  };
  auto low = device("nmos_low", 0.05), high = device("nmos_high", 0.07);
  for (const auto& order : {std::vector<StoredDevice>{low, high}, std::vector<StoredDevice>{high, low}}) {
    std::string table = format_device_results({{"tt", order}});
    EXPECT_NE(table.find("7.00, nmos_high (linearised)"), std::string::npos) << table;
    EXPECT_NE(table.find("4 of 4"), std::string::npos);
  }

  auto failed = low;
  failed.charge_sheet = StoredPath{};
  failed.charge_sheet.reason = "iteration limit of 200 reached";
  std::string table = format_device_results({{"tt", {failed}}});
  EXPECT_NE(table.find("1 of 2"), std::string::npos);
  EXPECT_NE(table.find("iteration limit of 200 reached"), std::string::npos);
}
