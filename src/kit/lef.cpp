#include "kit/lef.h"

#include "kit/command.h"
#include "spice/hash.h"

#include <sstream>

namespace circuitsettle::kit {

namespace {

double dimension(const std::string& text, const std::string& where) {
  double value = parse_number(text, where + ": SIZE");
  if (!(value > 0)) throw KitError(where + ": SIZE holds '" + text + "', which is not a positive length");
  return value;
}

}  // namespace

CellSize parse_lef_size(const std::string& lef_text, const std::string& cell, const std::string& source_name) {
  std::istringstream in(lef_text);
  std::string line;
  int number = 0, macro_line = 0;
  bool inside = false, found = false;
  CellSize size;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string first, second;
    words >> first >> second;
    if (first == "MACRO") {
      inside = second == cell;
      if (inside && macro_line) throw KitError(source_name + ": MACRO " + cell + " is given twice");
      if (inside) macro_line = number;
      continue;
    }
    if (!inside) continue;
    if (first == "END" && second == cell) {
      inside = false;
      continue;
    }
    if (first != "SIZE") continue;

    std::string where = source_name + ":" + std::to_string(number);
    std::string width = second, by, height, end;
    words >> by >> height >> end;
    if (by != "BY" || end != ";") throw KitError(where + ": SIZE of " + cell + " is not 'SIZE W BY H ;'");
    if (found) throw KitError(where + ": MACRO " + cell + " has a second SIZE");
    size.width = dimension(width, where);
    size.height = dimension(height, where);
    found = true;
  }
  if (!macro_line) throw KitError(source_name + " has no MACRO " + cell);
  if (inside) throw KitError(source_name + ": MACRO " + cell + " is never ended: truncated");
  if (!found) throw KitError(source_name + ": MACRO " + cell + " has no SIZE");
  return size;
}

CellSize read_cell_size(const Kit& kit, const std::string& cell) {
  auto lef = kit.cell_lef();
  if (!std::filesystem::exists(lef)) throw KitError("no kit LEF " + lef.string());
  return parse_lef_size(spice::read_text(lef), cell, lef.string());
}

}  // namespace circuitsettle::kit
