#include "spice/output.h"

#include <gtest/gtest.h>

using circuitsettle::spice::OutputError;
using circuitsettle::spice::parse_output;

TEST(Output, ReadsPointsAndTopLevelValues) {
  auto output = parse_output(
      "Circuit: * probe\npoint = 0\nstop = 1\ntcq = 2.5E-10\npoint_end = 0\n"
      " Reference value :  1.0e-09\rpoint = 1\nstop = 1\npoint_end = 1\nsweep_end = 2\n",
      "case");
  ASSERT_EQ(output.points.size(), 2u);
  EXPECT_DOUBLE_EQ(output.points[0].at("tcq"), 2.5e-10);
  EXPECT_TRUE(output.points[1].usable());
  EXPECT_EQ(output.at("sweep_end"), 2);
}

TEST(Output, ErrorInsidePointMarksThatPointOnly) {
  auto output = parse_output(
      "point = 0\nstop = 1\npoint_end = 0\npoint = 1\n"
      "doAnalyses: TRAN:  Timestep too small; time = 1e-09\ntran simulation(s) aborted\nstop = 0\npoint_end = 1\n",
      "case");
  EXPECT_TRUE(output.points[0].usable());
  EXPECT_FALSE(output.points[1].usable());
  EXPECT_EQ(output.points[1].errors.size(), 2u);
}

TEST(Output, ErrorOutsidePointVoidsDeck) {
  EXPECT_THROW(parse_output("Error: Could not find library file cornerMOSlv.lib\npoint = 0\npoint_end = 0\n", "case"),
               OutputError);
  EXPECT_THROW(parse_output("point = 0\npoint_end = 0\nError: no such vector time\n", "case"), OutputError);
}

TEST(Output, RefusesValueThatIsNotANumber) {
  EXPECT_THROW(parse_output("tcq = 2.5E-10ps\n", "case"), OutputError);
  EXPECT_THROW(parse_output("tcq = \n", "case"), OutputError);
  EXPECT_THROW(parse_output("tcq = nan\n", "case"), OutputError);
}

TEST(Output, RefusesRepeatedName) {
  EXPECT_THROW(parse_output("tcq = 1\ntcq = 2\n", "case"), OutputError);
  EXPECT_THROW(parse_output("point = 0\nstop = 1\nstop = 1\npoint_end = 0\n", "case"), OutputError);
}

TEST(Output, RefusesTruncatedOrDisorderedPoints) {
  EXPECT_THROW(parse_output("point = 0\nstop = 1\n", "case"), OutputError);
  EXPECT_THROW(parse_output("point = 1\npoint_end = 1\n", "case"), OutputError);
  EXPECT_THROW(parse_output("point = 0\npoint = 1\n", "case"), OutputError);
  EXPECT_THROW(parse_output("point_end = 0\n", "case"), OutputError);
}
