#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"
#include "timing/bench.h"

#include "timing_bench.h"

#include <gtest/gtest.h>

#include <filesystem>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

using circuitsettle::testing::scratch;

timing::CellBench bench_for(const kit::Kit& kit, const std::string& cell_name) {
  return circuitsettle::testing::timing_bench(kit, cell_name, "bench test");
}

}  // namespace

TEST(Bench, SharedLinesFollowTheCornerAndTheSubcircuit) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_dfrbp_1");
  EXPECT_NE(bench.header.find(".lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
  EXPECT_NE(bench.header.find(".temp 25"), std::string::npos);
  EXPECT_NE(bench.header.find(".option seed=1"), std::string::npos);
  EXPECT_NE(bench.header.find(".param vdd=1.2"), std::string::npos);
  EXPECT_NE(bench.stamp.find("psp103"), std::string::npos);
  EXPECT_EQ(bench.netlist.rfind(".subckt", 0) == 0 || bench.netlist.rfind(".SUBCKT", 0) == 0, true);

  auto subcircuit = spice::read_subcircuit(kit.cell_library(), "sg13g2_dfrbp_1");
  std::string expected = "xdut";
  for (const auto& port : subcircuit.ports)
    expected += " " + (port == "VDD" ? std::string("vdd") : port == "VSS" ? std::string("vss") : spice::lower(port));
  EXPECT_EQ(timing::instance_line(bench), expected + " sg13g2_dfrbp_1");
  EXPECT_EQ(timing::input_ports(bench).size(), 3u);
  EXPECT_EQ(timing::output_ports(bench), (std::vector<std::string>{"Q", "Q_N"}));
}

TEST(Bench, HeldInputsNeedALevelEach) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_sdfbbp_1");
  EXPECT_THROW(timing::held_inputs(bench, {}, {"CLK"}), timing::BenchError);
  auto lines = timing::held_inputs(bench, {{"D", 0}, {"SCE", 1}}, {"CLK"});
  EXPECT_NE(lines.find("vsce sce 0 {vdd}"), std::string::npos);
  EXPECT_NE(lines.find("vscd scd 0 0"), std::string::npos);
  EXPECT_NE(lines.find("vset_b set_b 0 {vdd}"), std::string::npos);
  EXPECT_NE(lines.find("vd d 0 0"), std::string::npos);
  EXPECT_EQ(lines.find("vclk"), std::string::npos);
  EXPECT_THROW(timing::held_inputs(bench, {{"Q", 0}, {"D", 0}}, {"CLK"}), timing::BenchError);
  EXPECT_THROW(timing::held_inputs(bench, {{"D", 2}}, {"CLK"}), timing::BenchError);
}

TEST(Bench, RampSpansFollowTheThresholds) {
  kit::Thresholds thresholds;
  auto rise = timing::ramp_span(thresholds, kit::Edge::rise, 1e-9, 0.06e-9);
  EXPECT_NEAR(rise.start, 0.95e-9, 1e-21);
  EXPECT_NEAR(rise.end, 1.05e-9, 1e-21);
  thresholds.input_fall = 0.4;
  auto fall = timing::ramp_span(thresholds, kit::Edge::fall, 1e-9, 0.06e-9);
  EXPECT_NEAR(fall.start, 0.94e-9, 1e-21);
  EXPECT_NEAR(fall.end, 1.04e-9, 1e-21);

  kit::Thresholds plain;
  EXPECT_NO_THROW(timing::check_ramps(plain, {{kit::Edge::rise, 1e-9}, {kit::Edge::fall, 1.101e-9}}, 0.06e-9, "ok"));
  EXPECT_THROW(timing::check_ramps(plain, {{kit::Edge::rise, 1e-9}, {kit::Edge::fall, 1.099e-9}}, 0.06e-9, "overlap"),
               timing::BenchError);
  EXPECT_THROW(timing::check_ramps(plain, {{kit::Edge::rise, 0.04e-9}}, 0.06e-9, "early"), timing::BenchError);
}

// The ramp and the crossing search against each other in ngspice: a rise and a fall whose 50 %
// crossings and 20 to 80 % times are known
TEST(Bench, RampCrossesItsThresholdsWhereAsked) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_dlhq_1");
  std::string source = timing::ramp_source(bench, "D", 0,
                                           {{kit::Edge::rise, "t_one", "slew"}, {kit::Edge::fall, "3e-9", "slew"}});
  std::string control = "let n = length(time)\nlet index = vector(n-1)\n";
  control += timing::crossing_lines("up50", "v(d)", "0.6", kit::Edge::rise, "0", "");
  control += timing::crossing_lines("up20", "v(d)", "0.24", kit::Edge::rise, "0", "");
  control += timing::crossing_lines("up80", "v(d)", "0.96", kit::Edge::rise, "0", "");
  control += timing::crossing_lines("down50", "v(d)", "0.6", kit::Edge::fall, "0", "");
  control += timing::crossing_lines("none", "v(d)", "0.6", kit::Edge::rise, "2e-9", "");
  std::string deck = "* ramp probe\n.param vdd=1.2 t_one=1e-9 slew=0.0966e-9\n" + source +
                     "\nrload d 0 1meg\n.control\nset num_threads=1\ntran 1p 4n 0 1p\n" + control +
                     "let up_slew = up80 - up20\necho \"up50 = $&up50\"\necho \"up_slew = $&up_slew\"\n"
                     "echo \"down50 = $&down50\"\necho \"none_found = $&none_found\"\nquit 0\n.endc\n.end\n";
  fs::path dir = scratch("bench_ramp");
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  auto output = spice::parse_output(runner.run(deck, dir / "run").output, "ramp probe");
  EXPECT_NEAR(output.at("up50"), 1e-9, 1e-15);
  EXPECT_NEAR(output.at("up_slew"), 0.0966e-9, 1e-15);
  EXPECT_NEAR(output.at("down50"), 3e-9, 1e-15);
  EXPECT_EQ(output.at("none_found"), 0);

  EXPECT_THROW(timing::ramp_source(bench, "D", 0, {{kit::Edge::fall, "1e-9", "slew"}}), timing::BenchError);
  EXPECT_THROW(timing::ramp_source(bench, "Q", 0, {{kit::Edge::rise, "1e-9", "slew"}}), timing::BenchError);
}

TEST(Bench, RenderAddsTheSharedFieldsOnly) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_dlhq_1");
  std::string text = "* {{title}}\n* {{stamp}}\n{{header}}\n{{netlist}}\n{{supplies}}\n{{instance}}\ncload q 0 {{load}}\n.end\n";
  auto deck = timing::render_cell_deck(bench, text, "probe.sp", {{"load", "1e-15"}});
  EXPECT_EQ(deck.rfind("* circuitsettle bench test sg13g2_dlhq_1 tt\n", 0), 0u);
  EXPECT_NE(deck.find("vvdd vdd 0 {vdd}\nvvss vss 0 0\nxdut "), std::string::npos);
  EXPECT_THROW(timing::render_cell_deck(bench, text, "probe.sp", {{"load", "1e-15"}, {"title", "x"}}),
               timing::BenchError);
  EXPECT_THROW(timing::render_cell_deck(bench, "* {{title}}\n.end\n", "probe.sp", {}), spice::TemplateError);
}

TEST(Bench, MissingPreparedNetlistFails) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dlhq_1");
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
  EXPECT_THROW(timing::cell_bench(kit, cell, corner, "bench test", kRoot / "build/test_scratch/no_such.sp"),
               timing::BenchError);
}
