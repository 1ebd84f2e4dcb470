#include "liberty/stage.h"

#include "kit/corners.h"
#include "liberty/writer.h"
#include "spice/hash.h"

#include <algorithm>
#include <iostream>
#include <sstream>

namespace circuitsettle::liberty {

namespace fs = std::filesystem;

namespace {

std::vector<std::string> listed_cells(const kit::Options& options) {
  std::vector<std::string> cells;
  std::string listed = options.optional("cells");
  if (listed.empty()) {
    for (const auto& entry : fs::directory_iterator("cells"))
      if (entry.path().extension() == ".toml") cells.push_back(entry.path().stem().string());
    std::sort(cells.begin(), cells.end());
  } else {
    std::istringstream words(listed);
    for (std::string cell; words >> cell;) {
      if (std::find(cells.begin(), cells.end(), cell) != cells.end())
        throw LibertyError("--cells names " + cell + " twice");
      cells.push_back(cell);
    }
  }
  if (cells.empty()) throw LibertyError("no cells to write");
  return cells;
}

}  // namespace

int command_liberty(const kit::Options& options) {
  auto kit = kit::open_kit(options);
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), options.get("corner"));
  fs::path tables = options.get("tables", "build/tables/" + corner.name);
  fs::path out = options.get("out", "lib/circuitsettle_" + corner.name + ".lib");

  std::string left_out = options.optional("leave-out");
  if (!left_out.empty() && left_out != "constraint")
    throw LibertyError("--leave-out takes only constraint, because every library needs its delays and "
                       "capacitances, not '" + left_out + "'");
  auto library = collect_library(kit, corner, listed_cells(options), tables, !left_out.empty());
  auto text = format_library(library);
  spice::write_text_atomic(out, text);
  std::cout << "wrote " << out.string() << ": library " << library.name << ", " << library.cells.size() << " cells\n";
  return 0;
}

}  // namespace circuitsettle::liberty
