#include "liberty/mapping.h"
#include "spice/hash.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <string>

using namespace circuitsettle::liberty;
namespace kit = circuitsettle::kit;
using circuitsettle::testing::replaced;
using circuitsettle::spice::read_text;

namespace {

const std::string kRoot = SOURCE_ROOT;
const std::string kLibrary = kRoot + "/tests/cases/paths/made_up.lib";
const std::string kMapped = kRoot + "/tests/cases/paths/sync2_mapped.v";

CellLibrary made_up() { return load_cell_library(kLibrary); }

// The message with which the mapping check refuses a netlist, or empty where it passes
std::string refusal(const std::string& netlist_text, const CellLibrary& library, int expected) {
  try {
    check_mapping(parse_netlist(netlist_text, "netlist"), library, expected);
  } catch (const MappingError& error) {
    return error.what();
  }
  return "";
}

// A Liberty of one cell whose clear is the given expression
CellLibrary one_cell(const std::string& clear) {
  std::string text = R"(library (one) {
  cell (ff_one) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : ")" + clear + R"(";
    }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (R) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
})";
  return read_cell_library(kit::read_library(text, "one cell"), "one cell");
}

// The case netlist as Yosys writes it for sg13g2_dfrbp_1: Q_N left open and q reached through an
// assign
std::string two_flops() {
  std::string text = replaced(read_text(kMapped), "sg13g2_dfrbpq_2 _0_", "sg13g2_dfrbp_1 _0_");
  text = replaced(text, "sg13g2_dfrbpq_2 _1_", "sg13g2_dfrbp_1 _1_");
  text = replaced(text, "    .Q(meta),\n", "    .Q(meta),\n    .Q_N(),\n");
  text = replaced(text, "  wire meta;\n", "  wire meta;\n  wire sync;\n");
  text = replaced(text, "    .Q(q),\n", "    .Q(sync),\n");
  return replaced(text, "endmodule", "  assign q = sync;\nendmodule");
}

}  // namespace

TEST(Mapping, LibraryCellsAreReadWithTheirStorageAndClear) {
  auto library = made_up();
  EXPECT_EQ(library.name, "made_up_tt");
  ASSERT_EQ(library.cells.size(), 3u);
  const auto& flop = library.cells.at("sg13g2_dfrbp_1");
  EXPECT_TRUE(flop.is_flip_flop());
  EXPECT_EQ(flop.active_low_clear(), "RESET_B");
  EXPECT_EQ(flop.clock_pin(), std::make_pair(std::string("CLK"), true));
  EXPECT_EQ(flop.pin_directions.at("Q_N"), "output");
  const auto& latch = library.cells.at("sg13g2_dlhq_1");
  EXPECT_EQ(latch.storage, "latch");
  EXPECT_EQ(latch.active_low_clear(), "");
  EXPECT_EQ(library.header.at("nom_voltage"), "1.2");
  EXPECT_EQ(library.header.at("capacitive_load_unit"), "1, pf");
  EXPECT_EQ(library.capacitance_unit(), 1e-12);
  EXPECT_EQ(flop.pin_capacitances.at("D").load(true), 0.0018);
  EXPECT_EQ(flop.pin_capacitances.at("Q").load(false), -1);
}

TEST(Mapping, EdgeCapacitanceTakesPrecedence) {
  std::string text = replaced(read_text(kLibrary), "capacitance : 0.0018;", "capacitance : 0.0018;\n      rise_capacitance : 0.0021;");
  text = replaced(text, "capacitance : 0.002;", "capacitance : 0.002;\n      fall_capacitance : 0.0015;");
  auto library = read_cell_library(kit::read_library(text, "edge capacitance"), "edge capacitance");
  const auto& flop = library.cells.at("sg13g2_dfrbp_1");
  EXPECT_EQ(flop.pin_capacitances.at("D").load(true), 0.0021);
  EXPECT_EQ(flop.pin_capacitances.at("D").load(false), 0.0018);
  EXPECT_EQ(flop.pin_capacitances.at("CLK").load(true), 0.002);
  EXPECT_EQ(flop.pin_capacitances.at("CLK").load(false), 0.0015);

  EXPECT_THROW(read_cell_library(kit::read_library(replaced(read_text(kLibrary), "capacitance : 0.0018;", "capacitance : 1.8fF;"), "unit"),
                            "unit"),
               MappingError);
  auto femto = read_cell_library(kit::read_library(replaced(read_text(kLibrary), "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"),
                                          "femto"),
                            "femto");
  EXPECT_EQ(femto.capacitance_unit(), 1e-15);
  auto unitless = read_cell_library(kit::read_library(replaced(read_text(kLibrary), "capacitive_load_unit (1,pf);", ""), "no unit"), "no unit");
  EXPECT_THROW(unitless.capacitance_unit(), MappingError);
}

TEST(Mapping, OnlyAnInvertedInputPinIsAnActiveLowClear) {
  EXPECT_EQ(one_cell("!R").cells.at("ff_one").active_low_clear(), "R");
  EXPECT_EQ(one_cell("R'").cells.at("ff_one").active_low_clear(), "R");
  EXPECT_EQ(one_cell(" ( ! R ) ").cells.at("ff_one").active_low_clear(), "R");
  EXPECT_EQ(one_cell("R").cells.at("ff_one").active_low_clear(), "");
  EXPECT_EQ(one_cell("!Q").cells.at("ff_one").active_low_clear(), "");
  EXPECT_EQ(one_cell("!NOPIN").cells.at("ff_one").active_low_clear(), "");
  EXPECT_EQ(one_cell("!R&!D").cells.at("ff_one").active_low_clear(), "");
}

TEST(Mapping, GarbledOrMissingLibertyIsRefused) {
  std::string good = read_text(kLibrary);
  EXPECT_THROW(kit::read_library(good.substr(0, good.size() / 2), "truncated"), kit::KitError);
  EXPECT_THROW(kit::read_library(replaced(good, "area : 50;", "area : 50"), "no semicolon"), kit::KitError);
  EXPECT_THROW(kit::read_library(replaced(good, "ff (IQ, IQN) {", "ff (IQ, IQN) {}"), "stray brace"), kit::KitError);
  EXPECT_THROW(kit::read_library(good + "\ncell (extra) { }\n", "text after"), kit::KitError);
  EXPECT_THROW(kit::read_library(replaced(good, "library (made_up_tt)", "librar (made_up_tt)"), "not a library"), kit::KitError);
  EXPECT_THROW(kit::read_library("", "empty"), kit::KitError);
  EXPECT_THROW(read_cell_library(kit::read_library(replaced(good, "direction : output;", "direction : sideways;"), "direction"),
                            "direction"),
               MappingError);
  EXPECT_THROW(load_cell_library(kRoot + "/tests/cases/paths/nokit.lib"), MappingError);
}

TEST(Mapping, NetlistJoinsAssignedNetsUnderThePortName) {
  auto netlist = parse_netlist(two_flops(), "two flops");
  EXPECT_EQ(netlist.module, "sync2");
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"clk", "rst_n", "d"}));
  ASSERT_EQ(netlist.instances.size(), 2u);
  EXPECT_EQ(netlist.instance("_1_").pins.at("Q"), "q");
  EXPECT_EQ(netlist.instance("_0_").pins.at("Q_N"), "");
  EXPECT_EQ(netlist.instance("_1_").pins.at("D"), "meta");

  auto tied = parse_netlist(replaced(two_flops(), ".RESET_B(rst_n)\n  );\n  sg13g2_dfrbp_1 _1_",
                                     ".RESET_B(1'h1)\n  );\n  sg13g2_dfrbp_1 _1_"),
                            "tied");
  EXPECT_EQ(tied.instance("_0_").pins.at("RESET_B"), kLogicOne);
  auto escaped = parse_netlist(replaced(two_flops(), "_1_ (", "\\sync_reg[0]  ("), "escaped");
  EXPECT_EQ(escaped.instances[1].name, "sync_reg[0]");

  // the Yosys output kept in the cases
  auto mapped = load_netlist(kMapped);
  EXPECT_EQ(mapped.instance("_1_").pins.at("Q"), "q");
}

TEST(Mapping, GarbledOrMissingNetlistIsRefused) {
  EXPECT_THROW(parse_netlist(two_flops().substr(0, two_flops().size() / 2), "truncated"), MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), "wire meta;", "wire meta"), "no semicolon"), MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), "wire meta;", "wire [1:0] meta;"), "vector"), MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), "  wire meta;", "  (* keep *) wire meta;"), "attribute"), MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), ".D(meta)", ".D(nowhere)"), "undeclared"), MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), ".D(meta)", ".D(1'bx)"), "undriven"), MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), "module sync2(clk, rst_n, d, q);", "module sync2(clk, d, q);"), "ports"),
               MappingError);
  EXPECT_THROW(parse_netlist(replaced(two_flops(), ".D(meta),", ".D(meta),\n    .D(d),"), "pin twice"), MappingError);
  EXPECT_THROW(parse_netlist(two_flops() + "module other(); endmodule\n", "two modules"), MappingError);
  EXPECT_THROW(load_netlist(kRoot + "/tests/cases/paths/nokit.v"), MappingError);
}

TEST(Mapping, TwoFlipFlopsOfOursPassAndNameTheirCell) {
  auto flops = check_mapping(parse_netlist(two_flops(), "two flops"), made_up(), 2);
  ASSERT_EQ(flops.size(), 2u);
  EXPECT_EQ(flops[0].cell, "sg13g2_dfrbp_1");
  EXPECT_EQ(flops[1].clear_pin, "RESET_B");
  EXPECT_EQ(flops[1].clock_pin, "CLK");
  EXPECT_TRUE(flops[1].rising);
  auto mapped = check_mapping(load_netlist(kMapped), made_up(), 2);
  EXPECT_EQ(mapped[0].cell, "sg13g2_dfrbpq_2");
}

TEST(Mapping, WrongCountOrForeignCellIsRefused) {
  auto library = made_up();
  std::string one = replaced(two_flops(), R"(  sg13g2_dfrbp_1 _1_ (
    .CLK(clk),
    .D(meta),
    .Q(sync),
    .RESET_B(rst_n)
  );
)", "");
  EXPECT_NE(refusal(one, library, 2).find("holds 1 flip-flops of made_up_tt, not 2"), std::string::npos);
  EXPECT_NE(refusal(two_flops(), library, 3).find("holds 2 flip-flops of made_up_tt, not 3"), std::string::npos);
  EXPECT_NE(refusal(two_flops(), library, 1).find("holds 2 flip-flops of made_up_tt, not 1"), std::string::npos);

  std::string foreign = replaced(two_flops(), "sg13g2_dfrbp_1 _1_", "sg13g2_dfrbp_2 _1_");
  EXPECT_NE(refusal(foreign, library, 2).find("(sg13g2_dfrbp_2) is not a cell of made_up_tt"), std::string::npos);
  std::string generic = replaced(two_flops(), "  assign q = sync;", "  \\$_NOT_  _2_ (\n    .A(sync),\n    .Y(q)\n  );");
  EXPECT_NE(refusal(generic, library, 2).find("($_NOT_) is not a cell of made_up_tt"), std::string::npos);
  std::string latch = replaced(two_flops(), "  assign q = sync;", "  sg13g2_dlhq_1 _2_ (\n    .GATE(clk),\n    .D(sync),\n    .Q(q)\n  );");
  EXPECT_NE(refusal(latch, library, 2).find("is not a flip-flop but a latch"), std::string::npos);
}

TEST(Mapping, ClearOrClockNotFromAPortOrActiveHighClearIsRefused) {
  std::string tied = replaced(two_flops(), ".RESET_B(rst_n)\n  );\n  sg13g2_dfrbp_1 _1_", ".RESET_B(1'h1)\n  );\n  sg13g2_dfrbp_1 _1_");
  EXPECT_NE(refusal(tied, made_up(), 2).find("clear pin RESET_B is not driven from an input port"), std::string::npos);
  std::string internal_clock = replaced(two_flops(), ".CLK(clk),\n    .D(meta)", ".CLK(meta),\n    .D(meta)");
  EXPECT_NE(refusal(internal_clock, made_up(), 2).find("clock pin is not driven from an input port"), std::string::npos);

  auto active_high = read_cell_library(kit::read_library(replaced(read_text(kLibrary), "clear : \"!RESET_B\";\n    }\n    pin (CLK)",
                                                         "clear : \"RESET_B\";\n    }\n    pin (CLK)"),
                                                "active high"),
                                  "active high");
  EXPECT_NE(refusal(two_flops(), active_high, 2).find("has no active-low clear"), std::string::npos);
}

TEST(Mapping, LogProblemsAreFound) {
  EXPECT_TRUE(log_problems("-- Running command `stat' --\nFound and reported 0 problems.\nEnd of script.\n").empty());
  auto problems = log_problems("read ok\nWarning 168: t.tcl line 1, unknown field nets.\n  ERROR: cannot map\n"
                               "Warnings: 2 unique messages, 2 total\nError: cannot read file nokit.lib.");
  ASSERT_EQ(problems.size(), 4u);
  EXPECT_EQ(problems[1], "ERROR: cannot map");
}
