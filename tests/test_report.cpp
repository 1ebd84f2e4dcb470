#include "meta/report.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace circuitsettle::meta;

namespace {

// A capture side on a 60 ps line from 1e-11 s down to 1e-16 s, then three deeper points: one 3 ps
// off the line, one unresolved and one inside the balance bracket
SweepResult sample_sweep() {
  SweepResult sweep;
  for (int k = 0; k <= 23; ++k) {
    TimedPoint point;
    point.side = Side::capture;
    point.delta = std::pow(10.0, -11.0 - k / 4.0);
    point.ran = true;
    point.usable = true;
    point.status = "usable";
    point.tcq = 300e-12 - 60e-12 * std::log(point.delta / 1e-11);
    if (k == 21) point.tcq += 3e-12;
    if (k == 22) {
      point.usable = false;
      point.status = "unresolved at the end";
    }
    if (k == 23) {
      point.ran = false;
      point.usable = false;
      point.status = "inside the balance bracket";
    }
    sweep.timed.push_back(point);
  }
  return sweep;
}

}  // namespace

TEST(Report, LineEndCountsWhatLiesBelowTheBand) {
  auto end = side_end(sample_sweep(), Side::capture);
  ASSERT_TRUE(end.band.ok) << end.band.reason;
  EXPECT_NEAR(end.band.delta_min, 1e-16, 1e-28);
  EXPECT_EQ(end.asked, 24);
  EXPECT_EQ(end.inside_bracket, 1);
  EXPECT_EQ(end.below_band, 2);
  EXPECT_EQ(end.below_usable, 1);
  EXPECT_NEAR(end.worst_departure, 3e-12, 1e-16);
  ASSERT_EQ(end.unusable.size(), 1u);
  EXPECT_EQ(end.unusable.at("unresolved at the end"), 1);
}

TEST(Report, SideWithNoPointsHasNoBand) {
  auto end = side_end(sample_sweep(), Side::miss);
  EXPECT_FALSE(end.band.ok);
  EXPECT_EQ(end.asked, 0);
}

TEST(Report, LargestAndSmallestInEitherOrder) {
  std::vector<Ranked> taus = {{"tt", 65e-12}, {"ss", 119e-12}, {"ff", 38e-12}};
  EXPECT_EQ(taus[largest(taus)].name, "ss");
  EXPECT_EQ(taus[smallest(taus)].name, "ff");
  std::vector<Ranked> reversed(taus.rbegin(), taus.rend());
  EXPECT_EQ(reversed[largest(reversed)].name, "ss");
  EXPECT_EQ(reversed[smallest(reversed)].name, "ff");
}

TEST(Report, TiesGoToTheEarlierEntry) {
  std::vector<Ranked> taus = {{"sf", 66e-12}, {"fs", 66e-12}};
  EXPECT_EQ(taus[largest(taus)].name, "sf");
  EXPECT_EQ(taus[smallest(taus)].name, "sf");
  EXPECT_THROW(largest({}), std::invalid_argument);
  EXPECT_THROW(smallest({}), std::invalid_argument);
}
