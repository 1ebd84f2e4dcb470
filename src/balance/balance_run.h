#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "balance/balance.h"
#include "spice/netlist.h"
#include "spice/runner.h"

#include <array>
#include <filesystem>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace circuitsettle::balance {

constexpr double kCoarseStep = 1e-3;     // V, from 0 to VDD
constexpr double kFineHalfWidth = 1e-3;  // V, either side of the coarse middle zero
constexpr double kFineStep = 1e-6;       // V
constexpr double kOutputLoad = 5e-15;    // F on the output pin, as in the offset sweep
// ngspice accumulates its sweep value step by step, about 1e-13 V over a sweep
constexpr double kSweepTolerance = 1e-9;  // V

enum class BalanceDeck { coarse, fine, op };
std::string deck_name(BalanceDeck deck);

// One loop of one cell held at a corner. header and netlist go into the deck as they are, so the
// netlist can be the prepared subcircuit inline or an .include of the one signoff hands over.
struct BalancePlan {
  std::string title;  // the deck's name is added per deck
  std::string stamp;
  std::string header;
  std::string netlist;
  kit::CellDescription cell;
  spice::Subcircuit subcircuit;  // read from the same netlist, for ports, nets and devices
  std::string corner;
  double vdd = 0;
  double temperature = 0;
  double load = kOutputLoad;
  LoopHold hold;
};

// The prepared netlist at a corner of corners.toml
BalancePlan balance_plan(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner, Loop loop,
                         const std::filesystem::path& prepared_netlist);

// The header and netlist that signoff hands over, both included
BalancePlan included_balance_plan(const kit::Kit& kit, const kit::CellDescription& cell, const std::string& corner,
                                  Loop loop, double vdd, double temperature, const std::filesystem::path& header,
                                  const std::filesystem::path& netlist);

struct SweepWindow {
  double start = 0, stop = 0, step = 0;
  int points = 0;
};
SweepWindow coarse_window(double vdd);
SweepWindow fine_window(double middle);

// ngspice node of a net as seen from the top level, and the fields that every deck of the plan
// shares (supplies, held inputs, the cell and its load, the net and device lists)
std::string net_node(const BalancePlan& plan, const std::string& net);
std::map<std::string, std::string> deck_fields(const BalancePlan& plan, BalanceDeck deck);

std::string render_sweep_deck(const BalancePlan& plan, BalanceDeck deck, const SweepWindow& window,
                              const std::string& template_text);
std::string render_op_deck(const BalancePlan& plan, double balance, const std::string& template_text);

// Storage-node voltage and forcing current of every swept point
struct ForcedSweep {
  std::vector<double> storage;  // V
  std::vector<double> current;  // A, i(vforce)
};

// Reads a coarse or fine deck's output. A missing, extra, repeated or garbled value, a line inside a
// point that is not a value, a point with an error line, a point off the window and a truncated
// output all throw.
ForcedSweep read_forced_sweep(const std::string& output_text, const SweepWindow& window, const std::string& source);

// Values of one transistor's block in the op deck, in the order the deck prints them
const std::array<const char*, 4>& conductance_names();

struct OperatingDump {
  double current = 0;  // i(vforce), A
  std::map<std::string, double> nets;
  std::vector<DeviceAtBalance> devices;
};

// Reads the op deck's output as strictly as a sweep, and refuses a storage node that is not at the
// forced balance
OperatingDump read_operating_dump(const std::string& output_text, const BalancePlan& plan, double balance,
                                  const std::string& source);

struct FineCrossing {
  double balance = 0;      // V
  double step_change = 0;  // |current change| over the fine step that holds the crossing, A
};

// The one crossing of the fine sweep. Any other count throws and names it.
FineCrossing fine_crossing(const ForcedSweep& fine, const std::string& where);

// The forcing current at the op must be smaller in size than the current change over one fine step
void check_residual(double residual, double step_change, const std::string& where);

struct DeckRun {
  std::string key;
  double cpu_seconds = 0;
  bool from_cache = false;
};

struct BalanceRun {
  BalancePoint point;
  std::map<BalanceDeck, DeckRun> decks;
};

// Coarse sweep, fine sweep and op of one plan, each in its own folder under run_base
BalanceRun run_balance(const BalancePlan& plan, const spice::Runner& runner, const std::string& template_text,
                       const std::filesystem::path& run_base);

// Every loop given: runs it, checks the file with parse_balance, writes it to balance_file and
// prints one line. A refused loop is printed and counted, and the others still run.
int write_balance_points(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                         const std::vector<Loop>& loops, const spice::Runner& runner, std::ostream& out);

}  // namespace circuitsettle::balance
