#pragma once

#include "kit/command.h"
#include "meta/model_file.h"
#include "mtbf/calculator.h"

namespace circuitsettle::mtbf {

int command_handoff(const kit::Options& options);
int command_handoff_fit(const kit::Options& options);
int command_handoff_playback(const kit::Options& options);
int command_mtbf(const kit::Options& options);

// --clock-hz, --duty-cycle, --data-transitions-per-second and --stages. Any other option in hertz
// is refused, so a data frequency cannot pass for a transition rate.
Clocking clocking_from_options(const kit::Options& options);

// The calculator reports one flip-flop stage or one latch pair. A longer chain is refused, because
// the composed window of two sg13g2_dfrbp_1 came out 1.68 times the one timed directly in ngspice
// (circuitsettle chain-check), so it waits for a chain measured as one cell.
void refuse_unchecked_chain(const Clocking& clocking);

// One corner's lines and small-signal taus for a cell from models/CORNER/, and the setup time of
// the cell that samples it from lib/circuitsettle_CORNER.lib at the sweep's slews
CornerInput corner_input(const kit::CellDescription& cell, const kit::CellDescription& receiver, const std::string& corner);

const meta::SideModel& master_side(const meta::EdgeRecord& edge, meta::Side side);

}  // namespace circuitsettle::mtbf
