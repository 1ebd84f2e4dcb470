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

ConstraintChain::ConstraintChain(ConstraintCase constraint, std::vector<double> pin_transitions,
                                 std::vector<double> clock_transitions, double delta0, double vdd)
    : constraint_(std::move(constraint)),
      pin_transitions_(std::move(pin_transitions)),
      clock_transitions_(std::move(clock_transitions)),
      delta0_(delta0),
      vdd_(vdd) {
  if (pin_transitions_.empty() || clock_transitions_.empty()) throw BenchError(constraint_.name() + ": empty grid");
  order_ = grid_order(pin_transitions_.size(), clock_transitions_.size());
  records_.assign(pin_transitions_.size(), std::vector<PointRecord>(clock_transitions_.size()));
  start_point();
}

std::string ConstraintChain::point_name(std::size_t row, std::size_t column) const {
  return constraint_.name() + " at constrained pin transition " + picoseconds(pin_transitions_.at(row)) +
         ", related pin transition " + picoseconds(clock_transitions_.at(column));
}

ConstraintPoint ConstraintChain::point() const {
  auto [row, column] = order_.at(at_);
  return {pin_transitions_[row], clock_transitions_[column]};
}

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
  if (last_found_) {
    spec.first = *last_found_ - kNeighbourReach;
    spec.second = *last_found_ + kNeighbourReach;
    spec.max_transients = kLaterPointTransients;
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
  auto [row, column] = order_.at(at_);
  records_[row][column] = current_;
  if (current_.found) last_found_ = current_.offset;
  ++at_;
  start_point();
}

ConstraintRun run_constraints(const ConstraintJob& job, const spice::Runner& runner) {
  ConstraintRun run;
  std::set<std::string> wanted(job.only.begin(), job.only.end());
  for (const auto& constraint : constraint_cases(job.bench)) {
    if (!wanted.empty() && !wanted.count(constraint.pin) && !wanted.count(constraint.name())) continue;
    auto delta0 = job.delta0.find(constraint.data_edge);
    if (delta0 == job.delta0.end())
      throw BenchError(job.bench.title + ": no balance offset for " + kit::edge_name(constraint.data_edge) + " data");
    run.chains.emplace_back(constraint, job.pin_transitions, job.clock_transitions, delta0->second,
                            job.bench.corner.vdd);
  }
  run.chain_cpu_seconds.assign(run.chains.size(), 0);
  if (run.chains.empty()) throw BenchError(job.bench.title + ": no constraint to measure");

  // Each round runs one transient of every chain still going, so the loop ends within the
  // chains' own transient limits
  std::size_t points = job.pin_transitions.size() * job.clock_transitions.size();
  std::size_t round_limit = points * (kFirstPointTransients + 1) + 1;
  std::set<std::string> keys;
  for (std::size_t round = 0;; ++round) {
    if (round > round_limit) throw std::logic_error(job.bench.title + ": constraint chains did not end");
    std::vector<std::size_t> active;
    std::vector<ConstraintDeckPlan> plans;
    std::vector<spice::RunJob> decks;
    for (std::size_t i = 0; i < run.chains.size(); ++i) {
      auto& chain = run.chains[i];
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
        decks.push_back({text, job.run_root / folder_name(chain.constraint())});
      } catch (const BenchError& error) {
        chain.fail(error.what());
      }
    }
    if (decks.empty()) {
      bool all_done = std::all_of(run.chains.begin(), run.chains.end(), [](const auto& c) { return c.done(); });
      if (all_done) break;
      continue;
    }

    auto results = runner.run_all(decks, job.jobs);
    for (std::size_t k = 0; k < results.size(); ++k) {
      auto& chain = run.chains[active[k]];
      const auto& result = results[k];
      ++run.transients;
      run.cached += result.from_cache ? 1 : 0;
      run.cpu_seconds += result.cpu_seconds;
      run.chain_cpu_seconds[active[k]] += result.cpu_seconds;
      if (keys.insert(result.key).second) run.deck_keys.push_back(result.key);
      std::string source = decks[k].run_dir.string();
      try {
        auto output = spice::parse_output(result.output, source);
        chain.record(read_constraint_deck(output, plans[k], source));
      } catch (const spice::OutputError& error) {
        chain.fail(error.what());
      }
    }
  }
  return run;
}

std::vector<std::string> refused_points(const ConstraintRun& run) {
  std::vector<std::string> refused;
  for (const auto& chain : run.chains)
    for (std::size_t row = 0; row < chain.records().size(); ++row)
      for (std::size_t column = 0; column < chain.records()[row].size(); ++column) {
        const auto& record = chain.records()[row][column];
        if (!record.found) refused.push_back(chain.point_name(row, column) + ": " + record.refusal);
      }
  return refused;
}

TableFile constraint_table_file(const ConstraintJob& job, const ConstraintRun& run) {
  auto refused = refused_points(run);
  if (!refused.empty()) throw BenchError(job.bench.title + ": " + std::to_string(refused.size()) +
                                         " refused points, the first " + refused.front());
  const auto& cell = job.bench.cell;
  TableFile file;
  file.cell = cell.cell;
  file.corner = job.bench.corner.name;
  file.kind = "constraint";
  file.vdd = job.bench.corner.vdd;
  file.temperature = job.bench.corner.temperature;
  file.deck_sha256 = run.deck_keys;
  file.transients = run.transients;
  file.cpu_seconds = run.cpu_seconds;

  std::size_t rows = job.pin_transitions.size(), columns = job.clock_transitions.size();
  for (const auto& chain : run.chains) {
    const auto& constraint = chain.constraint();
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
      fresh.index_1 = job.pin_transitions;
      fresh.index_2 = job.clock_transitions;
      file.arcs.push_back(fresh);
      arc = file.arcs.end() - 1;
    }

    // A second pattern of the same table keeps the worse value at each point
    std::string name = constraint.table_name();
    bool first_pattern = !arc->tables.count(name);
    auto& values = arc->tables[name];
    auto& counts = arc->point_transients[name];
    if (first_pattern) {
      values.assign(rows, std::vector<double>(columns, 0));
      counts.assign(rows, std::vector<int>(columns, 0));
    }
    for (std::size_t row = 0; row < rows; ++row)
      for (std::size_t column = 0; column < columns; ++column) {
        const auto& record = chain.records()[row][column];
        double offset = record.offset;
        // the Liberty value only flips the sign of a setup offset, so it also turns back into one
        if (!first_pattern) offset = worst_offset(constraint, offset, constraint_value(constraint.kind, values[row][column]));
        values[row][column] = constraint_value(constraint.kind, offset);
        counts[row][column] += record.transients;
        arc->transients += record.transients;
      }
  }
  return file;
}

void report_constraints(const ConstraintRun& run, std::ostream& out) {
  for (std::size_t i = 0; i < run.chains.size(); ++i) {
    const auto& chain = run.chains[i];
    int first = 0, later_least = 0, later_most = 0, later_sum = 0, later_count = 0, widened = 0, refused = 0;
    for (const auto& [row, column] : grid_order(chain.records().size(), chain.records().front().size())) {
      const auto& record = chain.records()[row][column];
      widened += record.widenings > 0 ? 1 : 0;
      refused += record.found ? 0 : 1;
      if (row == 0 && column == 0) {
        first = record.transients;
        continue;
      }
      later_least = later_count ? std::min(later_least, record.transients) : record.transients;
      later_most = std::max(later_most, record.transients);
      later_sum += record.transients;
      ++later_count;
    }
    std::ostringstream line;
    line << std::fixed << std::setprecision(1) << chain.constraint().name() << ": first point " << first
         << " transients, later " << later_least << " to " << later_most << " (mean "
         << (later_count ? static_cast<double>(later_sum) / later_count : 0.0) << "), " << widened
         << " points widened, " << refused << " refused, " << run.chain_cpu_seconds.at(i) << " s CPU\n";
    out << line.str();
  }
}

TableFile constraint_tables(const CellBench& bench, const kit::Kit& kit, const spice::Runner& runner, int jobs,
                            const fs::path& run_root, std::ostream& report) {
  const auto& corner = bench.corner;
  ConstraintJob job;
  job.bench = bench;
  auto grid = kit::read_index_template(kit.liberty(corner.header_liberty), "CONSTRAINT_4x4");
  if (grid.variable_1 != "constrained_pin_transition" || grid.variable_2 != "related_pin_transition")
    throw BenchError(bench.title + ": CONSTRAINT_4x4 is not indexed by constrained and related pin transition");
  job.pin_transitions = grid.index_1;
  job.clock_transitions = grid.index_2;
  auto model = meta::read_model(fs::path("models") / corner.name / (bench.cell.cell + ".toml"));
  for (auto edge : {kit::Edge::rise, kit::Edge::fall}) job.delta0[edge] = model.edge(edge).delta0;
  job.load = model.load;
  job.template_text = spice::read_text("decks/constraint.sp");
  job.run_root = run_root;
  job.jobs = jobs;

  auto run = run_constraints(job, runner);
  report_constraints(run, report);
  auto refused = refused_points(run);
  for (const auto& point : refused) report << "refused: " << point << "\n";
  if (!refused.empty())
    throw BenchError(bench.title + ": " + std::to_string(refused.size()) + " constraint points refused");
  report << run.transients << " transients, " << run.cached << " from the cache\n";
  return constraint_table_file(job, run);
}

}  // namespace circuitsettle::timing
