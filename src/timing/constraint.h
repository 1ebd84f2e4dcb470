#pragma once

#include "spice/output.h"
#include "timing/bench.h"
#include "timing/search.h"

#include <map>
#include <string>
#include <vector>

namespace circuitsettle::timing {

enum class ConstraintKind { setup, hold };
std::string constraint_kind_name(ConstraintKind kind);

// What a constraint transient measures: a flip-flop's clock-to-Q, a latch's D-to-Q from the data
// edge, or how far a latch's held Q is pulled away from its level
enum class Measure { clock_to_q, data_to_q, excursion };

// What a latch held in its last closed phase before the timed cycle: the old level (steady), or
// the other level with D changing back while it was closed (changed). The node between the two
// series transistors of the feedback inverter floats while the latch is open and keeps the charge
// of that phase, which the closing edge shares onto the storage node, so the two give different
// setup and hold times. A flip-flop has none.
enum class History { none, steady, changed };
std::string history_name(History history);

// One pattern of one constraint table. Each is searched over the whole grid as its own chain.
struct ConstraintCase {
  ConstraintKind kind = ConstraintKind::setup;
  std::string pin;
  kit::Edge edge = kit::Edge::rise;  // of the constrained pin: rise_constraint or fall_constraint
  std::string pattern;               // names the held levels where a pin has more than one pattern
  std::map<std::string, int> held;   // inputs held at a level the cell file does not give
  int pin_initial = 0;
  bool preparation = false;  // a fast edge ahead of the constrained one sets up the captured value
  int q_old = 0;             // Q ahead of the edges
  int q_new = 0;             // Q at the end, when the cell works
  kit::Edge data_edge = kit::Edge::rise;  // how the cell's next state moves at the constrained edge
  Measure measure = Measure::clock_to_q;
  History history = History::none;

  // Q through the last closed phase of a latch, and through the loading pulse of a flip-flop
  int q_closed() const { return history == History::changed ? 1 - q_old : q_old; }

  std::string table_name() const;
  int relaxed_side() const { return kind == ConstraintKind::setup ? -1 : 1; }
  std::string name() const;
};

// setup_rising, hold_falling and so on, after the flip-flop's active edge or the latch's closing edge
std::string constraint_timing_type(const kit::CellDescription& cell, ConstraintKind kind);

// Every case of a cell: setup and hold, both edges, of the data pin and of the scan pins where
// the cell has them. A scan enable has two patterns, the data and scan data pins at opposite levels
// either way round, and every case of a latch two, one for each history.
std::vector<ConstraintCase> constraint_cases(const CellBench& bench);

// The state a flip-flop or latch takes from its data inputs, labelled by reading the subcircuits:
// D, or SCE ? SCD : D where the cell has a scan multiplexer
int next_state(const kit::CellDescription& cell, const std::map<std::string, int>& levels);

struct ConstraintPoint {
  double pin_transition = 0;    // constrained_pin_transition, s
  double clock_transition = 0;  // related_pin_transition, s
};

struct ConstraintTimes {
  // Crossings of the clock edges ahead of the timed one: a flip-flop's loading pulse, and a
  // latch's opening edge followed by a closing and an opening edge for each closed phase
  std::vector<double> loading_edges;
  double t_history = 0;      // a latch's data edge in its last closed phase, where the history is changed
  double t_closed = 0;       // Q must hold the level of the case's q_closed here
  double t_preparation = 0;  // crossing of the preparation edge
  double t_ref = 0;          // the active or closing clock edge
  double t_check = 0;        // Q must hold q_old until here
  double t_stop = 0;
};

constexpr double kRelaxedOffset = 1e-9;
constexpr double kObserveAfterClock = 1.5e-9;
constexpr double kPushout = 0.10;
constexpr double kHeldBand = 0.10;   // a latch's held Q, and Q settled at the end, as a share of VDD

struct ConstraintDeckPlan {
  CellBench bench;
  ConstraintCase constraint;
  ConstraintPoint point;
  double offset = 0;  // t50 of the constrained edge less t50 of the clock edge
  double load = 5e-15;
  int closed_phases = 1;  // a latch's closed phases ahead of the timed cycle
  double fast_transition = 18.6e-12;  // every edge that is neither the clock's timed one nor constrained
  // The delay decks' settings. Against a 1 ps ceiling at reltol 1e-6, the sg13g2_dfrbp_1 tables
  // at tt came out within 0.91 ps (median 0.17 ps), where a 5 ps ceiling at reltol 1e-4 gave
  // 0.79 ps at half as much CPU again. The ceiling sits just off a round value, because one that
  // divides the time to a ramp corner exactly can end a transient with "timestep too small".
  double t_max = 49.73e-12;
  std::string solver_options = "reltol=1e-5 trtol=1";
};

ConstraintTimes constraint_times(const ConstraintDeckPlan& plan);
std::string render_constraint_deck(const ConstraintDeckPlan& plan, const std::string& template_text);

// The outcome of one constraint transient. A deck that did not reach its stop time, an error line,
// a missing value or a Q that did not hold its old level before the edges throws, because none of
// those says anything about the constraint.
Outcome read_constraint_deck(const spice::DeckOutput& output, const ConstraintDeckPlan& plan,
                             const std::string& source_name);

}  // namespace circuitsettle::timing
