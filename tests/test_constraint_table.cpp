#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "kit/liberty.h"
#include "meta/model_file.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"
#include "timing/bench.h"
#include "timing_bench.h"
#include "timing/constraint_table.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <optional>
#include <sstream>

using namespace circuitsettle;
using timing::ConstraintCase;
using timing::ConstraintKind;
using timing::Outcome;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

ConstraintCase setup_case() {
  ConstraintCase c;
  c.kind = ConstraintKind::setup;
  c.pin = "D";
  c.edge = kit::Edge::rise;
  c.q_old = 0;
  c.q_new = 1;
  return c;
}

// Clock-to-Q of a setup search whose balance moves 40 ps per index_1 step and 15 ps per index_2
// step, with the pushout shape the sweeps show near a balance offset
struct Synthetic {
  double nominal = 190e-12;
  double tau = 65e-12;

  double balance(const timing::ConstraintPoint& point) const {
    return -100e-12 - 40e-12 * (point.pin_transition / 1e-9) + 15e-12 * (point.clock_transition / 1e-9);
  }
  Outcome operator()(const timing::ConstraintPoint& point, double offset) const {
    double d = balance(point) - offset;
    if (!(d > 0)) return {};
    return {true, nominal + tau * std::log1p(13e-12 / d * std::exp(-d / 39e-12))};
  }
};

void drive(timing::ConstraintChain& chain, const std::function<Outcome(const timing::ConstraintPoint&, double)>& cell,
           std::vector<double>* asked = nullptr) {
  for (int guard = 0; guard < 1000 && !chain.done(); ++guard) {
    double offset = chain.next_offset();
    if (asked) asked->push_back(offset);
    chain.record(cell(chain.point(), offset));
  }
  ASSERT_TRUE(chain.done());
}

}  // namespace

TEST(ConstraintTable, GridOrderTurnsAtEachRowEnd) {
  auto order = timing::grid_order(3, 2);
  std::vector<std::pair<std::size_t, std::size_t>> expected = {{0, 0}, {0, 1}, {1, 1}, {1, 0}, {2, 0}, {2, 1}};
  EXPECT_EQ(order, expected);
}

TEST(ConstraintTable, WorstOffsetAsksMoreInBothOrders) {
  auto setup = setup_case();
  EXPECT_EQ(timing::worst_offset(setup, -120e-12, -110e-12), -120e-12);
  EXPECT_EQ(timing::worst_offset(setup, -110e-12, -120e-12), -120e-12);
  auto hold = setup;
  hold.kind = ConstraintKind::hold;
  EXPECT_EQ(timing::worst_offset(hold, -40e-12, -30e-12), -30e-12);
  EXPECT_EQ(timing::worst_offset(hold, -30e-12, -40e-12), -30e-12);
  EXPECT_EQ(timing::constraint_value(ConstraintKind::setup, -120e-12), 120e-12);
  EXPECT_EQ(timing::constraint_value(ConstraintKind::hold, -40e-12), -40e-12);
}

namespace {

std::vector<timing::ConstraintPoint> in_grid_order(const std::vector<double>& pins, const std::vector<double>& clocks) {
  std::vector<timing::ConstraintPoint> points;
  for (const auto& [row, column] : timing::grid_order(pins.size(), clocks.size()))
    points.push_back({pins[row], clocks[column]});
  return points;
}

timing::ConstraintChain grid_chain(const ConstraintCase& c, const std::vector<double>& pins,
                                   const std::vector<double>& clocks, double delta0) {
  auto points = in_grid_order(pins, clocks);
  return timing::ConstraintChain(c, points, std::vector<std::optional<timing::Seed>>(points.size()), delta0, 1.2);
}

// Every chain driven to its end by a synthetic cell, counting the transients
struct SyntheticDrive {
  std::function<Outcome(const ConstraintCase&, const timing::ConstraintPoint&, double)> cell;
  int transients = 0;
  std::vector<std::size_t> batch_sizes;

  void operator()(std::vector<timing::ConstraintChain>& chains) {
    batch_sizes.push_back(chains.size());
    for (auto& chain : chains)
      for (int guard = 0; guard < 1000 && !chain.done(); ++guard) {
        ++transients;
        chain.record(cell(chain.constraint(), chain.point(), chain.next_offset()));
      }
  }
};

const std::vector<double> kPins = {0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9};

// A point that its search found at the given offset
timing::PointRecord found(double offset) {
  timing::PointRecord record;
  record.found = true;
  record.offset = offset;
  return record;
}

}  // namespace

TEST(ConstraintTable, ChainSeedsEachPointFromItsNeighbour) {
  Synthetic cell;
  std::vector<double> pins = {0.0186e-9, 0.51636e-9}, clocks = {0.0186e-9, 0.51636e-9};
  double delta0 = -101e-12;
  auto chain = grid_chain(setup_case(), pins, clocks, delta0);
  std::vector<double> asked;
  drive(chain, cell, &asked);

  // the first point starts with its nominal at the relaxed offset, which also serves as a bracket
  // end, and then runs the balance end
  ASSERT_GE(asked.size(), 2u);
  EXPECT_EQ(asked[0], -1e-9);
  EXPECT_EQ(asked[1], delta0);

  const auto& records = chain.records();
  const auto& first = records[0];
  EXPECT_EQ(std::count(asked.begin(), asked.begin() + first.transients, -1e-9), 1);
  ASSERT_TRUE(first.found) << first.refusal;
  EXPECT_FALSE(first.seeded);
  EXPECT_EQ(first.transients, first.search_transients);
  EXPECT_LE(first.search_transients, timing::kFirstPointTransients);
  EXPECT_NEAR(first.nominal, cell.nominal, 1e-15);

  // the next point in order is (0, 1); its search opens at the first answer plus and minus 100 ps
  const auto& second = records[1];
  ASSERT_TRUE(second.found) << second.refusal;
  EXPECT_TRUE(second.seeded);
  ASSERT_GE(second.steps.size(), 2u);
  EXPECT_NEAR(second.steps[0].offset, first.offset - 100e-12, 1e-21);
  EXPECT_NEAR(second.steps[1].offset, first.offset + 100e-12, 1e-21);
  EXPECT_EQ(second.transients, second.search_transients + 1);
  EXPECT_LE(second.search_transients, timing::kLaterPointTransients);

  for (std::size_t k = 0; k < records.size(); ++k) {
    const auto& record = records[k];
    const auto& point = chain.points()[k];
    ASSERT_TRUE(record.found) << chain.point_name(k) << ": " << record.refusal;
    auto there = cell(point, record.offset);
    ASSERT_TRUE(there.valued);
    EXPECT_LE(there.value, 1.1 * cell.nominal);
    auto short_of = cell(point, record.offset + 0.5e-12);
    EXPECT_TRUE(!short_of.valued || short_of.value > 1.1 * cell.nominal);
  }

  // a seed given with a point opens the bracket around it, whatever the chain found before
  timing::ConstraintChain seeded(setup_case(), {{pins[1], clocks[1]}}, {-150e-12}, delta0, 1.2);
  drive(seeded, cell);
  ASSERT_TRUE(seeded.records()[0].found);
  EXPECT_NEAR(seeded.records()[0].steps[0].offset, -250e-12, 1e-21);
  EXPECT_NEAR(seeded.records()[0].steps[1].offset, -50e-12, 1e-21);
  EXPECT_THROW(timing::ConstraintChain(setup_case(), {{pins[0], clocks[0]}}, {}, delta0, 1.2), timing::BenchError);
}

TEST(ConstraintTable, RefusedPointsAreNamedAndTheChainGoesOn) {
  Synthetic cell;
  std::vector<double> pins = {0.0186e-9, 0.51636e-9}, clocks = {0.0186e-9};
  // the slow data row never captures, not even at the relaxed offset
  auto broken = [&](const timing::ConstraintPoint& point, double offset) {
    return point.pin_transition > 0.1e-9 ? Outcome{} : cell(point, offset);
  };
  auto chain = grid_chain(setup_case(), pins, clocks, -101e-12);
  drive(chain, broken);
  EXPECT_TRUE(chain.records()[0].found);
  EXPECT_FALSE(chain.records()[1].found);
  EXPECT_EQ(chain.records()[1].transients, 1);
  EXPECT_NE(chain.point_name(1).find("constrained pin transition 516.4 ps"), std::string::npos);
  EXPECT_NE(chain.records()[1].refusal.find("relaxed offset"), std::string::npos);

  // a transient that could not be judged refuses its point with the reason
  auto failing = grid_chain(setup_case(), pins, clocks, -101e-12);
  failing.fail("Q is 0.5 V before the edges");
  EXPECT_FALSE(failing.records()[0].found);
  EXPECT_EQ(failing.records()[0].refusal, "Q is 0.5 V before the edges");
  drive(failing, cell);
  EXPECT_TRUE(failing.records()[1].found);
}

TEST(ConstraintTable, CasesGroupByTimingGroup) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto count = [&](const std::string& cell) {
    auto bench = circuitsettle::testing::timing_bench(kit, cell, "constraint table test");
    std::vector<std::size_t> sizes;
    for (const auto& group : timing::cases_by_group(timing::constraint_cases(bench))) {
      for (const auto& c : group) {
        EXPECT_EQ(c.pin, group.front().pin);
        EXPECT_EQ(c.kind, group.front().kind);
      }
      sizes.push_back(group.size());
    }
    return sizes;
  };
  EXPECT_EQ(count("sg13g2_dfrbp_1"), (std::vector<std::size_t>{2, 2}));
  EXPECT_EQ(count("sg13g2_dlhq_1"), (std::vector<std::size_t>{4, 4}));
  // D, SCD, then SCE with two patterns of each edge
  EXPECT_EQ(count("sg13g2_sdfbbp_1"), (std::vector<std::size_t>{2, 2, 2, 2, 4, 4}));
}

TEST(ConstraintTable, NearestSeedInBothOrdersAndTiesToTheSmallerTransitions) {
  std::map<timing::PointKey, timing::PointRecord> records;
  EXPECT_FALSE(timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 1e-9));

  // 0.1 of a span away on one axis against 0.2 on the other, listed either way round
  records[{0.2e-9, 0.3e-9}] = found(-10e-12);
  records[{0.3e-9, 0.5e-9}] = found(-20e-12);
  EXPECT_EQ(*timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 1e-9), -10e-12);
  records.clear();
  records[{0.2e-9, 0.3e-9}] = found(-20e-12);
  records[{0.3e-9, 0.5e-9}] = found(-10e-12);
  EXPECT_EQ(*timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 1e-9), -20e-12);
  // the spans scale the axes: the same distances on an axis four times as long count a quarter
  EXPECT_EQ(*timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 4e-9), -10e-12);

  // a tie goes to the smaller transitions, and a refused point never seeds
  records.clear();
  records[{0.1e-9, 0.3e-9}] = found(-30e-12);
  records[{0.5e-9, 0.3e-9}] = found(-40e-12);
  EXPECT_EQ(*timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 1e-9), -30e-12);
  records[{0.3e-9, 0.31e-9}] = timing::PointRecord{};
  EXPECT_EQ(*timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 1e-9), -30e-12);
  EXPECT_THROW(timing::nearest_seed(records, {0.3e-9, 0.3e-9}, 0, 1e-9), timing::BenchError);
}

TEST(ConstraintTable, PredictedSeedFollowsTheLineThroughItsNeighbours) {
  std::map<timing::PointKey, timing::PointRecord> records;
  EXPECT_FALSE(timing::predicted_seed(records, {0.3e-9, 0.3e-9}, 1e-9, 1e-9));

  // a quarter of the way along the pin axis between -100 and -60 ps, the clock held
  records[{0.1e-9, 0.2e-9}] = found(-100e-12);
  records[{0.5e-9, 0.2e-9}] = found(-60e-12);
  records[{0.9e-9, 0.2e-9}] = found(-10e-12);
  auto pin = timing::predicted_seed(records, {0.2e-9, 0.2e-9}, 1e-9, 1e-9);
  ASSERT_TRUE(pin);
  EXPECT_NEAR(pin->offset, -90e-12, 1e-24);
  EXPECT_EQ(pin->reach, timing::kPredictedReach);
  // in the last interval
  EXPECT_NEAR(timing::predicted_seed(records, {0.8e-9, 0.2e-9}, 1e-9, 1e-9)->offset, -22.5e-12, 1e-24);

  // a line along the clock axis too: the two are averaged
  records[{0.2e-9, 0.1e-9}] = found(-120e-12);
  records[{0.2e-9, 0.6e-9}] = found(-20e-12);
  EXPECT_NEAR(timing::predicted_seed(records, {0.2e-9, 0.2e-9}, 1e-9, 1e-9)->offset, 0.5 * (-90e-12 - 100e-12), 1e-24);

  // a refused point is passed over, and with no line left the nearest found point seeds with the
  // wider reach (a tie in distance, which goes to the smaller pin transition)
  records[{0.5e-9, 0.2e-9}] = timing::PointRecord{};
  records[{0.9e-9, 0.2e-9}] = timing::PointRecord{};
  records[{0.2e-9, 0.6e-9}] = timing::PointRecord{};
  auto nearest = timing::predicted_seed(records, {0.2e-9, 0.2e-9}, 1e-9, 1e-9);
  ASSERT_TRUE(nearest);
  EXPECT_NEAR(nearest->offset, -100e-12, 1e-24);
  EXPECT_EQ(nearest->reach, timing::kNeighbourReach);
}

TEST(ConstraintTable, SecondPatternKeepsTheWorseValueAtEachPoint) {
  auto kit = kit::open_kit("ihp-sg13g2");
  timing::ConstraintJob job;
  job.bench = circuitsettle::testing::timing_bench(kit, "sg13g2_sdfbbp_1", "constraint table test");
  job.pin_transitions = {0.0186e-9, 0.51636e-9};
  job.clock_transitions = {0.0186e-9, 0.51636e-9};
  auto cases = timing::constraint_cases(job.bench);
  auto pick = [&](const std::string& name) {
    return *std::find_if(cases.begin(), cases.end(), [&](const ConstraintCase& c) { return c.name() == name; });
  };

  // pattern one sets the larger setup in the first column, pattern two in the second; both are
  // planar in the transitions, so the probes between points add nothing
  Synthetic base;
  SyntheticDrive drive;
  drive.cell = [&](const ConstraintCase& c, const timing::ConstraintPoint& point, double offset) {
    double u = (point.clock_transition - 0.0186e-9) / (0.51636e-9 - 0.0186e-9);
    double shift = c.pattern == "D0_SCD1" ? 20e-12 * (1 - u) : 30e-12 * u;
    return base(point, offset + shift);
  };
  std::map<kit::Edge, double> delta0 = {{kit::Edge::rise, -101e-12}, {kit::Edge::fall, -101e-12}};
  std::vector<ConstraintCase> two = {pick("SCE setup rise_constraint D0_SCD1"), pick("SCE setup rise_constraint D1_SCD0")};
  std::ostringstream report;
  auto grid = timing::build_constraint_grid(job.bench.cell, two, job.pin_transitions, job.clock_transitions, delta0,
                                            1.2, std::ref(drive), report);
  timing::ChainTotals totals;
  totals.deck_keys = {std::string(64, 'a')};
  totals.transients = drive.transients;

  auto file = timing::constraint_table_file(job, {grid}, totals);
  ASSERT_EQ(file.arcs.size(), 1u);
  const auto& arc = file.arcs[0];
  EXPECT_EQ(arc.pin, "SCE");
  EXPECT_EQ(arc.related_pin, "CLK");
  EXPECT_EQ(arc.timing_type, "setup_rising");
  const auto& values = arc.tables.at("rise_constraint");
  const auto& a = grid.records.at("SCE setup rise_constraint D0_SCD1");
  const auto& b = grid.records.at("SCE setup rise_constraint D1_SCD0");
  // the larger of the two patterns has a corner between the columns, where the grid gains points
  ASSERT_FALSE(grid.grid.added_2.empty());
  EXPECT_EQ(arc.index_2, grid.grid.index_2);
  EXPECT_EQ(arc.added_index_2, grid.grid.added_2);
  std::size_t last = arc.index_2.size() - 1;
  timing::PointKey first{0.0186e-9, 0.0186e-9}, second{0.0186e-9, 0.51636e-9};
  EXPECT_EQ(values[0][0], -a.at(first).offset);
  EXPECT_EQ(values[0][last], -b.at(second).offset);
  EXPECT_GT(values[0][0], -b.at(first).offset);
  EXPECT_GT(values[0][last], -a.at(second).offset);
  EXPECT_EQ(arc.point_transients.at("rise_constraint")[0][0], a.at(first).transients + b.at(first).transients);
  EXPECT_EQ(file.kind, "constraint");
  EXPECT_NO_THROW(timing::parse_table_file(timing::format_table_file(file), "round trip"));

  // a refused point keeps the whole grid from being made, and the report names every one
  SyntheticDrive refusing;
  refusing.cell = [&](const ConstraintCase& c, const timing::ConstraintPoint& point, double offset) {
    return c.pattern == "D1_SCD0" && point.pin_transition > 0.1e-9 ? Outcome{} : base(point, offset);
  };
  std::ostringstream refusals;
  try {
    timing::build_constraint_grid(job.bench.cell, two, job.pin_transitions, job.clock_transitions, delta0, 1.2,
                                  std::ref(refusing), refusals);
    ADD_FAILURE() << "a grid with refused points was made";
  } catch (const timing::BenchError& error) {
    EXPECT_NE(std::string(error.what()).find("constrained pin transition 5.1635999999999996e-10 s"), std::string::npos)
        << error.what();
    EXPECT_NE(std::string(error.what()).find("D1_SCD0"), std::string::npos) << error.what();
  }
  std::string listed = refusals.str();
  EXPECT_EQ(std::count(listed.begin(), listed.end(), '\n'), 2) << listed;
}

// A setup whose balance bends with the data transition (linear in its square root) gains index
// points where the probes between points miss. The first batch is one chain per case through the
// kit's grid; every probe and added point after it is a chain of its own, seeded from the nearest
// point found.
TEST(ConstraintTable, GridGainsPointsWhereInterpolationMisses) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto bench = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint table test");
  auto cases = timing::constraint_cases(bench);
  std::vector<ConstraintCase> setup_only = {cases.front()};
  ASSERT_EQ(setup_only.front().name(), "D setup rise_constraint");
  std::vector<double> clocks = {0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9};

  Synthetic planar;
  auto bent = [&](const timing::ConstraintPoint& point, double offset) {
    double bend = -120e-12 * std::sqrt(point.pin_transition / 2.5074e-9);
    return planar(point, offset - bend - 40e-12 * (point.pin_transition / 1e-9));
  };
  SyntheticDrive drive;
  drive.cell = [&](const ConstraintCase&, const timing::ConstraintPoint& point, double offset) {
    return bent(point, offset);
  };
  std::map<kit::Edge, double> delta0 = {{kit::Edge::rise, -101e-12}, {kit::Edge::fall, -101e-12}};
  std::ostringstream report;
  auto grid = timing::build_constraint_grid(bench.cell, setup_only, kPins, clocks, delta0, 1.2, std::ref(drive), report);

  EXPECT_NO_THROW(timing::check_between_points(bench.cell, grid));
  ASSERT_FALSE(grid.grid.added_1.empty()) << report.str();
  EXPECT_TRUE(grid.grid.added_2.empty()) << report.str();
  double first_middle = 0.5 * (kPins[0] + kPins[1]);
  EXPECT_NE(std::find(grid.grid.added_1.begin(), grid.grid.added_1.end(), first_middle), grid.grid.added_1.end());
  EXPECT_LE(grid.grid.added_1.size(), static_cast<std::size_t>(timing::kConstraintLimits.insertions_per_axis));
  ASSERT_GE(drive.batch_sizes.size(), 3u);
  EXPECT_EQ(drive.batch_sizes[0], 1u);   // one chain through the kit's grid
  EXPECT_EQ(drive.batch_sizes[1], 12u);  // a chain for every probe
  const auto& records = grid.records.at("D setup rise_constraint");
  for (const auto& [point, record] : records) {
    ASSERT_TRUE(record.found);
    // every point but the very first started from a neighbour's answer
    EXPECT_EQ(record.seeded, !(point.first == kPins[0] && point.second == clocks[0]));
    EXPECT_LE(record.transients, timing::kLaterPointTransients + 1 + (record.seeded ? 0 : 4));
  }
  for (const auto& probe : grid.grid.probes) EXPECT_LE(probe.final_ratio, 1.0) << report.str();

  // with no pass after the first the bend stays, and the probes that miss it fail the table
  SyntheticDrive again = drive;
  std::ostringstream unrefined;
  auto plain = timing::build_constraint_grid(bench.cell, setup_only, kPins, clocks, delta0, 1.2, std::ref(again),
                                             unrefined, {0, 0});
  EXPECT_EQ(plain.grid.index_1, kPins);
  double worst = 0;
  for (const auto& probe : plain.grid.probes) worst = std::max(worst, probe.final_ratio);
  EXPECT_GT(worst, 1.0);
  EXPECT_THROW(timing::check_between_points(bench.cell, plain), timing::BenchError);

  // the table holds every point of the finished grid, the added rows among them
  std::string key = timing::table_key(bench.cell, setup_only.front());
  EXPECT_EQ(key, "D setup_rising rise_constraint");
  const auto& table = grid.grid.tables.at(key);
  ASSERT_EQ(table.size(), grid.grid.index_1.size());
  std::size_t added_row =
      std::find(grid.grid.index_1.begin(), grid.grid.index_1.end(), first_middle) - grid.grid.index_1.begin();
  EXPECT_EQ(table[added_row][0], -records.at({first_middle, clocks[0]}).offset);
}

// A second simulation of the written setup: a deck written for this test alone, with its own
// sources, step ceiling and crossing measurement, sweeps the data offset around the setup that
// the search wrote for sg13g2_dfrbp_1 at one grid point, and clock-to-Q must be 1.10 times its
// nominal there within 1 ps. The fall constraint's value read as the rise one must fail the same
// comparison.
TEST(ConstraintTable, SetupAgreesWithAnOffsetSweepOfItsOwn) {
  auto kit = kit::open_kit("ihp-sg13g2");
  const double pin_slew = 0.0186e-9, clock_slew = 0.51636e-9;
  timing::ConstraintJob job;
  job.bench = circuitsettle::testing::timing_bench(kit, "sg13g2_dfrbp_1", "constraint table test");
  auto model = meta::read_model(kRoot / "models/tt/sg13g2_dfrbp_1.toml");
  job.template_text = spice::read_text(kRoot / "decks/constraint.sp");
  fs::path dir = circuitsettle::testing::scratch("constraint_second");
  job.run_root = dir / "runs";
  job.jobs = 2;
  std::vector<timing::ConstraintChain> chains;
  for (const auto& c : timing::constraint_cases(job.bench))
    if (c.name() == "D setup rise_constraint" || c.name() == "D setup fall_constraint")
      chains.emplace_back(c, std::vector<timing::ConstraintPoint>{{pin_slew, clock_slew}},
                          std::vector<std::optional<timing::Seed>>(1), model.edge(c.data_edge).delta0, 1.2);
  ASSERT_EQ(chains.size(), 2u);
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  timing::ChainTotals totals;
  timing::run_chains(chains, job, runner, totals);
  for (const auto& chain : chains) ASSERT_TRUE(chain.records()[0].found) << chain.records()[0].refusal;
  double setup_rise = -chains[0].records()[0].offset;
  double setup_fall = -chains[1].records()[0].offset;
  ASSERT_EQ(chains[0].constraint().edge, kit::Edge::rise);
  EXPECT_EQ(totals.transients, chains[0].records()[0].transients + chains[1].records()[0].transients);

  auto subcircuit = spice::read_subcircuit(kit.cell_library(), "sg13g2_dfrbp_1");
  ASSERT_EQ(subcircuit.ports, (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
  // straight ramps, 20 to 80 % in the slew, so 0 to 100 % in slew / 0.6
  double clock_ramp = clock_slew / 0.6, data_ramp = pin_slew / 0.6;
  std::vector<double> offsets = {-1e-9, -setup_rise - 1e-12, -setup_rise, -setup_rise + 1e-12, -setup_fall};
  std::string list;
  for (double offset : offsets) list += " " + spice::exact(offset);
  std::map<std::string, std::string> fields = {
      {"netlist", subcircuit.text},
      {"clock_start", spice::exact(3e-9 - clock_ramp / 2)},
      {"clock_end", spice::exact(3e-9 + clock_ramp / 2)},
      {"data_half", spice::exact(data_ramp / 2)},
      {"offsets", list},
  };
  std::string deck = spice::expand_template(spice::read_text(kRoot / "tests/cases/constraint_offset_sweep.sp"),
                                            fields, "constraint_offset_sweep.sp");
  auto output = spice::parse_output(runner.run(deck, dir / "sweep").output, "offset sweep");
  ASSERT_EQ(output.points.size(), offsets.size());

  auto tcq = [&](std::size_t k) {
    const auto& point = output.points[k];
    return point.usable() && point.has("tcq") ? std::optional<double>(point.at("tcq")) : std::nullopt;
  };
  ASSERT_TRUE(tcq(0));
  double target = 1.1 * *tcq(0);
  ASSERT_TRUE(tcq(1) && tcq(2) && tcq(3));
  EXPECT_NEAR(*tcq(2), target, 1e-12);
  EXPECT_LT(*tcq(1), target);
  EXPECT_GT(*tcq(3), target);

  // the swapped edge lands well off the 10 % point, or where the cell does not capture at all
  ASSERT_GT(std::fabs(setup_rise - setup_fall), 5e-12);
  auto swapped = tcq(4);
  EXPECT_TRUE(!swapped || std::fabs(*swapped - target) > 1e-12);
}
