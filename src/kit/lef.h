#pragma once

#include "kit/kit.h"

#include <string>

namespace circuitsettle::kit {

// Width and height of a MACRO's SIZE statement, in um
struct CellSize {
  double width = 0, height = 0;
  double area() const { return width * height; }
};

CellSize parse_lef_size(const std::string& lef_text, const std::string& cell, const std::string& source_name);
CellSize read_cell_size(const Kit& kit, const std::string& cell);

}  // namespace circuitsettle::kit
