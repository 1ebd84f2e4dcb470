#include "timing/interpolate.h"

#include "spice/deck_template.h"

#include <algorithm>

namespace circuitsettle::timing {

namespace {

// Lower end of the interval that holds x
std::size_t interval(const std::vector<double>& index, double x, const std::string& axis) {
  if (index.size() < 2) throw TableError(axis + " has fewer than two entries");
  if (!(x >= index.front() && x <= index.back()))
    throw TableError(axis + " value " + spice::exact(x) + " lies outside " + spice::exact(index.front()) + " to " +
                     spice::exact(index.back()));
  auto upper = std::upper_bound(index.begin(), index.end(), x);
  std::size_t at = static_cast<std::size_t>(upper - index.begin());
  return std::min(at, index.size() - 1) - 1;
}

}  // namespace

double interpolate(const Table& table, double x1, double x2) {
  std::size_t i = interval(table.index_1, x1, "index_1");
  std::size_t j = interval(table.index_2, x2, "index_2");
  if (table.values.size() != table.index_1.size()) throw TableError("table rows do not match index_1");
  for (const auto& row : table.values)
    if (row.size() != table.index_2.size()) throw TableError("a table row does not match index_2");

  double u = (x1 - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
  double v = (x2 - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
  const auto& rows = table.values;
  return (1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] + (1 - u) * v * rows[i][j + 1] +
         u * v * rows[i + 1][j + 1];
}

}  // namespace circuitsettle::timing
