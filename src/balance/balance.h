#pragma once

#include "balance/operating_point.h"
#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/netlist.h"
#include "spice/output.h"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::balance {

struct BalanceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A latch has one loop. A flip-flop's master holds once the active edge has passed, its slave
// while the clock is back at its idle level.
enum class Loop { master, slave, latch };

std::string loop_name(Loop loop);
Loop parse_loop(const std::string& text, const std::string& where);
std::vector<Loop> cell_loops(const kit::CellDescription& cell);

// How one loop is held at its balance: the node a source forces, the loop's two nets and the level
// of every input port (clock in the holding phase, data low, side inputs as the cell file has them)
struct LoopHold {
  Loop loop = Loop::latch;
  std::string storage_node;
  std::vector<std::string> loop_nets;
  std::map<std::string, int> inputs;
};

LoopHold loop_hold(const kit::CellDescription& cell, Loop loop);

// Nets the small-signal matrices keep: every net of the subcircuit but the supplies and the input
// ports, so internal nets and outputs
std::vector<std::string> kept_nets(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit);

// One transistor at the balance point, with PSP 103's operating-point values. gm, gds and gmb are
// derivatives of the current into the drain by vg, vd and vb with the source held, for both
// polarities (checked against 1 mV differences of the kit's own current).
struct DeviceAtBalance {
  std::string name;   // instance as the kit netlist writes it, XN8
  std::string model;  // sg13_lv_nmos or sg13_lv_pmos
  std::map<std::string, std::string> parameters;  // w, l, ng, m, as, ad, ps, pd as the kit writes them
  std::string drain, gate, source, bulk;          // nets of the subcircuit
  double vd = 0, vg = 0, vs = 0, vb = 0;          // node voltages, V
  // ids is PSP's own channel current, which is positive for a conducting p-channel device too, so
  // the current into a p-channel drain is -ids
  double ids = 0, gm = 0, gds = 0, gmb = 0;
  OperatingPoint op;
};

struct BalancePoint {
  std::string cell, corner;
  Loop loop = Loop::latch;
  double vdd = 0, temperature = 0;
  LoopHold hold;
  int zeros = 0;                   // zeros of the forcing source's current on the coarse sweep
  std::vector<double> crossings;   // their storage-node voltages, V
  double balance = 0;              // the middle zero from the fine sweep, V
  double residual_current = 0;     // forcing source current at the operating point, A
  std::map<std::string, double> nets;  // every net of the subcircuit, V
  std::vector<DeviceAtBalance> devices;
  std::string coarse_key, fine_key, op_key;  // SHA-256 of each deck
};

// Storage-node voltages where the current changes sign, by linear interpolation. A point where the
// current is exactly zero counts once.
std::vector<double> zero_crossings(const std::vector<double>& voltage, const std::vector<double>& current);

// The middle one of exactly three zeros. Any other count throws and names it.
double middle_zero(const std::vector<double>& crossings, const std::string& where);

std::string format_balance(const BalancePoint& point);
BalancePoint parse_balance(const std::string& text, const std::string& source_name);
BalancePoint read_balance(const std::filesystem::path& file);

std::filesystem::path balance_file(const std::string& corner, const std::string& cell, Loop loop);

}  // namespace circuitsettle::balance
