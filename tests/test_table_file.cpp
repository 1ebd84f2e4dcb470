#include "spice/deck_template.h"
#include "timing/table_file.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <string>

using namespace circuitsettle::timing;
using circuitsettle::spice::exact;

namespace {

TableFile sample_file() {
  TableFile file;
  file.cell = "sg13g2_dfrbp_1";
  file.corner = "tt";
  file.kind = "clock_to_q";
  file.vdd = 1.2;
  file.temperature = 25;
  file.deck_sha256 = {std::string(64, 'a')};
  file.transients = 4;
  file.cpu_seconds = 3.25;
  TimingArc arc;
  arc.pin = "Q";
  arc.related_pin = "CLK";
  arc.timing_type = "rising_edge";
  arc.timing_sense = "non_unate";
  arc.variable_1 = "input_net_transition";
  arc.variable_2 = "total_output_net_capacitance";
  arc.index_1 = {1.86e-11, 9.66e-11};
  arc.index_2 = {1e-15, 2.34e-14};
  arc.tables["cell_rise"] = {{1.1e-10, 2.2e-10}, {1.3e-10, 2.4e-10}};
  arc.tables["fall_transition"] = {{3.1e-11, 9.2e-11}, {3.3e-11, 9.4e-11}};
  arc.transients = 4;
  file.arcs.push_back(arc);
  file.capacitances.push_back({"D", 1.5e-15, 1.6e-15});
  return file;
}

using circuitsettle::testing::replaced;

}  // namespace

TEST(TableFile, RoundTripKeepsEveryValue) {
  auto file = sample_file();
  auto parsed = parse_table_file(format_table_file(file), "round trip");
  ASSERT_EQ(parsed.arcs.size(), 1u);
  EXPECT_EQ(parsed.arcs[0].tables, file.arcs[0].tables);
  EXPECT_EQ(parsed.arcs[0].index_1, file.arcs[0].index_1);
  EXPECT_EQ(parsed.arcs[0].timing_sense, "non_unate");
  EXPECT_EQ(parsed.capacitances[0].fall, 1.6e-15);
  EXPECT_EQ(format_table_file(parsed), format_table_file(file));
  auto table = parsed.arcs[0].table("cell_rise");
  EXPECT_EQ(table.values[1][0], 1.3e-10);
  EXPECT_THROW(parsed.arcs[0].table("cell_fall"), TableError);
}

TEST(TableFile, GarbledOrIncompleteFilesAreRefused) {
  std::string good = format_table_file(sample_file());
  EXPECT_THROW(parse_table_file(good.substr(0, good.size() / 2), "truncated"), TableError);
  EXPECT_THROW(parse_table_file(replaced(good, "vdd = ", "vdd_typo = "), "unknown key"), TableError);
  EXPECT_THROW(parse_table_file(replaced(good, "timing_type = \"rising_edge\"", "timing_type = \"rising\""), "type"),
               TableError);
  std::string loads = "[" + exact(1e-15) + ", " + exact(2.34e-14) + "]";
  EXPECT_THROW(parse_table_file(replaced(good, loads, "[" + exact(2.34e-14) + ", " + exact(1e-15) + "]"), "falling index"),
               TableError);
  EXPECT_THROW(parse_table_file(replaced(good, "  [" + exact(1.3e-10) + ", " + exact(2.4e-10) + "],\n", ""), "short table"),
               TableError);
  EXPECT_THROW(parse_table_file(replaced(good, "cell_rise = [", "rise_constraint = ["), "constraint in a delay"),
               TableError);
  EXPECT_THROW(parse_table_file(replaced(good, "rise = " + exact(1.5e-15), "rise = -" + exact(1.5e-15)), "negative capacitance"), TableError);
  EXPECT_THROW(parse_table_file(replaced(good, "cpu_seconds = 3.25", "cpu_seconds = \"fast\""), "text number"),
               TableError);
  EXPECT_THROW(read_table_file("build/tables/nokit/none.toml"), TableError);
}

TEST(TableFile, RepeatedArcIsRefused) {
  auto file = sample_file();
  file.arcs.push_back(file.arcs[0]);
  EXPECT_THROW(parse_table_file(format_table_file(file), "twice"), TableError);
}

TEST(TableFile, PointTransientCountsRoundTripAndAreChecked) {
  auto file = sample_file();
  TimingArc setup;
  setup.pin = "D";
  setup.related_pin = "CLK";
  setup.timing_type = "setup_rising";
  setup.variable_1 = "constrained_pin_transition";
  setup.variable_2 = "related_pin_transition";
  setup.index_1 = {1.86e-11, 5.1636e-10};
  setup.index_2 = {1.86e-11, 5.1636e-10};
  setup.tables["rise_constraint"] = {{1.2e-10, 4e-11}, {2.7e-10, 1.9e-10}};
  setup.point_transients["rise_constraint"] = {{13, 9}, {10, 11}};
  setup.transients = 43;
  file.arcs.push_back(setup);

  std::string text = format_table_file(file);
  auto parsed = parse_table_file(text, "counts");
  ASSERT_EQ(parsed.arcs.size(), 2u);
  EXPECT_EQ(parsed.arcs[1].point_transients, setup.point_transients);
  EXPECT_TRUE(parsed.arcs[0].point_transients.empty());
  EXPECT_EQ(format_table_file(parsed), text);

  EXPECT_THROW(parse_table_file(replaced(text, "[13, 9]", "[13, 0]"), "zero count"), TableError);
  EXPECT_THROW(parse_table_file(replaced(text, "[13, 9]", "[13, 9.5]"), "fraction"), TableError);
  EXPECT_THROW(parse_table_file(replaced(text, "[13, 9]", "[13]"), "short row"), TableError);
  EXPECT_THROW(parse_table_file(replaced(text, "rise_constraint_transients", "fall_constraint_transients"), "no table"),
               TableError);
}

TEST(TableFile, ArcNotesRoundTripAndAreChecked) {
  auto file = sample_file();
  auto& arc = file.arcs[0];
  arc.index_1 = {1.86e-11, 5.76e-11, 9.66e-11};
  arc.tables["cell_rise"] = {{1.1e-10, 2.2e-10}, {1.2e-10, 2.3e-10}, {1.3e-10, 2.4e-10}};
  arc.tables["fall_transition"] = {{3.1e-11, 9.2e-11}, {3.2e-11, 9.3e-11}, {3.3e-11, 9.4e-11}};
  arc.added_index_1 = {5.76e-11};
  arc.other_pin = "Q_N";
  arc.other_pin_load = 1e-15;
  arc.side_states = {"SCE=0 SCD=1", "SCE=1 D=0"};
  arc.side_state_slowdown = 4.5e-13;
  std::string text = format_table_file(file);
  auto parsed = parse_table_file(text, "notes");
  EXPECT_EQ(parsed.arcs[0].added_index_1, arc.added_index_1);
  EXPECT_TRUE(parsed.arcs[0].added_index_2.empty());
  EXPECT_EQ(parsed.arcs[0].other_pin, "Q_N");
  EXPECT_EQ(parsed.arcs[0].side_states, arc.side_states);
  EXPECT_EQ(parsed.arcs[0].side_state_slowdown, 4.5e-13);
  EXPECT_EQ(format_table_file(parsed), text);

  EXPECT_THROW(parse_table_file(replaced(text, "added_index_1 = [5.76e-11]", "added_index_1 = [5.8e-11]"),
                                "not in the index"),
               TableError);
  EXPECT_THROW(parse_table_file(replaced(text, "other_pin = \"Q_N\"\n", ""), "load without pin"), TableError);
  EXPECT_THROW(parse_table_file(replaced(text, "other_pin_load = 1.0000000000000001e-15", "other_pin_load = 0"),
                                "no load"),
               TableError);
  EXPECT_THROW(parse_table_file(replaced(text, "side_state_slowdown = 4.5e-13\n", ""), "no slowdown"),
               TableError);
}
