#include "liberty/constraint_check.h"

#include "kit/corners.h"
#include "liberty/lookup.h"
#include "meta/model_file.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/runner.h"
#include "timing/bench.h"
#include "timing/constraint_table.h"
#include "timing/grid.h"

#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <optional>
#include <stdexcept>

namespace circuitsettle::liberty {

namespace fs = std::filesystem;

namespace {

timing::ConstraintKind parse_kind(const std::string& text) {
  if (text == "setup") return timing::ConstraintKind::setup;
  if (text == "hold") return timing::ConstraintKind::hold;
  throw std::runtime_error("--kind must be setup or hold, got '" + text + "'");
}

// Empty for every history of a latch
std::optional<timing::History> parse_history(const std::string& text) {
  if (text.empty()) return std::nullopt;
  if (text == "steady") return timing::History::steady;
  if (text == "changed") return timing::History::changed;
  throw std::runtime_error("--history must be steady or changed, got '" + text + "'");
}

double positive(const kit::Options& options, const std::string& key) {
  double value = kit::parse_number(options.get(key), "--" + key);
  if (!(value > 0)) throw std::runtime_error("--" + key + " must be positive");
  return value;
}

}  // namespace

std::vector<timing::ConstraintCase> pick_cases(const std::vector<timing::ConstraintCase>& cases,
                                               const ConstraintPick& pick) {
  std::vector<timing::ConstraintCase> picked;
  std::string known;
  for (const auto& c : cases) {
    known += "\n  " + c.name();
    if (c.pin != pick.pin || c.kind != pick.kind || c.edge != pick.edge) continue;
    if (!pick.any_history && c.history != pick.history) continue;
    picked.push_back(c);
  }
  if (picked.empty())
    throw std::runtime_error("no case fits " + pick.pin + " " + timing::constraint_kind_name(pick.kind) + " " +
                             kit::edge_name(pick.edge) + (pick.any_history ? "" : " " + timing::history_name(pick.history)) +
                             "; the cell has:" + known);
  return picked;
}

double table_error_ratio(double direct, double table) {
  if (!std::isfinite(direct) || !std::isfinite(table)) throw std::runtime_error("a constraint value is not finite");
  return std::fabs(table - direct) / timing::between_bound(direct);
}

int command_constraint_check(const kit::Options& options) {
  auto context = kit::open_cell(options);
  auto bench = kit::signoff_bench();
  auto corner = kit::find_corner(kit::read_corners("corners.toml"), bench.corner);
  if (std::fabs(corner.vdd - bench.vdd) > 1e-9 || std::fabs(corner.temperature - bench.temperature) > 1e-9)
    throw std::runtime_error("corners.toml gives corner " + corner.name + " another supply or temperature than signoff");
  fs::path model_path = fs::path("models") / corner.name / (context.cell.cell + ".toml");
  auto model = meta::read_model(model_path);
  if (std::fabs(model.vdd - bench.vdd) > 1e-9 || std::fabs(model.temperature - bench.temperature) > 1e-9)
    throw std::runtime_error(model_path.string() + " was made at another supply or temperature");

  auto history = parse_history(options.optional("history"));
  if (history && !context.cell.is_latch()) throw std::runtime_error("a flip-flop takes no --history");
  ConstraintPick pick{options.get("pin"), parse_kind(options.get("kind")), kit::parse_edge(options.get("edge"), "--edge"),
                      !history, history.value_or(timing::History::none)};
  double phases = kit::parse_number(options.get("closed-phases", "1"), "--closed-phases");
  if (phases != std::floor(phases) || phases < 1 || phases > 8)
    throw std::runtime_error("--closed-phases must be a whole number from 1 to 8");
  if (!context.cell.is_latch() && phases != 1) throw std::runtime_error("a flip-flop takes no --closed-phases");
  double pin_transition = positive(options, "pin-transition");
  double clock_transition = positive(options, "clock-transition");
  fs::path liberty_path = fs::path(options.get("liberty-dir")) / ("circuitsettle_" + corner.name + ".lib");
  if (!fs::exists(liberty_path)) throw std::runtime_error("no Liberty " + liberty_path.string());

  // Direct search
  auto cell_bench = timing::signoff_cell_bench(context.kit, context.cell, corner, "constraint check", bench.header,
                                               bench.netlist);
  auto picked = pick_cases(timing::constraint_cases(cell_bench), pick);
  timing::ConstraintJob job;
  job.bench = cell_bench;
  job.load = model.load;
  job.closed_phases = static_cast<int>(phases);
  job.template_text = spice::read_text("decks/constraint.sp");
  job.run_root = bench.work / "constraint_check";
  job.jobs = static_cast<int>(picked.size());
  std::vector<timing::ConstraintChain> chains;
  for (const auto& constraint : picked)
    chains.emplace_back(constraint, std::vector<timing::ConstraintPoint>{{pin_transition, clock_transition}},
                        std::vector<std::optional<timing::Seed>>(1), model.edge(constraint.data_edge).delta0,
                        corner.vdd);
  spice::Runner runner(context.kit.simulator(), bench.work / "cache", false);
  timing::ChainTotals totals;
  timing::run_chains(chains, job, runner, totals);

  // every pattern must be found, and the direct value is the one that asks more, as in the table
  std::optional<double> worst;
  for (const auto& chain : chains) {
    const auto& record = chain.records().front();
    if (!record.found) {
      std::cerr << "constraint-check: refused " << chain.point_name(0) << ": " << record.refusal << "\n";
      return 1;
    }
    worst = worst ? timing::worst_offset(chain.constraint(), record.offset, *worst) : record.offset;
    std::cout << "# " << chain.point_name(0) << ": offset " << std::setprecision(17) << record.offset << " s, nominal "
              << record.nominal << " s, " << record.transients << " transients, " << record.widenings
              << " widenings\n";
  }
  const auto& constraint = picked.front();
  double direct = timing::constraint_value(constraint.kind, *worst);

  // Written table
  std::string timing_type = timing::constraint_timing_type(context.cell, constraint.kind);
  double table = constraint_lookup(spice::read_text(liberty_path), liberty_path.string(),
                                   {context.cell.cell, constraint.pin, context.cell.clock_pin, timing_type,
                                    constraint.table_name()},
                                   pin_transition, clock_transition);

  std::cout << std::setprecision(6) << "# " << timing_type << " " << constraint.table_name() << " of "
            << constraint.pin << " at " << corner.name << " (patterns " << picked.size() << ", a latch's closed phases "
            << job.closed_phases << "), table read from " << liberty_path.string() << "\n"
            << "direct_ps = " << direct * 1e12 << "\n"
            << "table_ps = " << table * 1e12 << "\n"
            << "ratio = " << table_error_ratio(direct, table) << "\n"
            << "transients = " << totals.transients << "\n";
  return 0;
}

}  // namespace circuitsettle::liberty
