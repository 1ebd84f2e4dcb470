#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "timing/delay.h"
#include "timing/grid.h"

#include "timing_bench.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

timing::CellBench bench_for(const kit::Kit& kit, const std::string& cell_name) {
  return circuitsettle::testing::timing_bench(kit, cell_name, "delay test");
}

const timing::DelayArc& arc_to(const std::vector<timing::DelayArc>& arcs, const std::string& pin) {
  for (const auto& arc : arcs)
    if (arc.pin == pin) return arc;
  throw std::runtime_error("no arc to " + pin);
}

// One point's echo lines as the deck prints them, Q rising first
std::string point_text(int index, double slew, double load, double level_one, double level_two = 1.2) {
  return "point = " + std::to_string(index) + "\nslew = " + spice::exact(slew) + "\nload = " + spice::exact(load) +
         "\nstop = 1\nlevel_one = " + spice::exact(level_one) + "\nlevel_two = " + spice::exact(level_two) +
         "\nlevel_end = 0\nmid_one_found = 1\nlow_one_found = 1\nhigh_one_found = 1\nmid_two_found = 1\n"
         "low_two_found = 1\nhigh_two_found = 1\ndelay_one = 1.8e-10\ndelay_two = 1.6e-10\nspan_one = 2e-11\n"
         "span_two = -1.5e-11\npoint_end = " +
         std::to_string(index) + "\n";
}

}  // namespace

TEST(DelayArcs, FlipFlopsTimeTheActiveEdgeToEveryOutput) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto arcs = timing::delay_arcs(bench_for(kit, "sg13g2_dfrbp_1"), timing::DelayKind::clock_to_q, 1e-15);
  ASSERT_EQ(arcs.size(), 2u);
  const auto& q = arc_to(arcs, "Q");
  const auto& q_n = arc_to(arcs, "Q_N");
  EXPECT_EQ(q.related_pin, "CLK");
  EXPECT_EQ(q.timing_type, "rising_edge");
  EXPECT_EQ(q.timing_sense, "non_unate");
  EXPECT_TRUE(q.output_follows_data);
  EXPECT_FALSE(q_n.output_follows_data);
  EXPECT_EQ(q.other_output, "Q_N");
  EXPECT_EQ(q_n.other_output, "Q");
  EXPECT_EQ(q.other_load, 1e-15);
  EXPECT_THROW(timing::delay_arcs(bench_for(kit, "sg13g2_dfrbp_1"), timing::DelayKind::d_to_q, 1e-15),
               timing::BenchError);
}

TEST(DelayArcs, LatchesTimeTheOpeningEdgeAndDWithTheLatchOpen) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto high = timing::delay_arcs(bench_for(kit, "sg13g2_dlhq_1"), timing::DelayKind::clock_to_q, 1e-15);
  ASSERT_EQ(high.size(), 1u);
  EXPECT_EQ(high[0].related_edge, kit::Edge::rise);
  EXPECT_EQ(high[0].timing_type, "rising_edge");
  EXPECT_TRUE(high[0].other_output.empty());

  auto low_bench = bench_for(kit, "sg13g2_dllrq_1");
  auto low = timing::delay_arcs(low_bench, timing::DelayKind::clock_to_q, 1e-15);
  EXPECT_EQ(low[0].related_pin, "GATE_N");
  EXPECT_EQ(low[0].timing_type, "falling_edge");
  auto open = timing::delay_arcs(low_bench, timing::DelayKind::d_to_q, 1e-15);
  EXPECT_EQ(open[0].related_pin, "D");
  EXPECT_EQ(open[0].timing_type, "combinational");
  EXPECT_EQ(open[0].timing_sense, "positive_unate");
  EXPECT_EQ(open[0].held.at("GATE_N"), 0);

  // GATE_N idles high between the two timed falls, and D steps while it is high
  timing::DelayDeckPlan plan{low_bench, low[0], {{1.86e-11, 1e-15}}};
  auto deck = timing::render_delay_deck(plan, spice::read_text(kRoot / "decks/clock_to_q.sp"));
  EXPECT_NE(deck.find("vgate_n gate_n 0 pwl(0 {vdd}"), std::string::npos);
  EXPECT_NE(deck.find("vreset_b reset_b 0 {vdd}"), std::string::npos);
  EXPECT_NE(deck.find("cload q 0 {load}"), std::string::npos);
}

TEST(DelayArcs, OnlyScanFlipFlopsHaveOtherSideStates) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto scan = bench_for(kit, "sg13g2_sdfbbp_1");
  auto arcs = timing::delay_arcs(scan, timing::DelayKind::clock_to_q, 1e-15);
  auto states = timing::other_side_states(scan, arcs[0]);
  ASSERT_EQ(states.size(), 3u);
  EXPECT_EQ(states[0].name, "SCE=0 SCD=1");
  EXPECT_EQ(states[0].data_pin, "D");
  EXPECT_EQ(states[1].name, "SCE=1 D=0");
  EXPECT_EQ(states[2].data_pin, "SCD");
  EXPECT_EQ(states[2].held.at("D"), 1);
  auto plain = bench_for(kit, "sg13g2_dfrbp_1");
  EXPECT_TRUE(timing::other_side_states(plain, timing::delay_arcs(plain, timing::DelayKind::clock_to_q, 1e-15)[0])
                  .empty());
}

TEST(DelayDeck, TimesLeaveRoomForTheRampsAndTheLoad) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_dfrbp_1");
  auto arcs = timing::delay_arcs(bench, timing::DelayKind::clock_to_q, 1e-15);
  timing::DelayDeckPlan plan{bench, arcs[0], {}};
  auto light = timing::point_times(plan, {1.86e-11, 1e-15});
  auto heavy = timing::point_times(plan, {2.5074e-9, 3e-13});
  for (const auto& times : {light, heavy}) {
    EXPECT_LT(times.t_load_back, times.t_data_one);
    EXPECT_LT(times.t_one, times.t_back);
    EXPECT_LT(times.t_back, times.t_data_two);
    EXPECT_LT(times.t_data_two, times.t_two);
    EXPECT_LT(times.t_two + times.window, times.t_stop + 1e-12);
    EXPECT_EQ(std::round(times.t_stop / 1e-12) * 1e-12, times.t_stop);
  }
  // 24 ns per pF of load, and the ramp's second half, go into the window
  EXPECT_NEAR(heavy.window - light.window, 24e3 * (3e-13 - 1e-15) + 0.5 / 0.6 * (2.5074e-9 - 1.86e-11), 1e-15);
  EXPECT_THROW(timing::render_delay_deck(plan, spice::read_text(kRoot / "decks/clock_to_q.sp")), timing::BenchError);
}

TEST(DelayDeck, ReadsBothEdgesAndJudgesTheLevels) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_dfrbp_1");
  auto arcs = timing::delay_arcs(bench, timing::DelayKind::clock_to_q, 1e-15);
  timing::DelayDeckPlan plan{bench, arc_to(arcs, "Q"), {{1.86e-11, 1e-15}, {9.66e-11, 1e-15}}};
  auto read = [&](const std::string& text, const timing::DelayDeckPlan& which) {
    return timing::read_delay_deck(spice::parse_output(text, "made up"), which, "made up");
  };

  // 2 % of 1.2 V is 24 mV: 23 mV off the old level passes, 25 mV does not
  auto points = read(point_text(0, 1.86e-11, 1e-15, 0.023) + point_text(1, 9.66e-11, 1e-15, 0.025) + "deck_end = 2\n",
                     plan);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_TRUE(points[0].usable) << points[0].status;
  EXPECT_EQ(points[0].cell_rise, 1.8e-10);
  EXPECT_EQ(points[0].cell_fall, 1.6e-10);
  EXPECT_EQ(points[0].rise_transition, 2e-11);
  EXPECT_EQ(points[0].fall_transition, 1.5e-11);
  EXPECT_FALSE(points[1].usable);
  EXPECT_EQ(points[1].status, "output not at its old level before the first timed edge");

  // Q_N falls first, so the first edge gives its fall
  timing::DelayDeckPlan inverted = plan;
  inverted.arc = arc_to(arcs, "Q_N");
  auto q_n = read(point_text(0, 1.86e-11, 1e-15, 1.2, 0.0) + point_text(1, 9.66e-11, 1e-15, 1.2, 0.0) +
                      "deck_end = 2\n",
                  inverted);
  EXPECT_FALSE(q_n[0].usable);  // level_end is 0 where Q_N must end high
  std::string ends_high = point_text(0, 1.86e-11, 1e-15, 1.2, 0.0);
  ends_high.replace(ends_high.find("level_end = 0"), 13, "level_end = 1.2");
  std::string second = point_text(1, 9.66e-11, 1e-15, 1.2, 0.0);
  second.replace(second.find("level_end = 0"), 13, "level_end = 1.2");
  q_n = read(ends_high + second + "deck_end = 2\n", inverted);
  EXPECT_TRUE(q_n[0].usable) << q_n[0].status;
  EXPECT_EQ(q_n[0].cell_fall, 1.8e-10);
  EXPECT_EQ(q_n[0].cell_rise, 1.6e-10);
  EXPECT_EQ(q_n[0].fall_transition, 2e-11);
}

TEST(DelayDeck, MissingOrMismatchedOutputIsRefused) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = bench_for(kit, "sg13g2_dfrbp_1");
  auto arcs = timing::delay_arcs(bench, timing::DelayKind::clock_to_q, 1e-15);
  timing::DelayDeckPlan plan{bench, arc_to(arcs, "Q"), {{1.86e-11, 1e-15}, {9.66e-11, 1e-15}}};
  auto read = [&](const std::string& text) {
    return timing::read_delay_deck(spice::parse_output(text, "made up"), plan, "made up");
  };
  std::string both = point_text(0, 1.86e-11, 1e-15, 0) + point_text(1, 9.66e-11, 1e-15, 0);
  EXPECT_NO_THROW(read(both + "deck_end = 2\n"));
  EXPECT_THROW(read(both), spice::OutputError);
  EXPECT_THROW(read(point_text(0, 1.86e-11, 1e-15, 0) + "deck_end = 1\n"), spice::OutputError);
  EXPECT_THROW(read(point_text(0, 1.86e-11, 1e-15, 0) + point_text(1, 1.74e-10, 1e-15, 0) + "deck_end = 2\n"),
               spice::OutputError);
  std::string garbled = both;
  garbled.replace(garbled.find("delay_one = 1.8e-10"), 19, "delay_one = fast");
  EXPECT_THROW(read(garbled + "deck_end = 2\n"), spice::OutputError);

  std::string failed = "point = 0\nslew = 1.86e-11\nload = 1e-15\nError: timestep too small\nstop = 0\n"
                       "point_end = 0\n" + point_text(1, 9.66e-11, 1e-15, 0) + "deck_end = 2\n";
  auto points = read(failed);
  EXPECT_FALSE(points[0].usable);
  EXPECT_TRUE(points[1].usable);
}

TEST(SideStates, SlowestStateIsFoundInEitherOrder) {
  timing::DelayGrid grid;
  grid.index_1 = {1.86e-11, 2.5074e-9};
  grid.index_2 = {1e-15, 3e-13};
  for (const auto& name : timing::delay_table_names()) grid.tables[name] = {{2e-10, 1e-9}, {5e-10, 1.3e-9}};
  auto point = [](double slew, double load, double rise) {
    timing::DelayPoint result;
    result.point = {slew, load};
    result.usable = true;
    result.cell_rise = rise;
    result.cell_fall = 2e-10;
    result.rise_transition = result.fall_transition = 2e-10;
    return result;
  };
  timing::SideStateRun slower{"SCE=1 D=0", {point(1.86e-11, 1e-15, 2.04e-10)}};
  timing::SideStateRun faster{"SCE=0 SCD=1", {point(1.86e-11, 1e-15, 2.01e-10)}};
  for (const auto& runs : {std::vector<timing::SideStateRun>{slower, faster}, {faster, slower}}) {
    auto verdict = timing::judge_side_states(grid, runs);
    EXPECT_NEAR(verdict.slowdown, 4e-12, 1e-24);
    EXPECT_NEAR(verdict.worst_ratio, 0.4, 1e-12);
    EXPECT_EQ(verdict.worst.rfind("SCE=1 D=0 cell_rise", 0), 0u) << verdict.worst;
  }
  timing::SideStateRun off{"SCE=1 D=1", {point(1e-10, 1e-15, 2e-10)}};
  EXPECT_THROW(timing::judge_side_states(grid, {off}), timing::BenchError);
  timing::SideStateRun broken{"SCE=1 D=1", {point(1.86e-11, 1e-15, 2e-10)}};
  broken.points[0].usable = false;
  EXPECT_THROW(timing::judge_side_states(grid, {broken}), timing::BenchError);
  EXPECT_THROW(timing::judge_side_states(grid, {}), timing::BenchError);
}
