#pragma once

#include "device/psp_fit.h"
#include "kit/cells.h"
#include "kit/command.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "smallsig/estimate.h"
#include "spice/netlist.h"

#include <filesystem>
#include <iosfwd>
#include <string>

namespace circuitsettle::smallsig {

// tau_ss of every loop of a cell at a corner from build/balance and the corner's device file,
// written to build/study/CORNER/CELL.toml after the reader has checked it. One line per loop goes
// to log.
CellEstimate write_estimate(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit,
                            const kit::Corner& corner, const std::filesystem::path& devices_file, std::ostream& log);

// The kit's tau_ss against a transistor-level kick, both on signoff's netlist; prints the figures
void kick_bench(const kit::Kit& kit, const kit::CellDescription& cell, balance::Loop loop, const kit::SignoffBench& bench,
                std::ostream& out);

// Every fitted method's small-signal devices at the balance of signoff's netlist as a linear
// netlist, against the C++ eigenvalue, and one transistor's gate capacitance against the kit's. A
// method whose fit failed for one of the cell's sizes fails the bench.
void linear_bench(const kit::Kit& kit, const kit::CellDescription& cell, balance::Loop loop, const std::string& gate_device,
                  const kit::Corner& corner, const std::filesystem::path& devices_file, const kit::SignoffBench& bench,
                  std::ostream& out);

int command_smallsig(const kit::Options& options);
int command_kick(const kit::Options& options);
int command_linear_kick(const kit::Options& options);

}  // namespace circuitsettle::smallsig
