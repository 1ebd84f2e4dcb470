#include "psp/command.h"

#include "psp/claims.h"

#include <cmath>
#include <ostream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace circuitsettle::psp {

int command_claims(std::ostream& out) {
  write_claims(out);
  return 0;
}

int command_benchmark(double count, std::ostream& out) {
  if (!(count >= 1 && count <= 1e7) || count != std::floor(count)) {
    std::ostringstream given;
    given << count;
    throw std::runtime_error("--count must be a whole number from 1 to 1e7, got " + given.str());
  }
  int passes = static_cast<int>(count);
  write_benchmark(out, run_benchmark(passes), passes);
  return 0;
}

}  // namespace circuitsettle::psp
