#pragma once

#include "kit/command.h"

namespace circuitsettle::study {

int command_study(const kit::Options& options);
// Prints the pending list's row count and fails on an accuracy gate that waits there
int command_pending(const kit::Options& options);

}  // namespace circuitsettle::study
