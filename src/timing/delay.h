#pragma once

#include "spice/output.h"
#include "timing/bench.h"

#include <map>
#include <string>
#include <vector>

namespace circuitsettle::timing {

enum class DelayKind { clock_to_q, d_to_q };
std::string delay_kind_name(DelayKind kind);

// One delay arc of a cell. The related pin takes two timed edges of the same kind (clock) or one
// rise and one fall (D), and the output takes one rise and one fall between them.
struct DelayArc {
  DelayKind kind = DelayKind::clock_to_q;
  std::string pin;
  std::string related_pin;
  kit::Edge related_edge = kit::Edge::rise;  // the clock's timed edge, or D's first edge
  std::string timing_type;
  std::string timing_sense;
  std::string data_pin;             // stepped between the clock's timed edges; empty for D to Q
  bool output_follows_data = true;  // false for Q_N
  std::map<std::string, int> held;  // levels of the inputs that the cell file does not hold
  std::string other_output;         // an output that is not timed, loaded with other_load
  double other_load = 0;
};

// The arcs of a cell: a flip-flop's active clock edge to Q and Q_N, a latch's opening edge to Q,
// and for D to Q a latch held open
std::vector<DelayArc> delay_arcs(const CellBench& bench, DelayKind kind, double other_load);

// Another static state of the side inputs in which the same clock edge loads new data. On a scan
// flip-flop that is scan data held high, and scan enabled with the scan data stepped while D is
// held low or high.
struct SideState {
  std::string name;
  std::string data_pin;
  std::map<std::string, int> held;
};
std::vector<SideState> other_side_states(const CellBench& bench, const DelayArc& arc);

struct GridPoint {
  double slew = 0;  // Liberty transition of the related pin, s
  double load = 0;  // F on the timed output
};

// Times of one transient. t_one and t_two are the threshold crossings of the two timed edges.
struct PointTimes {
  double t_load = 0, t_load_back = 0;  // a first clock pulse that loads the old state
  double t_data_one = 0, t_data_two = 0;
  double t_one = 0, t_back = 0, t_two = 0;
  double window = 0;  // from a timed edge to the end of its output's observation
  double t_stop = 0;
};

struct DelayDeckPlan {
  CellBench bench;
  DelayArc arc;
  std::vector<GridPoint> points;
  double fast_transition = 18.6e-12;  // every edge that is not timed
  // A ceiling that does not divide the edge times, and a local truncation limit that keeps the
  // fastest output edges (15 to 20 ps at 1 fF) within a quarter picosecond
  double t_max = 49.73e-12;
  std::string solver_options = "reltol=1e-5 trtol=1";
};

PointTimes point_times(const DelayDeckPlan& plan, const GridPoint& point);
std::string render_delay_deck(const DelayDeckPlan& plan, const std::string& template_text);

struct DelayPoint {
  GridPoint point;
  bool usable = false;
  std::string status;
  double cell_rise = 0, cell_fall = 0, rise_transition = 0, fall_transition = 0;

  double value(const std::string& table) const;
};

// A void deck, a missing or repeated point, or a point that does not echo its own grid values
// throws. A point that ran but has no clean rise and fall comes back unusable with its reason.
std::vector<DelayPoint> read_delay_deck(const spice::DeckOutput& output, const DelayDeckPlan& plan,
                                        const std::string& source_name);

const std::vector<std::string>& delay_table_names();

}  // namespace circuitsettle::timing
