#pragma once

#include "kit/command.h"

namespace circuitsettle::balance {

int command_balance(const kit::Options& options);

}  // namespace circuitsettle::balance
