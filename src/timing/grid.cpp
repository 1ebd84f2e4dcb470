#include "timing/grid.h"

#include "spice/deck_template.h"
#include "timing/interpolate.h"

#include <algorithm>
#include <cmath>
#include <set>

namespace circuitsettle::timing {

using spice::exact;

namespace {

using Key = std::pair<double, double>;

struct Known {
  std::map<Key, PointValues> points;
  int simulated = 0;

  void run(const std::vector<IndexPoint>& wanted, const GridAxes& axes, const SimulateIndex& simulate) {
    std::vector<IndexPoint> missing;
    std::set<Key> queued;
    for (const auto& point : wanted) {
      Key key{point.x1, point.x2};
      if (!points.count(key) && queued.insert(key).second) missing.push_back(point);
    }
    if (missing.empty()) return;
    auto results = simulate(missing);
    if (results.size() != missing.size())
      throw BenchError("the simulation returned " + std::to_string(results.size()) + " points for " +
                       std::to_string(missing.size()));
    simulated += static_cast<int>(missing.size());
    for (std::size_t k = 0; k < missing.size(); ++k) {
      if (!results[k].usable)
        throw BenchError("point at " + axes.name_1 + " " + exact(missing[k].x1) + " " + axes.unit_1 + " and " +
                         axes.name_2 + " " + exact(missing[k].x2) + " " + axes.unit_2 + ": " + results[k].status);
      points[{missing[k].x1, missing[k].x2}] = results[k];
    }
  }

  double value(double x1, double x2, const std::string& table) const {
    const auto& values = points.at({x1, x2}).values;
    auto found = values.find(table);
    if (found == values.end())
      throw BenchError("point at " + exact(x1) + ", " + exact(x2) + " has no value for " + table);
    return found->second;
  }
};

std::vector<IndexPoint> full_grid(const std::vector<double>& index_1, const std::vector<double>& index_2) {
  std::vector<IndexPoint> points;
  for (double x1 : index_1)
    for (double x2 : index_2) points.push_back({x1, x2});
  return points;
}

Table table_of(const Known& known, const std::vector<double>& index_1, const std::vector<double>& index_2,
               const std::string& name) {
  Table table{index_1, index_2, {}};
  for (double x1 : index_1) {
    std::vector<double> row;
    for (double x2 : index_2) row.push_back(known.value(x1, x2, name));
    table.values.push_back(row);
  }
  return table;
}

// Middles of the intervals [index[i], index[i+1]] whose lower end is listed
std::vector<double> middles(const std::vector<double>& index, const std::set<std::size_t>& intervals) {
  std::vector<double> values;
  for (auto i : intervals) values.push_back(0.5 * (index[i] + index[i + 1]));
  return values;
}

std::set<std::size_t> every_interval(const std::vector<double>& index) {
  std::set<std::size_t> all;
  for (std::size_t i = 0; i + 1 < index.size(); ++i) all.insert(i);
  return all;
}

// The intervals on both sides of each inserted value
std::set<std::size_t> around(const std::vector<double>& index, const std::vector<double>& inserted) {
  std::set<std::size_t> near;
  for (double value : inserted) {
    auto at = static_cast<std::size_t>(std::find(index.begin(), index.end(), value) - index.begin());
    if (at > 0) near.insert(at - 1);
    if (at + 1 < index.size()) near.insert(at);
  }
  return near;
}

GridProbe probe_at(double x1, double x2, int axis) {
  GridProbe probe;
  probe.point = {x1, x2};
  probe.axis = axis;
  return probe;
}

// Largest miss of interpolation at the probe over the tables, and the table that gives it
std::pair<double, std::string> worst_miss(const Known& known, const std::vector<double>& index_1,
                                          const std::vector<double>& index_2, const std::vector<std::string>& tables,
                                          const IndexPoint& point) {
  std::pair<double, std::string> worst{0, ""};
  for (const auto& name : tables) {
    double value = known.value(point.x1, point.x2, name);
    double interpolated = interpolate(table_of(known, index_1, index_2, name), point.x1, point.x2);
    double ratio = std::fabs(value - interpolated) / between_bound(value);
    if (ratio > worst.first) worst = {ratio, name};
  }
  return worst;
}

}  // namespace

double between_bound(double simulated) { return std::max(kBetweenRelative * std::fabs(simulated), kBetweenAbsolute); }

RefinedGrid refine_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                        const std::vector<std::string>& tables, const GridAxes& axes, const SimulateIndex& simulate,
                        const RefineLimits& limits) {
  if (limits.passes < 0 || limits.insertions_per_axis < 0 || limits.extra_passes < 0 || limits.extra_insertions < 0)
    throw BenchError("grid limits must not be negative");
  if (index_1.size() < 2 || index_2.size() < 2) throw BenchError("a grid needs two points on each axis");
  if (tables.empty()) throw BenchError("a grid needs at least one table");
  for (const auto* index : {&index_1, &index_2})
    for (std::size_t i = 1; i < index->size(); ++i)
      if (!((*index)[i] > (*index)[i - 1])) throw BenchError("a grid index does not rise strictly");

  RefinedGrid grid;
  grid.index_1 = index_1;
  grid.index_2 = index_2;
  Known known;
  known.run(full_grid(grid.index_1, grid.index_2), axes, simulate);

  std::set<std::size_t> intervals_1 = every_interval(grid.index_1);
  std::set<std::size_t> intervals_2 = every_interval(grid.index_2);
  // the last round only probes what the insertions before it made
  int last_pass = limits.passes + limits.extra_passes;
  for (int pass = 0; pass <= last_pass && (!intervals_1.empty() || !intervals_2.empty()); ++pass) {
    std::vector<GridProbe> probes;
    for (double x1 : middles(grid.index_1, intervals_1))
      for (double x2 : {grid.index_2.front(), grid.index_2.back()}) probes.push_back(probe_at(x1, x2, 1));
    for (double x2 : middles(grid.index_2, intervals_2))
      for (double x1 : {grid.index_1.front(), grid.index_1.back()}) probes.push_back(probe_at(x1, x2, 2));
    std::vector<IndexPoint> wanted;
    for (const auto& probe : probes) wanted.push_back(probe.point);
    known.run(wanted, axes, simulate);

    // worst miss of each probed middle
    std::map<double, double> misses_1, misses_2;
    for (auto& probe : probes) {
      std::tie(probe.worst_ratio, probe.worst_table) = worst_miss(known, grid.index_1, grid.index_2, tables, probe.point);
      auto& misses = probe.axis == 1 ? misses_1 : misses_2;
      double middle = probe.axis == 1 ? probe.point.x1 : probe.point.x2;
      if (probe.worst_ratio > kInsertShare) misses[middle] = std::max(misses[middle], probe.worst_ratio);
      grid.probes.push_back(probe);
    }

    if (pass == last_pass) break;

    // insert the worst misses while the budget lasts
    auto choose = [](const std::map<double, double>& misses, int room) {
      std::vector<std::pair<double, double>> ranked(misses.begin(), misses.end());
      std::sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
      std::vector<double> chosen;
      for (std::size_t k = 0; k < ranked.size() && static_cast<int>(k) < room; ++k) chosen.push_back(ranked[k].first);
      return chosen;
    };
    std::vector<double> new_1, new_2;
    if (pass < limits.passes) {
      new_1 = choose(misses_1, limits.insertions_per_axis - static_cast<int>(grid.added_1.size()));
      new_2 = choose(misses_2, limits.insertions_per_axis - static_cast<int>(grid.added_2.size()));
    }
    if (new_1.empty() && new_2.empty()) {
      // budget spent: only probes of any pass that the grid still misses by the whole bound
      std::map<double, double> over_1, over_2;
      for (const auto& probe : grid.probes) {
        double ratio = worst_miss(known, grid.index_1, grid.index_2, tables, probe.point).first;
        if (ratio <= 1) continue;
        auto& over = probe.axis == 1 ? over_1 : over_2;
        double middle = probe.axis == 1 ? probe.point.x1 : probe.point.x2;
        over[middle] = std::max(over[middle], ratio);
      }
      int room = limits.insertions_per_axis + limits.extra_insertions;
      new_1 = choose(over_1, room - static_cast<int>(grid.added_1.size()));
      new_2 = choose(over_2, room - static_cast<int>(grid.added_2.size()));
    }
    if (new_1.empty() && new_2.empty()) break;
    for (double x1 : new_1) grid.index_1.push_back(x1);
    for (double x2 : new_2) grid.index_2.push_back(x2);
    std::sort(grid.index_1.begin(), grid.index_1.end());
    std::sort(grid.index_2.begin(), grid.index_2.end());
    grid.added_1.insert(grid.added_1.end(), new_1.begin(), new_1.end());
    grid.added_2.insert(grid.added_2.end(), new_2.begin(), new_2.end());
    known.run(full_grid(grid.index_1, grid.index_2), axes, simulate);
    intervals_1 = around(grid.index_1, new_1);
    intervals_2 = around(grid.index_2, new_2);
  }

  for (auto& probe : grid.probes)
    std::tie(probe.final_ratio, probe.final_table) = worst_miss(known, grid.index_1, grid.index_2, tables, probe.point);

  std::sort(grid.added_1.begin(), grid.added_1.end());
  std::sort(grid.added_2.begin(), grid.added_2.end());
  for (const auto& name : tables) grid.tables[name] = table_of(known, grid.index_1, grid.index_2, name).values;
  grid.points = known.simulated;
  return grid;
}

DelayGrid build_delay_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const SimulatePoints& simulate) {
  auto delays = [&](const std::vector<IndexPoint>& points) {
    std::vector<GridPoint> wanted;
    for (const auto& point : points) wanted.push_back({point.x1, point.x2});
    auto results = simulate(wanted);
    if (results.size() != wanted.size())
      throw BenchError("the simulation returned " + std::to_string(results.size()) + " points for " +
                       std::to_string(wanted.size()));
    std::vector<PointValues> values;
    for (std::size_t k = 0; k < results.size(); ++k) {
      const auto& result = results[k];
      if (result.point.slew != wanted[k].slew || result.point.load != wanted[k].load)
        throw BenchError("the simulation returned its points out of order");
      PointValues point{result.usable, result.status, {}};
      if (result.usable)
        for (const auto& name : delay_table_names()) point.values[name] = result.value(name);
      values.push_back(point);
    }
    return values;
  };
  return refine_grid(index_1, index_2, delay_table_names(), {"slew", "s", "load", "F"}, delays);
}

SideStateVerdict judge_side_states(const DelayGrid& grid, const std::vector<SideStateRun>& runs) {
  SideStateVerdict verdict;
  bool first = true;
  for (const auto& run : runs)
    for (const auto& point : run.points) {
      std::string at = run.state + " at slew " + exact(point.point.slew) + " s, load " + exact(point.point.load) + " F";
      if (!point.usable) throw BenchError("side state " + at + ": " + point.status);
      auto row = std::find(grid.index_1.begin(), grid.index_1.end(), point.point.slew);
      auto column = std::find(grid.index_2.begin(), grid.index_2.end(), point.point.load);
      if (row == grid.index_1.end() || column == grid.index_2.end())
        throw BenchError("side state " + at + ": not a grid point");
      auto i = static_cast<std::size_t>(row - grid.index_1.begin());
      auto j = static_cast<std::size_t>(column - grid.index_2.begin());
      for (const auto& name : delay_table_names()) {
        double base = grid.tables.at(name)[i][j];
        double difference = point.value(name) - base;
        double ratio = difference / between_bound(base);
        if (first || difference > verdict.slowdown) verdict.slowdown = difference;
        if (first || ratio > verdict.worst_ratio) {
          verdict.worst_ratio = ratio;
          verdict.worst = run.state + " " + name + " at slew " + exact(point.point.slew) + " s, load " +
                          exact(point.point.load) + " F";
        }
        first = false;
      }
    }
  if (first) throw BenchError("no side state points to judge");
  return verdict;
}

}  // namespace circuitsettle::timing
