#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "liberty/writer.h"
#include "spice/hash.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;
const fs::path kCases = kRoot / "tests/cases/liberty";
const std::vector<std::string> kSample = {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"};

kit::Corner typical() { return kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt"); }

liberty::Library sample(const fs::path& tables = kCases) {
  return liberty::collect_library(kit::open_kit("ihp-sg13g2"), typical(), kSample, tables);
}

const kit::LibertyStatement& child(const kit::LibertyStatement& group, const std::string& name,
                                   const std::string& argument = "") {
  for (const auto& statement : group.children)
    if (statement.name == name && (argument.empty() || (!statement.arguments.empty() && statement.arguments[0] == argument)))
      return statement;
  throw std::runtime_error(group.name + " has no " + name + " " + argument);
}

std::vector<const kit::LibertyStatement*> timing_groups(const kit::LibertyStatement& pin) {
  std::vector<const kit::LibertyStatement*> groups;
  for (const auto& statement : pin.children)
    if (statement.name == "timing") groups.push_back(&statement);
  return groups;
}

std::string value_of(const kit::LibertyStatement& group, const std::string& name) { return child(group, name).value; }

// The table cases in a scratch folder of the running test's own, less one file, because ctest runs
// the tests side by side
fs::path cases_without(const std::string& file) {
  fs::path copy = kRoot / "build/test_scratch/liberty_cases" /
                  (std::string(::testing::UnitTest::GetInstance()->current_test_info()->name()) + "_" + file);
  fs::remove_all(copy);
  fs::create_directories(copy);
  for (const auto& entry : fs::directory_iterator(kCases))
    if (entry.path().filename() != file) fs::copy_file(entry.path(), copy / entry.path().filename());
  return copy;
}

fs::path cases_with(const std::string& file, const std::string& from, const std::string& to) {
  fs::path copy = cases_without("");
  spice::write_text_atomic(copy / file, circuitsettle::testing::replaced(spice::read_text(kCases / file), from, to));
  return copy;
}

void expect_refused(const fs::path& tables, const std::string& words) {
  try {
    sample(tables);
    FAIL() << "tables in " << tables << " were accepted";
  } catch (const liberty::LibertyError& error) {
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

}  // namespace

// cell_rise at (18.6 ps, 1 fF) is 1.234e-10 s, which is 0.1234 ns. D draws 1.5 fF rising and
// 1.7 fF falling, which are 0.0015 and 0.0017 pF.
TEST(LibertyWriter, SecondsAndFaradsComeOutInNanosecondsAndPicofarads) {
  auto text = liberty::format_library(sample());
  auto library = kit::read_library(text, "written");
  EXPECT_EQ(library.arguments.at(0), "circuitsettle_tt");
  EXPECT_EQ(value_of(library, "time_unit"), "1ns");
  EXPECT_EQ(value_of(library, "slew_upper_threshold_pct_fall"), "80");
  EXPECT_EQ(value_of(library, "nom_voltage"), "1.2");
  EXPECT_EQ(value_of(library, "default_operating_conditions"), "sg13g2_stdcell_typ_1p20V_25C");

  const auto& cell = child(library, "cell", "sg13g2_dfrbp_1");
  EXPECT_EQ(value_of(cell, "area"), "52.6176");
  const auto& q = child(cell, "pin", "Q");
  auto groups = timing_groups(q);
  ASSERT_EQ(groups.size(), 1u);
  const auto& rise = child(*groups[0], "cell_rise");
  EXPECT_EQ(child(rise, "index_1").arguments.at(0), "0.0186, 0.0966, 0.174");
  EXPECT_EQ(child(rise, "index_2").arguments.at(0), "0.001, 0.0234");
  EXPECT_EQ(child(rise, "values").arguments.at(0), "0.1234, 0.2011");
  EXPECT_EQ(child(rise, "values").arguments.at(2), "0.1569, 0.2355");

  const auto& d = child(cell, "pin", "D");
  EXPECT_EQ(value_of(d, "rise_capacitance"), "0.0015");
  EXPECT_EQ(value_of(d, "fall_capacitance"), "0.0017");
  EXPECT_EQ(value_of(child(cell, "pin", "RESET_B"), "fall_capacitance"), "0.00305");
}

// D falls larger and CLK rises larger, so each order is seen once
TEST(LibertyWriter, PlainCapacitanceIsTheLargerOfRiseAndFall) {
  auto library = kit::read_library(liberty::format_library(sample()), "written");
  const auto& cell = child(library, "cell", "sg13g2_dfrbp_1");
  EXPECT_EQ(value_of(child(cell, "pin", "D"), "capacitance"), "0.0017");
  EXPECT_EQ(value_of(child(cell, "pin", "CLK"), "capacitance"), "0.0021");
}

TEST(LibertyWriter, SetupArcLandsOnItsConstrainedPin) {
  auto library = kit::read_library(liberty::format_library(sample()), "written");
  const auto& flip_flop = child(library, "cell", "sg13g2_dfrbp_1");
  auto d_groups = timing_groups(child(flip_flop, "pin", "D"));
  ASSERT_EQ(d_groups.size(), 2u);
  EXPECT_EQ(value_of(*d_groups[0], "related_pin"), "CLK");
  EXPECT_EQ(value_of(*d_groups[0], "timing_type"), "setup_rising");
  EXPECT_EQ(value_of(*d_groups[1], "timing_type"), "hold_rising");
  EXPECT_EQ(child(child(*d_groups[1], "rise_constraint"), "values").arguments.at(0), "-0.0412, -0.0123");
  EXPECT_TRUE(timing_groups(child(flip_flop, "pin", "CLK")).empty());
  EXPECT_EQ(value_of(child(flip_flop, "pin", "CLK"), "clock"), "true");
  for (const auto* group : timing_groups(child(flip_flop, "pin", "Q")))
    EXPECT_EQ(value_of(*group, "timing_type"), "rising_edge");

  const auto& latch = child(library, "cell", "sg13g2_dlhq_1");
  EXPECT_EQ(value_of(child(latch, "latch", "IQ"), "enable"), "GATE");
  auto latch_groups = timing_groups(child(latch, "pin", "D"));
  ASSERT_EQ(latch_groups.size(), 2u);
  EXPECT_EQ(value_of(*latch_groups[0], "related_pin"), "GATE");
  EXPECT_EQ(value_of(*latch_groups[0], "timing_type"), "setup_falling");
  EXPECT_EQ(timing_groups(child(latch, "pin", "Q")).size(), 2u);
}

TEST(LibertyWriter, GroupsAndFunctionsComeFromTheCellDescription) {
  auto library = kit::read_library(liberty::format_library(sample()), "written");
  const auto& cell = child(library, "cell", "sg13g2_dfrbp_1");
  const auto& ff = child(cell, "ff", "IQ");
  EXPECT_EQ(ff.arguments.at(1), "IQN");
  EXPECT_EQ(value_of(ff, "next_state"), "D");
  EXPECT_EQ(value_of(ff, "clocked_on"), "CLK");
  EXPECT_EQ(value_of(ff, "clear"), "!RESET_B");
  EXPECT_EQ(value_of(child(cell, "pin", "Q_N"), "function"), "IQN");
  EXPECT_EQ(value_of(child(cell, "pin", "Q_N"), "direction"), "output");
  EXPECT_EQ(value_of(child(cell, "pin", "RESET_B"), "direction"), "input");
}

TEST(LibertyWriter, MissingTableFileIsRefusedByName) {
  expect_refused(cases_without("sg13g2_dlhq_1.constraint.toml"),
                 "cell sg13g2_dlhq_1: no constraint table file");
  expect_refused(cases_without("sg13g2_dlhq_1.d_to_q.toml"), "cell sg13g2_dlhq_1: no d_to_q table file");
}

TEST(LibertyWriter, LeftOutConstraintsAreNeitherReadNorRequired) {
  // no constraint file at all, and none is asked for
  fs::path tables = cases_without("sg13g2_dlhq_1.constraint.toml");
  fs::remove(tables / "sg13g2_dfrbp_1.constraint.toml");
  auto library = liberty::collect_library(kit::open_kit("ihp-sg13g2"), typical(), kSample, tables, true);
  for (const auto& file : library.table_files) EXPECT_EQ(file.find(".constraint."), std::string::npos) << file;
  std::string text = liberty::format_library(library);
  EXPECT_NE(text.find("Setup and hold are left out of this library."), std::string::npos);
  auto read = kit::read_library(text, "written");
  EXPECT_TRUE(timing_groups(child(child(read, "cell", "sg13g2_dfrbp_1"), "pin", "D")).empty());
  EXPECT_TRUE(timing_groups(child(child(read, "cell", "sg13g2_dlhq_1"), "pin", "D")).empty());
  EXPECT_EQ(timing_groups(child(child(read, "cell", "sg13g2_dfrbp_1"), "pin", "Q")).size(), 1u);

  // a constraint arc that turns up anyway is refused, and the full library still needs them
  auto full = sample();
  auto& flip_flop = full.cells.front();
  EXPECT_NO_THROW(liberty::check_cell_tables(flip_flop, "tt", 1.2, 25));
  EXPECT_THROW(liberty::check_cell_tables(flip_flop, "tt", 1.2, 25, true), liberty::LibertyError);
  expect_refused(tables, "no constraint table file");
}

TEST(LibertyWriter, CellWithAnUnknownFunctionPinIsRefused) {
  auto file = kRoot / "build/test_scratch/liberty_cells/sg13g2_dfrbp_1.toml";
  spice::write_text_atomic(file, circuitsettle::testing::replaced(spice::read_text(kRoot / "cells/sg13g2_dfrbp_1.toml"),
                                                   "Q_N = \"IQN\"", "Q_N = \"IQN\"\nQB = \"IQN\""));
  try {
    kit::read_cell_description(file);
    FAIL() << "a function of pin QB was accepted";
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find("'QB', which is not an output pin"), std::string::npos) << error.what();
  }
}

TEST(LibertyWriter, TablesThatDoNotFitTheCellAreRefused) {
  struct Edit {
    std::string file, from, to, words;
  };
  const std::vector<Edit> edits = {
      {"sg13g2_dfrbp_1.constraint.toml", "timing_type = \"hold_rising\"", "timing_type = \"hold_falling\"",
       "no CLK to D hold_rising arc"},
      {"sg13g2_dlhq_1.clock_to_q.toml", "timing_type = \"rising_edge\"", "timing_type = \"falling_edge\"",
       "no GATE to Q rising_edge arc"},
      {"sg13g2_dfrbp_1.clock_to_q.toml", "pin = \"Q_N\"", "pin = \"QB\"", "names a pin the cell does not have"},
      {"sg13g2_dfrbp_1.pin_capacitance.toml", "pin = \"RESET_B\"", "pin = \"Q\"",
       "capacitance of Q, which is not an input pin"},
      {"sg13g2_dlhq_1.pin_capacitance.toml", "corner = \"tt\"", "corner = \"ss\"", "the file is of corner ss"},
      {"sg13g2_dlhq_1.d_to_q.toml", "vdd = 1.2", "vdd = 1.08", "another voltage or temperature"},
      {"sg13g2_dlhq_1.d_to_q.toml", "  [1.286e-10, 1.891e-10],\n", "", "does not have one row per index_1 entry"},
  };
  for (const auto& edit : edits) expect_refused(cases_with(edit.file, edit.from, edit.to), edit.words);
}

TEST(LibertyWriter, NumbersKeepSevenDigitsWithoutExponents) {
  EXPECT_EQ(liberty::liberty_number(0.1234), "0.1234");
  EXPECT_EQ(liberty::liberty_number(1.23456789e-5), "0.00001234568");
  EXPECT_EQ(liberty::liberty_number(-0.0412345678), "-0.04123457");
  EXPECT_EQ(liberty::liberty_number(52.6176), "52.6176");
  EXPECT_EQ(liberty::liberty_number(1.86e-11 / 1e-9), "0.0186");
  EXPECT_EQ(liberty::liberty_number(25), "25");
  EXPECT_EQ(liberty::liberty_number(0), "0");
  EXPECT_THROW(liberty::liberty_number(std::nan("")), liberty::LibertyError);
}

TEST(LibertyWriter, OutputIsTheSameEachTime) {
  EXPECT_EQ(liberty::format_library(sample()), liberty::format_library(sample()));
  auto text = liberty::format_library(sample());
  EXPECT_EQ(text.rfind("/* Written by circuitsettle liberty from these table files in ", 0), 0u);
  EXPECT_NE(text.find("sg13g2_dlhq_1.d_to_q.toml"), std::string::npos);
}
