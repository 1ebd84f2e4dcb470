#pragma once

#include "timing/table_file.h"

namespace circuitsettle::timing {

// Bilinear interpolation between the four grid points around (x1, x2). A point outside the
// table, or a table with fewer than two entries on an axis, throws.
double interpolate(const Table& table, double x1, double x2);

}  // namespace circuitsettle::timing
