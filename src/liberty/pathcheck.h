#pragma once

#include "kit/cells.h"
#include "kit/liberty.h"
#include "liberty/mapping.h"
#include "liberty/sta_report.h"
#include "spice/netlist.h"
#include "spice/output.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::liberty {

struct PathError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Largest relative error of a whole timed path against the transistor-level run (specification)
constexpr double kPathLimit = 0.10;

// One OpenSTA path from the launch flip-flop's clock pin through its output to the capture pin,
// checked against the netlist, in seconds
struct ReportedPath {
  kit::Edge edge = kit::Edge::rise;  // at the capture pin, which is the launch output's edge
  kit::Edge clock_edge = kit::Edge::rise;
  std::string launch, launch_cell, launch_clock_pin, launch_output_pin;
  std::string capture, capture_cell, capture_pin;
  std::string net;        // launch output to capture pin
  double clock_slew = 0;  // at the launch clock pin
  double load = 0;        // on the launch output, F
  double arrival = 0;     // at the capture pin, from the launching clock edge
  double setup = 0;       // library setup time of the capture pin
};

// The report must hold exactly one max path per edge at the capture pin, both with the same
// launch and capture, each running straight from the launch clock pin to the capture pin
std::vector<ReportedPath> reported_paths(const StaReport& report, const Netlist& netlist);

// The load OpenSTA put on the launch output must be the library's capacitance of the input pins
// on that net for the path's edge, so that no wire load stands in the path that the bench lacks
void check_path_load(const ReportedPath& path, const Netlist& netlist, const CellLibrary& library);

// Everything the transistor-level run of a mapped netlist needs
struct PathBench {
  std::string title, stamp;
  std::string header;  // model, temperature, seed and vdd lines
  double vdd = 0;
  kit::Thresholds thresholds;
  double clock_slew = 0;
  kit::Edge clock_edge = kit::Edge::rise;  // at the launch clock pin in the report
  Netlist netlist;
  std::map<std::string, spice::Subcircuit> subcircuits;  // kit subcircuit of every cell used
  std::map<std::string, kit::CellDescription> cells;
  std::string launch;  // instance whose output is timed
  std::string launch_output_pin;
  std::string net;     // the launch output net, which reaches the capture pin
};

// Input edges of the bench, each time at its input threshold. The first active edge loads the
// old value, the next two launch the rising and the falling output.
struct PathTimeline {
  double ramp = 0;
  double t_stop = 0;
  std::vector<std::pair<double, kit::Edge>> clock_edges;
  std::vector<std::pair<double, int>> data_levels;  // from each time on, the launch data pin's level
  std::vector<double> measured_edges;               // clock edge of the rising, then the falling output
};

constexpr double kFirstEdge = 0.4e-9;
constexpr double kClockPeriod = 1.6e-9;
constexpr double kDataAfterEdge = 0.4e-9;
constexpr double kObserveAfterLast = 1e-9;

PathTimeline path_timeline(const PathBench& bench);

// A node name for every net; a pin left open, an unknown pin or an input port that no rule
// drives throws
std::string render_path_deck(const PathBench& bench, const std::string& template_text);

// Arrival at the capture pin per output edge, from the clock's input threshold to the output
// threshold. A point with an error, no crossing, more than one, a crossing the wrong way or an
// output not at its rail before and after the edge throws.
std::map<kit::Edge, double> read_path_output(const spice::DeckOutput& output, const PathBench& bench,
                                             const std::string& source_name);

// (OpenSTA - ngspice) / ngspice
double relative_error(double sta_arrival, double spice_arrival);
bool within_path_limit(double error);

}  // namespace circuitsettle::liberty
