#include "device/balance_bias.h"
#include "device/devices.h"
#include "device/fit.h"
#include "device/psp_fit.h"
#include "device/sweep.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "balance/balance.h"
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
  spice::Runner runner(kit.simulator(), kRoot / "build/test_scratch/device_cache");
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

TEST(DeviceList, ElevenSizesOfEveryTransistorOnAKeptNet) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto devices = collect_loop_devices(read_cells(kit, kRoot / "cells"));
  const std::vector<std::string> all = {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
                                        "sg13g2_sdfbbp_1"};
  const std::vector<std::string> latches_and_scan = {"sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1"};
  const std::map<std::string, std::vector<std::string>> expected = {
      {"nmos_w1480n_l130n_ng2", {"sg13g2_dfrbpq_2"}},
      {"nmos_w420n_l130n", all},
      {"nmos_w550n_l130n", latches_and_scan},
      {"nmos_w640n_l130n", {"sg13g2_dfrbpq_2", "sg13g2_dllrq_1"}},
      {"nmos_w740n_l130n", all},
      {"pmos_w1000n_l130n", all},
      {"pmos_w1120n_l130n", all},
      {"pmos_w2240n_l130n_ng2", {"sg13g2_dfrbpq_2"}},
      {"pmos_w420n_l130n", all},
      {"pmos_w640n_l130n", {"sg13g2_sdfbbp_1"}},
      {"pmos_w840n_l130n", latches_and_scan},
  };
  ASSERT_EQ(devices.size(), expected.size());
  std::size_t instances = 0;
  for (const auto& device : devices) {
    ASSERT_TRUE(expected.count(device.id)) << device.id;
    EXPECT_EQ(device.cells, expected.at(device.id)) << device.id;
    EXPECT_EQ(device.model, device.channel == Channel::n ? "sg13_lv_nmos" : "sg13_lv_pmos");
    EXPECT_DOUBLE_EQ(device.l, 130e-9);
    instances += device.instances.size();
  }
  // every transistor of the five cells (34, 32, 48, 18 and 20)
  EXPECT_EQ(instances, 152u);

  // the Q driver of sg13g2_dfrbpq_2 keeps its instance line, ng=2 included
  const auto& driver = find_device(devices, "nmos_w1480n_l130n_ng2");
  EXPECT_EQ(driver.fingers, 2);
  EXPECT_DOUBLE_EQ(driver.w, 1.48e-6);
  ASSERT_EQ(driver.instances.size(), 1u);
  EXPECT_EQ(driver.instances[0].name, "XN15");
  EXPECT_EQ(driver.instance_line(), "ad=2.812e-13 as=5.032e-13 l=130.00n m=1 ng=2 pd=2.24e-06 ps=4.32e-06 w=1.48u");

  // the transmission gate from master to slave and the slave's feedback of sg13g2_dfrbp_1
  auto has = [&](const std::string& id, const std::string& name) {
    const auto& list = find_device(devices, id).instances;
    return std::any_of(list.begin(), list.end(),
                       [&](const Instance& i) { return i.cell == "sg13g2_dfrbp_1" && i.name == name; });
  };
  EXPECT_TRUE(has("nmos_w740n_l130n", "XN9"));
  EXPECT_TRUE(has("pmos_w1000n_l130n", "XP9"));
  EXPECT_TRUE(has("nmos_w420n_l130n", "XN10"));
  EXPECT_TRUE(has("pmos_w420n_l130n", "XP11"));
  EXPECT_DOUBLE_EQ(find_device(devices, "pmos_w1120n_l130n").w, 1.12e-6);
  EXPECT_THROW(find_device(devices, "nmos_w100n_l130n"), DeviceError);
}

namespace {

CellNetlist cell_of(const std::string& body) {
  std::string library = ".subckt cell A Z VDD VSS\n" + body + ".ends\n";
  CellNetlist cell;
  cell.description.cell = "cell";
  cell.description.group = "latch";
  cell.description.loop_nets = {"x", "y"};
  cell.description.roles = {{"A", "data"}, {"Z", "output"}, {"VDD", "power"}, {"VSS", "ground"}};
  cell.subcircuit = spice::parse_subcircuit(library, "cell", "made-up library");
  return cell;
}

std::vector<LoopDevice> devices_of(const std::string& body) { return collect_loop_devices({cell_of(body)}); }

const std::string kDiffusion = " ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06";

}  // namespace

TEST(DeviceList, KeepsTransistorsOnKeptNets) {
  auto devices = devices_of("XN1 x A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n" +
                            "XN2 Z A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1" + kDiffusion + "\n" +
                            "XN3 VDD A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1" + kDiffusion + "\n" +
                            "XP1 y x VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1" + kDiffusion + "\n");
  ASSERT_EQ(devices.size(), 3u);
  EXPECT_EQ(devices[0].id, "nmos_w420n_l130n");
  EXPECT_EQ(devices[1].id, "nmos_w740n_l130n");
  EXPECT_EQ(devices[2].id, "pmos_w1000n_l130n");
  EXPECT_EQ(devices[2].polarity(), -1);
  EXPECT_EQ(devices[0].instance_line(), "ad=1.428e-13 as=1.428e-13 l=130.00n m=1 ng=1 pd=1.52e-06 ps=1.52e-06 w=420.00n");
  ASSERT_EQ(devices[1].instances.size(), 1u);
  EXPECT_EQ(devices[1].instances[0].name, "XN2");
}

TEST(DeviceList, TwoFingersAreASizeOfTheirOwn) {
  auto devices = devices_of("XN1 x A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1" + kDiffusion + "\n" +
                            "XN2 y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=1 m=1" + kDiffusion + "\n");
  ASSERT_EQ(devices.size(), 2u);
  EXPECT_EQ(devices[0].id, "nmos_w1480n_l130n");
  EXPECT_EQ(devices[0].fingers, 1);
  EXPECT_EQ(devices[1].id, "nmos_w1480n_l130n_ng2");
  EXPECT_EQ(devices[1].fingers, 2);
  EXPECT_EQ(size_id("sg13_lv_nmos", devices[1].parameters, "t"), "nmos_w1480n_l130n_ng2");
  EXPECT_THROW(size_id("sg13_lv_nmos", {{"w", "1u"}, {"l", "130n"}, {"ng", "1.5"}}, "t"), DeviceError);
  EXPECT_THROW(size_id("sg13_lv_nmos", {{"w", "1u"}, {"l", "130n"}}, "t"), DeviceError);
  EXPECT_THROW(size_id("nokit_nmos", {{"w", "1u"}, {"l", "130n"}, {"ng", "1"}}, "t"), DeviceError);
}

TEST(DeviceList, RefusesWhatItCannotSweep) {
  const std::string nmos = "XN1 x A VSS VSS sg13_lv_nmos w=420.00n l=130.00n";
  EXPECT_THROW(devices_of(nmos + " ng=0 m=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=2" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of("XN1 x A VSS VSS sg13_hv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=1 nrd=1" + kDiffusion + "\n"), DeviceError);
  EXPECT_THROW(devices_of(nmos + " ng=1 m=1" + kDiffusion + "\n" +
                          "XN2 y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1 ad=2e-13 as=1.428e-13 pd=1.52e-06 "
                          "ps=1.52e-06\n"),
               DeviceError);
  EXPECT_THROW(devices_of("XN1 VDD A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n"), DeviceError);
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
    spice::Runner runner(kit.simulator(), kRoot / "build/test_scratch/device_cache", false);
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

namespace {

// A constant kit current and a model whose relative error is (gain - 1) + vg (slope - best), so the
// error sum is n (gain - 1)^2 + (slope - best)^2 sum(vg^2) and the two parameters do not interact
// because the gate voltages sum to zero
std::vector<SweepPoint> bound_points() {
  std::vector<SweepPoint> points;
  for (int k = -10; k <= 10; ++k) {
    SweepPoint point;
    point.vg = 0.05 * k;
    point.id = 1e-3;
    points.push_back(point);
  }
  return points;
}

CurrentModel bound_model(double best) {
  return [best](const std::vector<double>& p, const SweepPoint& point) {
    return 1e-3 * (p[0] + point.vg * (p[1] - best));
  };
}

std::vector<FitParameter> bound_start() {
  return {{"gain", 0.5, true, false}, {"slope", 1.0, false, false, true}};
}

FitOptions holding(int interval) {
  FitOptions options;
  options.hold_interval = interval;
  return options;
}

}  // namespace

// The slope's minimum lies below zero, so the fit holds it there and ends with the gain exact
TEST(DeviceFit, SquareRootParameterHeldAtItsBound) {
  auto points = bound_points();
  auto held = fit_currents(points, bound_start(), bound_model(-0.1), holding(1));
  ASSERT_TRUE(held.converged) << held.reason;
  EXPECT_EQ(held.parameters[1], 0.0);
  EXPECT_EQ(held.held, std::vector<std::string>{"slope"});
  EXPECT_EQ(held.releases, 0);
  EXPECT_NEAR(held.parameters[0], 1.0, 1e-9);
  // the error left is 0.1 vg at every point
  double squares = 0;
  for (const auto& point : points) squares += 0.01 * point.vg * point.vg;
  EXPECT_NEAR(held.rms_error, std::sqrt(squares / static_cast<double>(points.size())), 1e-12);

  // without holding, the square root creeps towards zero for longer
  auto free_run = fit_currents(points, bound_start(), bound_model(-0.1));
  EXPECT_GT(free_run.iterations, held.iterations);
}

// Held at the first step, the slope goes free again when its minimum lies above half the trial
// step of kReleaseStep times its start, and stays at zero just below that
TEST(DeviceFit, HeldParameterFreedJustPastTheReleaseStep) {
  auto points = bound_points();
  double step = kReleaseStep * bound_start()[1].start;
  auto freed = fit_currents(points, bound_start(), bound_model(0.55 * step), holding(1));
  ASSERT_TRUE(freed.converged) << freed.reason;
  EXPECT_GE(freed.holds, 1);
  EXPECT_EQ(freed.releases, 1);
  EXPECT_TRUE(freed.held.empty());
  EXPECT_NEAR(freed.parameters[1], 0.55 * step, 1e-3 * step);

  auto kept = fit_currents(points, bound_start(), bound_model(0.45 * step), holding(1));
  ASSERT_TRUE(kept.converged) << kept.reason;
  EXPECT_EQ(kept.releases, 0);
  EXPECT_EQ(kept.held, std::vector<std::string>{"slope"});
  EXPECT_EQ(kept.parameters[1], 0.0);
}

// A parameter that does exactly as well at zero is held there, and without holding the same fit
// fails because that parameter has no effect
TEST(DeviceFit, ParameterWithoutEffectIsHeldAtZero) {
  auto points = scale_points();
  std::vector<FitParameter> start = {{"scale", 2e-3, true, false}, {"unused", 0.3, false, false, true}};
  CurrentModel model = [](const std::vector<double>& p, const SweepPoint& point) { return scale_current(p, point); };
  auto held = fit_currents(points, start, model, holding(50));
  ASSERT_TRUE(held.converged) << held.reason;
  EXPECT_EQ(held.held, std::vector<std::string>{"unused"});
  EXPECT_EQ(held.parameters[1], 0.0);
  EXPECT_NEAR(held.parameters[0], 1e-3, 1e-9);

  auto free_run = fit_currents(points, start, model);
  EXPECT_FALSE(free_run.converged);
  EXPECT_NE(free_run.reason.find("unused has no effect"), std::string::npos) << free_run.reason;
}

TEST(DeviceFit, NoHoldingLeavesTheFitAsItWas) {
  auto points = toy_points();
  auto plain = fit_currents(points, toy_start(), toy_current);
  auto zero = fit_currents(points, toy_start(), toy_current, holding(0));
  ASSERT_TRUE(plain.converged) << plain.reason;
  EXPECT_EQ(zero.parameters, plain.parameters);
  EXPECT_EQ(zero.iterations, plain.iterations);
  EXPECT_EQ(zero.holds, 0);
}

TEST(DeviceFit, RefusesABadHoldInterval) {
  EXPECT_THROW(fit_currents(bound_points(), bound_start(), bound_model(0), holding(-1)), std::invalid_argument);
  // from zero a square root has no slope, so it could never be freed again
  auto start = bound_start();
  start[1].start = 0;
  EXPECT_THROW(fit_currents(bound_points(), start, bound_model(0), holding(1)), std::invalid_argument);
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

double truth_current(const psp::Parameters& truth, psp::CurrentPath path, double vg, double vd) {
  return psp::drain_current(truth, {vg, vd, 0, 0}, path);
}

// The kit sweep's grid and operating points with currents made by the model from kFitTruth
DeviceSweep made_sweep(psp::CurrentPath path) {
  DeviceSweep sweep = kit_run("nmos_w740n_l130n").sweep;
  auto truth = apply(base_parameters(sweep), kFitNames, kFitTruth);
  for (auto& point : sweep.points) point.id = model_current(truth, point, path);
  return sweep;
}

// One transistor at |Vgs| = |Vds| = VDD/2 whose kit values are those of the truth
std::vector<BalanceBias> made_biases(psp::CurrentPath path) {
  auto truth = apply(base_parameters(kit_run("nmos_w740n_l130n").sweep), kFitNames, kFitTruth);
  BalanceBias bias;
  bias.cell = "sg13g2_dlhq_1";
  bias.loop = "latch";
  bias.name = "XN7";
  bias.vg = 0.6;
  bias.vd = 0.6;
  bias.magnitudes = conducting_frame(Channel::n, 0.6, 0.6, 0, 0);
  bias.id = truth_current(truth, path, 0.6, 0.6);
  bias.gm = (truth_current(truth, path, 0.601, 0.6) - truth_current(truth, path, 0.599, 0.6)) / 2e-3;
  bias.gds = (truth_current(truth, path, 0.6, 0.601) - truth_current(truth, path, 0.6, 0.599)) / 2e-3;
  return {bias};
}

}  // namespace

TEST(DevicePspFit, RecoversKnownParametersOnBothPathsAndRegions) {
  ASSERT_EQ(fit_parameters(Channel::n).size(), kFitNames.size());
  for (auto path : kCurrentPaths) {
    auto fit = fit_device(made_sweep(path), made_biases(path));
    for (auto region : kFitRegions) {
      const auto& result = fit.region(region).path(path).result;
      std::string what = fit_region_name(region) + " " + path_name(path);
      ASSERT_TRUE(result.converged) << what << ": " << result.reason;
      ASSERT_EQ(result.names, kFitNames);
      for (std::size_t i = 0; i < kFitNames.size(); ++i)
        EXPECT_NEAR(result.parameters[i] / kFitTruth[i], 1.0, 1e-3) << what << " " << kFitNames[i];
    }
    // the balance fit takes more points than the strong one, and its own path meets the truth's
    // values at the bias
    EXPECT_GT(fit.balance.points, fit.strong.points);
    EXPECT_GT(fit.window_points, 0);
    ASSERT_EQ(fit.biases.size(), 1u);
    const auto& error = fit.biases[0].errors[static_cast<std::size_t>(FitRegion::balance)][static_cast<std::size_t>(path)];
    ASSERT_TRUE(error.has_value());
    EXPECT_LT(std::fabs(error->id), 1e-3);
    EXPECT_LT(std::fabs(error->gm), 1e-3);
    EXPECT_LT(std::fabs(error->gds), 1e-2);
  }
}

TEST(DevicePspFit, IterationLimitJustPastFails) {
  auto sweep = made_sweep(psp::CurrentPath::linearised);
  auto biases = made_biases(psp::CurrentPath::linearised);
  int needed = fit_device(sweep, biases).strong.linearised.result.iterations;
  ASSERT_GT(needed, 1);

  auto options = device_fit_options();
  options.max_iterations = needed;
  EXPECT_TRUE(fit_device(sweep, biases, options).strong.linearised.result.converged);
  options.max_iterations = needed - 1;
  auto short_fit = fit_device(sweep, biases, options);
  EXPECT_FALSE(short_fit.strong.linearised.result.converged);
  EXPECT_NE(short_fit.strong.linearised.result.reason.find("iteration limit"), std::string::npos);
  EXPECT_TRUE(short_fit.strong.linearised.result.parameters.empty());
  EXPECT_FALSE(short_fit.biases[0].errors[0][0].has_value());

  // a failed path is written as failed, without parameters or bias errors, and reads back as such
  fs::path file = kRoot / "build/test_scratch" / ("short_fit_" + std::to_string(::getpid()) + ".toml");
  std::string text = format_device_fits("tt", {short_fit});
  spice::write_text_atomic(file, text);
  auto stored = read_device_fits(file);
  fs::remove(file);
  ASSERT_EQ(stored.size(), 1u);
  EXPECT_FALSE(stored[0].strong.linearised.converged);
  EXPECT_NE(stored[0].strong.linearised.reason.find("iteration limit"), std::string::npos);
  EXPECT_FALSE(stored[0].biases[0].errors[0][0].has_value());
  EXPECT_THROW(fitted_device(stored, short_fit.id, FitRegion::strong, psp::CurrentPath::linearised), DeviceError);
  std::string linearised = text.substr(text.find("[device.strong.linearised]"));
  linearised = linearised.substr(0, linearised.find("[device.strong.charge_sheet]"));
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
    for (auto region : kFitRegions)
      for (auto path : kCurrentPaths) {
        const auto& stored_path = entry->region(region).path(path);
        ASSERT_TRUE(stored_path.converged) << id;
        double model = psp::drain_current(stored_path.parameters, {point.vg, point.vd, point.vs, point.vb}, path);
        EXPECT_NEAR(model / point.id, 1.0, stored_path.regions[static_cast<std::size_t>(Region::strong)].worst) << id;

        // source and drain swapped gives the opposite sign
        double swapped = psp::drain_current(stored_path.parameters, {point.vg, point.vs, point.vd, point.vb}, path);
        EXPECT_LT(swapped * point.id, 0) << id;
      }
  }
}

TEST(DevicePspFit, ChargeLengthGivesTheKitGateCapacitance) {
  const auto& sweep = kit_run("nmos_w740n_l130n").sweep;
  auto fit = fit_device(sweep, made_biases(psp::CurrentPath::linearised));
  const auto& point = sweep.points[48];
  ASSERT_NEAR(point.vg, 1.2, 1e-12);
  for (auto region : kFitRegions) {
    const auto& region_fit = fit.region(region);
    ASSERT_TRUE(region_fit.linearised.result.converged) << region_fit.linearised.result.reason;
    EXPECT_GT(region_fit.charge_length, 0.3 * fit.leff);
    EXPECT_LT(region_fit.charge_length, 1.5 * fit.leff);

    auto p = region_fit.linearised.parameters;
    p.length = region_fit.charge_length;
    double step = 1e-4;
    double cgg = (psp::terminal_charges(p, {point.vg + step, point.vd, point.vs, point.vb}).qg -
                  psp::terminal_charges(p, {point.vg - step, point.vd, point.vs, point.vb}).qg) /
                 (2 * step);
    EXPECT_NEAR(cgg / point.op.cgg, 1.0, 1e-6);
  }
  EXPECT_NEAR(fit.tox, point.op.lp_tox, 1e-15);
}

// The kit's two-finger Q driver reports weff of one finger and the current of both
TEST(DevicePspFit, TwoFingerWidthIsNgTimesWeff) {
  const auto& single = kit_run("nmos_w740n_l130n").sweep;
  const auto& double_finger = kit_run("nmos_w1480n_l130n_ng2").sweep;
  ASSERT_EQ(double_finger.device.fingers, 2);
  ASSERT_EQ(single.points.size(), double_finger.points.size());
  EXPECT_NEAR(double_finger.points[0].op.weff, single.points[0].op.weff, 1e-15);
  EXPECT_NEAR(base_parameters(double_finger).width, 2 * single.points[0].op.weff, 1e-15);
  EXPECT_NEAR(base_parameters(single).width, single.points[0].op.weff, 1e-15);
  // transfer curve at Vds = VDD, Vgs = VDD
  const auto& strong = single.points[3 * 49 - 1];
  EXPECT_NEAR(double_finger.points[3 * 49 - 1].id / strong.id, 2.0, 1e-3);

  DeviceSweep made = single;
  made.device.fingers = 3;
  EXPECT_NEAR(base_parameters(made).width, 3 * single.points[0].op.weff, 1e-15);
}

namespace {

// A fit written without running one: both regions, the balance charge-sheet path failed
DeviceFit written_fit() {
  DeviceFit fit;
  fit.id = "nmos_w1480n_l130n_ng2";
  fit.channel = Channel::n;
  fit.w = 1.48e-6;
  fit.l = 1.3e-7;
  fit.fingers = 2;
  fit.weff = 7.6e-7;
  fit.leff = 7.12e-8;
  fit.temperature = 300.15;
  fit.tox = 2.24e-9;
  fit.iv_key = "iv";
  fit.cv_key = "cv";
  fit.body_levels = {0, 0.6, 0.325};
  fit.window_transistors = 2;
  fit.window_points = 87;
  for (auto region : kFitRegions) {
    auto& region_fit = region == FitRegion::strong ? fit.strong : fit.balance;
    region_fit.region = region;
    region_fit.points = region == FitRegion::strong ? 432 : 585;
    region_fit.charge_length = region == FitRegion::strong ? 4.8e-8 : 4.9e-8;
    region_fit.extrinsic.gate_source.value = 4.7e-16;
    region_fit.extrinsic.gate_drain.value = 4.5e-16;
    region_fit.extrinsic.source_junction.value = region == FitRegion::strong ? 3.1e-16 : 3.2e-16;
    region_fit.extrinsic.drain_junction.value = 2.5e-16;
    for (auto path : kCurrentPaths) {
      auto& path_fit = region_fit.path(path);
      path_fit.path = path;
      path_fit.result.names = kFitNames;
      if (region == FitRegion::balance && path == psp::CurrentPath::charge_sheet) {
        path_fit.result.reason = "iteration limit of 200 reached";
        continue;
      }
      path_fit.result.converged = true;
      path_fit.result.iterations = 20;
      path_fit.result.parameters = kFitTruth;
      path_fit.result.parameters[2] = region == FitRegion::strong ? 0.012 : 0.0125;
      path_fit.result.rms_error = 0.01;
      path_fit.result.worst_error = 0.05;
      for (std::size_t r = 0; r < 3; ++r) path_fit.regions[r] = {static_cast<Region>(r), 100, 0.02, 0.04, 7};
    }
  }
  for (const std::string name : {"XN15", "XN16"}) {
    BiasCheck check;
    check.bias.cell = "sg13g2_dfrbpq_2";
    check.bias.loop = name == "XN15" ? "master" : "slave";
    check.bias.name = "XN15";
    check.bias.loop_gate = name == "XN16";
    check.bias.magnitudes = {0.6, 0.55, 0};
    check.bias.id = 1e-4;
    check.bias.gm = 4e-4;
    check.bias.gds = 2e-5;
    check.errors[0][0] = BiasError{-0.1, -0.2, 0.3};
    check.errors[0][1] = BiasError{-0.11, -0.21, 0.31};
    check.errors[1][0] = BiasError{-0.01, -0.02, 0.03};
    fit.biases.push_back(check);
  }
  return fit;
}

std::string refused_fits(const std::string& text) {
  fs::path file = kRoot / "build/test_scratch" / ("refused_fit_" + std::to_string(::getpid()) + ".toml");
  spice::write_text_atomic(file, text);
  std::string message;
  try {
    read_device_fits(file);
  } catch (const DeviceError& error) {
    message = error.what();
  }
  fs::remove(file);
  return message;
}

}  // namespace

TEST(DeviceFile, RoundTripGivesTheSmallSignalDevice) {
  fs::path file = kRoot / "build/test_scratch" / ("written_fit_" + std::to_string(::getpid()) + ".toml");
  spice::write_text_atomic(file, format_device_fits("tt", {written_fit()}));
  auto stored = read_device_fits(file);
  fs::remove(file);
  ASSERT_EQ(stored.size(), 1u);
  const auto& device = stored[0];
  EXPECT_EQ(device.fingers, 2);
  EXPECT_NEAR(device.base.width, 1.52e-6, 1e-18);
  EXPECT_EQ(device.body_levels, (std::vector<double>{0, 0.6, 0.325}));
  EXPECT_EQ(device.window_transistors, 2);
  EXPECT_EQ(device.window_points, 87);
  EXPECT_EQ(device.balance.points, 585);
  ASSERT_EQ(device.biases.size(), 2u);
  EXPECT_EQ(device.biases[1].loop, "slave");
  EXPECT_FALSE(device.biases[0].loop_gate);
  EXPECT_TRUE(device.biases[1].loop_gate);
  EXPECT_DOUBLE_EQ(device.biases[0].errors[0][1]->gds, 0.31);
  EXPECT_DOUBLE_EQ(device.biases[0].errors[1][0]->gm, -0.02);
  EXPECT_FALSE(device.biases[0].errors[1][1].has_value());

  auto fitted = fitted_device(stored, "nmos_w1480n_l130n_ng2", FitRegion::balance, psp::CurrentPath::linearised);
  EXPECT_EQ(fitted.path, psp::CurrentPath::linearised);
  EXPECT_DOUBLE_EQ(fitted.current.mu0, 0.0125);
  EXPECT_NEAR(fitted.current.width, 1.52e-6, 1e-18);
  EXPECT_NEAR(fitted.current.length, 7.12e-8, 1e-20);
  EXPECT_NEAR(fitted.charge.length, 4.9e-8, 1e-20);
  EXPECT_DOUBLE_EQ(fitted.charge.mu0, 0.0125);
  EXPECT_DOUBLE_EQ(fitted.gate_source, 4.7e-16);
  EXPECT_DOUBLE_EQ(fitted.gate_drain, 4.5e-16);
  EXPECT_DOUBLE_EQ(fitted.source_bulk, 3.2e-16);
  EXPECT_DOUBLE_EQ(fitted.drain_bulk, 2.5e-16);
  EXPECT_NEAR(fitted_device(stored, "nmos_w1480n_l130n_ng2", FitRegion::strong, psp::CurrentPath::charge_sheet)
                  .charge.length,
              4.8e-8, 1e-20);
  EXPECT_THROW(fitted_device(stored, "nmos_w1480n_l130n_ng2", FitRegion::balance, psp::CurrentPath::charge_sheet),
               DeviceError);
  EXPECT_THROW(fitted_device(stored, "nmos_w740n_l130n", FitRegion::strong, psp::CurrentPath::linearised), DeviceError);
}

TEST(DeviceFile, ReaderRefusesAMissingRegionOrBiasValue) {
  std::string text = format_device_fits("tt", {written_fit()});
  EXPECT_EQ(refused_fits(text), "");

  // every balance table gone
  std::string no_region = text;
  std::size_t from = no_region.find("\n[device.balance]");
  no_region.erase(from, no_region.find("\n[[device.bias]]") - from);
  EXPECT_NE(refused_fits(no_region).find("balance is missing"), std::string::npos) << refused_fits(no_region);

  // one path of one region gone
  std::string no_path = text;
  no_path.replace(no_path.find("[device.strong.charge_sheet]"), 28, "[device.strong.other]");
  no_path.replace(no_path.find("[device.strong.charge_sheet.capacitance_remainder]"), 50,
                  "[device.strong.other.capacitance_remainder]");
  EXPECT_NE(refused_fits(no_path).find("strong charge_sheet is missing"), std::string::npos) << refused_fits(no_path);

  // a bias error, a kit value and a bias magnitude
  std::string no_error = text;
  no_error.replace(no_error.find("gm = -0.02, "), 12, "");
  EXPECT_NE(refused_fits(no_error).find("balance linearised gm is missing"), std::string::npos) << refused_fits(no_error);
  std::string no_kit = text;
  no_kit.replace(no_kit.find("gm = 0.0004, "), 13, "");
  EXPECT_NE(refused_fits(no_kit).find("kit gm is missing"), std::string::npos) << refused_fits(no_kit);
  EXPECT_NE(refused_fits(replace_value(text, "[[device.bias]]", "vsb", "\"low\"")).find("vsb"), std::string::npos);
  EXPECT_NE(refused_fits(replace_value(text, "[[device.bias]]", "loop_gate", "1")).find("loop_gate"), std::string::npos);
  std::string no_bias_region = text;
  no_bias_region.replace(no_bias_region.find("\nbalance = {"), 12, "\nbalanced = {");
  EXPECT_NE(refused_fits(no_bias_region).find("balance is missing"), std::string::npos) << refused_fits(no_bias_region);

  // a bias table lost, and the window count no longer matches
  std::string one_bias = text.substr(0, text.rfind("\n[[device.bias]]")) + "\n";
  EXPECT_NE(refused_fits(one_bias).find("1 biases where the window has 2"), std::string::npos) << refused_fits(one_bias);
  EXPECT_NE(refused_fits(replace_value(text, "[[device]]", "ng", "0")).find("ng"), std::string::npos);
}

TEST(DevicePspFit, ReaderRefusesGarbledCommittedFile) {
  std::string text = spice::read_text(kRoot / "models/tt/devices.toml");
  EXPECT_EQ(refused_fits(text), "");
  EXPECT_NE(refused_fits(replace_value(text, "[device.strong.linearised]", "mu0", "nan")).find("mu0"), std::string::npos);
  EXPECT_NE(refused_fits(replace_value(text, "[device.balance.charge_sheet]", "vfb", "\"low\"")).find("vfb"),
            std::string::npos);
  EXPECT_NE(refused_fits(replace_value(text, "[[device]]", "tox", "\"thin\"")).find("tox"), std::string::npos);
  EXPECT_NE(refused_fits(text.substr(0, text.size() / 2) + "\n[[device]\n").find("refused_fit"), std::string::npos);
  EXPECT_NE(refused_fits("corner = \"tt\"\n").find("no [[device]]"), std::string::npos);
}

TEST(DevicePspFit, ResultTableNamesTheWorstDeviceInEitherOrder) {
  auto device = [](const std::string& id, double worst) {
    StoredDevice d;
    d.id = id;
    d.base.length = 1e-7;
    for (auto* region : {&d.strong, &d.balance}) {
      region->charge_length = 5e-8;
      for (auto* path : {&region->linearised, &region->charge_sheet}) {
        path->converged = true;
        for (std::size_t r = 0; r < 3; ++r) path->regions[r] = {static_cast<Region>(r), 10, 0.01, 0.02, -1};
        path->regions[static_cast<std::size_t>(Region::strong)].worst = worst;
      }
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
  failed.strong.charge_sheet = StoredPath{};
  failed.strong.charge_sheet.reason = "iteration limit of 200 reached";
  std::string table = format_device_results({{"tt", {failed}}});
  EXPECT_NE(table.find("tt      strong   1 of 2"), std::string::npos) << table;
  EXPECT_NE(table.find("tt      balance  2 of 2"), std::string::npos) << table;
  EXPECT_NE(table.find("iteration limit of 200 reached"), std::string::npos);
}

// The worst transistor of a size by |error|, over both paths, and the gm misses past 5 %
TEST(DevicePspFit, BiasTableNamesTheWorstTransistorInEitherOrder) {
  auto bias = [](const std::string& name, double gm_linearised, double gm_charge_sheet) {
    StoredBias b;
    b.cell = "sg13g2_dlhq_1";
    b.loop = "latch";
    b.name = name;
    b.loop_gate = name == "XN7";
    for (std::size_t r = 0; r < 2; ++r) {
      b.errors[r][0] = BiasError{0.01, gm_linearised, 0.02};
      b.errors[r][1] = BiasError{0.01, gm_charge_sheet, 0.02};
    }
    return b;
  };
  StoredDevice device;
  device.id = "nmos_w740n_l130n";
  device.base.length = 1e-7;
  for (auto* region : {&device.strong, &device.balance})
    for (auto* path : {&region->linearised, &region->charge_sheet}) path->converged = true;
  for (bool swapped : {false, true}) {
    std::vector<StoredBias> biases = {bias("XN7", 0.049, -0.0505), bias("XN3", -0.03, 0.02)};
    if (swapped) std::swap(biases[0], biases[1]);
    device.biases = biases;
    std::string table = format_device_results({{"tt", {device}}});
    // the balance row of the first table
    std::size_t at = table.find("balance  ", table.find("Kit gm (S)"));
    std::string row = table.substr(at, table.find('\n', at) - at);
    EXPECT_NE(row.find("-5.05   0           sg13g2_dlhq_1 latch XN7"), std::string::npos) << row;
    EXPECT_NE(table.find("* tt: nmos_w740n_l130n (-5.05 %, sg13g2_dlhq_1 latch XN7)"), std::string::npos) << table;
  }

  // over the transistors with the gate on a loop net only XN7 counts, whose worst is its own
  device.biases = {bias("XN7", 0.03, -0.02), bias("XN3", -0.09, 0.02)};
  std::string table = format_device_results({{"tt", {device}}});
  EXPECT_NE(table.find("* tt: nmos_w740n_l130n (-9.00 %, sg13g2_dlhq_1 latch XN3)"), std::string::npos) << table;
  EXPECT_NE(table.find("at a transistor with the gate on a loop net:\n\n* none"), std::string::npos) << table;

  // just inside the 5 % limit no size is named
  device.biases = {bias("XN7", 0.0499, -0.0499)};
  table = format_device_results({{"tt", {device}}});
  EXPECT_NE(table.find("at some transistor:\n\n* none"), std::string::npos) << table;
  EXPECT_NE(table.find("at a transistor with the gate on a loop net:\n\n* none"), std::string::npos) << table;
}

// Balance window and weights

namespace {

// The sweep grid at VDD = 1.2 V with the kit's vth held at 0.41 V, so the strong-inversion points
// are those with |Vgs| above 0.61 V
DeviceSweep grid_sweep(Channel channel, const std::vector<double>& body) {
  LoopDevice device;
  device.id = channel == Channel::n ? "nmos_w740n_l130n" : "pmos_w1000n_l130n";
  device.model = channel == Channel::n ? "sg13_lv_nmos" : "sg13_lv_pmos";
  device.channel = channel;
  kit::Corner corner;
  corner.name = "tt";
  corner.section = "mos_tt";
  corner.vdd = 1.2;
  corner.temperature = 27;
  auto plan = sweep_plan(device, corner, "stamp");
  plan.body_levels = body;

  DeviceSweep sweep;
  sweep.device = device;
  sweep.vdd = 1.2;
  sweep.curves = plan.curves();
  double sign = device.polarity();
  double step = corner.vdd / plan.steps;
  for (std::size_t c = 0; c < sweep.curves.size(); ++c)
    for (int k = 0; k <= plan.steps; ++k) {
      const auto& curve = sweep.curves[c];
      SweepPoint point;
      point.curve = static_cast<int>(c);
      bool transfer = curve.kind == CurveKind::transfer;
      point.vg = sign * (transfer ? step * k : curve.held);
      point.vd = sign * (transfer ? curve.held : step * k);
      point.vb = -sign * curve.body;
      point.op.vth = 0.41;
      point.id = sign * 1e-5;
      sweep.points.push_back(point);
    }
  return sweep;
}

BalanceBias bias_at(double vgs, double vsb) {
  BalanceBias bias;
  bias.cell = "sg13g2_dfrbp_1";
  bias.loop = "master";
  bias.name = "XN8";
  bias.magnitudes = {vgs, 0.6, vsb};
  return bias;
}

int window_count(const DeviceSweep& sweep, const std::vector<BalanceBias>& biases) {
  int count = 0;
  for (const auto& point : fit_points(sweep)) count += in_window(point, sweep.device.channel, biases) ? 1 : 0;
  return count;
}

}  // namespace

// Two transistors at |Vgs| = 0.3 V and 0.5 V near Vsb = 0: the transfer curves from 0.15 V to 0.65 V
// (21 points on each of 3) and the output curves at |Vgs| = 0.4 V and 0.6 V (48 points with |Vds|
// above 1 mV on each), 159 points where the two alone have 87 and 135
TEST(BalanceWindow, UnionOfTwoBiasesExactCount) {
  for (auto channel : {Channel::n, Channel::p}) {
    auto sweep = grid_sweep(channel, {0, kBodyBias});
    ASSERT_EQ(sweep.points.size(), 16u * 49u);
    auto first = bias_at(0.3, 0), second = bias_at(0.5, 0.1);
    EXPECT_EQ(window_count(sweep, {first}), 87);
    EXPECT_EQ(window_count(sweep, {second}), 135);
    EXPECT_EQ(window_count(sweep, {first, second}), 159);
    EXPECT_EQ(window_count(sweep, {second, first}), 159);
    // just past the edge in |Vsb| the body level of 0.6 V joins with its 135 points
    EXPECT_EQ(window_count(sweep, {first, bias_at(0.5, 0.45 - 1e-6)}), 87);
    EXPECT_EQ(window_count(sweep, {first, bias_at(0.5, 0.45 + 1e-6)}), 87 + 135);
  }
}

// Strong inversion (|Vgs| above 0.61 V: 24 points on each transfer curve and 48 on the output
// curves at 0.8, 1.0 and 1.2 V, 216 per body level) and the 159 window points, of which the 6 at
// |Vgs| = 0.625 and 0.65 V are both and count once, at weight 4
TEST(BalanceWindow, WindowPointsWeighFourToOne) {
  auto sweep = grid_sweep(Channel::n, {0, kBodyBias});
  auto weighted = balance_fit_points(fit_points(sweep), Channel::n, {bias_at(0.3, 0), bias_at(0.5, 0.1)});
  EXPECT_EQ(weighted.window, 159);
  ASSERT_EQ(weighted.points.size(), 432u + 159u - 6u);
  ASSERT_EQ(weighted.weights.size(), weighted.points.size());
  int heavy = 0, light = 0;
  for (std::size_t i = 0; i < weighted.points.size(); ++i) {
    bool window = in_window(weighted.points[i], Channel::n, {bias_at(0.3, 0), bias_at(0.5, 0.1)});
    EXPECT_EQ(weighted.weights[i], window ? 4.0 : 1.0);
    (weighted.weights[i] == 4.0 ? heavy : light) += 1;
  }
  EXPECT_EQ(heavy, 159);
  EXPECT_EQ(light, 426);
  EXPECT_THROW(balance_fit_points(fit_points(sweep), Channel::n, {}), DeviceError);
}

// One scale fitted to kit currents of 1 and 2 at weights 1 and 4 minimises
// (p - 1)^2 + 4 (p / 2 - 1)^2, so p = 1.5. Unweighted it is 1.2, with the weight on the residual
// rather than its square 4/3, and with 16 on the square 1.8.
TEST(BalanceWindow, FitterWeighsTheSquaredSum) {
  std::vector<SweepPoint> points(2);
  points[0].id = 1;
  points[1].id = 2;
  auto constant = [](const std::vector<double>& p, const SweepPoint&) { return p[0]; };
  FitOptions options;
  options.current_floor = 1e-3;
  auto weighted = fit_currents(points, {1.0, 4.0}, {{"scale", 1.0, true, false}}, constant, options);
  ASSERT_TRUE(weighted.converged) << weighted.reason;
  EXPECT_NEAR(weighted.parameters[0], 1.5, 1e-6);
  // errors stay unweighted: 0.5 and -0.25
  EXPECT_NEAR(weighted.worst_error, 0.5, 1e-6);
  EXPECT_NEAR(weighted.rms_error, std::sqrt((0.25 + 0.0625) / 2), 1e-6);
  auto plain = fit_currents(points, {{"scale", 1.0, true, false}}, constant, options);
  ASSERT_TRUE(plain.converged) << plain.reason;
  EXPECT_NEAR(plain.parameters[0], 1.2, 1e-6);
  EXPECT_THROW(fit_currents(points, {1.0}, {{"scale", 1.0, true, false}}, constant, options), std::invalid_argument);
  EXPECT_THROW(fit_currents(points, {1.0, 0.0}, {{"scale", 1.0, true, false}}, constant, options),
               std::invalid_argument);
}

TEST(BalanceWindow, BodyLevelAddedWhereNoneIsNear) {
  const double step = 0.025;
  auto levels = [&](const std::vector<double>& body) {
    std::vector<BalanceBias> biases;
    for (double vsb : body) biases.push_back(bias_at(0.6, vsb));
    return body_levels(biases, step);
  };
  EXPECT_EQ(levels({0.14, 0.5}), (std::vector<double>{0, 0.6}));
  EXPECT_EQ(levels({0.15 - 1e-6}), (std::vector<double>{0, 0.6}));
  EXPECT_EQ(levels({0.45 + 1e-6}), (std::vector<double>{0, 0.6}));
  // just past either edge, rounded to the step
  EXPECT_EQ(levels({0.15 + 1e-6}).size(), 3u);
  EXPECT_NEAR(levels({0.15 + 1e-6}).back(), 0.15, 1e-12);
  EXPECT_NEAR(levels({0.45 - 1e-6}).back(), 0.45, 1e-12);
  EXPECT_NEAR(levels({0.33}).back(), 0.325, 1e-12);
  // the lower |Vsb| comes first and its level covers the other, in either order
  for (const auto& body : {std::vector<double>{0.44, 0.3}, std::vector<double>{0.3, 0.44}}) {
    auto added = levels(body);
    ASSERT_EQ(added.size(), 3u);
    EXPECT_NEAR(added[2], 0.3, 1e-12);
  }
  auto two = levels({0.2, 0.41});
  ASSERT_EQ(two.size(), 4u);
  EXPECT_NEAR(two[2], 0.2, 1e-12);
  EXPECT_NEAR(two[3], 0.4, 1e-12);

  // a window at |Vsb| = 0.33 V has points only once the level is added: 13 on each transfer curve
  // and the 48 of the output curve at 0.6 V
  auto bias = bias_at(0.6, 0.33);
  EXPECT_EQ(window_count(grid_sweep(Channel::n, {0, kBodyBias}), {bias}), 0);
  EXPECT_EQ(window_count(grid_sweep(Channel::n, body_levels({bias}, step)), {bias}), 87);
}

TEST(BalanceWindow, ConductingFrame) {
  auto n = conducting_frame(Channel::n, 0.9, 0.2, 0.5, 0);
  EXPECT_NEAR(n.vgs, 0.7, 1e-12);
  EXPECT_NEAR(n.vds, 0.3, 1e-12);
  EXPECT_NEAR(n.vsb, 0.2, 1e-12);
  auto p = conducting_frame(Channel::p, 0.3, 1.2, 0.7, 1.2);
  EXPECT_NEAR(p.vgs, 0.9, 1e-12);
  EXPECT_NEAR(p.vds, 0.5, 1e-12);
  EXPECT_NEAR(p.vsb, 0, 1e-12);
  auto swapped = conducting_frame(Channel::p, 0.3, 0.7, 1.1, 1.2);
  EXPECT_NEAR(swapped.vgs, 0.8, 1e-12);
  EXPECT_NEAR(swapped.vsb, 0.1, 1e-12);
}

// Balance points

namespace {

balance::DeviceAtBalance balance_device(const std::string& name, const std::string& model, const std::string& w,
                                         const std::string& ng) {
  balance::DeviceAtBalance device;
  device.name = name;
  device.model = model;
  device.parameters = {{"w", w}, {"l", "130.00n"}, {"ng", ng}, {"m", "1"}, {"as", "1.428e-13"},
                       {"ad", "1.428e-13"}, {"ps", "1.52e-06"}, {"pd", "1.52e-06"}};
  device.drain = "x";
  device.gate = "A";
  device.source = "VSS";
  device.bulk = "VSS";
  device.vd = 0.6;
  device.vg = 0.6;
  device.ids = 2e-5;
  device.gm = 1e-4;
  device.gds = 5e-6;
  device.op.weff = 7.6e-7;
  return device;
}

balance::BalancePoint balance_point(const std::string& cell, const std::string& corner, balance::Loop loop,
                                     const std::vector<balance::DeviceAtBalance>& devices) {
  balance::BalancePoint point;
  point.cell = cell;
  point.corner = corner;
  point.loop = loop;
  point.vdd = 1.2;
  point.temperature = 27;
  point.hold.loop = loop;
  point.hold.storage_node = "x";
  point.hold.loop_nets = {"x", "y"};
  point.hold.inputs = {{"A", 0}};
  point.zeros = 3;
  point.crossings = {0.1, 0.6, 1.1};
  point.balance = 0.6;
  point.nets = {{"x", 0.6}, {"y", 0.6}};
  point.devices = devices;
  point.coarse_key = point.fine_key = point.op_key = "key";
  return point;
}

}  // namespace

TEST(BalancePoints, MissingFileIsRefused) {
  auto cell = cell_of("XN1 x A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n");
  fs::path root = kRoot / "build/test_scratch" / ("balance_" + std::to_string(::getpid()));
  fs::remove_all(root);
  try {
    read_balance_points({cell}, "tt", root);
    ADD_FAILURE() << "a missing balance file was read";
  } catch (const balance::BalanceError& error) {
    EXPECT_NE(std::string(error.what()).find("cell.latch.toml"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("circuitsettle balance"), std::string::npos) << error.what();
  }

  auto point = balance_point("cell", "tt", balance::Loop::latch,
                             {balance_device("XN1", "sg13_lv_nmos", "420.00n", "1")});
  spice::write_text_atomic(root / balance::balance_file("tt", "cell", balance::Loop::latch),
                           balance::format_balance(point));
  ASSERT_EQ(read_balance_points({cell}, "tt", root).size(), 1u);
  // a file of another corner under this corner's name
  point.corner = "ss";
  spice::write_text_atomic(root / balance::balance_file("tt", "cell", balance::Loop::latch),
                           balance::format_balance(point));
  EXPECT_THROW(read_balance_points({cell}, "tt", root), DeviceError);
  fs::remove_all(root);
}

TEST(BalancePoints, EveryListedTransistorBySize) {
  auto devices = devices_of("XN1 x A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1" + kDiffusion + "\n" +
                            "XN2 y x VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1" + kDiffusion + "\n");
  auto n1 = balance_device("XN1", "sg13_lv_nmos", "1.48u", "2");
  auto n2 = balance_device("XN2", "sg13_lv_nmos", "420.00n", "1");
  EXPECT_EQ(size_id(n1.model, n1.parameters, "XN1"), "nmos_w1480n_l130n_ng2");
  auto biases = balance_biases(devices, {balance_point("cell", "tt", balance::Loop::latch, {n2, n1})});
  ASSERT_EQ(biases.size(), 2u);
  ASSERT_EQ(biases.at("nmos_w1480n_l130n_ng2").size(), 1u);
  EXPECT_EQ(biases.at("nmos_w1480n_l130n_ng2")[0].name, "XN1");
  EXPECT_EQ(biases.at("nmos_w420n_l130n")[0].loop, "latch");

  EXPECT_THROW(balance_biases(devices, {balance_point("cell", "tt", balance::Loop::latch, {n2})}), DeviceError);
  auto resized = balance_device("XN1", "sg13_lv_nmos", "1.48u", "1");
  EXPECT_THROW(balance_biases(devices, {balance_point("cell", "tt", balance::Loop::latch, {n2, resized})}),
               DeviceError);
  auto point = balance_point("cell", "tt", balance::Loop::latch, {n1, n2});
  EXPECT_THROW(balance_biases(devices, {point, point}), DeviceError);
  EXPECT_THROW(balance_biases(devices, {}), DeviceError);
}

// A conducting pmos from VDD at |Vgs| = |Vds| = 0.6 V. PSP reports its ids positive, so the kit's
// current into the drain is -ids. The kit values are the model's over 0.9, 0.8 and 1.25, which
// makes the errors (model - kit) / |kit| +0.1 for the current (the model's is less negative),
// -0.2 for gm and +0.25 for gds. A sign left unflipped gives -1.9, a difference over 1 mV
// instead of 2 mV +0.6 for gm.
TEST(BiasError, MatchesAHandCalculation) {
  psp::Parameters p;
  p.channel = psp::Channel::p;
  p.temperature = 300.15;
  p.width = 1e-6;
  p.length = 1.5e-7;
  p.vfb = -0.9;
  p.nsub = 6e23;
  p.tox = 2e-9;
  p.mu0 = 0.01;
  p.thesat = 1.6;
  p.alp = 0.01;
  p.cf = 0.05;
  p.af = 0.1;
  for (auto path : kCurrentPaths) {
    auto current = [&](double vg, double vd) { return psp::drain_current(p, {vg, vd, 1.2, 1.2}, path); };
    double id = current(0.6, 0.6);
    double gm = (current(0.601, 0.6) - current(0.599, 0.6)) / 0.002;
    double gds = (current(0.6, 0.601) - current(0.6, 0.599)) / 0.002;
    ASSERT_LT(id, -1e-6);
    ASSERT_GT(gm, 0);
    ASSERT_GT(gds, 0);

    auto device = balance_device("XP5", "sg13_lv_pmos", "1.000u", "1");
    device.vg = 0.6;
    device.vd = 0.6;
    device.vs = 1.2;
    device.vb = 1.2;
    device.ids = -id / 0.9;
    device.gm = gm / 0.8;
    device.gds = gds / 1.25;
    auto bias = balance_bias(device, "sg13g2_dlhq_1", balance::Loop::latch, {"qint", "qint_b"});
    EXPECT_DOUBLE_EQ(bias.id, id / 0.9);
    EXPECT_FALSE(bias.loop_gate);
    EXPECT_NEAR(bias.magnitudes.vgs, 0.6, 1e-12);
    auto error = bias_error(p, path, bias);
    EXPECT_NEAR(error.id, 0.1, 1e-9) << path_name(path);
    EXPECT_NEAR(error.gm, -0.2, 1e-9) << path_name(path);
    EXPECT_NEAR(error.gds, 0.25, 1e-9) << path_name(path);

    device.gate = "qint_b";
    EXPECT_TRUE(balance_bias(device, "sg13g2_dlhq_1", balance::Loop::latch, {"qint", "qint_b"}).loop_gate);
    device.ids = 0;
    EXPECT_THROW(bias_error(p, path, balance_bias(device, "sg13g2_dlhq_1", balance::Loop::latch, {"qint", "qint_b"})),
                 DeviceError);
  }
}
