#pragma once

#include <iosfwd>

namespace circuitsettle::psp {

int command_claims(std::ostream& out);
// count must be a whole number of passes from 1 to 1e7
int command_benchmark(double count, std::ostream& out);

}  // namespace circuitsettle::psp
