#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "spice/hash.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;
const std::string kTypical = "sg13g2_stdcell_typ_1p20V_25C";
const std::string kSlow = "sg13g2_stdcell_slow_1p08V_125C";
const std::string kFast = "sg13g2_stdcell_fast_1p32V_m40C";

std::string kit_text(const std::string& library) {
  return spice::read_text(kit::open_kit("ihp-sg13g2").liberty(library));
}

using circuitsettle::testing::replaced;

void expect_refused(const std::string& text, const std::string& words) {
  try {
    kit::parse_liberty_header(text, "copy");
    FAIL() << "accepted a header that should fail with: " << words;
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

// Units, thresholds and derate, which the three kit files write alike
void expect_kit_units(const kit::LibertyHeader& header) {
  EXPECT_EQ(header.delay_model, "table_lookup");
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.current_unit, "1uA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(header.leakage_power_unit, "1pW");
  EXPECT_EQ(header.capacitive_load_value, 1.0);
  EXPECT_EQ(header.capacitive_load_unit, "pf");
  EXPECT_DOUBLE_EQ(header.seconds_per_time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.farads_per_capacitance_unit, 1e-12);
  EXPECT_EQ(header.input_threshold_pct_rise, 50);
  EXPECT_EQ(header.input_threshold_pct_fall, 50);
  EXPECT_EQ(header.output_threshold_pct_rise, 50);
  EXPECT_EQ(header.output_threshold_pct_fall, 50);
  EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
  EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
  EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
  EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
  EXPECT_EQ(header.slew_derate_from_library, 1);
}

// Name, process, voltage and temperature of a kit file, nominal and operating alike
void expect_kit_conditions(const std::string& library, double voltage, double temperature) {
  auto header = kit::read_kit_header(kit::open_kit("ihp-sg13g2").liberty(library));
  expect_kit_units(header);
  EXPECT_EQ(header.library, library);
  EXPECT_EQ(header.nom_process, 1);
  EXPECT_EQ(header.nom_temperature, temperature);
  EXPECT_EQ(header.nom_voltage, voltage);
  EXPECT_EQ(header.operating_conditions, library);
  EXPECT_EQ(header.process, 1);
  EXPECT_EQ(header.temperature, temperature);
  EXPECT_EQ(header.voltage, voltage);
  EXPECT_EQ(header.default_operating_conditions, library);
}

}  // namespace

// Expected values as the kit files write them
TEST(KitHeader, TypicalHeaderMatchesTheFile) { expect_kit_conditions(kTypical, 1.2, 25); }

TEST(KitHeader, SlowHeaderMatchesTheFile) { expect_kit_conditions(kSlow, 1.08, 125); }

TEST(KitHeader, FastHeaderMatchesTheFile) { expect_kit_conditions(kFast, 1.32, -40); }

TEST(KitHeader, GarbledHeaderIsRefused) {
  std::string text = kit_text(kTypical);
  expect_refused(replaced(text, "time_unit : \"1ns\";", "time_unit : \"1ns\""), "is not closed by ';'");
  expect_refused(replaced(text, "nom_voltage : 1.2;", "nom_voltage : 1.2V;"), "nom_voltage is not a number");
  expect_refused(replaced(text, "time_unit : \"1ns\";", "time_unit : \"1parsec\";"), "is not a multiple of s");
  expect_refused(replaced(text, "  slew_derate_from_library : 1;\n", ""), "lacks slew_derate_from_library");
  expect_refused(replaced(text, "nom_voltage : 1.2;", "nom_voltage : 1.2;\n  nom_voltage : 1.5;"), "given twice");
  expect_refused(replaced(text, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pf;"), "garbled");
  expect_refused(replaced(text, "    voltage : 1.2;\n", "    voltage : 1.32;\n"), "conditions differ");
  expect_refused(replaced(text, "library (", "libary ("), "expected the library group");
}

TEST(KitHeader, TruncatedHeaderIsRefused) {
  std::string text = kit_text(kTypical);
  auto inside_conditions = text.find("    temperature : 25;");
  ASSERT_NE(inside_conditions, std::string::npos);
  expect_refused(text.substr(0, inside_conditions), "truncated");

  // Every value present, but the file stops before any cell
  auto first_cell = text.find("  cell (");
  ASSERT_NE(first_cell, std::string::npos);
  expect_refused(text.substr(0, first_cell), "truncated");
  expect_refused(text.substr(0, 40), "comment is never closed");
  expect_refused("", "the file is empty");
}

TEST(KitHeader, CornersTakeTheirHeader) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto corners = kit::read_corners(kRoot / "corners.toml");

  auto typical = kit::corner_header(kit, kit::find_corner(corners, "tt"));
  EXPECT_EQ(typical.operating_conditions, kTypical);

  auto slow = kit::corner_header(kit, kit::find_corner(corners, "ss"));
  EXPECT_EQ(slow.nom_voltage, 1.08);
  EXPECT_EQ(slow.nom_temperature, 125);
  EXPECT_EQ(slow.operating_conditions, "sg13g2_stdcell_slow_1p08V_125C");

  auto fast = kit::corner_header(kit, kit::find_corner(corners, "ff"));
  expect_kit_units(fast);
  EXPECT_EQ(fast.library, kFast);
  EXPECT_EQ(fast.nom_voltage, 1.32);
  EXPECT_EQ(fast.voltage, 1.32);
  EXPECT_EQ(fast.nom_temperature, -40);
  EXPECT_EQ(fast.temperature, -40);
  EXPECT_EQ(fast.operating_conditions, kFast);
  EXPECT_EQ(fast.default_operating_conditions, kFast);

  // sf and fs have no kit library, so they carry the typical header under conditions of their own
  for (const std::string name : {"sf", "fs"}) {
    auto cross = kit::corner_header(kit, kit::find_corner(corners, name));
    expect_kit_units(cross);
    EXPECT_EQ(cross.library, kTypical);
    EXPECT_EQ(cross.nom_process, typical.nom_process);
    EXPECT_EQ(cross.process, typical.process);
    EXPECT_EQ(cross.nom_voltage, 1.2);
    EXPECT_EQ(cross.voltage, 1.2);
    EXPECT_EQ(cross.nom_temperature, 25);
    EXPECT_EQ(cross.temperature, 25);
    EXPECT_EQ(cross.operating_conditions, name + "_1p20V_25C");
    EXPECT_EQ(cross.default_operating_conditions, name + "_1p20V_25C");
    EXPECT_EQ(cross.slew_lower_threshold_pct_rise, typical.slew_lower_threshold_pct_rise);
    EXPECT_EQ(cross.time_unit, typical.time_unit);
  }

  kit::Corner cold = kit::find_corner(corners, "sf");
  cold.name = "cold";
  cold.vdd = 1.32;
  cold.temperature = -40;
  EXPECT_EQ(kit::corner_header(kit, cold).operating_conditions, "cold_1p32V_m40C");
  EXPECT_EQ(kit::corner_header(kit, cold).voltage, 1.32);

  // A corner whose own kit library sits at another voltage is refused
  kit::Corner wrong = kit::find_corner(corners, "tt");
  wrong.vdd = 1.32;
  EXPECT_THROW(kit::corner_header(kit, wrong), kit::KitError);
}

TEST(KitHeader, OnlyCrossCornersGoWithoutAKitLibrary) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto corners = kit::read_corners(kRoot / "corners.toml");
  for (const std::string name : {"ss", "tt"}) {
    kit::Corner corner = kit::find_corner(corners, name);
    corner.reference_liberty.clear();
    try {
      kit::corner_header(kit, corner);
      FAIL() << "corner " << name << " was accepted without its kit library";
    } catch (const kit::KitError& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("corner " + name), std::string::npos) << message;
      EXPECT_NE(message.find("the kit ships a library for it"), std::string::npos) << message;
      EXPECT_NE(message.find("only the cross corners sf and fs"), std::string::npos) << message;
    }
  }
}

TEST(KitHeader, WrongKitOrLibraryFails) {
  try {
    kit::open_kit("nokit");
    FAIL() << "kit nokit was accepted";
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
  }
  auto kit = kit::open_kit("ihp-sg13g2");
  EXPECT_THROW(kit::read_kit_header(kit.liberty("nokit_stdcell_typ")), kit::KitError);
}

TEST(KitHeader, ReadsAWholeLibraryAndRefusesTrailingText) {
  std::string text = "library (small) {\n  time_unit : \"1ns\";\n  cell (a) {\n    area : 1;\n  }\n}\n";
  auto library = kit::read_library(text, "small");
  ASSERT_EQ(library.children.size(), 2u);
  EXPECT_EQ(library.children[1].name, "cell");
  EXPECT_EQ(library.children[1].children.at(0).value, "1");
  EXPECT_THROW(kit::read_library(text + "}\n", "small"), kit::KitError);
  EXPECT_THROW(kit::read_library(text.substr(0, text.size() - 2), "small"), kit::KitError);
}
