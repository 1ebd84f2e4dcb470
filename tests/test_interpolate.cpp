#include "timing/interpolate.h"

#include <gtest/gtest.h>

using namespace circuitsettle::timing;

namespace {

// Three by three, no two corners alike, and unevenly spaced on both axes
Table sample() {
  Table table;
  table.index_1 = {1e-11, 5e-11, 2e-10};
  table.index_2 = {1e-15, 2e-14, 1e-13};
  table.values = {{1.0e-10, 1.5e-10, 4.0e-10}, {1.2e-10, 1.8e-10, 4.6e-10}, {2.0e-10, 2.9e-10, 7.0e-10}};
  return table;
}

}  // namespace

TEST(Interpolate, GridPointsComeBackExactly) {
  auto table = sample();
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 3; ++j)
      EXPECT_DOUBLE_EQ(interpolate(table, table.index_1[i], table.index_2[j]), table.values[i][j]);
}

TEST(Interpolate, OffTheGridInBothAxes) {
  auto table = sample();
  // a quarter of the way along index_1 and half way along index_2 in the first cell, by hand:
  // 0.75*0.5*1.0 + 0.25*0.5*1.2 + 0.75*0.5*1.5 + 0.25*0.5*1.8 = 1.3125
  EXPECT_NEAR(interpolate(table, 2e-11, 1.05e-14), 1.3125e-10, 1e-22);
  // last interval of both axes: u = 0.6, v = 0.25
  // 0.4*0.75*1.8 + 0.6*0.75*2.9 + 0.4*0.25*4.6 + 0.6*0.25*7.0 = 3.355
  EXPECT_NEAR(interpolate(table, 1.4e-10, 4e-14), 3.355e-10, 1e-22);
  // last interval of index_1 only, on a grid line of index_2
  EXPECT_NEAR(interpolate(table, 1.25e-10, 2e-14), 0.5 * (1.8e-10 + 2.9e-10), 1e-22);
  // last interval of index_2 only, on a grid line of index_1
  EXPECT_NEAR(interpolate(table, 5e-11, 6e-14), 0.5 * (1.8e-10 + 4.6e-10), 1e-22);
}

TEST(Interpolate, OutsideTheTableIsRefused) {
  auto table = sample();
  EXPECT_THROW(interpolate(table, 0.99e-11, 2e-14), TableError);
  EXPECT_THROW(interpolate(table, 2.01e-10, 2e-14), TableError);
  EXPECT_THROW(interpolate(table, 5e-11, 0.99e-15), TableError);
  EXPECT_THROW(interpolate(table, 5e-11, 1.01e-13), TableError);
  EXPECT_NO_THROW(interpolate(table, 2e-10, 1e-13));
}

TEST(Interpolate, MisshapenTableIsRefused) {
  auto table = sample();
  table.values.pop_back();
  EXPECT_THROW(interpolate(table, 5e-11, 2e-14), TableError);
  table = sample();
  table.values[1].pop_back();
  EXPECT_THROW(interpolate(table, 5e-11, 2e-14), TableError);
  table = sample();
  table.index_2 = {1e-15};
  table.values = {{1e-10}, {2e-10}, {3e-10}};
  EXPECT_THROW(interpolate(table, 5e-11, 1e-15), TableError);
}
