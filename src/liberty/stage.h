#pragma once

#include "kit/command.h"

namespace circuitsettle::liberty {

// circuitsettle liberty --corner C [--cells "A B"] [--tables DIR] [--out FILE]
int command_liberty(const kit::Options& options);

}  // namespace circuitsettle::liberty
