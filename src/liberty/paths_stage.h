#pragma once

#include "kit/command.h"

namespace circuitsettle::liberty {

int command_mapcheck(const kit::Options& options);
int command_pathcheck(const kit::Options& options);

}  // namespace circuitsettle::liberty
