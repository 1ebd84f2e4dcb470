#include "balance/stage.h"
#include "device/stage.h"
#include "kit/command.h"
#include "liberty/constraint_check.h"
#include "liberty/stage.h"
#include "liberty/paths_stage.h"
#include "meta/stage.h"
#include "mtbf/second.h"
#include "mtbf/stage.h"
#include "psp/command.h"
#include "smallsig/stage.h"
#include "study/stage.h"
#include "timing/stage.h"

#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

using namespace circuitsettle;

namespace {

const char* kUsage = R"(usage: circuitsettle COMMAND [options]

  prepare  --cell CELL                       copy the kit's subcircuit to build/netlists/CELL.sp
  sweep    --cell CELL --corner C --edge E    offset sweep of one data edge (rise or fall)
  fit      --cell CELL --corner C             fit both edges and write models/C/CELL.toml
  playback --cell CELL --part balance|timing   signoff bench at $SIGNOFF_CORNER: the balance search alone, or
                                              the search and the model replayed at offsets the fit never saw
  results                                     tables of every cell and corner swept, for doc/results.rst
  device-results                              error tables of every committed device fit, for doc/device_results.rst
  pending  --check FILE                       print the pending list, fail if an accuracy gate waits there
  psp-claims                                  recompute the PSP chapter's claims with our intrinsic model
  psp-benchmark [--count N]                   surface-potential evaluations per second, N passes (default 100)
  balance  --cell CELL --corner C [--loop L]  hold each loop (master, slave or latch) at its balance and write
                                              build/balance/C/CELL.LOOP.toml with the kit's operating point
  kick     --cell CELL --loop L               signoff bench: tau_ss from the kit's operating point at $SIGNOFF_CORNER
                                              against a 1 uV kick from the balance point
  smallsig --cell CELL --corner C             tau_ss of every loop by the kit's operating point and the four fits,
                                              from build/balance/C and models/C/devices.toml, written to
                                              build/study/C/CELL.toml
  linear-kick --cell CELL --loop L --device X signoff bench: each fit's small-signal devices at the balance of
                                              signoff's netlist as a linear netlist, kicked in ngspice against
                                              the C++ eigenvalue, and the gate capacitance of transistor X
                                              against the kit's
  tables   --cell CELL --corner C --kind K    timing tables of one kind (clock_to_q, d_to_q for a latch,
                                              pin_capacitance, or constraint for setup and hold), written to
                                              build/tables/C/CELL.K.toml
  study                                       tables of doc/study_results.rst, and build/study/study.csv
  liberty  --corner C [--cells "A B"] [--tables DIR] [--out FILE] [--leave-out constraint]
                                             Liberty of the listed cells (default every cell in cells/) from
                                             the table files in DIR (default build/tables/C), written to FILE
                                             (default lib/circuitsettle_C.lib), without setup and hold when
                                             they are left out
  devices  --corner C [--list] [--out FILE]  IV and CV sweeps of every transistor size of the cells at C,
                                             written to build/devices/C/ID.toml, the strong and balance fits of
                                             each on both paths, and their errors at every transistor's balance
                                             bias from build/balance/C, written to models/C/devices.toml;
                                             --list prints the sizes and cells
  mapcheck --netlist F --liberty L --log Y [--flip-flops N]
                                             a Yosys-mapped netlist must hold exactly N (default 2) flip-flops
                                             of library L with an active-low clear from an input port and no
                                             other cell, and Yosys log Y no warning
  pathcheck --netlist F --liberty L --report R --log S --corner C
                                             the launch-to-capture path of OpenSTA report R (log S) against the
                                             same kit cells in ngspice, both output edges, within 10 %
  handoff  --cell CELL --corner C --edge E --handoff early|late
                                             offset sweep with the clock back after the earlier or later
                                             handoff time chosen from models/C/CELL.toml, the slave's loop
                                             nets timed, written to build/handoff/C/
  handoff-fit --cell CELL --corner C         slave bands of both handoffs and edges, and the kit's tau_ss
                                             of every loop, written to models/C/CELL.mtbf.toml
  handoff-playback --cell CELL [--edge E]    signoff bench at $SIGNOFF_CORNER: the handoff model against
                                             the cell with the clock back at the third handoff time
  mtbf --cell CELL --clock-hz F --duty-cycle H --data-transitions-per-second R [--stages N]
  mtbf --first LATCH --second LATCH --clock-hz F --duty-cycle H --data-transitions-per-second R
                                             MTBF of a synchroniser at every corner from models/C/ and
                                             lib/circuitsettle_C.lib, and the worst corner; R counts every
                                             data transition, so a square wave of f hertz is R = 2f
  window-check --cell CELL --edge E --clock-hz F --duty-cycle H
                                             signoff bench at $SIGNOFF_CORNER: the calculator's window of one
                                             flip-flop against offsets timed in ngspice around it
  chain-check --cell CELL --edge E --clock-hz F --duty-cycle H
                                             signoff bench: the same for two flip-flops in series
  constraint-check --cell CELL --pin P --kind setup|hold --edge E [--history steady|changed]
                   --pin-transition S --clock-transition S [--closed-phases N] --liberty-dir DIR
                                             signoff bench at $SIGNOFF_CORNER: one setup or hold searched
                                             directly (a latch after N closed phases in the given history)
                                             against the bilinear value of DIR/circuitsettle_C.lib

common options: --kit ihp-sg13g2  --pdk-root DIR  --slew S  --load F  --jobs N  --no-cache
)";

kit::Options parse_options(int argc, char** argv) {
  if (argc < 2) throw std::runtime_error(kUsage);
  kit::Options options;
  options.command = argv[1];
  static const std::set<std::string> known = {"cell", "corner", "edge", "kit", "pdk-root", "slew", "load", "jobs",
                                              "check", "count", "out", "loop", "device", "part",
                                              "cells", "tables", "netlist", "liberty", "report", "log", "flip-flops",
                                              "kind", "handoff", "clock-hz", "duty-cycle",
                                              "data-transitions-per-second", "stages", "first", "second",
                                              "pin", "history", "pin-transition", "clock-transition",
                                              "closed-phases", "liberty-dir", "leave-out"};
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "--no-cache") {
      options.no_cache = true;
      continue;
    }
    if (word == "--list") {
      options.list = true;
      continue;
    }
    if (word.rfind("--", 0) != 0 || i + 1 >= argc || !known.count(word.substr(2)))
      throw std::runtime_error("unknown or incomplete option " + word + "\n" + kUsage);
    options.values[word.substr(2)] = argv[++i];
  }
  return options;
}

using Command = std::function<int(const kit::Options&)>;

const std::map<std::string, Command>& commands() {
  static const std::map<std::string, Command> table = {
      {"prepare", meta::command_prepare},
      {"sweep", meta::command_sweep},
      {"fit", meta::command_fit},
      {"playback", meta::command_playback},
      {"results", meta::command_results},
      {"psp-claims", [](const kit::Options&) { return psp::command_claims(std::cout); }},
      {"psp-benchmark",
       [](const kit::Options& options) { return psp::command_benchmark(options.number("count", "100"), std::cout); }},
      {"balance", balance::command_balance},
      {"devices", device::command_devices},
      {"device-results", device::command_device_results},
      {"smallsig", smallsig::command_smallsig},
      {"kick", smallsig::command_kick},
      {"linear-kick", smallsig::command_linear_kick},
      {"tables", timing::command_tables},
      {"study", study::command_study},
      {"pending", study::command_pending},
      {"liberty", liberty::command_liberty},
      {"mapcheck", liberty::command_mapcheck},
      {"pathcheck", liberty::command_pathcheck},
      {"constraint-check", liberty::command_constraint_check},
      {"handoff", mtbf::command_handoff},
      {"handoff-fit", mtbf::command_handoff_fit},
      {"handoff-playback", mtbf::command_handoff_playback},
      {"mtbf", mtbf::command_mtbf},
      {"window-check", mtbf::command_window_check},
      {"chain-check", mtbf::command_chain_check},
  };
  return table;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    kit::Options options = parse_options(argc, argv);
    if (options.command == "help" || options.command == "--help") {
      std::cout << kUsage;
      return 0;
    }
    auto found = commands().find(options.command);
    if (found == commands().end()) throw std::runtime_error("unknown command " + options.command + "\n" + kUsage);
    return found->second(options);
  } catch (const std::exception& error) {
    std::cerr << "circuitsettle: " << error.what() << "\n";
    return 2;
  }
}
