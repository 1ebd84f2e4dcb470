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
  std::map<Key, DelayPoint> points;
  int transients = 0;

  void run(const std::vector<GridPoint>& wanted, const SimulatePoints& simulate) {
    std::vector<GridPoint> missing;
    std::set<Key> queued;
    for (const auto& point : wanted) {
      Key key{point.slew, point.load};
      if (!points.count(key) && queued.insert(key).second) missing.push_back(point);
    }
    if (missing.empty()) return;
    auto results = simulate(missing);
    if (results.size() != missing.size())
      throw BenchError("the simulation returned " + std::to_string(results.size()) + " points for " +
                       std::to_string(missing.size()));
    transients += static_cast<int>(missing.size());
    for (std::size_t k = 0; k < missing.size(); ++k) {
      const auto& result = results[k];
      if (result.point.slew != missing[k].slew || result.point.load != missing[k].load)
        throw BenchError("the simulation returned its points out of order");
      if (!result.usable)
        throw BenchError("point at slew " + exact(missing[k].slew) + " s and load " + exact(missing[k].load) +
                         " F: " + result.status);
      points[{missing[k].slew, missing[k].load}] = result;
    }
  }

  const DelayPoint& at(double slew, double load) const { return points.at({slew, load}); }
};

std::vector<GridPoint> full_grid(const std::vector<double>& index_1, const std::vector<double>& index_2) {
  std::vector<GridPoint> points;
  for (double slew : index_1)
    for (double load : index_2) points.push_back({slew, load});
  return points;
}

Table table_of(const Known& known, const std::vector<double>& index_1, const std::vector<double>& index_2,
               const std::string& name) {
  Table table{index_1, index_2, {}};
  for (double slew : index_1) {
    std::vector<double> row;
    for (double load : index_2) row.push_back(known.at(slew, load).value(name));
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

GridProbe probe_at(double slew, double load, int axis) {
  GridProbe probe;
  probe.point = {slew, load};
  probe.axis = axis;
  return probe;
}

}  // namespace

double between_bound(double simulated) { return std::max(kBetweenRelative * std::fabs(simulated), kBetweenAbsolute); }

DelayGrid build_delay_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                           const SimulatePoints& simulate) {
  if (index_1.size() < 2 || index_2.size() < 2) throw BenchError("a delay grid needs two points on each axis");
  for (const auto* index : {&index_1, &index_2})
    for (std::size_t i = 1; i < index->size(); ++i)
      if (!((*index)[i] > (*index)[i - 1])) throw BenchError("a grid index does not rise strictly");

  DelayGrid grid;
  grid.index_1 = index_1;
  grid.index_2 = index_2;
  Known known;
  known.run(full_grid(grid.index_1, grid.index_2), simulate);

  std::set<std::size_t> slew_intervals = every_interval(grid.index_1);
  std::set<std::size_t> load_intervals = every_interval(grid.index_2);
  // the last round only probes what the insertions before it made
  for (int pass = 0; pass <= kMaxRefinePasses && (!slew_intervals.empty() || !load_intervals.empty()); ++pass) {
    std::vector<GridProbe> probes;
    for (double slew : middles(grid.index_1, slew_intervals))
      for (double load : {grid.index_2.front(), grid.index_2.back()}) probes.push_back(probe_at(slew, load, 1));
    for (double load : middles(grid.index_2, load_intervals))
      for (double slew : {grid.index_1.front(), grid.index_1.back()}) probes.push_back(probe_at(slew, load, 2));
    std::vector<GridPoint> wanted;
    for (const auto& probe : probes) wanted.push_back(probe.point);
    known.run(wanted, simulate);

    // worst miss of each probed middle
    std::map<double, double> slew_misses, load_misses;
    for (auto& probe : probes) {
      const auto& simulated = known.at(probe.point.slew, probe.point.load);
      for (const auto& name : delay_table_names()) {
        double value = simulated.value(name);
        double interpolated = interpolate(table_of(known, grid.index_1, grid.index_2, name), probe.point.slew,
                                          probe.point.load);
        double ratio = std::fabs(value - interpolated) / between_bound(value);
        if (ratio > probe.worst_ratio) {
          probe.worst_ratio = ratio;
          probe.worst_table = name;
        }
      }
      auto& misses = probe.axis == 1 ? slew_misses : load_misses;
      double middle = probe.axis == 1 ? probe.point.slew : probe.point.load;
      if (probe.worst_ratio > kInsertShare) misses[middle] = std::max(misses[middle], probe.worst_ratio);
      grid.probes.push_back(probe);
    }

    if (pass == kMaxRefinePasses) break;

    // insert the worst misses while the budget lasts
    auto choose = [](const std::map<double, double>& misses, std::size_t room) {
      std::vector<std::pair<double, double>> ranked(misses.begin(), misses.end());
      std::sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
      std::vector<double> chosen;
      for (std::size_t k = 0; k < ranked.size() && k < room; ++k) chosen.push_back(ranked[k].first);
      return chosen;
    };
    auto new_slews = choose(slew_misses, static_cast<std::size_t>(kMaxInsertionsPerAxis) - grid.added_1.size());
    auto new_loads = choose(load_misses, static_cast<std::size_t>(kMaxInsertionsPerAxis) - grid.added_2.size());
    if (new_slews.empty() && new_loads.empty()) break;
    for (double slew : new_slews) grid.index_1.push_back(slew);
    for (double load : new_loads) grid.index_2.push_back(load);
    std::sort(grid.index_1.begin(), grid.index_1.end());
    std::sort(grid.index_2.begin(), grid.index_2.end());
    grid.added_1.insert(grid.added_1.end(), new_slews.begin(), new_slews.end());
    grid.added_2.insert(grid.added_2.end(), new_loads.begin(), new_loads.end());
    known.run(full_grid(grid.index_1, grid.index_2), simulate);
    slew_intervals = around(grid.index_1, new_slews);
    load_intervals = around(grid.index_2, new_loads);
  }

  for (auto& probe : grid.probes) {
    const auto& simulated = known.at(probe.point.slew, probe.point.load);
    for (const auto& name : delay_table_names()) {
      double interpolated =
          interpolate(table_of(known, grid.index_1, grid.index_2, name), probe.point.slew, probe.point.load);
      double ratio = std::fabs(simulated.value(name) - interpolated) / between_bound(simulated.value(name));
      if (ratio > probe.final_ratio) {
        probe.final_ratio = ratio;
        probe.final_table = name;
      }
    }
  }

  std::sort(grid.added_1.begin(), grid.added_1.end());
  std::sort(grid.added_2.begin(), grid.added_2.end());
  for (const auto& name : delay_table_names())
    grid.tables[name] = table_of(known, grid.index_1, grid.index_2, name).values;
  grid.transients = known.transients;
  return grid;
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
