#pragma once

#include "kit/cells.h"
#include "balance/balance_run.h"
#include "spice/hash.h"
#include "spice/netlist.h"

#include <filesystem>

// The three-transistor latch of tests/cases/balance/toy_latch.sp, held like sg13g2_dlhq_1
namespace circuitsettle::testing {

inline kit::CellDescription toy_cell() {
  kit::CellDescription cell;
  cell.cell = "toy_latch";
  cell.group = "latch";
  cell.clock_pin = "GATE";
  cell.clock_edge = kit::Edge::fall;
  cell.data_pin = "D";
  cell.output_pin = "Q";
  cell.roles = {{"Q", "output"}, {"D", "data"}, {"GATE", "clock"}, {"VDD", "power"}, {"VSS", "ground"}};
  cell.loop_nets = {"qint", "qint_b"};
  cell.storage_node = "qint";
  return cell;
}

inline balance::BalancePlan toy_plan() {
  balance::BalancePlan plan;
  plan.title = "circuitsettle balance point toy_latch tt latch";
  plan.stamp = "ngspice-45";
  plan.header = ".lib cornerMOSlv.lib mos_tt\n.temp 25\n.option seed=1";
  plan.netlist = spice::read_text(std::filesystem::path(SOURCE_ROOT) / "tests/cases/balance/toy_latch.sp");
  plan.cell = toy_cell();
  plan.subcircuit = spice::parse_subcircuit(plan.netlist, "toy_latch", "toy_latch.sp");
  plan.corner = "tt";
  plan.vdd = 1.2;
  plan.temperature = 25;
  plan.hold = balance::loop_hold(plan.cell, balance::Loop::latch);
  return plan;
}

}  // namespace circuitsettle::testing
