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

TEST(ConstraintTable, ChainSeedsEachPointFromItsNeighbour) {
  Synthetic cell;
  std::vector<double> pins = {0.0186e-9, 0.51636e-9}, clocks = {0.0186e-9, 0.51636e-9};
  double delta0 = -101e-12;
  timing::ConstraintChain chain(setup_case(), pins, clocks, delta0, 1.2);
  std::vector<double> asked;
  drive(chain, cell, &asked);

  // the first point starts with its nominal at the relaxed offset, which also serves as a bracket
  // end, and then runs the balance end
  ASSERT_GE(asked.size(), 2u);
  EXPECT_EQ(asked[0], -1e-9);
  EXPECT_EQ(asked[1], delta0);

  const auto& records = chain.records();
  const auto& first = records[0][0];
  EXPECT_EQ(std::count(asked.begin(), asked.begin() + first.transients, -1e-9), 1);
  ASSERT_TRUE(first.found) << first.refusal;
  EXPECT_EQ(first.transients, first.search_transients);
  EXPECT_LE(first.search_transients, timing::kFirstPointTransients);
  EXPECT_NEAR(first.nominal, cell.nominal, 1e-15);

  // the next point in order is (0, 1); its search opens at the first answer plus and minus 100 ps
  const auto& second = records[0][1];
  ASSERT_TRUE(second.found) << second.refusal;
  ASSERT_GE(second.steps.size(), 2u);
  EXPECT_NEAR(second.steps[0].offset, first.offset - 100e-12, 1e-21);
  EXPECT_NEAR(second.steps[1].offset, first.offset + 100e-12, 1e-21);
  EXPECT_EQ(second.transients, second.search_transients + 1);
  EXPECT_LE(second.search_transients, timing::kLaterPointTransients);

  for (std::size_t row = 0; row < 2; ++row)
    for (std::size_t column = 0; column < 2; ++column) {
      const auto& record = records[row][column];
      ASSERT_TRUE(record.found) << chain.point_name(row, column) << ": " << record.refusal;
      auto there = cell({pins[row], clocks[column]}, record.offset);
      ASSERT_TRUE(there.valued);
      EXPECT_LE(there.value, 1.1 * cell.nominal);
      auto short_of = cell({pins[row], clocks[column]}, record.offset + 0.5e-12);
      EXPECT_TRUE(!short_of.valued || short_of.value > 1.1 * cell.nominal);
    }
}

TEST(ConstraintTable, RefusedPointsAreNamedAndTheChainGoesOn) {
  Synthetic cell;
  std::vector<double> pins = {0.0186e-9, 0.51636e-9}, clocks = {0.0186e-9};
  // the slow data row never captures, not even at the relaxed offset
  auto broken = [&](const timing::ConstraintPoint& point, double offset) {
    return point.pin_transition > 0.1e-9 ? Outcome{} : cell(point, offset);
  };
  timing::ConstraintChain chain(setup_case(), pins, clocks, -101e-12, 1.2);
  drive(chain, broken);
  EXPECT_TRUE(chain.records()[0][0].found);
  EXPECT_FALSE(chain.records()[1][0].found);
  EXPECT_EQ(chain.records()[1][0].transients, 1);
  EXPECT_NE(chain.point_name(1, 0).find("constrained pin transition 516.4 ps"), std::string::npos);
  EXPECT_NE(chain.records()[1][0].refusal.find("relaxed offset"), std::string::npos);

  // a transient that could not be judged refuses its point with the reason
  timing::ConstraintChain failing(setup_case(), pins, clocks, -101e-12, 1.2);
  failing.fail("Q is 0.5 V before the edges");
  EXPECT_FALSE(failing.records()[0][0].found);
  EXPECT_EQ(failing.records()[0][0].refusal, "Q is 0.5 V before the edges");
  drive(failing, cell);
  EXPECT_TRUE(failing.records()[1][0].found);
}

TEST(ConstraintTable, SecondPatternKeepsTheWorseValueAtEachPoint) {
  auto kit = kit::open_kit("ihp-sg13g2");
  timing::ConstraintJob job;
  job.bench = circuitsettle::testing::timing_bench(kit, "sg13g2_sdfbbp_1", "constraint table test");
  job.pin_transitions = {0.0186e-9};
  job.clock_transitions = {0.0186e-9, 0.51636e-9};
  auto cases = timing::constraint_cases(job.bench);
  auto pick = [&](const std::string& name) {
    return *std::find_if(cases.begin(), cases.end(), [&](const ConstraintCase& c) { return c.name() == name; });
  };

  // pattern one sets the larger setup at the first column, pattern two at the second
  Synthetic one, two;
  auto shifted = [](const Synthetic& base, double first, double second) {
    return [=](const timing::ConstraintPoint& point, double offset) {
      return base(point, offset + (point.clock_transition < 0.1e-9 ? first : second));
    };
  };
  timing::ConstraintRun run;
  run.chains.emplace_back(pick("SCE setup rise_constraint D0_SCD1"), job.pin_transitions, job.clock_transitions,
                          -101e-12, 1.2);
  run.chains.emplace_back(pick("SCE setup rise_constraint D1_SCD0"), job.pin_transitions, job.clock_transitions,
                          -101e-12, 1.2);
  drive(run.chains[0], shifted(one, 20e-12, 0));
  drive(run.chains[1], shifted(two, 0, 30e-12));
  run.deck_keys = {std::string(64, 'a')};
  run.transients = 40;

  auto file = timing::constraint_table_file(job, run);
  ASSERT_EQ(file.arcs.size(), 1u);
  const auto& arc = file.arcs[0];
  EXPECT_EQ(arc.pin, "SCE");
  EXPECT_EQ(arc.related_pin, "CLK");
  EXPECT_EQ(arc.timing_type, "setup_rising");
  const auto& values = arc.tables.at("rise_constraint");
  const auto& a = run.chains[0].records()[0];
  const auto& b = run.chains[1].records()[0];
  EXPECT_EQ(values[0][0], -a[0].offset);
  EXPECT_EQ(values[0][1], -b[1].offset);
  EXPECT_GT(values[0][0], -b[0].offset);
  EXPECT_GT(values[0][1], -a[1].offset);
  EXPECT_EQ(arc.point_transients.at("rise_constraint")[0][0], a[0].transients + b[0].transients);
  EXPECT_EQ(file.kind, "constraint");
  EXPECT_NO_THROW(timing::parse_table_file(timing::format_table_file(file), "round trip"));

  // a refused point keeps the whole file from being written
  run.chains.emplace_back(pick("SCE hold rise_constraint D0_SCD1"), job.pin_transitions, job.clock_transitions,
                          -101e-12, 1.2);
  run.chains.back().fail("no transient");
  run.chains.back().fail("no transient");
  EXPECT_EQ(timing::refused_points(run).size(), 2u);
  EXPECT_THROW(timing::constraint_table_file(job, run), timing::BenchError);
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
  job.pin_transitions = {pin_slew};
  job.clock_transitions = {clock_slew};
  auto model = meta::read_model(kRoot / "models/tt/sg13g2_dfrbp_1.toml");
  job.delta0[kit::Edge::rise] = model.edge(kit::Edge::rise).delta0;
  job.delta0[kit::Edge::fall] = model.edge(kit::Edge::fall).delta0;
  job.template_text = spice::read_text(kRoot / "decks/constraint.sp");
  fs::path dir = circuitsettle::testing::scratch("constraint_second");
  job.run_root = dir / "runs";
  job.jobs = 2;
  job.only = {"D setup rise_constraint", "D setup fall_constraint"};
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  auto run = timing::run_constraints(job, runner);
  ASSERT_TRUE(timing::refused_points(run).empty()) << timing::refused_points(run).front();
  auto file = timing::constraint_table_file(job, run);
  double setup_rise = file.arcs.at(0).tables.at("rise_constraint")[0][0];
  double setup_fall = file.arcs.at(0).tables.at("fall_constraint")[0][0];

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
