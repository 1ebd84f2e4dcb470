#pragma once

#include "kit/command.h"

namespace circuitsettle::device {

int command_devices(const kit::Options& options);
int command_device_results(const kit::Options& options);

}  // namespace circuitsettle::device
