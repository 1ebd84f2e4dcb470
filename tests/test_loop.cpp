#include "smallsig/loop.h"
#include "spice/hash.h"

#include "toy_latch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

using namespace circuitsettle;
using namespace circuitsettle::balance;
using namespace circuitsettle::smallsig;
using circuitsettle::testing::toy_cell;
using circuitsettle::testing::toy_plan;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

// An inverter as one transconductor from in to out with its output conductance and a capacitor
// to ground at its output
DeviceStamp inverter(const std::string& name, const std::string& in, const std::string& out, double gm, double go,
                     double c) {
  DeviceStamp stamp;
  stamp.name = name;
  stamp.nodes = {in, out, "vss", "vss"};
  stamp.gm = gm;
  stamp.gds = go;
  stamp.drain_bulk = c;
  return stamp;
}

}  // namespace

TEST(Loop, TransconductanceSumsTheTransistorsGatedByALoopNet) {
  Network network;
  network.nets = {"qint", "qint_b", "q"};
  network.devices = {inverter("XN1", "qint", "qint_b", 2e-4, 1e-5, 1e-15),
                     inverter("XN2", "QINT_B", "qint", 3e-4, 1e-5, 1e-15),
                     inverter("XN3", "q", "qint", 7e-4, 1e-5, 1e-15)};
  EXPECT_DOUBLE_EQ(loop_transconductance(network, {"qint", "qint_b"}), 5e-4);
  EXPECT_THROW(loop_transconductance(network, {"nowhere"}), NetworkError);
}

TEST(Loop, NextRateIsTheLargestOtherEigenvalueInEitherOrder) {
  Growth growth;
  growth.rate = 5e9;
  growth.eigenvalues = {{5e9, 0}, {-1e9, 0}, {-3e9, 0}};
  EXPECT_DOUBLE_EQ(next_rate(growth), -1e9);
  growth.eigenvalues = {{-3e9, 0}, {-1e9, 0}, {5e9, 0}};
  EXPECT_DOUBLE_EQ(next_rate(growth), -1e9);
  growth.eigenvalues = {{5e9, 0}};
  EXPECT_THROW(next_rate(growth), NetworkError);
}

// A symmetric pair: tau = C / (gm - go) by hand, 2 fF over 1.9e-4 S is 10.526 ps
TEST(Loop, EstimateOfAHandBuiltPair) {
  Network kit;
  kit.nets = {"qint", "qint_b"};
  kit.devices = {inverter("XN1", "qint", "qint_b", 2e-4, 1e-5, 2e-15), inverter("XN2", "qint_b", "qint", 2e-4, 1e-5, 2e-15)};
  LoopHold hold;
  hold.storage_node = "qint";
  hold.loop_nets = {"qint", "qint_b"};

  auto result = estimate_method(Method::kit, kit, hold, loop_transconductance(kit, hold.loop_nets));
  ASSERT_TRUE(result.tau);
  EXPECT_NEAR(*result.tau, 2e-15 / 1.9e-4, 1e-9 * *result.tau);
  EXPECT_NEAR(result.next_rate, -(2e-4 + 1e-5) / 2e-15, 1e-6 * 2.1e11);
  EXPECT_EQ(result.loop_gm_error, 0);

  // the same pair with 10 % less gm, as a fit that misses the loop transconductance would give
  Network fitted = kit;
  for (auto& device : fitted.devices) device.gm *= 0.9;
  auto low = estimate_method(Method::linearised_balance, fitted, hold, 4e-4);
  EXPECT_NEAR(low.loop_gm_error, -0.1, 1e-12);
  EXPECT_NEAR(*low.tau, 2e-15 / (1.8e-4 - 1e-5), 1e-9 * *low.tau);
  EXPECT_THROW(estimate_method(Method::linearised_balance, fitted, hold, 0), NetworkError);
}

TEST(Loop, NetworkKeepsOutputsAndLoadsThePin) {
  auto plan = toy_plan();
  BalancePoint point;
  point.cell = "toy_latch";
  for (const auto& device : plan.subcircuit.devices) {
    DeviceAtBalance at;
    at.name = device.name;
    at.drain = device.nodes[0];
    at.gate = device.nodes[1];
    at.source = device.nodes[2];
    at.bulk = device.nodes[3];
    at.gm = 1e-4;
    point.devices.push_back(at);
  }
  auto network = loop_network(plan.cell, plan.subcircuit, point, 5e-15, kit_stamp);
  EXPECT_EQ(network.nets, (std::vector<std::string>{"Q", "qint", "qint_b"}));
  EXPECT_EQ(network.devices.size(), 3u);
  EXPECT_EQ(network.grounded.at("Q"), 5e-15);

  point.devices.pop_back();
  EXPECT_THROW(loop_network(plan.cell, plan.subcircuit, point, 5e-15, kit_stamp), BalanceError);
  point.cell = "sg13g2_dlhq_1";
  EXPECT_THROW(loop_network(plan.cell, plan.subcircuit, point, 5e-15, kit_stamp), BalanceError);
}

// Kit 0.2 + 0.4 + 0.4 fF against a fit of 0.3 + 0.45 + 0.45 fF: +20 % by hand
TEST(Loop, GateCapacitanceErrorByHand) {
  DeviceAtBalance kit;
  kit.name = "XN7";
  kit.op.cgg = 0.2e-15;
  kit.op.cgsol = 0.4e-15;
  kit.op.cgdol = 0.4e-15;
  DeviceStamp fitted;
  fitted.charge[gate][gate] = 0.3e-15;
  fitted.gate_source = 0.45e-15;
  fitted.gate_drain = 0.45e-15;
  EXPECT_NEAR(gate_capacitance_error(fitted, kit), 0.2, 1e-12);
  fitted.charge[gate][gate] = -0.1e-15;
  EXPECT_NEAR(gate_capacitance_error(fitted, kit), -0.2, 1e-12);
  kit.op = {};
  EXPECT_THROW(gate_capacitance_error(fitted, kit), NetworkError);
}

TEST(Loop, MethodsMapToTheirRegionAndPath) {
  EXPECT_EQ(method_region(Method::linearised_strong), device::FitRegion::strong);
  EXPECT_EQ(method_region(Method::charge_sheet_balance), device::FitRegion::balance);
  EXPECT_EQ(method_path(Method::charge_sheet_strong), psp::CurrentPath::charge_sheet);
  EXPECT_EQ(method_path(Method::linearised_balance), psp::CurrentPath::linearised);
  EXPECT_THROW(method_region(Method::kit), NetworkError);
  EXPECT_THROW(method_path(Method::kit), NetworkError);
}

TEST(Loop, KickDeckStartsEveryKeptNet) {
  auto plan = toy_plan();
  TransistorKick kick;
  kick.start = {{"Q", 1.19}, {"qint", 0.600001}, {"qint_b", 0.589999}};
  kick.balance = 0.6;
  kick.stop_departure = kKickStopDeparture;
  kick.step = kKickStep;
  kick.stop = kKickStop;
  std::string text = spice::read_text(kRoot / "decks/balance_kick.sp");
  auto deck = render_kick_deck(plan, kick, text);
  EXPECT_NE(deck.find(".ic v(q)=1.1899999999999999"), std::string::npos) << deck;
  EXPECT_NE(deck.find(".ic v(xdut.qint)=0.60000100000000001"), std::string::npos) << deck;
  EXPECT_NE(deck.find("stop when v(xdut.qint) > 0.62"), std::string::npos) << deck;
  EXPECT_NE(deck.find("stop when v(xdut.qint) < 0.57999999999999996"), std::string::npos) << deck;
  EXPECT_NE(deck.find("vgate gate 0 0"), std::string::npos) << deck;

  auto missing = kick;
  missing.start.erase("qint_b");
  EXPECT_THROW(render_kick_deck(plan, missing, text), BalanceError);
  auto extra = kick;
  extra.start["D"] = 0;
  EXPECT_THROW(render_kick_deck(plan, extra, text), BalanceError);
  auto still = kick;
  still.step = 0;
  EXPECT_THROW(render_kick_deck(plan, still, text), BalanceError);
}
