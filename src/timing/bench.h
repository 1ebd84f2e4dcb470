#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "spice/output.h"

#include <filesystem>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::timing {

struct BenchError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// What every timing deck of one cell at one corner shares
struct CellBench {
  std::string title;
  std::string stamp;
  std::string header;   // .lib, .temp, .option seed=1 and .param vdd
  std::string netlist;  // the prepared subcircuit, inline
  kit::CellDescription cell;
  std::vector<std::string> ports;  // in the subcircuit's order
  kit::Corner corner;
  kit::Thresholds thresholds;
};

std::filesystem::path prepared_netlist_path(const std::string& cell);

CellBench cell_bench(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                     const std::string& task, const std::filesystem::path& prepared_netlist);

// The same on the model header and netlist that signoff hands a command bench, both included
CellBench signoff_cell_bench(const kit::Kit& kit, const kit::CellDescription& cell, const kit::Corner& corner,
                             const std::string& task, const std::filesystem::path& header,
                             const std::filesystem::path& netlist);

// Ports by role, in the subcircuit's order
std::vector<std::string> input_ports(const CellBench& bench);
std::vector<std::string> output_ports(const CellBench& bench);
bool is_input(const CellBench& bench, const std::string& port);

// Top-level node of a port: vdd, vss or the port's name in lower case
std::string port_node(const CellBench& bench, const std::string& port);
std::string source_name(const std::string& port);

std::string instance_line(const CellBench& bench);
std::string supply_lines();

// One DC source for every input that the deck does not drive. A level in levels wins over the
// cell file's side input level, and an input with neither throws.
std::string held_inputs(const CellBench& bench, const std::map<std::string, int>& levels,
                        const std::set<std::string>& driven);

// One straight edge of an input. crossing is where it passes the input threshold and transition
// is its Liberty transition (slew thresholds, derated). Both are SPICE expressions, so a deck can
// pass a parameter name or an exact number.
struct InputEdge {
  kit::Edge edge = kit::Edge::rise;
  std::string crossing;
  std::string transition;
};

// pwl() source of a port that starts at level initial (0 or 1) and takes the edges in turn
std::string ramp_source(const CellBench& bench, const std::string& port, int initial,
                        const std::vector<InputEdge>& edges);

// Start and end of the same edge in numbers, for a deck's own ordering checks
struct RampSpan {
  double start = 0, end = 0;
};
RampSpan ramp_span(const kit::Thresholds& thresholds, kit::Edge edge, double crossing, double transition);

// Edges of one source must not overlap, nor start before time zero
void check_ramps(const kit::Thresholds& thresholds, const std::vector<std::pair<kit::Edge, double>>& crossings,
                 double transition, const std::string& where);

// Control-block lines that find the first crossing of level by wave in the given direction after
// time after, all as ngspice vectors or expressions. They leave NAME (seconds) and NAME_found
// (1 or 0), and need n = length(time) and index = vector(n-1) to be set.
std::string crossing_lines(const std::string& name, const std::string& wave, const std::string& level,
                           kit::Edge direction, const std::string& after, const std::string& indent = "  ");

// A deck that times one point per entry must close with deck_end = that count, and hold exactly
// that many points
void check_point_count(const spice::DeckOutput& output, std::size_t expected, const std::string& what,
                       const std::string& source_name);

// Expands a template with the shared fields title, stamp, header, netlist, instance and supplies
// added to the deck's own
std::string render_cell_deck(const CellBench& bench, const std::string& template_text,
                             const std::string& template_name, std::map<std::string, std::string> fields);

}  // namespace circuitsettle::timing
