#include "kit/kit.h"
#include "spice/netlist.h"

#include <gtest/gtest.h>

using namespace circuitsettle;

TEST(Netlist, ReadsKitSubcircuitUnchanged) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto cell = spice::read_subcircuit(kit.cell_library(), "sg13g2_dfrbp_1");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
  EXPECT_EQ(cell.devices.size(), 34u);
  const auto* xn8 = cell.device("XN8");
  ASSERT_NE(xn8, nullptr);
  EXPECT_EQ(xn8->nodes, (std::vector<std::string>{"net4", "net6", "VSS", "VSS"}));
  EXPECT_EQ(xn8->model, "sg13_lv_nmos");
  EXPECT_EQ(xn8->parameters.at("l"), "130.00n");
  EXPECT_EQ(cell.text.rfind(".subckt sg13g2_dfrbp_1", 0), 0u);
  EXPECT_EQ(cell.text.substr(cell.text.size() - 6), ".ends\n");
}

TEST(Netlist, NamesCompareWithoutCase) {
  std::string library = ".SUBCKT inv A Y VDD VSS\nXP Y A VDD VDD pch w=1u l=0.13u\n.ENDS\n";
  auto cell = spice::parse_subcircuit(library, "INV", "case");
  EXPECT_EQ(cell.name, "inv");
  EXPECT_NE(cell.device("xp"), nullptr);
}

TEST(Netlist, RefusesMissingCellAndUnterminatedSubcircuit) {
  std::string library = ".subckt inv A Y VDD VSS\nXP Y A VDD VDD pch w=1u l=0.13u\n";
  EXPECT_THROW(spice::parse_subcircuit(library, "nand2", "case"), std::runtime_error);
  EXPECT_THROW(spice::parse_subcircuit(library, "inv", "case"), std::runtime_error);
}

TEST(Netlist, RefusesGarbledDeviceLine) {
  EXPECT_THROW(spice::parse_subcircuit(".subckt inv A Y\nXP Y A w=1u\n.ends\n", "inv", "case"), std::runtime_error);
  EXPECT_THROW(spice::parse_subcircuit(".subckt inv A Y\nR1 Y A 1k\n.ends\n", "inv", "case"), std::runtime_error);
  EXPECT_THROW(spice::parse_subcircuit(".subckt inv A Y\nXP Y A pch w=1u junk\n.ends\n", "inv", "case"),
               std::runtime_error);
}
