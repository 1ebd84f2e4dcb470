#pragma once

#include "kit/cells.h"
#include "kit/kit.h"
#include "spice/netlist.h"

#include <filesystem>
#include <map>
#include <string>

namespace circuitsettle::kit {

// Options of one command line, as every stage's command reads them
struct Options {
  std::string command;
  std::map<std::string, std::string> values;
  bool no_cache = false;
  bool list = false;

  // A missing option with no fallback throws and names it
  std::string get(const std::string& key, const std::string& fallback = "") const;
  std::string optional(const std::string& key) const;
  double number(const std::string& key, const std::string& fallback) const;
};

// The whole text must be a finite number, or KitError is thrown
double parse_number(const std::string& text, const std::string& what);

// --kit and --pdk-root
Kit open_kit(const Options& options);

// One cell of the kit, described and read from the kit's netlist, each checked against the other
struct CellContext {
  Kit kit;
  CellDescription cell;
  spice::Subcircuit subcircuit;
};
CellContext open_cell(const Kit& kit, const std::string& cell);
CellContext open_cell(const Options& options);

// What signoff hands a command bench through its environment: the corner, its model header and
// netlist, and a run folder. A variable that is not set throws.
struct SignoffBench {
  std::string corner;
  std::filesystem::path header, netlist, work;
  double vdd = 0, temperature = 0;
};
SignoffBench signoff_bench();

}  // namespace circuitsettle::kit
