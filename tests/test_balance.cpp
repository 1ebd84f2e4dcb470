#include "device/sweep.h"
#include "kit/cells.h"
#include "kit/kit.h"
#include "balance/balance.h"
#include "balance/balance_run.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"

#include "text_edit.h"
#include "toy_latch.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

using namespace circuitsettle;
using namespace circuitsettle::balance;
using circuitsettle::testing::toy_cell;
using circuitsettle::testing::toy_plan;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;
const double kToyBalance = 0.6004337373547179;

std::string case_text(const std::string& name) { return spice::read_text(kRoot / "tests/cases/balance" / name); }

using circuitsettle::testing::replaced;

std::string without_section(const std::string& text, const std::string& header) {
  auto at = text.find("\n" + header + "\n");
  if (at == std::string::npos) {
    ADD_FAILURE() << "section not found: " << header;
    return text;
  }
  auto end = text.find("\n\n", at + 1);
  return text.substr(0, at) + text.substr(end);
}

template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

SweepWindow toy_window() {
  SweepWindow window;
  window.start = 0.5;
  window.stop = 0.9;
  window.step = 0.1;
  window.points = 5;
  return window;
}

std::vector<double> grid(int count) {
  std::vector<double> voltage;
  for (int k = 0; k < count; ++k) voltage.push_back(0.1 * k);
  return voltage;
}

BalancePoint sample_point() {
  BalancePoint point;
  point.cell = "sg13g2_dfrbp_1";
  point.corner = "tt";
  point.loop = Loop::master;
  point.vdd = 1.2;
  point.temperature = 25;
  point.hold.loop = Loop::master;
  point.hold.storage_node = "net6";
  point.hold.loop_nets = {"net6", "net4"};
  point.hold.inputs = {{"CLK", 1}, {"D", 0}, {"RESET_B", 1}};
  point.zeros = 3;
  point.crossings = {4.9963957167012876e-07, 0.60043555640271129, 1.1999997084915843};
  point.balance = 0.60043373735471794;
  point.residual_current = -1.0008641554652657e-14;
  point.nets = {{"net6", 0.60043373735471794}, {"net4", 0.58910179587601452}, {"VSS", 0}, {"Q_N", 0.88116577354631787}};
  point.coarse_key = "coarse-key";
  point.fine_key = "fine-key";
  point.op_key = "op-key";
  for (int i = 0; i < 2; ++i) {
    DeviceAtBalance device;
    device.name = i ? "XP8" : "XN8";
    device.model = i ? "sg13_lv_pmos" : "sg13_lv_nmos";
    device.parameters = {{"w", i ? "1.000u" : "740.00n"}, {"l", "130.00n"}, {"ng", "1"}, {"m", "1"}};
    device.drain = "net4";
    device.gate = "net6";
    device.source = i ? "VDD" : "VSS";
    device.bulk = device.source;
    device.vd = 0.58910179587601452;
    device.vg = 0.60043373735471794;
    device.vs = i ? 1.2 : 0;
    device.vb = device.vs;
    device.ids = 1.2664555628629931e-05 * (1 + i * 1e-7);
    device.gm = 1.3377431509950188e-04 / (i + 1);
    device.gds = 6.9545879624840493e-06 * (i + 2);
    device.gmb = 1.8153575919202750e-05 + i * 1e-9;
    double value = 1.1e-16 * (i + 1);
    for (const auto& op_value : balance::operating_values()) {
      device.op.*op_value.member = value;
      value *= -1.0371;
    }
    point.devices.push_back(device);
  }
  return point;
}

}  // namespace

// Zero search

TEST(BalanceZeros, ThreeZerosGiveTheMiddleOneInEitherPolarity) {
  auto voltage = grid(7);
  for (double sign : {1.0, -1.0}) {
    std::vector<double> current = {1, 1, -1, -1, 3, -2, -2};
    for (double& value : current) value *= sign;
    auto crossings = zero_crossings(voltage, current);
    ASSERT_EQ(crossings.size(), 3u);
    EXPECT_NEAR(crossings[0], 0.15, 1e-15);
    EXPECT_NEAR(crossings[1], 0.325, 1e-15);
    EXPECT_NEAR(crossings[2], 0.46, 1e-15);
    EXPECT_DOUBLE_EQ(middle_zero(crossings, "toy"), crossings[1]);
  }
}

TEST(BalanceZeros, OtherCountsAreRefusedByTheirCount) {
  auto voltage = grid(7);
  const std::vector<std::pair<std::vector<double>, int>> cases = {
      {{1, 1, 1, -1, -1, -1, -1}, 1},
      {{1, -1, -1, -1, -1, -1, 1}, 2},
      {{1, -1, 1, -1, 1, -1, -1}, 5},
  };
  for (const auto& [current, count] : cases) {
    auto crossings = zero_crossings(voltage, current);
    ASSERT_EQ(crossings.size(), static_cast<std::size_t>(count));
    auto message = error_of([&] { middle_zero(crossings, "toy coarse"); });
    EXPECT_NE(message.find("has " + std::to_string(count) + " zeros"), std::string::npos) << message;
    EXPECT_NE(message.find("toy coarse"), std::string::npos) << message;
  }
}

TEST(BalanceZeros, ExactZeroCountsOnce) {
  auto voltage = grid(5);
  auto crossings = zero_crossings(voltage, {-1, -0.5, 0, 0.5, 1});
  ASSERT_EQ(crossings.size(), 1u);
  EXPECT_DOUBLE_EQ(crossings[0], voltage[2]);

  crossings = zero_crossings(voltage, {0, 1, -1, 1, 0});
  ASSERT_EQ(crossings.size(), 4u);
  EXPECT_DOUBLE_EQ(crossings.front(), 0);
  EXPECT_DOUBLE_EQ(crossings.back(), voltage[4]);
}

TEST(BalanceZeros, UnequalSpacingInterpolatesWithinItsOwnStep) {
  std::vector<double> voltage = {0, 0.1, 0.4, 0.45};
  auto crossings = zero_crossings(voltage, {-1, -0.5, 1, 2});
  ASSERT_EQ(crossings.size(), 1u);
  EXPECT_NEAR(crossings[0], 0.2, 1e-15);
}

TEST(BalanceZeros, MismatchedOrNonNumberInputFails) {
  EXPECT_THROW(zero_crossings({0, 0.1}, {1, -1, 1}), BalanceError);
  EXPECT_THROW(zero_crossings({0}, {1}), BalanceError);
  EXPECT_THROW(zero_crossings({0, 0.1, 0.2}, {1, std::nan(""), -1}), BalanceError);
}

// Fine sweep and residual

TEST(BalanceFine, OneCrossingGivesTheBalanceAndItsStepChange) {
  ForcedSweep fine{{0.5, 0.6, 0.7, 0.8}, {2e-7, 1e-7, -5e-8, -2e-7}};
  auto crossing = fine_crossing(fine, "toy fine");
  EXPECT_NEAR(crossing.balance, 0.6 + 0.1 * 2.0 / 3.0, 1e-15);
  EXPECT_DOUBLE_EQ(crossing.step_change, 1.5e-7);

  ForcedSweep exact{{0.5, 0.6, 0.7}, {1e-7, 0, -2e-7}};
  crossing = fine_crossing(exact, "toy fine");
  EXPECT_DOUBLE_EQ(crossing.balance, 0.6);
  EXPECT_DOUBLE_EQ(crossing.step_change, 1e-7);
}

TEST(BalanceFine, NoneOrTwoCrossingsAreRefusedByTheirCount) {
  ForcedSweep none{{0.5, 0.6, 0.7}, {1e-7, 2e-7, 3e-7}};
  auto message = error_of([&] { fine_crossing(none, "toy fine"); });
  EXPECT_NE(message.find("has 0 crossings"), std::string::npos) << message;

  ForcedSweep two{{0.5, 0.6, 0.7}, {1e-7, -2e-7, 3e-7}};
  message = error_of([&] { fine_crossing(two, "toy fine"); });
  EXPECT_NE(message.find("has 2 crossings"), std::string::npos) << message;
}

TEST(BalanceFine, ResidualMustStayBelowOneStepChange) {
  EXPECT_NO_THROW(check_residual(0.99e-10, 1e-10, "toy op"));
  EXPECT_NO_THROW(check_residual(-0.99e-10, 1e-10, "toy op"));
  EXPECT_THROW(check_residual(1e-10, 1e-10, "toy op"), BalanceError);
  EXPECT_THROW(check_residual(1.01e-10, 1e-10, "toy op"), BalanceError);
  EXPECT_THROW(check_residual(-1.01e-10, 1e-10, "toy op"), BalanceError);
  EXPECT_THROW(check_residual(std::nan(""), 1e-10, "toy op"), BalanceError);
}

// Deck outputs

TEST(BalanceSweepOutput, ReadsEveryPoint) {
  auto sweep = read_forced_sweep(case_text("sweep_toy_latch.out"), toy_window(), "sweep_toy_latch.out");
  ASSERT_EQ(sweep.storage.size(), 5u);
  EXPECT_DOUBLE_EQ(sweep.storage[4], 0.9);
  EXPECT_DOUBLE_EQ(sweep.current[2], -5e-8);
  EXPECT_EQ(zero_crossings(sweep.storage, sweep.current).size(), 1u);
}

TEST(BalanceSweepOutput, GarbledOrTruncatedSweepFails) {
  const std::string good = case_text("sweep_toy_latch.out");
  const auto window = toy_window();
  auto refused = [&](const std::string& text, const std::string& expected) {
    auto message = error_of([&] { read_forced_sweep(text, window, "toy sweep"); });
    EXPECT_NE(message.find(expected), std::string::npos) << "expected '" << expected << "', got: " << message;
  };
  refused(replaced(good, "points = 5\n", ""), "no value points");
  refused(replaced(good, "balance_end = 1\n", ""), "truncated");
  refused(good.substr(0, good.find("point_end = 3")), "ends inside point 3");
  refused(replaced(good, "storage = 8.00000000000000044e-01", "storage = 8.1e-01"), "the window has");
  refused(replaced(good, "current = 9.99999999999999955e-08", "current = 9.9e-08x"), "not a number");
  refused(replaced(good, "point_end = 2\n", "gain = 1\npoint_end = 2\n"), "unexpected value gain");
  refused(replaced(good, "point_end = 2\n", "current = 1\npoint_end = 2\n"), "repeated");
  refused(replaced(good, "point_end = 1\n", "timestep too small\npoint_end = 1\n"), "point 1");
  refused(replaced(good, "points = 5", "points = 4"), "the window has 5");

  auto longer = window;
  longer.points = 6;
  longer.stop = 1.0;
  EXPECT_THROW(read_forced_sweep(good, longer, "toy sweep"), BalanceError);
}

TEST(BalanceOpOutput, ReadsNetsAndEveryDeviceBlock) {
  auto plan = toy_plan();
  auto dump = read_operating_dump(case_text("op_toy_latch.out"), plan, kToyBalance, "op_toy_latch.out");
  EXPECT_DOUBLE_EQ(dump.current, -1.0008641554652657e-14);
  ASSERT_EQ(dump.nets.size(), 7u);
  EXPECT_DOUBLE_EQ(dump.nets.at("qint_b"), 0.5891017958760145);
  EXPECT_DOUBLE_EQ(dump.nets.at("VDD"), 1.2);
  ASSERT_EQ(dump.devices.size(), 3u);
  const auto& pmos = dump.devices[1];
  EXPECT_EQ(pmos.name, "XP1");
  EXPECT_EQ(pmos.model, "sg13_lv_pmos");
  EXPECT_EQ(pmos.source, "VDD");
  EXPECT_DOUBLE_EQ(pmos.vs, 1.2);
  EXPECT_DOUBLE_EQ(pmos.vg, kToyBalance);
  EXPECT_EQ(pmos.parameters.at("w"), "640.00n");
  EXPECT_DOUBLE_EQ(pmos.ids, 2e-5);
  EXPECT_DOUBLE_EQ(pmos.gmb, 2e-5 * 1.03);
  EXPECT_DOUBLE_EQ(pmos.op.lp_tox, 2e-5 * 1.27);
  EXPECT_DOUBLE_EQ(dump.devices[2].op.cgg, 3e-5 * 1.04);
}

TEST(BalanceOpOutput, GarbledOrTruncatedDumpFails) {
  auto plan = toy_plan();
  auto refused = [&](const std::string& name, const std::string& expected) {
    auto message = error_of([&] { read_operating_dump(case_text(name), plan, kToyBalance, name); });
    EXPECT_NE(message.find(expected), std::string::npos) << name << ": expected '" << expected << "', got: " << message;
  };
  refused("op_toy_latch_missing_gmb.out", "device XP1 (point 1): no value gmb");
  refused("op_toy_latch_unparsed_line.out", "unparsed line in point 2");
  refused("op_toy_latch_non_number.out", "value of cgd is not a number");
  refused("op_toy_latch_truncated.out", "ends inside point 1");
  refused("op_toy_latch_error_line.out", "device XN1 (point 0): Error");
}

TEST(BalanceOpOutput, DumpThatDoesNotMatchThePlanFails) {
  auto plan = toy_plan();
  const std::string good = case_text("op_toy_latch.out");
  auto refused = [&](const std::string& text, double balance, const std::string& expected) {
    auto message = error_of([&] { read_operating_dump(text, plan, balance, "toy op"); });
    EXPECT_NE(message.find(expected), std::string::npos) << "expected '" << expected << "', got: " << message;
  };
  refused(replaced(good, "v_qint_b = ", "v_qintb = "), kToyBalance, "no value v_qint_b");
  refused(replaced(good, "devices = 3", "devices = 3\nv_extra = 1"), kToyBalance, "unexpected value v_extra");
  refused(replaced(good, "devices = 3", "devices = 2"), kToyBalance, "3 transistors");
  refused(replaced(good, "balance_end = 1\n", ""), kToyBalance, "truncated");
  refused(good, kToyBalance + 1e-6, "not at the forced");

  auto larger = plan;
  larger.subcircuit.devices.push_back(larger.subcircuit.devices.front());
  larger.subcircuit.devices.back().name = "XN3";
  EXPECT_THROW(read_operating_dump(good, larger, kToyBalance, "toy op"), BalanceError);
}

// Decks

TEST(BalanceDecks, SweepAndOpDecksHoldTheCellAndForceItsStorageNode) {
  auto plan = toy_plan();
  const std::string template_text = spice::read_text(kRoot / "decks/balance_point.sp");

  auto coarse = render_sweep_deck(plan, BalanceDeck::coarse, coarse_window(plan.vdd), template_text);
  EXPECT_EQ(coarse.rfind("* circuitsettle balance point toy_latch tt latch coarse\n* ngspice-45\n.lib ", 0), 0u);
  for (const char* line : {"vd d 0 0\n", "vgate gate 0 0\n", "vvdd vdd 0 1.2\n", "xdut q d gate vdd vss toy_latch\n",
                           "cload q 0 5e-15\n", "vforce xdut.qint 0 0\n", "let sweep = 1\n", "  dc vforce 0 1.2 0.001\n",
                           ".option reltol=1e-6\n", "set numdgt=17\n", "set num_threads=1\n"})
    EXPECT_NE(coarse.find(line), std::string::npos) << line;
  EXPECT_EQ(coarse_window(1.08).points, 1081);

  auto fine = render_sweep_deck(plan, BalanceDeck::fine, fine_window(0.6), template_text);
  EXPECT_NE(fine.find("  dc vforce 0.59899999999999998 0.60099999999999998 9.9999999999999995e-07\n"),
            std::string::npos);
  EXPECT_EQ(fine_window(0.6).points, 2001);

  auto op = render_op_deck(plan, kToyBalance, template_text);
  for (const char* line : {"vforce xdut.qint 0 0.60043373735471794\n", "let sweep = 0\n",
                           "  let v_qint_b = v(xdut.qint_b)\n", "  let v_q = v(q)\n", "  let v_vss = v(vss)\n",
                           "  foreach device n.xdut.xn1.nsg13_lv_nmos n.xdut.xp1.nsg13_lv_pmos n.xdut.xn2.nsg13_lv_nmos\n"})
    EXPECT_NE(op.find(line), std::string::npos) << line;
  EXPECT_THROW(render_sweep_deck(plan, BalanceDeck::op, coarse_window(plan.vdd), template_text), BalanceError);
}

TEST(BalanceDecks, IncludedHeaderAndNetlistTakeThePlaceOfTheInlineOnes) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto netlist = kRoot / "tests/cases/balance/toy_latch.sp";
  auto plan = included_balance_plan(kit, toy_cell(), "tt", Loop::latch, 1.2, 25, "/signoff/run/header.spi", netlist);
  EXPECT_EQ(plan.header, ".include /signoff/run/header.spi");
  EXPECT_EQ(plan.netlist, ".include " + netlist.string());
  ASSERT_EQ(plan.subcircuit.devices.size(), 3u);

  auto op = render_op_deck(plan, kToyBalance, spice::read_text(kRoot / "decks/balance_point.sp"));
  EXPECT_NE(op.find("\n.include /signoff/run/header.spi\n.option reltol=1e-6\n"), std::string::npos);
  EXPECT_NE(op.find("\n.include " + netlist.string() + "\n"), std::string::npos);
  EXPECT_EQ(op.find(".lib "), std::string::npos);
  EXPECT_EQ(op.find(".subckt"), std::string::npos);
}

TEST(BalanceDecks, InputWithoutLevelOrOddNameFails) {
  const std::string template_text = spice::read_text(kRoot / "decks/balance_point.sp");
  auto plan = toy_plan();
  plan.hold.inputs.erase("D");
  auto message = error_of([&] { render_op_deck(plan, kToyBalance, template_text); });
  EXPECT_NE(message.find("input D has no held level"), std::string::npos) << message;

  plan = toy_plan();
  plan.hold.inputs["Q"] = 0;
  EXPECT_THROW(render_op_deck(plan, kToyBalance, template_text), BalanceError);

  plan = toy_plan();
  plan.subcircuit.devices[2].nodes[2] = "d#1";
  message = error_of([&] { render_op_deck(plan, kToyBalance, template_text); });
  EXPECT_NE(message.find("d#1"), std::string::npos) << message;

  plan = toy_plan();
  plan.subcircuit.devices[0].model = "sg13_hv_nmos";
  EXPECT_THROW(render_op_deck(plan, kToyBalance, template_text), BalanceError);
}

// Balance file

TEST(BalanceFile, RoundTripKeepsEveryValue) {
  auto point = sample_point();
  auto back = parse_balance(format_balance(point), "round trip");
  EXPECT_EQ(back.cell, point.cell);
  EXPECT_EQ(back.corner, point.corner);
  EXPECT_EQ(back.loop, point.loop);
  EXPECT_EQ(back.vdd, point.vdd);
  EXPECT_EQ(back.temperature, point.temperature);
  EXPECT_EQ(back.hold.loop, point.hold.loop);
  EXPECT_EQ(back.hold.storage_node, point.hold.storage_node);
  EXPECT_EQ(back.hold.loop_nets, point.hold.loop_nets);
  EXPECT_EQ(back.hold.inputs, point.hold.inputs);
  EXPECT_EQ(back.zeros, point.zeros);
  EXPECT_EQ(back.crossings, point.crossings);
  EXPECT_EQ(back.balance, point.balance);
  EXPECT_EQ(back.residual_current, point.residual_current);
  EXPECT_EQ(back.nets, point.nets);
  EXPECT_EQ(back.coarse_key, point.coarse_key);
  EXPECT_EQ(back.fine_key, point.fine_key);
  EXPECT_EQ(back.op_key, point.op_key);
  ASSERT_EQ(back.devices.size(), point.devices.size());
  for (std::size_t i = 0; i < point.devices.size(); ++i) {
    const auto& a = point.devices[i];
    const auto& b = back.devices[i];
    EXPECT_EQ(b.name, a.name);
    EXPECT_EQ(b.model, a.model);
    EXPECT_EQ(b.parameters, a.parameters);
    EXPECT_EQ(b.drain, a.drain);
    EXPECT_EQ(b.gate, a.gate);
    EXPECT_EQ(b.source, a.source);
    EXPECT_EQ(b.bulk, a.bulk);
    EXPECT_EQ(b.vd, a.vd);
    EXPECT_EQ(b.vg, a.vg);
    EXPECT_EQ(b.vs, a.vs);
    EXPECT_EQ(b.vb, a.vb);
    EXPECT_EQ(b.ids, a.ids);
    EXPECT_EQ(b.gm, a.gm);
    EXPECT_EQ(b.gds, a.gds);
    EXPECT_EQ(b.gmb, a.gmb);
    for (const auto& value : balance::operating_values()) EXPECT_EQ(b.op.*value.member, a.op.*value.member) << value.name;
  }
}

TEST(BalanceFile, MissingDeviceValueOrNetsFails) {
  auto point = sample_point();
  const std::string text = format_balance(point);
  auto gmb_line = "gmb = " + spice::exact(point.devices[0].gmb) + "\n";
  auto message = error_of([&] { parse_balance(replaced(text, gmb_line, ""), "no gmb"); });
  EXPECT_NE(message.find("XN8 gmb"), std::string::npos) << message;
  message = error_of([&] { parse_balance(replaced(text, "cjd = ", "cjd_ = "), "no cjd"); });
  EXPECT_NE(message.find("XN8 cjd"), std::string::npos) << message;
  message = error_of([&] { parse_balance(without_section(text, "[nets]"), "no nets"); });
  EXPECT_NE(message.find("no [nets] table"), std::string::npos) << message;
  message = error_of([&] { parse_balance(replaced(text, "zeros = 3", "zeros = 2"), "two zeros"); });
  EXPECT_NE(message.find("zeros = 2 but 3 crossings"), std::string::npos) << message;
}

// Loop holds and kept nets

TEST(BalanceHold, FlipFlopMasterAndSlaveHoldTheClockOnEitherSideOfItsEdge) {
  auto cell = kit::read_cell_description(kRoot / "cells/sg13g2_dfrbp_1.toml");
  ASSERT_EQ(cell.clock_edge, kit::Edge::rise);
  EXPECT_EQ(cell_loops(cell), (std::vector<Loop>{Loop::master, Loop::slave}));

  auto master = loop_hold(cell, Loop::master);
  EXPECT_EQ(master.storage_node, "net6");
  EXPECT_EQ(master.loop_nets, (std::vector<std::string>{"net6", "net4"}));
  EXPECT_EQ(master.inputs, (std::map<std::string, int>{{"CLK", 1}, {"D", 0}, {"RESET_B", 1}}));

  auto slave = loop_hold(cell, Loop::slave);
  EXPECT_EQ(slave.storage_node, "net5");
  EXPECT_EQ(slave.loop_nets, (std::vector<std::string>{"net5", "net2"}));
  EXPECT_EQ(slave.inputs, (std::map<std::string, int>{{"CLK", 0}, {"D", 0}, {"RESET_B", 1}}));

  EXPECT_THROW(loop_hold(cell, Loop::latch), BalanceError);
}

TEST(BalanceHold, LatchesHoldTheirGateAfterTheClosingEdge) {
  auto high = kit::read_cell_description(kRoot / "cells/sg13g2_dlhq_1.toml");
  EXPECT_EQ(cell_loops(high), std::vector<Loop>{Loop::latch});
  auto hold = loop_hold(high, Loop::latch);
  EXPECT_EQ(hold.storage_node, "qint");
  EXPECT_EQ(hold.inputs, (std::map<std::string, int>{{"GATE", 0}, {"D", 0}}));
  EXPECT_THROW(loop_hold(high, Loop::master), BalanceError);

  auto low = kit::read_cell_description(kRoot / "cells/sg13g2_dllrq_1.toml");
  hold = loop_hold(low, Loop::latch);
  EXPECT_EQ(hold.inputs, (std::map<std::string, int>{{"GATE_N", 1}, {"D", 0}, {"RESET_B", 1}}));
  EXPECT_THROW(loop_hold(low, Loop::slave), BalanceError);
}

TEST(BalanceHold, KeptNetsLeaveOutSuppliesAndInputs) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto cell = kit::read_cell_description(kRoot / "cells/sg13g2_dfrbp_1.toml");
  auto subcircuit = spice::read_subcircuit(kit.cell_library(), cell.cell);
  auto nets = kept_nets(cell, subcircuit);
  auto kept = [&](const std::string& net) { return std::find(nets.begin(), nets.end(), net) != nets.end(); };
  for (const char* net : {"VDD", "VSS", "CLK", "D", "RESET_B"}) EXPECT_FALSE(kept(net)) << net;
  for (const char* net : {"Q", "Q_N", "net6", "net4", "net5", "net2", "clkpos", "clkneg"}) EXPECT_TRUE(kept(net)) << net;
  EXPECT_EQ(nets.size(), subcircuit.nets().size() - 5);

  auto toy = toy_plan();
  auto toy_nets = kept_nets(toy.cell, toy.subcircuit);
  EXPECT_EQ(toy_nets, (std::vector<std::string>{"Q", "qint", "qint_b"}));
}
