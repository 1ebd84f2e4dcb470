#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "spice/hash.h"
#include "spice/netlist.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <set>
#include <vector>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {
const fs::path kRoot = SOURCE_ROOT;
}

TEST(Kit, EveryCellDescriptionMatchesTheKitNetlist) {
  auto kit = kit::open_kit("ihp-sg13g2");
  int checked = 0;
  for (const auto& entry : fs::directory_iterator(kRoot / "cells")) {
    auto description = kit::read_cell_description(entry.path());
    auto subcircuit = spice::read_subcircuit(kit.cell_library(), description.cell);
    EXPECT_NO_THROW(kit::check_against_netlist(description, subcircuit)) << entry.path();
    auto nets = subcircuit.nets();
    for (const auto& net : description.loop_nets) EXPECT_TRUE(nets.count(net)) << description.cell << " " << net;
    for (const auto& [port, role] : description.roles) EXPECT_TRUE(subcircuit.has_port(port)) << port;
    ++checked;
  }
  EXPECT_EQ(checked, 5);
}

TEST(Kit, MisspeltLoopNetFails) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto description = kit::read_cell_description(kRoot / "tests/cases/cells/sg13g2_dfrbp_1.toml");
  auto subcircuit = spice::read_subcircuit(kit.cell_library(), "sg13g2_dfrbp_1");
  EXPECT_THROW(kit::check_against_netlist(description, subcircuit), kit::KitError);
}

TEST(Kit, FlipFlopsNameTheirSlaveAndLatchesDoNot) {
  EXPECT_THROW(kit::read_cell_description(kRoot / "tests/cases/cells/flip_flop_without_slave.toml"), kit::KitError);
  EXPECT_THROW(kit::read_cell_description(kRoot / "tests/cases/cells/latch_with_slave.toml"), kit::KitError);
  auto description = kit::read_cell_description(kRoot / "cells/sg13g2_dfrbp_1.toml");
  EXPECT_EQ(description.slave_storage_node, "net5");
  ASSERT_EQ(description.slave_loop_nets.size(), 2u);
  EXPECT_EQ(description.slave_loop_nets[1], "net2");

  auto kit = kit::open_kit("ihp-sg13g2");
  auto misspelt = kit::read_cell_description(kRoot / "tests/cases/cells/misspelt_slave_node.toml");
  EXPECT_THROW(kit::check_against_netlist(misspelt, spice::read_subcircuit(kit.cell_library(), "sg13g2_dfrbp_1")),
               kit::KitError);
}

TEST(Kit, GarbledDescriptionFails) {
  EXPECT_THROW(kit::read_cell_description(kRoot / "tests/cases/cells/sg13g2_dlhq_1.toml"), kit::KitError);
  EXPECT_THROW(kit::read_cell_description(kRoot / "tests/cases/cells/missing.toml"), kit::KitError);
}

namespace {

// A copy of a cell description with one text replaced, written under the scratch folder
fs::path edited_description(const std::string& cell, const std::string& from, const std::string& to) {
  std::string text = circuitsettle::testing::replaced(spice::read_text(kRoot / "cells" / (cell + ".toml")), from, to);
  auto file = kRoot / "build/test_scratch/cells" / (cell + "." + std::to_string(std::hash<std::string>{}(to)) + ".toml");
  spice::write_text_atomic(file, text);
  return file;
}

void expect_liberty_refused(const fs::path& file, const std::string& words) {
  try {
    kit::read_cell_description(file);
    FAIL() << file << " was accepted";
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

}  // namespace

TEST(Kit, EveryCellHasItsLibertyGroup) {
  for (const auto& entry : fs::directory_iterator(kRoot / "cells")) {
    auto description = kit::read_cell_description(entry.path());
    EXPECT_TRUE(description.liberty.present) << entry.path();
    for (const auto& [port, role] : description.roles) {
      if (role == "output" || role == "output_inverted") {
        EXPECT_TRUE(description.liberty.functions.count(port)) << port;
      }
    }
  }
  auto scan = kit::read_cell_description(kRoot / "cells/sg13g2_sdfbbp_1.toml");
  EXPECT_EQ(scan.liberty.clear, "!RESET_B");
  EXPECT_EQ(scan.liberty.preset, "!SET_B");
  EXPECT_EQ(scan.liberty.clear_preset_var1, "H");
  EXPECT_EQ(scan.liberty.functions.at("Q_N"), "IQN");
  auto latch = kit::read_cell_description(kRoot / "cells/sg13g2_dllrq_1.toml");
  EXPECT_EQ(latch.liberty.enable, "!GATE_N");
  EXPECT_TRUE(latch.liberty.next_state.empty());
}

TEST(Kit, LibertyExpressionsAreReadStrictly) {
  EXPECT_EQ(kit::liberty_expression_names("(D & !SCE) | (SCD & SCE)", "case"),
            (std::set<std::string>{"D", "SCE", "SCD"}));
  EXPECT_EQ(kit::liberty_expression_names("A' B + 1", "case"), (std::set<std::string>{"A", "B"}));
  for (const char* garbled : {"", "D &", "(D | SCE", "D | | E", "D ) E", "D $ E"})
    EXPECT_THROW(kit::liberty_expression_names(garbled, "case"), kit::KitError) << garbled;
}

struct DescriptionEdit {
  std::string cell, from, to, words;
};

void expect_edits_refused(const std::vector<DescriptionEdit>& edits) {
  for (const auto& edit : edits) expect_liberty_refused(edited_description(edit.cell, edit.from, edit.to), edit.words);
}

TEST(Kit, LibertyTableNamesOnlyPinsTheCellHas) {
  expect_edits_refused({
      {"sg13g2_dfrbp_1", "Q_N = \"IQN\"", "Q_N = \"IQN\"\nQX = \"IQ\"", "'QX', which is not an output pin"},
      {"sg13g2_dfrbp_1", "Q = \"IQ\"", "Q = \"IQX\"", "names 'IQX', which is neither an input pin nor a state variable"},
      {"sg13g2_dfrbp_1", "clear = \"!RESET_B\"", "clear = \"!Q\"", "clear names 'Q', which is not an input pin"},
      {"sg13g2_dfrbp_1", "Q_N = \"IQN\"\n", "", "output Q_N has no function"},
      {"sg13g2_dfrbp_1", "clocked_on", "clock_on", "unknown key clock_on"},
      {"sg13g2_dfrbp_1", "next_state = \"D\"", "next_state = \"D &\"", "ends where an operand belongs"},
      {"sg13g2_dfrbp_1", "state = [\"IQ\", \"IQN\"]", "state = [\"IQ\", \"D\"]", "is a pin"},
  });
}

TEST(Kit, LibertyGroupFitsTheCellKind) {
  expect_edits_refused({
      {"sg13g2_dlhq_1", "enable = \"GATE\"", "clocked_on = \"GATE\"", "a latch takes data_in and enable"},
      {"sg13g2_dfrbp_1", "clocked_on = \"CLK\"", "enable = \"CLK\"", "an ff takes next_state and clocked_on"},
      {"sg13g2_sdfbbp_1", "clear_preset_var1 = \"H\"\n", "", "with both clear and preset"},
      {"sg13g2_sdfbbp_1", "clear_preset_var2 = \"L\"", "clear_preset_var2 = \"Z\"", "must be one of L, H, N, T, X"},
      {"sg13g2_dfrbp_1", "clear = \"!RESET_B\"", "clear = \"!RESET_B\"\nclear_preset_var1 = \"L\"",
       "need both clear and preset"},
  });
}

TEST(Kit, UnknownCellFailsClearly) {
  try {
    kit::load_cell(kRoot / "cells", "sg13g2_nosuch_1");
    FAIL() << "an unknown cell was accepted";
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find("unknown cell sg13g2_nosuch_1"), std::string::npos);
  }
  auto kit = kit::open_kit("ihp-sg13g2");
  EXPECT_THROW(spice::read_subcircuit(kit.cell_library(), "sg13g2_nosuch_1"), std::runtime_error);
}

TEST(Kit, WrongKitNameFailsClearly) {
  try {
    kit::open_kit("nokit");
    FAIL() << "kit nokit was accepted";
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
  }
  EXPECT_THROW(kit::open_kit("ihp-sg13g2", (kRoot / "build/no_pdk_here").string()), kit::KitError);
}

TEST(Kit, CornersNameSectionsOfTheCornerLibrary) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto corners = kit::read_corners(kRoot / "corners.toml");
  ASSERT_EQ(corners.size(), 5u);
  std::string library = spice::lower(spice::read_text(kit.models_dir() / "cornerMOSlv.lib"));
  for (const auto& corner : corners) {
    EXPECT_NE(library.find(".lib " + corner.section + "\n"), std::string::npos) << corner.section;
    EXPECT_TRUE(fs::exists(kit.liberty(corner.header_liberty))) << corner.header_liberty;
    if (!corner.reference_liberty.empty()) {
      EXPECT_TRUE(fs::exists(kit.liberty(corner.reference_liberty))) << corner.reference_liberty;
    }
  }
  EXPECT_EQ(kit::find_corner(corners, "ss").vdd, 1.08);
  EXPECT_THROW(kit::find_corner(corners, "xx"), kit::KitError);
}

TEST(Kit, ReadsTheShippedLibertyHeader) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto header = kit::read_liberty_header(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"));
  EXPECT_EQ(header.at("time_unit"), "1ns");
  EXPECT_EQ(header.at("input_threshold_pct_rise"), "50");
  EXPECT_EQ(header.at("slew_lower_threshold_pct_fall"), "20");
  EXPECT_EQ(header.at("slew_derate_from_library"), "1");
  EXPECT_EQ(header.count("area"), 0u);
}

TEST(Kit, FollowsModelIncludes) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto files = kit.model_files("cornerMOSlv.lib");
  auto has = [&](const std::string& name) {
    return std::any_of(files.begin(), files.end(), [&](const fs::path& f) { return f.filename() == name; });
  };
  EXPECT_TRUE(has("cornerMOSlv.lib"));
  EXPECT_TRUE(has("sg13g2_moslv_mod.lib"));
  EXPECT_TRUE(has("sg13g2_moslv_parm.lib"));
  auto osdi = kit.osdi_files();
  EXPECT_TRUE(std::any_of(osdi.begin(), osdi.end(), [](const fs::path& f) { return f.filename() == "psp103.osdi"; }));
}

namespace {

std::string kit_liberty_text(const kit::Kit& kit) {
  return spice::read_text(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"));
}

using circuitsettle::testing::replaced;

}  // namespace

TEST(IndexTemplate, ReadsTheKitGridsInSeconds) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto delay = kit::read_index_template(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"), "TIMING_DELAY_7x7ds1");
  EXPECT_EQ(delay.variable_1, "input_net_transition");
  EXPECT_EQ(delay.variable_2, "total_output_net_capacitance");
  EXPECT_EQ(delay.index_1,
            (std::vector<double>{0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9}));
  EXPECT_EQ(delay.index_2,
            (std::vector<double>{0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12}));

  auto constraint = kit::read_index_template(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"), "CONSTRAINT_4x4");
  EXPECT_EQ(constraint.variable_1, "constrained_pin_transition");
  EXPECT_EQ(constraint.variable_2, "related_pin_transition");
  std::vector<double> grid = {0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9};
  EXPECT_EQ(constraint.index_1, grid);
  EXPECT_EQ(constraint.index_2, grid);
}

TEST(IndexTemplate, FollowsTheLibraryUnits) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto text = replaced(kit_liberty_text(kit), "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);");
  text = replaced(text, "time_unit : \"1ns\";", "time_unit : \"1ps\";");
  auto grid = kit::parse_index_template(text, "TIMING_DELAY_7x7ds1", "units in ps and fF");
  EXPECT_EQ(grid.index_1.front(), 0.0186e-12);
  EXPECT_EQ(grid.index_2.back(), 0.3e-15);
}

TEST(IndexTemplate, GarbledMissingOrTruncatedIsRefused) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto text = kit_liberty_text(kit);
  EXPECT_THROW(kit::parse_index_template(text, "TIMING_DELAY_9x9", "kit"), kit::KitError);
  EXPECT_THROW(kit::parse_index_template(text, "mpw_CONSTRAINT_4x4", "one-dimensional"), kit::KitError);
  EXPECT_THROW(kit::parse_index_template(text, "CONSTRAINT_4x4) {", "not a name"), kit::KitError);

  std::string cell = "index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");";
  EXPECT_THROW(kit::parse_index_template(replaced(text, cell, "index_1 (\"0.0186, 0.5x1636, 1.263, 2.5074\");"),
                                         "CONSTRAINT_4x4", "garbled number"),
               kit::KitError);
  EXPECT_THROW(kit::parse_index_template(replaced(text, cell, "index_1 (\"0.0186, 1.263, 0.51636, 2.5074\");"),
                                         "CONSTRAINT_4x4", "falling index"),
               kit::KitError);
  EXPECT_THROW(kit::parse_index_template(replaced(text, "variable_1 : constrained_pin_transition;", ""),
                                         "CONSTRAINT_4x4", "no variable_1"),
               kit::KitError);
  EXPECT_THROW(kit::parse_index_template(replaced(text, "variable_1 : constrained_pin_transition;",
                                                       "variable_1 : constrained_pin_voltage;"),
                                         "CONSTRAINT_4x4", "unknown variable"),
               kit::KitError);
  EXPECT_THROW(kit::parse_index_template(replaced(text, "time_unit : \"1ns\";", "time_unit : \"1qs\";"),
                                         "CONSTRAINT_4x4", "unit"),
               kit::KitError);
  EXPECT_THROW(kit::parse_index_template(replaced(text, "time_unit : \"1ns\";", ""), "CONSTRAINT_4x4", "no unit"),
               kit::KitError);

  auto at = text.find("lu_table_template (TIMING_DELAY_7x7ds1)");
  ASSERT_NE(at, std::string::npos);
  EXPECT_THROW(kit::parse_index_template(text.substr(0, at + 120), "TIMING_DELAY_7x7ds1", "truncated"), kit::KitError);
  EXPECT_THROW(kit::read_index_template(fs::path(SOURCE_ROOT) / "build/no_such.lib", "CONSTRAINT_4x4"), kit::KitError);
}
