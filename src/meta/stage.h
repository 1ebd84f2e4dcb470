#pragma once

#include "kit/command.h"

namespace circuitsettle::meta {

int command_prepare(const kit::Options& options);
int command_sweep(const kit::Options& options);
int command_fit(const kit::Options& options);
int command_results(const kit::Options& options);
int command_playback(const kit::Options& options);

}  // namespace circuitsettle::meta
