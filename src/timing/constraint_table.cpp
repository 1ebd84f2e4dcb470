#include "timing/constraint_table.h"

#include "kit/liberty.h"
#include "meta/model_file.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>

namespace circuitsettle::timing {

namespace fs = std::filesystem;
using spice::exact;

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
  return text;
}

std::string folder_name(const ConstraintCase& constraint) {
  std::string name = constraint.pin + "_" + constraint_kind_name(constraint.kind) + "_" + constraint.table_name();
  if (!constraint.pattern.empty()) name += "_" + constraint.pattern;
  return name;
}

}  // namespace

std::vector<std::pair<std::size_t, std::size_t>> grid_order(std::size_t rows, std::size_t columns) {
  std::vector<std::pair<std::size_t, std::size_t>> order;
  for (std::size_t row = 0; row < rows; ++row)
    for (std::size_t k = 0; k < columns; ++k) order.push_back({row, row % 2 == 0 ? k : columns - 1 - k});
  return order;
}

double worst_offset(const ConstraintCase& constraint, double first, double second) {
  int side = constraint.relaxed_side();
  return side * first >= side * second ? first : second;
}

double constraint_value(ConstraintKind kind, double offset) { return kind == ConstraintKind::setup ? -offset : offset; }

ConstraintChain::ConstraintChain(ConstraintCase constraint, std::vector<ConstraintPoint> points,
                                 std::vector<std::optional<Seed>> seeds, double delta0, double vdd)
    : constraint_(std::move(constraint)), points_(std::move(points)), seeds_(std::move(seeds)), delta0_(delta0), vdd_(vdd) {
  if (points_.empty()) throw BenchError(constraint_.name() + ": a chain needs a point");
  if (seeds_.size() != points_.size()) throw BenchError(constraint_.name() + ": one seed or none for every point");
  records_.assign(points_.size(), PointRecord{});
  start_point();
}

std::string point_name(const ConstraintCase& constraint, const ConstraintPoint& point) {
  return constraint.name() + " at constrained pin transition " + picoseconds(point.pin_transition) +
         ", related pin transition " + picoseconds(point.clock_transition);
}

std::string ConstraintChain::point_name(std::size_t k) const { return timing::point_name(constraint_, points_.at(k)); }

ConstraintPoint ConstraintChain::point() const { return points_.at(at_); }

double ConstraintChain::next_offset() const {
  if (done()) throw std::logic_error(constraint_.name() + ": the chain has ended");
  return nominal_pending_ ? relaxed() : search_->next_offset();
}

void ConstraintChain::start_point() {
  if (done()) return;
  current_ = PointRecord{};
  search_.reset();
  if (pushout()) {
    nominal_pending_ = true;
    return;
  }
  begin_search(kHeldBand * vdd_, 0);
}

void ConstraintChain::begin_search(double target, double baseline) {
  SearchSpec spec;
  spec.target = target;
  spec.baseline = baseline;
  spec.relaxed_side = constraint_.relaxed_side();
  std::optional<Seed> seed = seeds_[at_];
  if (!seed && last_found_) seed = Seed(*last_found_);
  if (seed) {
    if (!(seed->reach > 0)) throw BenchError(constraint_.name() + ": a seed's reach must be positive");
    spec.first = seed->offset - seed->reach;
    spec.second = seed->offset + seed->reach;
    spec.max_transients = kLaterPointTransients;
    current_.seeded = true;
  } else {
    spec.first = delta0_;
    spec.second = relaxed();
    spec.max_transients = kFirstPointTransients;
  }
  search_.emplace(spec);
  advance_search();
}

void ConstraintChain::advance_search() {
  // The first point's relaxed end is the nominal transient itself, so it is not run twice
  while (!search_->done() && pushout() && search_->next_offset() == relaxed()) search_->record(nominal_);
  if (!search_->done()) return;

  const auto& result = search_->result();
  current_.found = result.found;
  current_.offset = result.offset;
  current_.search_transients = result.transients;
  current_.widenings = result.widenings;
  current_.steps = result.steps;
  current_.refusal = result.refusal;
  finish_point();
}

void ConstraintChain::record(const Outcome& outcome) {
  if (done()) throw std::logic_error(constraint_.name() + ": outcome recorded after the chain has ended");
  ++current_.transients;
  if (nominal_pending_) {
    nominal_pending_ = false;
    if (!outcome.valued) {
      current_.refusal = std::string("the cell does not settle to the new level at the relaxed offset of ") +
                         exact(relaxed()) + " s";
      finish_point();
      return;
    }
    nominal_ = outcome;
    current_.nominal = outcome.value;
    begin_search((1 + kPushout) * outcome.value, outcome.value);
    return;
  }
  search_->record(outcome);
  advance_search();
}

void ConstraintChain::fail(const std::string& reason) {
  if (done()) throw std::logic_error(constraint_.name() + ": failure recorded after the chain has ended");
  ++current_.transients;
  current_.found = false;
  current_.refusal = reason;
  nominal_pending_ = false;
  finish_point();
}

void ConstraintChain::finish_point() {
  records_[at_] = current_;
  if (current_.found) last_found_ = current_.offset;
  ++at_;
  start_point();
}

std::vector<ConstraintCase> selected_cases(const ConstraintJob& job) {
  std::set<std::string> wanted(job.only.begin(), job.only.end());
  std::vector<ConstraintCase> cases;
  for (const auto& constraint : constraint_cases(job.bench)) {
    if (!wanted.empty() && !wanted.count(constraint.pin) && !wanted.count(constraint.name())) continue;
    if (!job.delta0.count(constraint.data_edge))
      throw BenchError(job.bench.title + ": no balance offset for " + kit::edge_name(constraint.data_edge) + " data");
    cases.push_back(constraint);
  }
  if (cases.empty()) throw BenchError(job.bench.title + ": no constraint to measure");
  return cases;
}

void run_chains(std::vector<ConstraintChain>& chains, const ConstraintJob& job, const spice::Runner& runner,
                ChainTotals& totals) {
  // Each round runs one transient of every chain still going, so the loop ends within the
  // chains' own transient limits
  std::size_t round_limit = 1;
  for (const auto& chain : chains) round_limit += chain.points().size() * (kFirstPointTransients + 1);
  std::set<std::string> keys(totals.deck_keys.begin(), totals.deck_keys.end());
  for (std::size_t round = 0;; ++round) {
    if (round > round_limit) throw std::logic_error(job.bench.title + ": constraint chains did not end");
    std::vector<std::size_t> active;
    std::vector<ConstraintDeckPlan> plans;
    std::vector<spice::RunJob> decks;
    for (std::size_t i = 0; i < chains.size(); ++i) {
      auto& chain = chains[i];
      if (chain.done()) continue;
      ConstraintDeckPlan plan;
      plan.bench = job.bench;
      plan.constraint = chain.constraint();
      plan.point = chain.point();
      plan.offset = chain.next_offset();
      plan.load = job.load;
      plan.closed_phases = job.closed_phases;
      try {
        std::string text = render_constraint_deck(plan, job.template_text);
        active.push_back(i);
        plans.push_back(plan);
        decks.push_back({text, job.run_root / folder_name(chain.constraint()) / std::to_string(i)});
      } catch (const BenchError& error) {
        chain.fail(error.what());
      }
    }
    if (decks.empty()) {
      bool all_done = std::all_of(chains.begin(), chains.end(), [](const auto& c) { return c.done(); });
      if (all_done) break;
      continue;
    }

    auto results = runner.run_all(decks, job.jobs);
    for (std::size_t k = 0; k < results.size(); ++k) {
      auto& chain = chains[active[k]];
      const auto& result = results[k];
      ++totals.transients;
      totals.cached += result.from_cache ? 1 : 0;
      totals.cpu_seconds += result.cpu_seconds;
      totals.case_cpu_seconds[chain.constraint().name()] += result.cpu_seconds;
      if (keys.insert(result.key).second) totals.deck_keys.push_back(result.key);
      std::string source = decks[k].run_dir.string();
      try {
        auto output = spice::parse_output(result.output, source);
        chain.record(read_constraint_deck(output, plans[k], source));
      } catch (const spice::OutputError& error) {
        chain.fail(error.what());
      }
    }
  }
}

std::string table_key(const kit::CellDescription& cell, const ConstraintCase& constraint) {
  return constraint.pin + " " + constraint_timing_type(cell, constraint.kind) + " " + constraint.table_name();
}

std::vector<std::vector<ConstraintCase>> cases_by_group(const std::vector<ConstraintCase>& cases) {
  std::vector<std::vector<ConstraintCase>> groups;
  std::vector<std::pair<std::string, ConstraintKind>> seen;
  for (const auto& constraint : cases) {
    std::pair<std::string, ConstraintKind> group{constraint.pin, constraint.kind};
    auto at = std::find(seen.begin(), seen.end(), group);
    if (at == seen.end()) {
      seen.push_back(group);
      groups.push_back({constraint});
    } else {
      groups[static_cast<std::size_t>(at - seen.begin())].push_back(constraint);
    }
  }
  return groups;
}

std::optional<double> nearest_seed(const std::map<PointKey, PointRecord>& found, const ConstraintPoint& point,
                                   double pin_span, double clock_span) {
  if (!(pin_span > 0) || !(clock_span > 0)) throw BenchError("index spans must be positive");
  std::optional<double> seed;
  double best = 0;
  // the map runs from the smaller transitions up, so a strict comparison gives ties to them
  for (const auto& [key, record] : found) {
    if (!record.found) continue;
    double distance = std::fabs(key.first - point.pin_transition) / pin_span +
                      std::fabs(key.second - point.clock_transition) / clock_span;
    if (!seed || distance < best) {
      seed = record.offset;
      best = distance;
    }
  }
  return seed;
}

std::optional<Seed> predicted_seed(const std::map<PointKey, PointRecord>& found, const ConstraintPoint& point,
                                   double pin_span, double clock_span) {
  // nearest found points below and above the point along one axis, the other held
  auto line = [&](bool along_pin) -> std::optional<double> {
    const PointRecord *below = nullptr, *above = nullptr;
    double at = along_pin ? point.pin_transition : point.clock_transition;
    double low = 0, high = 0;
    for (const auto& [key, record] : found) {
      if (!record.found) continue;
      double held = along_pin ? key.second : key.first;
      if (held != (along_pin ? point.clock_transition : point.pin_transition)) continue;
      double x = along_pin ? key.first : key.second;
      if (x < at && (!below || x > low)) below = &record, low = x;
      if (x > at && (!above || x < high)) above = &record, high = x;
    }
    if (!below || !above) return std::nullopt;
    double u = (at - low) / (high - low);
    return (1 - u) * below->offset + u * above->offset;
  };
  auto along_pin = line(true), along_clock = line(false);
  if (along_pin && along_clock) return Seed(0.5 * (*along_pin + *along_clock), kPredictedReach);
  if (along_pin) return Seed(*along_pin, kPredictedReach);
  if (along_clock) return Seed(*along_clock, kPredictedReach);
  auto nearest = nearest_seed(found, point, pin_span, clock_span);
  if (nearest) return Seed(*nearest);
  return std::nullopt;
}

ConstraintGrid build_constraint_grid(const kit::CellDescription& cell, const std::vector<ConstraintCase>& cases,
                                     const std::vector<double>& pin_transitions,
                                     const std::vector<double>& clock_transitions,
                                     const std::map<kit::Edge, double>& delta0, double vdd, const DriveChains& drive,
                                     std::ostream& report, const RefineLimits& limits) {
  if (cases.empty()) throw BenchError(cell.cell + ": no constraint to measure");
  if (pin_transitions.size() < 2 || clock_transitions.size() < 2)
    throw BenchError(cell.cell + ": a constraint grid needs two points on each axis");
  ConstraintGrid result;
  result.cases = cases;
  std::vector<std::string> keys;
  for (const auto& constraint : cases) {
    if (!delta0.count(constraint.data_edge))
      throw BenchError(cell.cell + ": no balance offset for " + kit::edge_name(constraint.data_edge) + " data");
    std::string key = table_key(cell, constraint);
    if (std::find(keys.begin(), keys.end(), key) == keys.end()) keys.push_back(key);
  }
  double pin_span = pin_transitions.back() - pin_transitions.front();
  double clock_span = clock_transitions.back() - clock_transitions.front();

  auto simulate = [&](const std::vector<IndexPoint>& wanted) {
    bool first_batch = result.records.empty();
    std::vector<ConstraintChain> chains;
    if (first_batch) {
      // one chain per case through the batch's own grid, turning at each row end
      std::set<double> rows_set, columns_set;
      std::set<PointKey> present;
      for (const auto& point : wanted) {
        rows_set.insert(point.x1);
        columns_set.insert(point.x2);
        present.insert({point.x1, point.x2});
      }
      std::vector<double> rows(rows_set.begin(), rows_set.end()), columns(columns_set.begin(), columns_set.end());
      std::vector<ConstraintPoint> ordered;
      for (const auto& [row, column] : grid_order(rows.size(), columns.size()))
        if (present.count({rows[row], columns[column]})) ordered.push_back({rows[row], columns[column]});
      for (const auto& constraint : cases)
        chains.emplace_back(constraint, ordered, std::vector<std::optional<Seed>>(ordered.size()),
                            delta0.at(constraint.data_edge), vdd);
    } else {
      for (const auto& constraint : cases)
        for (const auto& point : wanted) {
          ConstraintPoint at{point.x1, point.x2};
          chains.emplace_back(constraint, std::vector<ConstraintPoint>{at},
                              std::vector<std::optional<Seed>>{
                                  predicted_seed(result.records[constraint.name()], at, pin_span, clock_span)},
                              delta0.at(constraint.data_edge), vdd);
        }
    }
    drive(chains);

    for (const auto& chain : chains) {
      if (!chain.done()) throw std::logic_error(chain.constraint().name() + ": a chain was left unfinished");
      auto& records = result.records[chain.constraint().name()];
      for (std::size_t k = 0; k < chain.points().size(); ++k) {
        const auto& record = chain.records()[k];
        records[{chain.points()[k].pin_transition, chain.points()[k].clock_transition}] = record;
        if (!record.found) report << "refused: " << chain.point_name(k) << ": " << record.refusal << "\n";
      }
    }

    // patterns of one table folded to the value that asks more of the design
    std::vector<PointValues> values;
    for (const auto& point : wanted) {
      PointValues folded{true, "", {}};
      std::map<std::string, double> worst;
      for (const auto& constraint : cases) {
        const auto& record = result.records.at(constraint.name()).at({point.x1, point.x2});
        if (!record.found) {
          if (folded.usable) folded.status = constraint.name() + ": " + record.refusal;
          folded.usable = false;
          continue;
        }
        std::string key = table_key(cell, constraint);
        auto known = worst.find(key);
        worst[key] = known == worst.end() ? record.offset : worst_offset(constraint, record.offset, known->second);
        folded.values[key] = constraint_value(constraint.kind, worst[key]);
      }
      values.push_back(folded);
    }
    return values;
  };

  result.grid = refine_grid(pin_transitions, clock_transitions, keys,
                            {"constrained pin transition", "s", "related pin transition", "s"}, simulate, limits);
  return result;
}

void check_between_points(const kit::CellDescription& cell, const ConstraintGrid& grid) {
  for (const auto& probe : grid.grid.probes)
    if (probe.final_ratio > 1)
      throw BenchError(cell.cell + ": the finished grid misses the probe at constrained pin transition " +
                       exact(probe.point.x1) + " s and related pin transition " + exact(probe.point.x2) + " s by " +
                       exact(probe.final_ratio) + " of the bound (" + probe.final_table + ")");
}

TableFile constraint_table_file(const ConstraintJob& job, const std::vector<ConstraintGrid>& grids,
                                const ChainTotals& totals) {
  const auto& cell = job.bench.cell;
  TableFile file;
  file.cell = cell.cell;
  file.corner = job.bench.corner.name;
  file.kind = "constraint";
  file.vdd = job.bench.corner.vdd;
  file.temperature = job.bench.corner.temperature;
  file.deck_sha256 = totals.deck_keys;
  file.transients = totals.transients;
  file.cpu_seconds = totals.cpu_seconds;

  for (const auto& grid : grids) {
    const auto& index_1 = grid.grid.index_1;
    const auto& index_2 = grid.grid.index_2;
    for (const auto& constraint : grid.cases) {
      std::string timing_type = constraint_timing_type(cell, constraint.kind);
      auto arc = std::find_if(file.arcs.begin(), file.arcs.end(), [&](const TimingArc& a) {
        return a.pin == constraint.pin && a.timing_type == timing_type;
      });
      if (arc == file.arcs.end()) {
        TimingArc fresh;
        fresh.pin = constraint.pin;
        fresh.related_pin = cell.clock_pin;
        fresh.timing_type = timing_type;
        fresh.variable_1 = "constrained_pin_transition";
        fresh.variable_2 = "related_pin_transition";
        fresh.index_1 = index_1;
        fresh.index_2 = index_2;
        fresh.added_index_1 = grid.grid.added_1;
        fresh.added_index_2 = grid.grid.added_2;
        file.arcs.push_back(fresh);
        arc = file.arcs.end() - 1;
      } else if (arc->index_1 != index_1 || arc->index_2 != index_2) {
        throw BenchError(constraint.name() + ": its timing group lies on two grids");
      }

      std::string name = constraint.table_name();
      auto key = grid.grid.tables.find(table_key(cell, constraint));
      if (key == grid.grid.tables.end())
        throw BenchError(cell.cell + ": the grid has no table " + table_key(cell, constraint));
      arc->tables[name] = key->second;
      auto& counts = arc->point_transients[name];
      if (counts.empty()) counts.assign(index_1.size(), std::vector<int>(index_2.size(), 0));
      auto records = grid.records.find(constraint.name());
      if (records == grid.records.end()) throw BenchError(constraint.name() + ": no point was searched");
      for (std::size_t row = 0; row < index_1.size(); ++row)
        for (std::size_t column = 0; column < index_2.size(); ++column) {
          auto record = records->second.find({index_1[row], index_2[column]});
          if (record == records->second.end() || !record->second.found)
            throw BenchError(point_name(constraint, {index_1[row], index_2[column]}) + " has no value");
          counts[row][column] += record->second.transients;
        }
      for (const auto& [point, record] : records->second) arc->transients += record.transients;
    }
  }
  return file;
}

void report_constraints(const ConstraintGrid& grid, const ChainTotals& totals, std::ostream& out) {
  for (const auto& constraint : grid.cases) {
    const auto& records = grid.records.at(constraint.name());
    int first = 0, later_least = 0, later_most = 0, later_sum = 0, later_count = 0, widened = 0, refused = 0;
    for (const auto& [point, record] : records) {
      widened += record.widenings > 0 ? 1 : 0;
      refused += record.found ? 0 : 1;
      if (!record.seeded) {
        first = record.transients;
        continue;
      }
      later_least = later_count ? std::min(later_least, record.transients) : record.transients;
      later_most = std::max(later_most, record.transients);
      later_sum += record.transients;
      ++later_count;
    }
    auto cpu = totals.case_cpu_seconds.find(constraint.name());
    std::ostringstream line;
    line << std::fixed << std::setprecision(1) << constraint.name() << ": " << records.size() << " points, first "
         << first << " transients, later " << later_least << " to " << later_most << " (mean "
         << (later_count ? static_cast<double>(later_sum) / later_count : 0.0) << "), " << widened
         << " points widened, " << refused << " refused, "
         << (cpu == totals.case_cpu_seconds.end() ? 0.0 : cpu->second) << " s CPU\n";
    out << line.str();
  }

  const auto& refined = grid.grid;
  const GridProbe* worst = nullptr;
  for (const auto& probe : refined.probes)
    if (!worst || probe.final_ratio > worst->final_ratio) worst = &probe;
  out << std::setprecision(6) << grid.cases.front().pin << " " << constraint_kind_name(grid.cases.front().kind)
      << ": grid " << refined.index_1.size() << " by " << refined.index_2.size() << ", "
      << refined.added_1.size() << " constrained and " << refined.added_2.size() << " related pin transitions added, "
      << refined.probes.size() << " probes (worst " << (worst ? worst->final_ratio : 0.0)
      << " of the bound on the final grid)\n";
  if (worst)
    out << "  worst probe " << worst->final_table << " at " << picoseconds(worst->point.x1) << " by "
        << picoseconds(worst->point.x2) << "\n";
  for (const auto& probe : refined.probes)
    if (probe.worst_ratio > kInsertShare)
      out << "  probe " << picoseconds(probe.point.x1) << " by " << picoseconds(probe.point.x2) << " missed by "
          << probe.worst_ratio << " of the bound (" << probe.worst_table << "), " << probe.final_ratio << " at the end\n";
  for (double x1 : refined.added_1) out << "  added constrained pin transition " << picoseconds(x1) << "\n";
  for (double x2 : refined.added_2) out << "  added related pin transition " << picoseconds(x2) << "\n";
}

TableFile constraint_tables(const CellBench& bench, const kit::Kit& kit, const spice::Runner& runner, int jobs,
                            const fs::path& run_root, std::ostream& report) {
  const auto& corner = bench.corner;
  ConstraintJob job;
  job.bench = bench;
  auto grid_template = kit::read_index_template(kit.liberty(corner.header_liberty), "CONSTRAINT_4x4");
  if (grid_template.variable_1 != "constrained_pin_transition" || grid_template.variable_2 != "related_pin_transition")
    throw BenchError(bench.title + ": CONSTRAINT_4x4 is not indexed by constrained and related pin transition");
  job.pin_transitions = grid_template.index_1;
  job.clock_transitions = grid_template.index_2;
  auto model = meta::read_model(fs::path("models") / corner.name / (bench.cell.cell + ".toml"));
  for (auto edge : {kit::Edge::rise, kit::Edge::fall}) job.delta0[edge] = model.edge(edge).delta0;
  job.load = model.load;
  job.template_text = spice::read_text("decks/constraint.sp");
  job.run_root = run_root;
  job.jobs = jobs;

  ChainTotals totals;
  auto drive = [&](std::vector<ConstraintChain>& chains) { run_chains(chains, job, runner, totals); };
  std::vector<ConstraintGrid> grids;
  for (const auto& group : cases_by_group(selected_cases(job))) {
    grids.push_back(build_constraint_grid(bench.cell, group, job.pin_transitions, job.clock_transitions, job.delta0,
                                          bench.corner.vdd, drive, report));
    report_constraints(grids.back(), totals, report);
  }
  report << totals.transients << " transients, " << totals.cached << " from the cache\n";
  for (const auto& grid : grids) check_between_points(bench.cell, grid);
  return constraint_table_file(job, grids, totals);
}

}  // namespace circuitsettle::timing
