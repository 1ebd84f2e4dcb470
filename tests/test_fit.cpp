#include "meta/fit.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace circuitsettle::meta;

namespace {

// Points at 10^(-11 - k/4) s whose local slopes are given in ps per natural-log unit
std::vector<LogPoint> from_slopes(const std::vector<double>& slopes_ps, double first_tcq = 300e-12) {
  std::vector<LogPoint> points;
  double tcq = first_tcq;
  for (std::size_t k = 0; k <= slopes_ps.size(); ++k) {
    double delta = std::pow(10.0, -11.0 - static_cast<double>(k) / 4.0);
    if (k > 0) tcq += slopes_ps[k - 1] * 1e-12 * std::log(std::pow(10.0, 0.25));
    points.push_back(LogPoint{delta, tcq, true});
  }
  return points;
}

SweepResult sweep_with(const std::vector<LogPoint>& capture, const std::vector<LogPoint>& miss, double tcq_nom) {
  SweepResult sweep;
  sweep.has_nominal = true;
  sweep.tcq_nominal = tcq_nom;
  for (const auto& [side, points] : {std::make_pair(Side::capture, &capture), std::make_pair(Side::miss, &miss)})
    for (const auto& p : *points) {
      TimedPoint t;
      t.side = side;
      t.delta = p.delta;
      t.tcq = p.tcq;
      t.usable = p.usable;
      sweep.timed.push_back(t);
    }
  return sweep;
}

}  // namespace

TEST(Fit, RecoversAnExactLine) {
  auto points = from_slopes(std::vector<double>(24, 60.0));
  auto fit = fit_band(points);
  ASSERT_TRUE(fit.ok) << fit.reason;
  EXPECT_EQ(fit.points, 25);
  EXPECT_NEAR(fit.tau, 60e-12, 1e-18);
  EXPECT_NEAR(fit.tau_deep, 60e-12, 1e-18);
  EXPECT_NEAR(fit.a - fit.tau * std::log(points[3].delta), points[3].tcq, 1e-18);
  EXPECT_LT(fit.rms, 1e-18);
}

TEST(Fit, SlopeJustInsideFivePercentStaysInBand) {
  std::vector<double> high(9, 60.0), low(9, 60.0);
  high.back() = 60.0 * 1.0499;
  low.back() = 60.0 * 0.9501;
  EXPECT_EQ(fit_band(from_slopes(high)).points, 10);
  EXPECT_EQ(fit_band(from_slopes(low)).points, 10);
}

TEST(Fit, SlopeJustPastFivePercentLeavesBand) {
  std::vector<double> high(9, 60.0), low(9, 60.0);
  high.back() = 60.0 * 1.0501;
  low.back() = 60.0 * 0.9499;
  EXPECT_EQ(fit_band(from_slopes(high)).points, 9);
  EXPECT_EQ(fit_band(from_slopes(low)).points, 9);
}

TEST(Fit, TooFewPointsFails) {
  // five points half a decade apart span two decades but are one point short
  std::vector<LogPoint> five, six;
  for (int k = 0; k < 6; ++k) {
    double delta = std::pow(10.0, -11.0 - k / 2.0);
    LogPoint p{delta, 300e-12 - 60e-12 * std::log(delta / 1e-11), true};
    if (k < 5) five.push_back(p);
    six.push_back(p);
  }
  EXPECT_FALSE(fit_band(five).ok);
  EXPECT_TRUE(fit_band(six).ok);
}

TEST(Fit, TooShortSpanFails) {
  // six points a quarter decade apart span 1.25 decades; seven span 1.5
  auto seven = from_slopes(std::vector<double>(6, 60.0));
  auto six = seven;
  six.pop_back();
  auto short_fit = fit_band(six);
  EXPECT_FALSE(short_fit.ok);
  EXPECT_NE(short_fit.reason.find("decades"), std::string::npos);
  EXPECT_TRUE(fit_band(seven).ok);
}

TEST(Fit, PicksTheLongerRunInEitherOrder) {
  // an unusable point splits 7 points from 9, first one way round, then the other
  auto points = from_slopes(std::vector<double>(16, 60.0));
  auto shallow_short = points;
  shallow_short[7].usable = false;  // runs 0-6 (7 points) and 8-16 (9 points)
  auto fit = fit_band(shallow_short);
  EXPECT_EQ(fit.first, 8u);
  EXPECT_EQ(fit.points, 9);

  auto shallow_long = points;
  shallow_long[9].usable = false;  // runs 0-8 (9 points) and 10-16 (7 points)
  fit = fit_band(shallow_long);
  EXPECT_EQ(fit.first, 0u);
  EXPECT_EQ(fit.points, 9);
}

TEST(Fit, EqualRunsGoToTheDeeperOne) {
  auto points = from_slopes(std::vector<double>(14, 60.0));
  points[7].usable = false;  // runs 0-6 and 8-14, seven points each
  auto fit = fit_band(points);
  EXPECT_EQ(fit.first, 8u);
}

TEST(Fit, DeepestPointComesFromInsideTheBand) {
  // below 1e-15 s the line flattens, as at a numerical floor; those points stay out of the band
  std::vector<double> slopes(16, 60.0);
  for (int k = 0; k < 8; ++k) slopes.push_back(k % 2 ? 0.5 : -0.5);
  auto points = from_slopes(slopes);
  auto fit = fit_band(points);
  ASSERT_TRUE(fit.ok);
  EXPECT_EQ(fit.last, 16u);
  EXPECT_DOUBLE_EQ(fit.delta_min, points[16].delta);
  EXPECT_DOUBLE_EQ(fit.tcq_min, points[16].tcq);
}

TEST(Fit, TauDeepComesFromTheDeepestDecade) {
  std::vector<double> slopes(12, 60.0);
  for (int k = 0; k < 4; ++k) slopes.push_back(62.0);
  auto fit = fit_band(from_slopes(slopes));
  ASSERT_TRUE(fit.ok);
  EXPECT_EQ(fit.points, 17);
  EXPECT_NEAR(fit.tau_deep, 62e-12, 1e-16);
  EXPECT_GT(fit.tau, 60e-12);
  EXPECT_LT(fit.tau, 62e-12);
}

TEST(Fit, RefusesOffsetsOutOfOrder) {
  auto points = from_slopes(std::vector<double>(8, 60.0));
  std::swap(points[2], points[3]);
  EXPECT_THROW(fit_band(points), std::invalid_argument);
}

TEST(FitEdge, EachSideGetsItsOwnLineAndWindow) {
  auto capture = from_slopes(std::vector<double>(24, 60.0), 300e-12);
  auto miss = from_slopes(std::vector<double>(24, 55.0), 280e-12);
  auto model = fit_edge(sweep_with(capture, miss, 250e-12), Edge::rise, false);
  ASSERT_EQ(model.sides.size(), 2u);
  EXPECT_EQ(model.sides[0].side, Side::capture);
  EXPECT_EQ(model.sides[1].side, Side::miss);
  EXPECT_NEAR(model.sides[0].band.tau, 60e-12, 1e-17);
  EXPECT_NEAR(model.sides[1].band.tau, 55e-12, 1e-17);
  double t0_capture = std::exp((model.sides[0].band.a - 250e-12) / model.sides[0].band.tau);
  double t0_miss = std::exp((model.sides[1].band.a - 250e-12) / model.sides[1].band.tau);
  EXPECT_NEAR(model.sides[0].t0 / t0_capture, 1.0, 1e-12);
  EXPECT_NEAR(model.tw / (t0_capture + t0_miss), 1.0, 1e-12);
  EXPECT_DOUBLE_EQ(model.t_ref, 250e-12);
}

TEST(FitEdge, LatchWindowCountsFromTheClosingEdge) {
  auto side = from_slopes(std::vector<double>(24, 60.0));
  auto latch = fit_edge(sweep_with(side, side, -800e-12), Edge::fall, true);
  EXPECT_DOUBLE_EQ(latch.t_ref, 0.0);
  EXPECT_NEAR(latch.sides[0].t0 / std::exp(latch.sides[0].band.a / latch.sides[0].band.tau), 1.0, 1e-12);
}

TEST(FitEdge, EitherSideWithoutBandFails) {
  auto good = from_slopes(std::vector<double>(24, 60.0));
  auto wobbly = from_slopes({60, 40, 60, 40, 60, 40, 60, 40, 60, 40, 60, 40});
  auto none = good;
  for (auto& p : none) p.usable = false;
  EXPECT_THROW(fit_edge(sweep_with(good, wobbly, 250e-12), Edge::rise, false), std::runtime_error);
  EXPECT_THROW(fit_edge(sweep_with(wobbly, good, 250e-12), Edge::rise, false), std::runtime_error);
  EXPECT_THROW(fit_edge(sweep_with(good, none, 250e-12), Edge::rise, false), std::runtime_error);
  EXPECT_THROW(fit_edge(sweep_with(none, good, 250e-12), Edge::rise, false), std::runtime_error);
  EXPECT_NO_THROW(fit_edge(sweep_with(good, good, 250e-12), Edge::rise, false));
}

TEST(FitEdge, RefusesSweepWithoutNominal) {
  auto good = from_slopes(std::vector<double>(24, 60.0));
  auto sweep = sweep_with(good, good, 250e-12);
  sweep.has_nominal = false;
  EXPECT_THROW(fit_edge(sweep, Edge::rise, false), std::runtime_error);
}

namespace {

// A plan that asks for the sweep's 41 offsets on each side, down to 1e-21 s, in a 4 ns window
BenchPlan window_plan() {
  BenchPlan plan;
  plan.capture_deltas = sweep_deltas();
  plan.miss_deltas = sweep_deltas();
  return plan;
}

// 21 points from 1e-11 to 1e-16 s on a line of slope tau whose value at 1e-21 s is settle_at_deepest
std::vector<LogPoint> line_to(double tau_ps, double settle_at_deepest) {
  double first = settle_at_deepest - tau_ps * 1e-12 * std::log(1e10);
  return from_slopes(std::vector<double>(20, tau_ps), first);
}

}  // namespace

TEST(Window, StaysWhenTheDeepestOffsetSettlesInTime) {
  auto plan = window_plan();
  auto sweep = sweep_with(line_to(60, 2.99e-9), line_to(60, 1.5e-9), 0.25e-9);
  EXPECT_NEAR(window_needed(sweep, plan), 4e-9, 1e-21);
}

// 1 ns to spare: a deepest settling time just past 3 ns asks for the next 0.5 ns step
TEST(Window, GrowsJustPastTheSpare) {
  auto plan = window_plan();
  auto sweep = sweep_with(line_to(60, 3.01e-9), line_to(60, 1.5e-9), 0.25e-9);
  EXPECT_NEAR(window_needed(sweep, plan), 4.5e-9, 1e-21);
}

TEST(Window, TakesTheSlowerSideInEitherOrder) {
  auto plan = window_plan();
  auto slow = line_to(120, 3.9e-9), slower = line_to(125, 4.2e-9);
  EXPECT_NEAR(window_needed(sweep_with(slow, slower, 0.25e-9), plan), 5.5e-9, 1e-21);
  EXPECT_NEAR(window_needed(sweep_with(slower, slow, 0.25e-9), plan), 5.5e-9, 1e-21);
}

TEST(Window, ExtrapolatesToTheDeepestOffsetAskedNotTheDeepestTimed) {
  auto plan = window_plan();
  plan.miss_deltas.resize(21);  // down to 1e-16 s only
  auto sweep = sweep_with(line_to(60, 1.5e-9), line_to(100, 3.2e-9), 0.25e-9);
  // at 1e-16 s the miss side settles at 3.2 ns - 100 ps ln(1e5) = 2.05 ns
  EXPECT_NEAR(window_needed(sweep, plan), 4e-9, 1e-21);
}

// A deepest point 1.39 ns above the line sets a slope of 604 ps over its decade, which carried
// four decades down settles at 8.76 ns
TEST(Window, DeepestDecadeSetsTheSlope) {
  auto plan = window_plan();
  auto capture = line_to(60, 2.5e-9);
  capture.push_back(LogPoint{1e-17, 3.2e-9, true});
  EXPECT_NEAR(window_needed(sweep_with(capture, line_to(60, 1.5e-9), 0.25e-9), plan), 10e-9, 1e-21);
  capture.back().usable = false;
  EXPECT_NEAR(window_needed(sweep_with(capture, line_to(60, 1.5e-9), 0.25e-9), plan), 4e-9, 1e-21);
}

TEST(Window, SideWithOnePointIsJudgedByThatPoint) {
  auto plan = window_plan();
  auto one = line_to(120, 6e-9);
  one.resize(1);
  one.front().tcq = 3.2e-9;
  EXPECT_NEAR(window_needed(sweep_with(one, line_to(60, 1.5e-9), 0.25e-9), plan), 4.5e-9, 1e-21);
  EXPECT_NEAR(window_needed(sweep_with(line_to(60, 1.5e-9), one, 0.25e-9), plan), 4.5e-9, 1e-21);
}
