#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "timing/bench.h"
#include "timing_bench.h"
#include "timing/constraint.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <regex>

using namespace circuitsettle;
using timing::ConstraintCase;
using timing::ConstraintKind;
using timing::Measure;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

const ConstraintCase& find_case(const std::vector<ConstraintCase>& cases, const std::string& name) {
  for (const auto& c : cases)
    if (c.name() == name) return c;
  throw std::runtime_error("no case " + name);
}

std::string deck_template() { return spice::read_text(kRoot / "decks/constraint.sp"); }

timing::ConstraintDeckPlan plan_for(const timing::CellBench& bench, const std::string& name, double offset) {
  timing::ConstraintDeckPlan plan;
  plan.bench = bench;
  plan.constraint = find_case(timing::constraint_cases(bench), name);
  plan.point = {0.0186e-9, 0.51636e-9};
  plan.offset = offset;
  return plan;
}

std::string output_text(double q_check, double q_end, int cross, double tcq, double tdq, double excursion,
                        double q_closed) {
  using spice::exact;
  return "point = 0\nstop = 1\nq_closed = " + exact(q_closed) + "\nq_check = " + exact(q_check) + "\nq_end = " + exact(q_end) + "\ncross = " +
         std::to_string(cross) + "\ntcq = " + exact(tcq) + "\ntdq = " + exact(tdq) + "\nexcursion = " +
         exact(excursion) + "\npoint_end = 0\n";
}

}  // namespace

TEST(Constraint, FlipFlopCasesReadQOnTheRightEdge) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint test");
  auto cases = timing::constraint_cases(bench);
  ASSERT_EQ(cases.size(), 4u);
  EXPECT_EQ(timing::constraint_timing_type(bench.cell, ConstraintKind::setup), "setup_rising");
  EXPECT_EQ(timing::constraint_timing_type(bench.cell, ConstraintKind::hold), "hold_rising");

  // setup: D rises and Q rises with it
  auto setup = find_case(cases, "D setup rise_constraint");
  EXPECT_EQ(setup.q_old, 0);
  EXPECT_EQ(setup.q_new, 1);
  EXPECT_EQ(setup.data_edge, kit::Edge::rise);
  EXPECT_FALSE(setup.preparation);
  EXPECT_EQ(setup.relaxed_side(), -1);
  EXPECT_EQ(setup.measure, Measure::clock_to_q);

  // hold: D rises after the edge, so Q must fall to the low level D held before it
  auto hold = find_case(cases, "D hold rise_constraint");
  EXPECT_EQ(hold.q_old, 1);
  EXPECT_EQ(hold.q_new, 0);
  EXPECT_EQ(hold.pin_initial, 1);
  EXPECT_TRUE(hold.preparation);
  EXPECT_EQ(hold.data_edge, kit::Edge::rise);
  EXPECT_EQ(hold.relaxed_side(), 1);

  auto hold_fall = find_case(cases, "D hold fall_constraint");
  EXPECT_EQ(hold_fall.q_old, 0);
  EXPECT_EQ(hold_fall.q_new, 1);
  EXPECT_EQ(hold_fall.data_edge, kit::Edge::fall);
}

TEST(Constraint, LatchCasesTimeDataToQAndTheHeldLevel) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = circuitsettle::testing::timing_bench(kit, "sg13g2_dlhq_1", "constraint test");
  auto cases = timing::constraint_cases(bench);
  ASSERT_EQ(cases.size(), 8u);
  EXPECT_EQ(timing::constraint_timing_type(bench.cell, ConstraintKind::setup), "setup_falling");
  EXPECT_EQ(find_case(cases, "D setup fall_constraint steady").measure, Measure::data_to_q);
  auto hold = find_case(cases, "D hold rise_constraint steady");
  EXPECT_EQ(hold.measure, Measure::excursion);
  EXPECT_EQ(hold.q_old, 0);
  EXPECT_EQ(hold.q_new, 0);
  EXPECT_EQ(hold.q_closed(), 0);
  EXPECT_FALSE(hold.preparation);

  // each case comes in both histories, which differ only in the level held while closed
  auto changed = find_case(cases, "D hold rise_constraint changed");
  EXPECT_EQ(changed.history, timing::History::changed);
  EXPECT_EQ(changed.q_old, 0);
  EXPECT_EQ(changed.q_closed(), 1);
  EXPECT_EQ(changed.pin_initial, hold.pin_initial);
  auto setup = find_case(cases, "D setup fall_constraint changed");
  EXPECT_EQ(setup.q_old, 1);
  EXPECT_EQ(setup.q_closed(), 0);

  auto gate_n = circuitsettle::testing::timing_bench(kit, "sg13g2_dllrq_1", "constraint test");
  EXPECT_EQ(timing::constraint_timing_type(gate_n.cell, ConstraintKind::hold), "hold_rising");
  auto flip_flop = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint test");
  for (const auto& c : timing::constraint_cases(flip_flop)) EXPECT_EQ(c.history, timing::History::none);
}

TEST(Constraint, ScanPinsFollowTheMultiplexer) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = circuitsettle::testing::timing_bench(kit, "sg13g2_sdfbbp_1", "constraint test");
  const auto& cell = bench.cell;
  EXPECT_EQ(timing::next_state(cell, {{"D", 1}, {"SCD", 0}, {"SCE", 0}}), 1);
  EXPECT_EQ(timing::next_state(cell, {{"D", 1}, {"SCD", 0}, {"SCE", 1}}), 0);
  EXPECT_EQ(timing::next_state(cell, {{"D", 0}, {"SCD", 1}, {"SCE", 1}}), 1);
  EXPECT_THROW(timing::next_state(cell, {{"D", 0}, {"SCE", 1}}), timing::BenchError);

  auto cases = timing::constraint_cases(bench);
  EXPECT_EQ(cases.size(), 16u);
  auto scan_data = find_case(cases, "SCD setup fall_constraint");
  EXPECT_EQ(scan_data.held.at("SCE"), 1);
  EXPECT_EQ(scan_data.held.at("D"), scan_data.q_old);
  EXPECT_EQ(scan_data.q_old, 1);

  // SCE rising selects SCD: Q follows whichever way the two data inputs differ
  auto up = find_case(cases, "SCE setup rise_constraint D0_SCD1");
  EXPECT_EQ(up.q_old, 0);
  EXPECT_EQ(up.q_new, 1);
  EXPECT_EQ(up.data_edge, kit::Edge::rise);
  auto down = find_case(cases, "SCE setup rise_constraint D1_SCD0");
  EXPECT_EQ(down.q_new, 0);
  EXPECT_EQ(down.data_edge, kit::Edge::fall);
  auto hold = find_case(cases, "SCE hold fall_constraint D1_SCD0");
  EXPECT_EQ(hold.pin_initial, 0);
  EXPECT_EQ(hold.q_old, 1);
  EXPECT_EQ(hold.q_new, 0);
}

TEST(Constraint, DeckCarriesTheOffsetExactlyAndOrdersItsEdges) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint test");
  double offset = -1.1971321720778161e-10;
  auto plan = plan_for(bench, "D hold rise_constraint", offset);
  auto deck = timing::render_constraint_deck(plan, deck_template());
  EXPECT_NE(deck.find("offset=" + spice::exact(offset)), std::string::npos);
  auto nearby = plan;
  nearby.offset = offset + 1e-22;
  EXPECT_NE(timing::render_constraint_deck(nearby, deck_template()), deck);

  auto times = timing::constraint_times(plan);
  ASSERT_EQ(times.loading_edges.size(), 2u);
  EXPECT_LT(times.loading_edges.back(), times.t_preparation);
  EXPECT_LE(times.t_preparation, times.t_ref - timing::kRelaxedOffset);
  EXPECT_NEAR(times.t_stop - times.t_ref, 1.5e-9, 1e-21);
  EXPECT_LT(times.t_check, times.t_ref);
  EXPECT_EQ(times.t_closed, times.t_check);

  // t_ref stays put over the relaxed range and moves out only for a bracket widened beyond it
  auto relaxed = plan;
  relaxed.offset = -timing::kRelaxedOffset;
  EXPECT_EQ(timing::constraint_times(relaxed).t_ref, times.t_ref);
  relaxed.offset = 1e-9;
  EXPECT_EQ(timing::constraint_times(relaxed).t_ref, times.t_ref);
  relaxed.offset = -2e-9;
  EXPECT_NEAR(timing::constraint_times(relaxed).t_ref, times.t_ref + 1e-9, 1e-18);

  // A steady latch keeps D at one level up to its constrained edge; a changed one starts at the
  // other level and returns in the middle of the last closed phase
  auto latch = circuitsettle::testing::timing_bench(kit, "sg13g2_dlhq_1", "constraint test");
  auto d_source = [&](const std::string& name) {
    auto deck = timing::render_constraint_deck(plan_for(latch, name, 2e-11), deck_template());
    std::smatch source;
    EXPECT_TRUE(std::regex_search(deck, source, std::regex("vd d 0 pwl\\(([^\\n]*)\\)")));
    return source.str(1);
  };
  std::string steady = d_source("D hold rise_constraint steady");
  EXPECT_EQ(std::count(steady.begin(), steady.end(), '{'), 3);  // one edge and the rail
  EXPECT_EQ(steady.rfind("0 0 ", 0), 0u);
  std::string changed = d_source("D hold rise_constraint changed");
  EXPECT_EQ(std::count(changed.begin(), changed.end(), '{'), 7);  // two edges and the rail three times
  EXPECT_EQ(changed.rfind("0 {vdd} ", 0), 0u);

  // The latch opens for 0.5 ns, closes for 1 ns and opens again, and stays open 0.5 ns and quiet
  // 0.3 ns before any timed edge starts; the changed D returns half way through the closed phase
  auto latch_plan = plan_for(latch, "D setup fall_constraint changed", -1e-9);
  auto latch_times = timing::constraint_times(latch_plan);
  auto ramps = latch.thresholds;
  double fast = latch_plan.fast_transition;
  ASSERT_EQ(latch_times.loading_edges.size(), 3u);
  double opened = timing::ramp_span(ramps, kit::Edge::rise, latch_times.loading_edges[0], fast).end;
  auto closing = timing::ramp_span(ramps, kit::Edge::fall, latch_times.loading_edges[1], fast);
  auto reopening = timing::ramp_span(ramps, kit::Edge::rise, latch_times.loading_edges[2], fast);
  EXPECT_NEAR(closing.start - opened, 0.5e-9, 1e-15);
  EXPECT_NEAR(reopening.start - closing.end, 1e-9, 1e-15);
  EXPECT_NEAR(latch_times.t_history - closing.end, 0.5e-9, 1e-15);
  EXPECT_NEAR(latch_times.t_closed, reopening.start, 1e-15);
  double clock_start = timing::ramp_span(ramps, kit::Edge::fall, latch_times.t_ref, latch_plan.point.clock_transition).start;
  double pin_start = timing::ramp_span(ramps, kit::Edge::fall, latch_times.t_ref + latch_plan.offset,
                                       latch_plan.point.pin_transition).start;
  EXPECT_NEAR(std::min(clock_start, pin_start) - reopening.end, 0.8e-9, 1e-15);

  // three closed phases put two more closing and opening edges ahead of the timed cycle
  auto cycled = latch_plan;
  cycled.closed_phases = 3;
  auto cycled_times = timing::constraint_times(cycled);
  EXPECT_EQ(cycled_times.loading_edges.size(), 7u);
  EXPECT_NEAR(cycled_times.t_ref - latch_times.t_ref, cycled_times.loading_edges[6] - latch_times.loading_edges[2], 1e-15);
  cycled.closed_phases = 0;
  EXPECT_THROW(timing::render_constraint_deck(cycled, deck_template()), timing::BenchError);

  plan.point.pin_transition = 0;
  EXPECT_THROW(timing::render_constraint_deck(plan, deck_template()), timing::BenchError);
}

TEST(Constraint, OutcomeReadsTheMeasureOfTheCase) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint test");
  auto plan = plan_for(bench, "D setup rise_constraint", -1e-10);
  auto read = [&](const std::string& text) {
    return timing::read_constraint_deck(spice::parse_output(text, "probe"), plan, "probe");
  };
  auto outcome = read(output_text(0.001, 1.199, 1, 2.1e-10, 3.1e-10, 1.2, 0.001));
  EXPECT_TRUE(outcome.valued);
  EXPECT_DOUBLE_EQ(outcome.value, 2.1e-10);
  // Q that did not settle to the new level, just past the band, or no crossing: no capture
  EXPECT_FALSE(read(output_text(0.001, 1.2 - 0.121, 1, 2.1e-10, 3.1e-10, 1.2, 0.001)).valued);
  EXPECT_TRUE(read(output_text(0.001, 1.2 - 0.119, 1, 2.1e-10, 3.1e-10, 1.2, 0.001)).valued);
  EXPECT_FALSE(read(output_text(0.001, 1.199, 0, 0, 0, 1.2, 0.001)).valued);
  // the old state was not loaded
  EXPECT_THROW(read(output_text(0.121, 1.199, 1, 2.1e-10, 3.1e-10, 1.2, 0.001)), spice::OutputError);
  // garbled or cut short
  EXPECT_THROW(read("point = 0\nstop = 1\npoint_end = 0\n"), spice::OutputError);
  EXPECT_THROW(read("point = 0\nstop = 0\nq_check = 0\npoint_end = 0\n"), spice::OutputError);
  EXPECT_THROW(read("point = 0\nError: timestep too small\nstop = 1\npoint_end = 0\n"), spice::OutputError);

  auto latch = circuitsettle::testing::timing_bench(kit, "sg13g2_dlhq_1", "constraint test");
  auto setup = plan_for(latch, "D setup rise_constraint steady", -1e-10);
  auto setup_outcome = timing::read_constraint_deck(
      spice::parse_output(output_text(0.0, 1.2, 1, 2.1e-10, 3.1e-10, 1.2, 0.0), "probe"), setup, "probe");
  EXPECT_DOUBLE_EQ(setup_outcome.value, 3.1e-10);
  auto hold = plan_for(latch, "D hold fall_constraint steady", 1e-10);
  auto kept = timing::read_constraint_deck(
      spice::parse_output(output_text(1.2, 1.15, 0, 0, 0, 0.07, 1.2), "probe"), hold, "probe");
  EXPECT_TRUE(kept.valued);
  EXPECT_DOUBLE_EQ(kept.value, 0.07);
  auto lost = timing::read_constraint_deck(
      spice::parse_output(output_text(1.2, 0.05, 1, 0, 0, 1.15, 1.2), "probe"), hold, "probe");
  EXPECT_FALSE(lost.valued);

  // The latch must have held the level of its history through the last closed phase: the old
  // level when steady, the other one when changed, each just inside and just past the band
  auto changed = plan_for(latch, "D hold fall_constraint changed", 1e-10);
  auto closed_at = [&](const timing::ConstraintDeckPlan& plan, double q_closed) {
    return timing::read_constraint_deck(
        spice::parse_output(output_text(1.2, 1.15, 0, 0, 0, 0.07, q_closed), "probe"), plan, "probe");
  };
  EXPECT_TRUE(closed_at(changed, 0.119).valued);
  EXPECT_THROW(closed_at(changed, 0.121), spice::OutputError);
  EXPECT_THROW(closed_at(changed, 1.2), spice::OutputError);
  EXPECT_TRUE(closed_at(hold, 1.2 - 0.119).valued);
  EXPECT_THROW(closed_at(hold, 1.2 - 0.121), spice::OutputError);
  EXPECT_THROW(timing::read_constraint_deck(
                   spice::parse_output("point = 0\nstop = 1\nq_check = 1.2\nq_end = 1.2\ncross = 0\ntcq = 0\n"
                                       "tdq = 0\nexcursion = 0.07\npoint_end = 0\n",
                                       "probe"),
                   hold, "probe"),
               spice::OutputError);
}
