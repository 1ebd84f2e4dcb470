#include "kit/kit.h"
#include "kit/lef.h"

#include <gtest/gtest.h>

using namespace circuitsettle;

// SIZE 13.92 BY 3.78 in the kit's LEF
TEST(Lef, AreaOfOneCell) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto size = kit::read_cell_size(kit, "sg13g2_dfrbp_1");
  EXPECT_DOUBLE_EQ(size.width, 13.92);
  EXPECT_DOUBLE_EQ(size.height, 3.78);
  EXPECT_NEAR(size.area(), 52.6176, 1e-9);
}

TEST(Lef, MissingCellIsRefused) {
  auto kit = kit::open_kit("ihp-sg13g2");
  try {
    kit::read_cell_size(kit, "sg13g2_nosuch_1");
    FAIL() << "a cell the LEF does not have was given an area";
  } catch (const kit::KitError& error) {
    EXPECT_NE(std::string(error.what()).find("no MACRO sg13g2_nosuch_1"), std::string::npos) << error.what();
  }
  // A name that only starts like a cell of the LEF is not that cell
  EXPECT_THROW(kit::read_cell_size(kit, "sg13g2_dfrbp"), kit::KitError);
}

TEST(Lef, GarbledOrTruncatedMacroIsRefused) {
  std::string good = "MACRO cell_a\n  SIZE 2.5 BY 3.78 ;\nEND cell_a\n";
  EXPECT_DOUBLE_EQ(kit::parse_lef_size(good, "cell_a", "case").area(), 9.45);
  EXPECT_THROW(kit::parse_lef_size("MACRO cell_a\n  SIZE 2.5 3.78 ;\nEND cell_a\n", "cell_a", "case"), kit::KitError);
  EXPECT_THROW(kit::parse_lef_size("MACRO cell_a\n  SIZE 2.5x BY 3.78 ;\nEND cell_a\n", "cell_a", "case"),
               kit::KitError);
  EXPECT_THROW(kit::parse_lef_size("MACRO cell_a\n  SIZE 0 BY 3.78 ;\nEND cell_a\n", "cell_a", "case"), kit::KitError);
  EXPECT_THROW(kit::parse_lef_size("MACRO cell_a\n  CLASS CORE ;\nEND cell_a\n", "cell_a", "case"), kit::KitError);
  EXPECT_THROW(kit::parse_lef_size("MACRO cell_a\n  SIZE 2.5 BY 3.78 ;\n", "cell_a", "case"), kit::KitError);
  EXPECT_THROW(kit::parse_lef_size(good + good, "cell_a", "case"), kit::KitError);
}
