#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::timing {

struct TableError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One lookup table in SI units (s, F), values[i][j] at index_1[i] and index_2[j]
struct Table {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;
};

// One Liberty timing group. Every table of an arc shares its two indices, which are named by
// Liberty's own variable names (input_net_transition and total_output_net_capacitance for a
// delay, constrained_pin_transition and related_pin_transition for a constraint).
struct TimingArc {
  std::string pin;           // the output, or the constrained input
  std::string related_pin;
  std::string timing_type;   // rising_edge, falling_edge, combinational, setup_rising, hold_falling, ...
  std::string timing_sense;  // positive_unate, negative_unate or non_unate; empty for a constraint
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;
  // cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint or fall_constraint
  std::map<std::string, std::vector<std::vector<double>>> tables;
  int transients = 0;
  // Transients behind each entry of a table, by table name, where a point takes more than one
  std::map<std::string, std::vector<std::vector<int>>> point_transients;
  // Index points added to the kit's grid where interpolation missed a probe between points
  std::vector<double> added_index_1, added_index_2;
  // The output that is not timed and the load it carries meanwhile
  std::string other_pin;
  double other_pin_load = 0;
  // Other static states of the side inputs, timed at the grid's corners, and the most that any
  // of them slows a delay or transition down (negative when all are faster)
  std::vector<std::string> side_states;
  double side_state_slowdown = 0;

  bool is_constraint() const;
  Table table(const std::string& name) const;
};

// Input pin capacitance, charge over swing, F
struct PinCapacitance {
  std::string pin;
  double rise = 0, fall = 0;
};

// build/tables/CORNER/CELL.KIND.toml: what one timing command measured for one cell at one corner
struct TableFile {
  std::string cell, corner, kind;
  double vdd = 0, temperature = 0;
  std::vector<std::string> deck_sha256;  // every deck the tables came from
  int transients = 0;
  double cpu_seconds = 0;
  std::vector<TimingArc> arcs;
  std::vector<PinCapacitance> capacitances;
};

std::string format_table_file(const TableFile& file);

// A missing, repeated or unknown key, a value that is not a finite number, a table whose shape
// does not match its indices, an index that does not rise strictly, an unknown timing type, sense
// or table name, and a delay table in a constraint arc (or the other way round) all throw.
TableFile parse_table_file(const std::string& text, const std::string& source_name);
TableFile read_table_file(const std::filesystem::path& file);

std::filesystem::path table_file_path(const std::string& corner, const std::string& cell, const std::string& kind);

}  // namespace circuitsettle::timing
