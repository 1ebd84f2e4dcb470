#pragma once

#include "kit/command.h"

namespace circuitsettle::timing {

// tables --cell CELL --corner C --kind KIND: build/tables/C/CELL.KIND.toml
int command_tables(const kit::Options& options);

}  // namespace circuitsettle::timing
