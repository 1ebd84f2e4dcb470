#pragma once

#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "timing/table_file.h"

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::liberty {

struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One cell as it goes into the library: what cells/CELL.toml says, its LEF area in um2, and the
// table files measured for it
struct CellEntry {
  kit::CellDescription description;
  double area = 0;
  std::vector<timing::TableFile> tables;
};

struct Library {
  std::string name;
  kit::LibertyHeader header;
  std::vector<CellEntry> cells;
  // Named in the opening comment
  std::string tables_folder;
  std::vector<std::string> table_files;
  std::string lef;
  bool without_constraints = false;  // setup and hold left out, and said so in the opening comment
};

// The table files a cell needs, by kind
std::vector<std::string> table_kinds(const kit::CellDescription& cell);

// Checks a cell's table files against its description: every file of this cell and corner, a
// delay arc from the clock to every output (and D to Q for a latch), setup and hold on every
// constrained input unless they are left out, a capacitance for every input, and no pin the cell
// does not have
void check_cell_tables(const CellEntry& cell, const std::string& corner, double vdd, double temperature,
                       bool without_constraints = false);

// The library of the listed cells at a corner: the corner's header, each cell's description
// (checked against the kit's netlist), LEF area and table files from the folder. A cell without
// a table file it needs is refused by name. Without constraints, no constraint file is read.
Library collect_library(const kit::Kit& kit, const kit::Corner& corner, const std::vector<std::string>& cells,
                        const std::filesystem::path& tables, bool without_constraints = false);

// The Liberty text, in the header's units. It is read back before it is returned.
std::string format_library(const Library& library);

// Seven significant digits, never in exponent form
std::string liberty_number(double value);

}  // namespace circuitsettle::liberty
