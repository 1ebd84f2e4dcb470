#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "meta/bench_setup.h"
#include "mtbf/handoff.h"
#include "mtbf/record.h"
#include "mtbf/second.h"
#include "mtbf/stage.h"
#include "spice/deck_template.h"

#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <regex>
#include <sstream>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

meta::SideModel master_side(meta::Side which, double a, double tau) {
  meta::SideModel side;
  side.side = which;
  side.a = a;
  side.tau = tau;
  side.tau_deep = tau;
  side.band_first = 1e-12;
  side.band_last = 1e-21;
  side.delta_min = 1e-21;
  side.tcq_min = a - tau * std::log(1e-21);
  return side;
}

// Sides whose latest handoff for a knee at K is a - tau ln K
meta::ModelFile master_model() {
  meta::ModelFile model;
  model.cell = "sg13g2_dfrbp_1";
  model.corner = "tt";
  model.slew = 0.0966e-9;
  model.load = 5e-15;
  for (kit::Edge edge : {kit::Edge::rise, kit::Edge::fall}) {
    meta::EdgeRecord record;
    record.edge = edge;
    record.delta0 = -1e-10;
    record.observe = 4e-9;
    double shift = edge == kit::Edge::rise ? 0 : 30e-12;
    record.sides.push_back(master_side(meta::Side::capture, -1.40e-9 + shift, 65e-12));
    record.sides.push_back(master_side(meta::Side::miss, -1.45e-9 + shift, 66e-12));
    model.edges.push_back(record);
  }
  return model;
}

// tcq of a handoff sweep: the master's line above the knee, then a jump and the slave's line
std::vector<meta::LogPoint> handoff_points(double knee, double jump, double tau_master, double tau_slave) {
  std::vector<meta::LogPoint> points;
  double at_knee = 1.2e-9;
  for (int k = 0; k <= 40; ++k) {
    double delta = std::pow(10.0, -11.0 - k / 4.0);
    if (delta > 10 * knee * (1 + 1e-12)) continue;
    double tcq = delta >= knee ? at_knee - tau_master * std::log(delta / knee)
                               : at_knee + jump - tau_slave * std::log(delta / knee);
    points.push_back({delta, tcq, true});
  }
  return points;
}

mtbf::MtbfRecord sample_record() {
  mtbf::MtbfRecord record;
  record.cell = "sg13g2_dfrbp_1";
  record.corner = "tt";
  record.model_sha256 = "ab12";
  record.tau_ss_master = 66.2e-12;
  record.tau_ss_slave = 92.2e-12;
  record.playback_handoff = 0.75e-9;
  for (kit::Edge edge : {kit::Edge::rise, kit::Edge::fall}) {
    mtbf::EdgeHandoffs handoffs;
    handoffs.edge = edge;
    for (double handoff : {0.52e-9, 0.96e-9}) {
      mtbf::HandoffRecord one;
      one.handoff = handoff;
      one.deck_sha256 = "cd34";
      one.delta0 = -1.0228087175123901e-10;
      one.bracket = 6e-24;
      one.observe = 4.5e-9;
      one.transients = 101;
      for (meta::Side which : {meta::Side::capture, meta::Side::miss}) {
        mtbf::HandoffSide side;
        side.side = which;
        side.knee = 1e-16;
        side.tau = 92e-12;
        side.a = -2.6e-9;
        side.tau_deep = 93e-12;
        side.band_first = 1e-18;
        side.band_last = 1e-21;
        side.delta_min = 1e-21;
        side.rms = 0.8e-12;
        side.tcq_min = side.a - side.tau * std::log(side.delta_min) + 1e-12;
        side.points = 13;
        one.sides.push_back(side);
      }
      handoffs.handoffs.push_back(one);
    }
    for (meta::Side which : {meta::Side::capture, meta::Side::miss})
      handoffs.shifts.push_back({which, 1e-20, -180e-12, -174e-12, 67.1e-12});
    handoffs.q_lag = 55e-12;
    record.edges.push_back(handoffs);
  }
  return record;
}

std::string replace(const std::string& text, const std::string& pattern, const std::string& with) {
  return std::regex_replace(text, std::regex(pattern), with, std::regex_constants::format_first_only);
}

}  // namespace

// The later handoff is the earliest of a - tau ln(1e-16) over every edge and side, rounded down to
// 10 ps; the earlier one the same at 1e-12
TEST(Handoff, TimesComeFromTheMastersLine) {
  auto model = master_model();
  // by hand: capture rise -1.40e-9 + 65e-12*36.841 = 994.7 ps, miss rise -1.45e-9 + 66e-12*36.841
  // = 981.5 ps, fall 30 ps later; the least is 981.5, so 980 ps
  auto times = mtbf::choose_handoffs(model, 0.2e-9);
  EXPECT_NEAR(times.late, 0.98e-9, 1e-15);
  // at 1e-12: capture -1.40e-9 + 65e-12*27.631 = 396.0 ps, miss 373.6 ps, so 370 ps
  EXPECT_NEAR(times.early, 0.37e-9, 1e-15);
  // half way is 675 ps, rounded down
  EXPECT_NEAR(times.playback, 0.67e-9, 1e-15);
  // the master's knee on each side at the later time lies at least five decades above 1e-21
  for (const auto& edge : model.edges)
    for (const auto& side : edge.sides) EXPECT_GE(mtbf::knee(side, times.late), 1e-16 * (1 - 1e-9));
}

TEST(Handoff, RefusedBelowTheKitsMinimumPulse) {
  auto model = master_model();
  EXPECT_NO_THROW(mtbf::choose_handoffs(model, 0.369e-9));
  EXPECT_THROW(mtbf::choose_handoffs(model, 0.371e-9), std::runtime_error);
}

TEST(Handoff, SlaveBandBelowTheKneeIsFitted) {
  auto points = handoff_points(1e-16, 110e-12, 65e-12, 92e-12);
  auto band = mtbf::fit_handoff_side(points, 1e-16);
  ASSERT_TRUE(band.ok) << band.reason;
  EXPECT_NEAR(band.tau, 92e-12, 1e-15);
  EXPECT_LT(band.band_first, 1e-16);
  EXPECT_DOUBLE_EQ(band.delta_min, points.back().delta);
}

// Row 24 of the review: a late handoff whose master settles before the clock returns shows the
// master's line straight across the knee, and that must never be taken for the slave
TEST(Handoff, BandThatRunsUpToTheKneeIsRefused) {
  auto points = handoff_points(1e-16, 0, 65e-12, 65e-12);
  auto band = mtbf::fit_handoff_side(points, 1e-16);
  EXPECT_FALSE(band.ok);
  EXPECT_NE(band.reason.find("knee"), std::string::npos) << band.reason;
  // a knee one step above the band's first point accepts the same points
  EXPECT_TRUE(mtbf::fit_handoff_side(points, 1.1e-15).ok);
}

TEST(Handoff, BandShorterThanOneAndAHalfDecadesIsRefused) {
  // a knee at 1e-20 leaves a decade below it
  auto points = handoff_points(1e-20, 110e-12, 65e-12, 92e-12);
  EXPECT_FALSE(mtbf::fit_handoff_side(points, 1e-20).ok);
}

TEST(Handoff, DeckReturnsTheClockAndTimesTheSlave) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dfrbp_1");
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
  auto plan = meta::sweep_plan(kit, cell, corner, kit::Edge::rise, 0.0966e-9, 5e-15,
                               circuitsettle::testing::prepared_netlist(kit, "sg13g2_dfrbp_1"));
  std::string plain = meta::render_bench(plan, spice::read_text(kRoot / "decks/meta_sweep.sp"));
  auto model = master_model();
  mtbf::make_handoff_plan(plan, model.edge(kit::Edge::rise), 0.75e-9);
  std::string deck = meta::render_bench(plan, spice::read_text(kRoot / "decks/meta_sweep.sp"));

  // one more clock edge, falling, whose 50 % point lies 0.75 ns after the reference edge's
  auto timeline = meta::make_timeline(plan.cell, plan.thresholds, plan.slew);
  std::smatch clock;
  ASSERT_TRUE(std::regex_search(deck, clock, std::regex("vclock clk 0 pwl\\(([^)]*)\\)")));
  std::istringstream words(clock[1].str());
  std::vector<std::pair<double, std::string>> corners;
  std::string time, level;
  while (words >> time >> level) corners.push_back({std::stod(time), level});
  ASSERT_EQ(corners.size(), 9u);
  double middle = 0.5 * (corners[7].first + corners[8].first);
  EXPECT_NEAR(middle - timeline.t_ref, 0.75e-9, 1e-15);
  EXPECT_EQ(corners[7].second, "{vdd}");
  EXPECT_EQ(corners[8].second, "0");

  EXPECT_NE(deck.find("v(xdut.net5)"), std::string::npos);
  EXPECT_NE(deck.find("v(xdut.net2)"), std::string::npos);
  EXPECT_EQ(deck.find("v(xdut.net6)"), std::string::npos);
  EXPECT_EQ(plain.find("v(xdut.net5)"), std::string::npos);

  // the search is bracketed by the master's delta0 plus and minus the knee
  double reach = mtbf::edge_knee(model.edge(kit::Edge::rise), 0.75e-9);
  EXPECT_DOUBLE_EQ(plan.scan_start, -1e-10 - reach);
  EXPECT_DOUBLE_EQ(plan.scan_step, 2 * reach);
}

TEST(Handoff, LatchHasNoHandoff) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dlhq_1");
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
  auto plan = meta::sweep_plan(kit, cell, corner, kit::Edge::rise, 0.0966e-9, 5e-15,
                               circuitsettle::testing::prepared_netlist(kit, "sg13g2_dlhq_1"));
  plan.handoff = 0.5e-9;
  EXPECT_THROW(meta::render_bench(plan, spice::read_text(kRoot / "decks/meta_sweep.sp")), kit::KitError);
}

TEST(MtbfRecord, RoundTripsEveryDigit) {
  auto record = sample_record();
  std::string text = mtbf::format_record(record);
  auto back = mtbf::parse_record(text, "round trip");
  EXPECT_EQ(mtbf::format_record(back), text);
  EXPECT_DOUBLE_EQ(back.edge(kit::Edge::fall).handoffs[1].sides[1].tcq_min,
                   record.edges[1].handoffs[1].sides[1].tcq_min);
}

TEST(MtbfRecord, LatchCarriesOnlyItsLoop) {
  mtbf::MtbfRecord record;
  record.cell = "sg13g2_dlhq_1";
  record.corner = "tt";
  record.model_sha256 = "ab12";
  record.tau_ss_master = 57.2e-12;
  auto back = mtbf::parse_record(mtbf::format_record(record), "latch");
  EXPECT_DOUBLE_EQ(back.tau_ss_master, 57.2e-12);
  EXPECT_TRUE(back.edges.empty());
}

TEST(MtbfRecord, GarbledTruncatedOrMissingIsRefused) {
  std::string text = mtbf::format_record(sample_record());
  EXPECT_THROW(mtbf::parse_record(text.substr(0, text.size() / 2), "truncated"), std::runtime_error);
  EXPECT_THROW(mtbf::parse_record(replace(text, "tau = 9", "tau = x9"), "garbled"), std::runtime_error);
  EXPECT_THROW(mtbf::parse_record(replace(text, "\\[small_signal\\]", "[small]"), "no loops"), std::runtime_error);
  EXPECT_THROW(mtbf::parse_record(replace(text, "slave = [^\\n]*\\n", ""), "no slave"), std::runtime_error);
  EXPECT_THROW(mtbf::parse_record(replace(text, "master = ", "latch = "), "latch with handoffs"), std::runtime_error);
  EXPECT_THROW(mtbf::parse_record(replace(text, "q_lag = ", "q_lag = -"), "negative lag"), std::runtime_error);
  EXPECT_NO_THROW(mtbf::parse_record(replace(text, "q_lag = [^\\n]*", "q_lag = 0"), "no lag"));
  EXPECT_THROW(mtbf::read_record(kRoot / "tests/cases/no_such_record.mtbf.toml"), std::runtime_error);
}

// The deepest point may lie 4 RMS residuals plus 1 ps off its line (here 4.2 ps): 1 ps is kept,
// 4.3 ps is refused
TEST(MtbfRecord, DeepestPointOffItsLineIsRefused) {
  auto record = sample_record();
  auto& side = record.edges[0].handoffs[1].sides[0];
  double on_line = side.a - side.tau * std::log(side.delta_min);
  side.tcq_min = on_line + 4.1e-12;
  EXPECT_NO_THROW(mtbf::parse_record(mtbf::format_record(record), "inside"));
  side.tcq_min = on_line + 4.3e-12;
  EXPECT_THROW(mtbf::parse_record(mtbf::format_record(record), "outside"), std::runtime_error);
}

TEST(MtbfRecord, BandAtTheKneeIsRefused) {
  auto record = sample_record();
  record.edges[1].handoffs[0].sides[1].band_first = 1e-16;
  EXPECT_THROW(mtbf::parse_record(mtbf::format_record(record), "knee"), std::runtime_error);
}

// A 1-D table whose points all differ, in the last interval and off the grid
TEST(MinPulseWidth, InterpolatesInsideTheTableOnly) {
  const std::string liberty = R"(library (nokit_test) {
  time_unit : "1ns" ;
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (mpw_4) {
          index_1 ("0.02, 0.5, 1.25, 2.5") ;
          values ("0.11, 0.85, 2.1, 4.2") ;
        }
        fall_constraint (mpw_4) {
          index_1 ("0.02, 0.5, 1.25, 2.5") ;
          values ("0.13, 0.86, 2.0, 4.0") ;
        }
      }
    }
  }
}
)";
  using kit::parse_min_pulse_width;
  // first interval: 0.11 + (0.0966 - 0.02)/0.48*0.74 = 0.2280917 ns
  EXPECT_NEAR(parse_min_pulse_width(liberty, "test", "sg13g2_dfrbp_1", "CLK", kit::Edge::rise, 0.0966e-9),
              0.22809167e-9, 1e-17);
  // last interval, low pulse: 2.0 + (2.0 - 1.25)/1.25*2.0 = 3.2 ns
  EXPECT_NEAR(parse_min_pulse_width(liberty, "test", "sg13g2_dfrbp_1", "CLK", kit::Edge::fall, 2.0e-9), 3.2e-9, 1e-17);
  EXPECT_THROW(parse_min_pulse_width(liberty, "test", "sg13g2_dfrbp_1", "CLK", kit::Edge::rise, 2.6e-9), kit::KitError);
  EXPECT_THROW(parse_min_pulse_width(liberty, "test", "sg13g2_dfrbp_1", "CLK", kit::Edge::rise, 0.01e-9), kit::KitError);
  EXPECT_THROW(parse_min_pulse_width(liberty, "test", "sg13g2_dlhq_1", "CLK", kit::Edge::rise, 0.1e-9), kit::KitError);
  EXPECT_THROW(parse_min_pulse_width(liberty, "test", "sg13g2_dfrbp_1", "D", kit::Edge::rise, 0.1e-9), kit::KitError);
  EXPECT_THROW(parse_min_pulse_width(replace(liberty, "0.85", "0.8x5"), "test", "sg13g2_dfrbp_1", "CLK",
                                     kit::Edge::rise, 0.1e-9),
               kit::KitError);
}

// The kit's own table for the clock of sg13g2_dfrbp_1 at tt, high pulse: 0.111847 ns at 0.0186 ns
// and 0.852051 ns at 0.51636 ns, so 0.111847 + 0.078/0.49776*0.740204 = 0.2278389 ns at 0.0966 ns
TEST(MinPulseWidth, KitClockPulseAtTheSweepSlew) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
  EXPECT_NEAR(kit::min_pulse_width(kit, corner, "sg13g2_dfrbp_1", "CLK", kit::Edge::rise, 0.0966e-9), 0.2278389e-9,
              1e-15);
}

// Review row 21: a data rate named in hertz could be a square wave's frequency, half the rate
TEST(MtbfOptions, RateInHertzIsRefused) {
  kit::Options options;
  options.values = {{"clock-hz", "1e8"}, {"duty-cycle", "0.5"}, {"data-transitions-per-second", "2e7"}};
  auto clocking = mtbf::clocking_from_options(options);
  EXPECT_DOUBLE_EQ(clocking.data_transitions_per_second, 2e7);
  EXPECT_EQ(clocking.stages, 1);

  auto named_in_hertz = options;
  named_in_hertz.values.erase("data-transitions-per-second");
  named_in_hertz.values["data-hz"] = "1e7";
  EXPECT_THROW(mtbf::clocking_from_options(named_in_hertz), std::runtime_error);
  auto as_frequency = options;
  as_frequency.values["data-transitions-per-second"] = "10MHz";
  EXPECT_THROW(mtbf::clocking_from_options(as_frequency), std::runtime_error);
  for (const char* bad : {"0", "-2e7", "nan", ""}) {
    auto refused = options;
    refused.values["data-transitions-per-second"] = bad;
    EXPECT_THROW(mtbf::clocking_from_options(refused), std::runtime_error) << bad;
  }
  for (const char* bad : {"0", "2.5", "17"}) {
    auto refused = options;
    refused.values["stages"] = bad;
    EXPECT_THROW(mtbf::clocking_from_options(refused), std::runtime_error) << bad;
  }
}

// Linear in tcq between the straddling points: 1.2 ns at 1e-18 and 1.3 ns at 1e-19, so 1.25 ns
// lies half way, at ln(1e-18) - 0.5 ln 10
TEST(SecondSimulation, OffsetAtTheDeadline) {
  std::vector<meta::LogPoint> points = {{1e-17, 1.1e-9, true}, {1e-18, 1.2e-9, true}, {1e-19, 1.3e-9, true},
                                        {1e-20, 1.4e-9, true}};
  EXPECT_NEAR(mtbf::offset_at_deadline(points, 1.25e-9, "test"), std::log(1e-18) - 0.5 * std::log(10.0), 1e-12);
  EXPECT_NEAR(mtbf::offset_at_deadline(points, 1.1e-9, "test"), std::log(1e-17), 1e-12);
  EXPECT_THROW(mtbf::offset_at_deadline(points, 1.4e-9, "test"), std::runtime_error);
  EXPECT_THROW(mtbf::offset_at_deadline(points, 1.0e-9, "test"), std::runtime_error);
  points[2].usable = false;
  EXPECT_THROW(mtbf::offset_at_deadline(points, 1.25e-9, "test"), std::runtime_error);
  EXPECT_THROW(mtbf::offset_at_deadline({}, 1.25e-9, "test"), std::runtime_error);
}

TEST(SecondSimulation, ChainFeedsTheFirstQIntoTheSecondD) {
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dfrbp_1");
  std::vector<std::string> ports = {"CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"};
  std::string text = mtbf::chain_subcircuit(cell, ports, "chain2", 5e-15);
  EXPECT_NE(text.find("x1 CLK D RESET_B q1 q1n VDD VSS sg13g2_dfrbp_1"), std::string::npos) << text;
  EXPECT_NE(text.find("x2 CLK q1 RESET_B Q Q_N VDD VSS sg13g2_dfrbp_1"), std::string::npos) << text;
  EXPECT_NE(text.find("cq1 q1 VSS 5e-15"), std::string::npos) << text;
}

// The master's tau between the two handoffs counts among the slopes of tau_x when it is the
// largest, and only then
TEST(MtbfOptions, MasterTauBetweenHandoffsJoinsTauX) {
  mtbf::SideInput side;
  side.master = {-1.4e-9, 65e-12, 65.5e-12, 1e-21, -1.4e-9 - 65e-12 * std::log(1e-21)};
  side.handoffs = {{0.5e-9, {-2.6e-9, 92e-12, 92e-12, 1e-21, -2.6e-9 - 92e-12 * std::log(1e-21)}},
                   {0.96e-9, {-2.75e-9, 92e-12, 92e-12, 1e-21, -2.75e-9 - 92e-12 * std::log(1e-21)}}};
  side.tau_between = 69.4e-12;
  EXPECT_DOUBLE_EQ(mtbf::flip_flop_side(side, 66.2e-12, 92.2e-12, 9.9e-9, 5e-9).tau_x_master, 69.4e-12);
  side.tau_between = 60e-12;
  EXPECT_DOUBLE_EQ(mtbf::flip_flop_side(side, 66.2e-12, 92.2e-12, 9.9e-9, 5e-9).tau_x_master, 66.2e-12);
  side.tau_between = -1e-12;
  EXPECT_THROW(mtbf::flip_flop_side(side, 66.2e-12, 92.2e-12, 9.9e-9, 5e-9), std::runtime_error);
}

// Review row 16, on the trial's numbers: tau_deep 64.8 ps and the kit's tau_ss 66.2 ps. At a
// deadline 1.2 ns past the deepest point the failing offset lies about eight decades deeper, and
// extrapolating with the larger tau_ss gives exp(1200 (1/64.8 - 1/66.2)) = 1.479 times the rate
// that tau_deep alone would give, above the 1.44 the review measured at S = 2 ns.
TEST(MtbfOptions, ExtrapolationTakesTheSmallSignalTau) {
  mtbf::Line line{-1.4e-9, 64.8e-12, 64.8e-12, 1e-17, -1.4e-9 - 64.8e-12 * std::log(1e-17)};
  double deadline = line.tcq_min + 1.2e-9;
  double with_small_signal = mtbf::ln_offset(line, mtbf::extrapolation_tau(line, 66.2e-12), deadline);
  double with_deep_slope = mtbf::ln_offset(line, line.tau_deep, deadline);
  EXPECT_NEAR(std::exp(with_small_signal - with_deep_slope), 1.479, 0.002);
  EXPECT_GE(std::exp(with_small_signal - with_deep_slope), 1.44);
}
