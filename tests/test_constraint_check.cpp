#include "kit/kit.h"
#include "liberty/constraint_check.h"
#include "liberty/lookup.h"
#include "timing/constraint.h"
#include "timing_bench.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace circuitsettle;
using liberty::ConstraintPick;
using timing::ConstraintKind;
using timing::History;

namespace {

// A hold table with its own index on a 3 by 3 template, every entry different, in picoseconds
// (time_unit 1ps) so that a reader that assumed nanoseconds shows by a factor of 1000
const std::string kHoldLibrary = R"(library (circuitsettle_tt) {
  time_unit : "1ps";
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 20, 30");
    index_2 ("10, 20, 30");
  }
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template_3x3) {
          index_1 ("18.6, 250, 516.36");
          index_2 ("18.6, 100, 516.36");
          values ("-20, -30, -60", "-50, -70, -95", "-80, -100, -140");
        }
      }
    }
  }
}
)";

const liberty::ConstraintTableName kHold{"sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "fall_constraint"};

double lookup(double constrained, double related, const std::string& text = kHoldLibrary) {
  return liberty::constraint_lookup(text, "hold.lib", kHold, constrained, related);
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no " + from);
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST(ConstraintLookup, ReadsTheTablesOwnIndexOffTheGrid) {
  // on the grid, where the template's index would give other points
  EXPECT_NEAR(lookup(250e-12, 100e-12), -70e-12, 1e-24);
  EXPECT_NEAR(lookup(18.6e-12, 516.36e-12), -60e-12, 1e-24);

  // off the grid in both axes, first cell: u = (134.3 - 18.6) / 231.4 = 0.5, v = (59.3 - 18.6) / 81.4 = 0.5
  EXPECT_NEAR(lookup(134.3e-12, 59.3e-12), 0.25 * (-20 - 30 - 50 - 70) * 1e-12, 1e-21);

  // last interval of both axes: u = 0.25, v = 0.75, by hand
  double u = 0.25, v = 0.75;
  double x1 = 250 + u * (516.36 - 250), x2 = 100 + v * (516.36 - 100);
  double expected = (1 - u) * (1 - v) * -70 + u * (1 - v) * -100 + (1 - u) * v * -95 + u * v * -140;
  EXPECT_NEAR(lookup(x1 * 1e-12, x2 * 1e-12), expected * 1e-12, 1e-21);

  // the two transitions swapped give another value, so an axis mix-up shows
  EXPECT_GT(std::fabs(lookup(100e-12, 250e-12) - lookup(250e-12, 100e-12)), 1e-12);
}

TEST(ConstraintLookup, RefusesWhatItCannotRead) {
  auto refused = [](const std::function<double()>& call, const std::string& words) {
    try {
      call();
      ADD_FAILURE() << "accepted a lookup that should fail with: " << words;
    } catch (const std::exception& error) {
      EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
    }
  };
  refused([] { return lookup(10e-12, 100e-12); }, "outside");
  refused([] { return lookup(250e-12, 600e-12); }, "outside");
  refused([] { return lookup(0, 100e-12); }, "positive");
  refused([] { return liberty::constraint_lookup(kHoldLibrary, "hold.lib",
                                                 {"sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "rise_constraint"},
                                                 100e-12, 100e-12); },
          "no rise_constraint");
  refused([] { return liberty::constraint_lookup(kHoldLibrary, "hold.lib",
                                                 {"sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "fall_constraint"},
                                                 100e-12, 100e-12); },
          "no setup_rising timing group against CLK");
  refused([] { return liberty::constraint_lookup(kHoldLibrary, "hold.lib",
                                                 {"sg13g2_nokit_1", "D", "CLK", "hold_rising", "fall_constraint"},
                                                 100e-12, 100e-12); },
          "no cell sg13g2_nokit_1");
  refused([] { return lookup(100e-12, 100e-12, replaced(kHoldLibrary, "-70, -95", "-70, -9x5")); }, "is not a number");
  refused([] { return lookup(100e-12, 100e-12, replaced(kHoldLibrary, "\"-80, -100, -140\"", "\"-80, -100\"")); },
          "row");
  refused([] { return lookup(100e-12, 100e-12, kHoldLibrary.substr(0, kHoldLibrary.size() / 2)); }, "");
}

TEST(ConstraintCheck, ErrorRatioByHand) {
  // the latch setup of the present library at tt: 41.8 ps written, 46.0 ps direct
  EXPECT_NEAR(liberty::table_error_ratio(46.0e-12, 41.8e-12), 4.2 / 2.3, 1e-12);
  // a hold of -90.9 ps read as -80.2 ps, either way round
  EXPECT_NEAR(liberty::table_error_ratio(-90.9e-12, -80.2e-12), 10.7 / 4.545, 1e-9);
  EXPECT_NEAR(liberty::table_error_ratio(-80.2e-12, -90.9e-12), 10.7 / 4.01, 1e-9);
  // below 40 ps the bound is 2 ps
  EXPECT_NEAR(liberty::table_error_ratio(10e-12, 12e-12), 1.0, 1e-12);
  // just inside and just past the limit at 100 ps, on both sides
  EXPECT_LT(liberty::table_error_ratio(100e-12, 104.99e-12), 1.0);
  EXPECT_GT(liberty::table_error_ratio(100e-12, 105.01e-12), 1.0);
  EXPECT_LT(liberty::table_error_ratio(100e-12, 95.01e-12), 1.0);
  EXPECT_GT(liberty::table_error_ratio(100e-12, 94.99e-12), 1.0);
  EXPECT_THROW(liberty::table_error_ratio(std::nan(""), 1e-12), std::runtime_error);
}

TEST(ConstraintCheck, PicksEveryPatternOfTheTable) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto names = [](const std::vector<timing::ConstraintCase>& cases) {
    std::string all;
    for (const auto& c : cases) all += (all.empty() ? "" : ", ") + c.name();
    return all;
  };
  auto latch = circuitsettle::testing::timing_bench(kit, "sg13g2_dlhq_1", "constraint check test");
  auto latch_cases = timing::constraint_cases(latch);
  EXPECT_EQ(names(liberty::pick_cases(latch_cases, {"D", ConstraintKind::setup, kit::Edge::fall, false, History::steady})),
            "D setup fall_constraint steady");
  EXPECT_EQ(names(liberty::pick_cases(latch_cases, {"D", ConstraintKind::hold, kit::Edge::rise, false, History::changed})),
            "D hold rise_constraint changed");
  EXPECT_EQ(names(liberty::pick_cases(latch_cases, {"D", ConstraintKind::setup, kit::Edge::fall, true, History::none})),
            "D setup fall_constraint steady, D setup fall_constraint changed");
  EXPECT_THROW(liberty::pick_cases(latch_cases, {"D", ConstraintKind::setup, kit::Edge::fall, false, History::none}),
               std::runtime_error);

  auto flip_flop = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint check test");
  auto cases = timing::constraint_cases(flip_flop);
  EXPECT_EQ(names(liberty::pick_cases(cases, {"D", ConstraintKind::hold, kit::Edge::rise, true, History::none})),
            "D hold rise_constraint");
  EXPECT_THROW(liberty::pick_cases(cases, {"SCD", ConstraintKind::hold, kit::Edge::rise, true, History::none}),
               std::runtime_error);
  EXPECT_THROW(liberty::pick_cases(cases, {"D", ConstraintKind::hold, kit::Edge::rise, false, History::steady}),
               std::runtime_error);

  // SCE has two patterns, and the table keeps the worse of both
  auto scan = circuitsettle::testing::timing_bench(kit, "sg13g2_sdfbbp_1", "constraint check test");
  EXPECT_EQ(names(liberty::pick_cases(timing::constraint_cases(scan),
                                      {"SCE", ConstraintKind::setup, kit::Edge::rise, true, History::none})),
            "SCE setup rise_constraint D0_SCD1, SCE setup rise_constraint D1_SCD0");
}
