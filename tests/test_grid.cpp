#include "timing/grid.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

using namespace circuitsettle::timing;

namespace {

const std::vector<double> kSlews = {1.86e-11, 9.66e-11, 1.74e-10, 3.294e-10};
const std::vector<double> kLoads = {1e-15, 2.34e-14, 3.9e-14};

// Planar in both axes, so bilinear interpolation is exact, plus whatever bump the test adds
struct Synthetic {
  std::function<double(double, double)> bump = [](double, double) { return 0.0; };
  int calls = 0;
  std::vector<GridPoint> asked;

  std::vector<DelayPoint> operator()(const std::vector<GridPoint>& points) {
    ++calls;
    std::vector<DelayPoint> results;
    for (const auto& point : points) {
      asked.push_back(point);
      DelayPoint result;
      result.point = point;
      result.usable = true;
      result.cell_rise = 2e-10 + 0.3 * point.slew + 4e3 * point.load + bump(point.slew, point.load);
      result.cell_fall = 1.8e-10 + 0.2 * point.slew + 3e3 * point.load;
      result.rise_transition = 2e-11 + 4e3 * point.load;
      result.fall_transition = 1.5e-11 + 3e3 * point.load;
      results.push_back(result);
    }
    return results;
  }
};

SimulatePoints wrap(Synthetic& synthetic) {
  return [&synthetic](const std::vector<GridPoint>& points) { return synthetic(points); };
}

double middle(const std::vector<double>& index, std::size_t i) { return 0.5 * (index[i] + index[i + 1]); }

}  // namespace

TEST(DelayGrid, PlanarTablesNeedNoPoints) {
  Synthetic synthetic;
  auto grid = build_delay_grid(kSlews, kLoads, wrap(synthetic));
  EXPECT_EQ(grid.index_1, kSlews);
  EXPECT_EQ(grid.index_2, kLoads);
  EXPECT_TRUE(grid.added_1.empty());
  // 12 grid points, then 3 slew middles at two loads and 2 load middles at two slews
  EXPECT_EQ(grid.points, 12 + 6 + 4);
  EXPECT_EQ(grid.probes.size(), 10u);
  EXPECT_EQ(grid.tables.at("cell_rise")[1][2], 2e-10 + 0.3 * kSlews[1] + 4e3 * kLoads[2]);
}

// cell_rise near 2.7e-10 s allows 13.5 ps, so half of it is 6.75 ps
TEST(DelayGrid, MissJustInsideTheShareAddsNothingAndJustPastAddsThePoint) {
  double probe_slew = middle(kSlews, 1);
  for (double factor : {0.98, 1.02}) {
    Synthetic synthetic;
    synthetic.bump = [&](double slew, double load) {
      if (slew != probe_slew || load != kLoads.front()) return 0.0;
      double plain = 2e-10 + 0.3 * slew + 4e3 * load;
      return factor * kInsertShare * kBetweenRelative * plain / (1 - factor * kInsertShare * kBetweenRelative);
    };
    auto grid = build_delay_grid(kSlews, kLoads, wrap(synthetic));
    if (factor < 1) {
      EXPECT_TRUE(grid.added_1.empty());
      EXPECT_EQ(grid.points, 22);
    } else {
      ASSERT_EQ(grid.added_1, std::vector<double>{probe_slew});
      EXPECT_EQ(grid.index_1.size(), 5u);
      EXPECT_EQ(grid.index_1[2], probe_slew);
      EXPECT_TRUE(grid.added_2.empty());
      // the new row's points at the two end loads were probes already, so only the middle load runs
      // again, and the last round probes the two new halves at both end loads
      EXPECT_EQ(grid.points, 22 + 1 + 4);
      EXPECT_GT(grid.tables.at("cell_rise")[2][0], 2e-10 + 0.3 * probe_slew);
    }
  }
}

TEST(DelayGrid, InsertionsStopAtTheirCount) {
  Synthetic synthetic;
  // a ripple in load that every interval misses at its middle
  synthetic.bump = [](double, double load) { return 1e-10 * std::cos(2 * M_PI * load / 1e-14); };
  std::vector<double> loads = {1e-15, 4e-15, 9e-15, 1.6e-14, 2.5e-14, 3.6e-14};
  auto grid = build_delay_grid(kSlews, loads, wrap(synthetic));
  EXPECT_EQ(grid.added_2.size(), static_cast<std::size_t>(kMaxInsertionsPerAxis));
  EXPECT_EQ(grid.index_2.size(), loads.size() + kMaxInsertionsPerAxis);
  EXPECT_TRUE(std::is_sorted(grid.index_2.begin(), grid.index_2.end()));
  for (double added : grid.added_2)
    EXPECT_NE(std::find(grid.index_2.begin(), grid.index_2.end(), added), grid.index_2.end());
}

TEST(DelayGrid, UnusablePointIsRefusedAndNamed) {
  auto simulate = [](const std::vector<GridPoint>& points) {
    std::vector<DelayPoint> results;
    for (const auto& point : points) {
      DelayPoint result;
      result.point = point;
      result.usable = !(point.slew == kSlews[2] && point.load == kLoads[1]);
      result.status = result.usable ? "usable" : "a threshold crossing is missing";
      result.rise_transition = result.fall_transition = 1e-11;
      results.push_back(result);
    }
    return results;
  };
  try {
    build_delay_grid(kSlews, kLoads, simulate);
    FAIL() << "an unusable point passed";
  } catch (const BenchError& error) {
    EXPECT_NE(std::string(error.what()).find("a threshold crossing is missing"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("point at slew 1.7399999999999999e-10 s and load 2.34e-14 F"),
              std::string::npos);
  }
  EXPECT_THROW(build_delay_grid({1e-11}, kLoads, simulate), BenchError);
  EXPECT_THROW(build_delay_grid({2e-11, 1e-11}, kLoads, simulate), BenchError);
}

TEST(DelayGrid, ProbeThatBecameAPointNoLongerMisses) {
  double probe_slew = middle(kSlews, 1);
  Synthetic synthetic;
  synthetic.bump = [&](double slew, double load) {
    return slew == probe_slew && load == kLoads.front() ? 2e-11 : 0.0;
  };
  auto grid = build_delay_grid(kSlews, kLoads, wrap(synthetic));
  ASSERT_NE(std::find(grid.added_1.begin(), grid.added_1.end(), probe_slew), grid.added_1.end());
  for (const auto& probe : grid.probes)
    if (probe.point.x1 == probe_slew && probe.point.x2 == kLoads.front()) {
      EXPECT_GT(probe.worst_ratio, 1.0);
      EXPECT_EQ(probe.final_ratio, 0.0);
    }
}

namespace {

// One table that is zero at the integers of index_1 and bulges between them: by 2 bounds at 0.5,
// 0.8 and 0.7 of a bound at 1.5 and 2.5, and once 0.5 is a point, by 1.5 bounds at 0.25
std::map<double, double> bulges(double at_quarter) {
  return {{0.125, 0.5 * at_quarter}, {0.25, at_quarter}, {0.375, 0.5 * (at_quarter + 4e-12)}, {0.5, 4e-12},
          {0.75, 2e-12}, {1.25, 0.8e-12}, {1.5, 1.6e-12}, {1.75, 0.8e-12}, {2.25, 0.7e-12}, {2.5, 1.4e-12},
          {2.75, 0.7e-12}};
}

RefinedGrid bulging_grid(const RefineLimits& limits, double at_quarter) {
  auto table = bulges(at_quarter);
  auto simulate = [&](const std::vector<IndexPoint>& points) {
    std::vector<PointValues> values;
    for (const auto& point : points) {
      auto found = table.find(point.x1);
      values.push_back({true, "", {{"t", found == table.end() ? 0.0 : found->second}}});
    }
    return values;
  };
  return refine_grid({0, 1, 2, 3, 4}, {0, 1}, {"t"}, {}, simulate, limits);
}

double worst_final(const RefinedGrid& grid) {
  double worst = 0;
  for (const auto& probe : grid.probes) worst = std::max(worst, probe.final_ratio);
  return worst;
}

}  // namespace

TEST(RefinedGrid, ProbeMissedByTheWholeBoundGetsAPointPastTheBudget) {
  // the budget of three goes to 0.5, 1.5 and 2.5, and only then does 0.25 show its miss of 1.5
  auto spent = bulging_grid({1, 3, 0, 0}, 5e-12);
  EXPECT_EQ(spent.added_1, (std::vector<double>{0.5, 1.5, 2.5}));
  EXPECT_NEAR(worst_final(spent), 1.5, 1e-9);

  auto rescued = bulging_grid({1, 3, 1, 1}, 5e-12);
  EXPECT_EQ(rescued.added_1, (std::vector<double>{0.25, 0.5, 1.5, 2.5}));
  EXPECT_LE(worst_final(rescued), 1.0);
  EXPECT_TRUE(rescued.added_2.empty());

  // a miss of 0.9 of the bound past the budget adds nothing
  auto inside = bulging_grid({1, 3, 1, 1}, 3.8e-12);
  EXPECT_EQ(inside.added_1, (std::vector<double>{0.5, 1.5, 2.5}));
  EXPECT_NEAR(worst_final(inside), 0.9, 1e-9);

  EXPECT_THROW(bulging_grid({1, 3, -1, 0}, 5e-12), BenchError);
}
