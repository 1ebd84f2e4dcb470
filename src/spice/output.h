#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::spice {

struct OutputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct OutputPoint {
  long index = 0;
  std::map<std::string, double> values;
  std::vector<std::string> errors;

  bool usable() const { return errors.empty(); }
  bool has(const std::string& name) const { return values.count(name) != 0; }
  double at(const std::string& name) const;
};

struct DeckOutput {
  std::map<std::string, double> values;
  std::vector<OutputPoint> points;

  bool has(const std::string& name) const { return values.count(name) != 0; }
  double at(const std::string& name) const;
};

// Reads the "name = value" lines a deck echoes. A point is the block between "point = N" and
// "point_end = N". An error line inside a block marks that point alone; one outside any block
// voids the deck.
DeckOutput parse_output(const std::string& text, const std::string& source_name);

bool is_error_line(const std::string& line);

}  // namespace circuitsettle::spice
