#pragma once

#include "kit/kit.h"
#include "spice/netlist.h"

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace circuitsettle::kit {

enum class Edge { rise, fall };

std::string edge_name(Edge edge);
Edge parse_edge(const std::string& text, const std::string& where);

// The Liberty ff or latch group of a cell and the function of each output, as labelled by reading
// its subcircuit. Expressions are in Liberty's syntax and name input pins and the two state
// variables.
struct LibertyCell {
  bool present = false;
  std::string state, state_inverted;
  std::string next_state, clocked_on;  // ff
  std::string data_in, enable;         // latch
  std::string clear, preset;
  std::string clear_preset_var1, clear_preset_var2;
  std::map<std::string, std::string> functions;  // output pin -> function
};

// Every name a Liberty boolean expression uses. A malformed expression throws.
std::set<std::string> liberty_expression_names(const std::string& expression, const std::string& where);

// What the kit's netlist does not say about a cell, from cells/CELL.toml
struct CellDescription {
  std::string cell;
  std::string group;          // Liberty group: ff or latch
  std::string clock_pin;
  Edge clock_edge = Edge::rise;  // a flip-flop's active edge, a latch's closing edge
  std::string data_pin;
  std::string output_pin;
  std::map<std::string, std::string> roles;   // port -> role
  std::map<std::string, int> side_inputs;     // port -> held logic level
  std::vector<std::string> loop_nets;
  std::string storage_node;
  // A flip-flop's slave latch, which holds while the clock is back at its idle level
  std::vector<std::string> slave_loop_nets;
  std::string slave_storage_node;
  // Optional here, but the Liberty writer refuses a cell without it
  LibertyCell liberty;

  bool is_latch() const { return group == "latch"; }
};

CellDescription read_cell_description(const std::filesystem::path& file);
CellDescription load_cell(const std::filesystem::path& cells_dir, const std::string& cell);

// Checks every port and net the description names against the kit's subcircuit
void check_against_netlist(const CellDescription& description, const spice::Subcircuit& subcircuit);

}  // namespace circuitsettle::kit
