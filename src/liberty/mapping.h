#pragma once

#include "kit/liberty.h"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace circuitsettle::liberty {

struct MappingError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Input pin capacitance in the library's unit; a value the pin does not give is negative
struct PinCapacitance {
  double nominal = -1, rise = -1, fall = -1;

  // What a rising or falling edge on the pin loads its driver with
  double load(bool rising) const;
};

struct LibraryCell {
  std::string name;
  std::string storage;  // ff, latch, or empty for a cell without either group
  std::map<std::string, std::string> storage_attributes;  // clocked_on, next_state, clear, preset, ...
  std::map<std::string, std::string> pin_directions;
  std::map<std::string, PinCapacitance> pin_capacitances;

  bool is_flip_flop() const { return storage == "ff"; }
  // The input pin whose low level clears an ff, or empty when the clear is not that
  std::string active_low_clear() const;
  // The pin an ff is clocked on, with the active edge: "!CLK" is the falling edge of CLK
  std::pair<std::string, bool> clock_pin() const;
};

struct CellLibrary {
  std::string name;
  std::map<std::string, std::string> header;
  std::map<std::string, LibraryCell> cells;

  // Farads per capacitance unit, from capacitive_load_unit
  double capacitance_unit() const;
};

// The cells of a library read with kit::read_library: storage group, pin directions and input
// capacitances
CellLibrary read_cell_library(const kit::LibertyStatement& library, const std::string& source_name);
CellLibrary load_cell_library(const std::filesystem::path& file);

// Constant nets of a netlist
inline const std::string kLogicZero = "1'b0";
inline const std::string kLogicOne = "1'b1";

struct Instance {
  std::string cell;
  std::string name;
  std::map<std::string, std::string> pins;  // pin -> net, empty when left open
};

// One flat module as Yosys writes it with -noattr -noexpr. Nets joined by an assign share one
// name, a port's where there is one.
struct Netlist {
  std::string module;
  std::vector<std::string> inputs, outputs;
  std::vector<Instance> instances;

  bool is_input(const std::string& net) const;
  bool is_output(const std::string& net) const;
  const Instance& instance(const std::string& name) const;
};

Netlist parse_netlist(const std::string& text, const std::string& source_name);
Netlist load_netlist(const std::filesystem::path& file);

struct MappedFlipFlop {
  std::string instance;
  std::string cell;
  std::string clear_pin;
  std::string clock_pin;
  bool rising = true;
};

// The netlist must hold exactly expected_flip_flops cells, every one a flip-flop of the library
// with an active-low clear, its clear and clock pins driven from input ports, and nothing else
std::vector<MappedFlipFlop> check_mapping(const Netlist& netlist, const CellLibrary& library, int expected_flip_flops);

// Lines of a tool's log that report a warning or an error
std::vector<std::string> log_problems(const std::string& log_text);

}  // namespace circuitsettle::liberty
