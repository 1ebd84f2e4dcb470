#include "balance/stage.h"

#include "balance/balance_run.h"
#include "kit/corners.h"
#include "spice/runner.h"

#include <algorithm>
#include <iostream>

namespace circuitsettle::balance {

int command_balance(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto corners = kit::read_corners("corners.toml");
  auto corner = kit::find_corner(corners, options.get("corner"));
  auto loops = cell_loops(context.cell);
  if (!options.optional("loop").empty()) {
    auto loop = parse_loop(options.get("loop"), "--loop");
    if (std::find(loops.begin(), loops.end(), loop) == loops.end())
      throw std::runtime_error(context.cell.cell + " has no " + options.get("loop") + " loop");
    loops.assign(1, loop);
  }

  spice::Runner runner(context.kit.simulator(), "build/cache", !options.no_cache);
  int refused = write_balance_points(context.kit, context.cell, corner, loops, runner, std::cout);
  if (refused) std::cerr << "balance: " << refused << " of " << loops.size() << " loops refused\n";
  return refused ? 1 : 0;
}

}  // namespace circuitsettle::balance
