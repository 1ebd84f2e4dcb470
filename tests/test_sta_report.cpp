#include "liberty/sta_report.h"
#include "spice/hash.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <string>

using namespace circuitsettle::liberty;
using circuitsettle::testing::replaced;

namespace {

const std::string kReport = std::string(SOURCE_ROOT) + "/tests/cases/paths/sync2.rpt";

std::string report_text() { return circuitsettle::spice::read_text(kReport); }

}  // namespace

TEST(StaReport, CaseReportReadsBothPaths) {
  auto report = read_sta_report(kReport);
  EXPECT_EQ(report.time_unit, 1e-9);
  EXPECT_EQ(report.capacitance_unit, 1e-12);
  ASSERT_EQ(report.paths.size(), 2u);

  const auto& rise = report.paths[0];
  EXPECT_EQ(rise.startpoint, "_0_ (rising edge-triggered flip-flop clocked by clk)");
  EXPECT_EQ(rise.path_type, "max");
  ASSERT_EQ(rise.arrival_rows.size(), 6u);
  const auto& output = rise.arrival_rows[3];
  EXPECT_EQ(output.description, "_0_/Q (sg13g2_dfrbpq_2)");
  EXPECT_EQ(output.edge, '^');
  EXPECT_EQ(output.at("Fanout"), 1);
  EXPECT_EQ(output.at("Cap"), 0.0018);
  EXPECT_EQ(output.at("Slew"), 0.028429);
  EXPECT_EQ(output.at("Delay"), 0.18125);
  EXPECT_FALSE(rise.arrival_rows[1].has("Slew"));
  EXPECT_EQ(rise.arrival_rows[2].at("Slew"), 0.0966);
  EXPECT_EQ(rise.data_arrival, 0.18125);
  EXPECT_EQ(rise.data_required, 9.920809);
  EXPECT_EQ(rise.slack, 9.739559);
  EXPECT_TRUE(rise.met);
  EXPECT_EQ(rise.required_rows[4].description, "library setup time");
  EXPECT_EQ(rise.required_rows[4].at("Delay"), -0.079192);

  const auto& fall = report.paths[1];
  EXPECT_EQ(fall.arrival_rows[4].edge, 'v');
  EXPECT_EQ(fall.data_arrival, 0.176071);
}

TEST(StaReport, GarbledCopiesAreRefused) {
  std::string good = report_text();
  EXPECT_NO_THROW(parse_sta_report(good, "good"));
  EXPECT_THROW(parse_sta_report(good.substr(0, good.size() / 2), "truncated"), ReportError);
  EXPECT_THROW(parse_sta_report(good.substr(0, good.rfind("slack (MET)")), "no last slack"), ReportError);
  EXPECT_THROW(parse_sta_report(replaced(good, " time 1ns\n", ""), "no time unit"), ReportError);
  EXPECT_THROW(parse_sta_report(replaced(good, "Path Type: max\n", "Path Type: max\nsomething else\n"), "unknown line"),
               ReportError);
  // a number that ends one place early stands under no column
  EXPECT_THROW(parse_sta_report(replaced(good, "0.181250 ^ _0_/Q", "0.18125  ^ _0_/Q"), "shifted"), ReportError);
  EXPECT_THROW(parse_sta_report(replaced(good, "9.739559   slack (MET)", "9.839559   slack (MET)"), "summary"),
               ReportError);
  EXPECT_THROW(parse_sta_report(replaced(good, "0.181250   data arrival time", "0.18x250   data arrival time"), "number"),
               ReportError);
  EXPECT_THROW(parse_sta_report(" time 1ns\n capacitance 1pF\nNo paths found.\n", "no paths"), ReportError);
  EXPECT_THROW(parse_sta_report("", "empty"), ReportError);
  EXPECT_THROW(read_sta_report(std::string(SOURCE_ROOT) + "/tests/cases/paths/nokit.rpt"), ReportError);
}

TEST(StaReport, UnitsScaleToSeconds) {
  std::string good = report_text();
  auto report = parse_sta_report(replaced(replaced(good, " time 1ns", " time 1ps"), " capacitance 1pF", " capacitance 1fF"),
                                 "picoseconds");
  EXPECT_EQ(report.time_unit, 1e-12);
  EXPECT_EQ(report.capacitance_unit, 1e-15);
}
