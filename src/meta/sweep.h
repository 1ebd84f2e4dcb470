#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "spice/output.h"

#include <map>
#include <string>
#include <vector>

namespace circuitsettle::meta {

using kit::Edge;

using kit::Thresholds;

// Input edges and their times. Every time is where the edge crosses its input threshold.
struct Timeline {
  double ramp = 0;        // 0 to 100 % of a straight input edge
  double t_load = 0.5e-9;
  double t_second = 1.5e-9;
  double init_end = 0;    // end of the last edge that loads the old state
  double t_ref = 0;       // the active clock edge, or a latch's closing edge
  double t_stop = 0;
  std::vector<std::pair<double, Edge>> clock_edges;
};

constexpr double kSettleAfterInit = 3e-9;
constexpr double kObserveAfterEdge = 4e-9;
constexpr double kObserveStep = 0.5e-9;
constexpr double kSettleSpare = 1e-9;
constexpr double kEdgeClearance = 0.5e-9;
constexpr double kOldStateBand = 0.1;

Timeline make_timeline(const kit::CellDescription& cell, const Thresholds& thresholds, double slew,
                       double observe = kObserveAfterEdge);
double lead_time(Edge edge, const Thresholds& thresholds, double ramp);
// 0 to 100 % time of a straight edge whose Liberty transition is the given one
double ramp_time(const Thresholds& thresholds, double transition);
// Top-level node of a port: vdd, vss or the port's name in lower case
std::string port_node(const kit::CellDescription& cell, const std::string& port);

// One offset-search deck: scan, bisection toward the balance offset, then timed points unless the
// plan asks for the balance alone
struct BenchPlan {
  std::string title;
  std::string stamp;
  std::string header;   // model, temperature, seed and vdd lines
  std::string netlist;  // the cell's subcircuit, inline or included
  kit::CellDescription cell;
  std::vector<std::string> ports;  // order of the subcircuit's ports
  Edge data_edge = Edge::rise;
  double vdd = 0;
  double slew = 0;
  double load = 0;
  Thresholds thresholds;

  double scan_start = 0;
  double scan_step = 50e-12;
  double scan_growth = 1;
  int scan_limit = 16;
  int max_halvings = 46;
  double min_bracket = 1e-23;
  std::vector<double> capture_deltas;
  std::vector<double> miss_deltas;
  bool time_points = true;  // false: the deck ends with the bisection
  bool time_nominal = true;
  double relaxed = 1e-9;
  double resolve_fraction = 0.4;
  double settle_fraction = 0.1;
  double t_max = 2e-12;
  double observe = kObserveAfterEdge;  // time from the reference edge to the end of each transient
  // Offsets tried as the first bisection points, each only where it lies inside the bracket
  std::vector<double> seeds;
  // With a tau, each search step is a secant on the settling time once both ends of the bracket
  // carry one; zero keeps plain halving
  double secant_tau = 0;
  // A handoff sweep returns the clock this long after the reference edge and times the slave's
  // loop nets; zero keeps the clock at its active level to the end
  double handoff = 0;
  std::vector<std::string> timed_loop_nets;  // empty: the cell's own loop nets
  // Further clock edges at absolute times, such as a second loading pulse or the later periods
  // of a chain; the deck refuses edges that do not alternate
  std::vector<std::pair<double, Edge>> extra_clock_edges;
};

// Control-block lines of the balance search: the step's offset, and for a secant plan the state it
// keeps, what it carries out of each transient and how it takes in each result
struct SearchLines {
  std::string offset, state, carry, update;
};
SearchLines search_lines(const BenchPlan& plan);

// Expands the template and refuses a plan whose data edge could start within
// kEdgeClearance of the end of initialisation
std::string render_bench(const BenchPlan& plan, const std::string& template_text);

// Offsets the sweep times on each side of the balance: 10^(-11 - k/4) s for k = 0 to 40
std::vector<double> sweep_deltas();

enum class Side { capture, miss };
std::string side_name(Side side);

struct TimedPoint {
  Side side = Side::capture;
  double delta = 0;       // distance from the balance offset, positive
  double offset = 0;
  bool ran = false;       // false when inside the balance bracket
  bool usable = false;    // finished, no error line, crossing found
  int state = -1;         // 1 captured, 0 missed, -1 unresolved or failed
  double tcq = 0;
  double tcq50 = 0;       // Q's last mid-rail crossing, where it has one
  bool has_tcq50 = false;
  std::vector<std::string> errors;
  std::string status;     // why a point is not usable
};

struct SweepResult {
  double cap_offset = 0;
  double miss_offset = 0;
  double delta0 = 0;
  double bracket = 0;
  int halvings = 0;
  bool unresolved_stop = false;
  int transients = 0;
  bool has_nominal = false;
  double tcq_nominal = 0;
  std::vector<TimedPoint> timed;
  std::vector<double> bisection_offsets;
};

// Reads a deck's output back against the plan that made it. A void deck, a failed search or a
// missing value throws.
SweepResult read_sweep(const spice::DeckOutput& output, const BenchPlan& plan, const std::string& source_name);

// Share of the bracket from the capturing end at which a secant step may land, at least
constexpr double kSecantShareFloor = 1e-3;
// Smallest offset step the deck's three-part offsets resolve, s
constexpr double kOffsetQuantum = 1e-24;
// A same-side pair steers the step only when its second point is this much closer than its first
constexpr double kPairRatioLimit = 0.5;

double offset_from_parts(double sign, double picoseconds, double attoseconds, double yoctoseconds);

}  // namespace circuitsettle::meta
