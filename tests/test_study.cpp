#include "smallsig/estimate.h"
#include "study/study.h"

#include <gtest/gtest.h>

#include <cmath>

using namespace circuitsettle;
using smallsig::Method;

namespace {

// Deep slopes in the order rise capture, rise miss, fall capture, fall miss
meta::ModelFile model_with(const std::string& cell, std::array<double, 4> deep) {
  meta::ModelFile model;
  model.cell = cell;
  model.corner = "tt";
  std::size_t k = 0;
  for (auto edge : {meta::Edge::rise, meta::Edge::fall}) {
    meta::EdgeRecord record;
    record.edge = edge;
    for (auto side : {meta::Side::capture, meta::Side::miss}) {
      meta::SideModel side_model;
      side_model.side = side;
      side_model.tau = deep[k] - 1e-12;
      side_model.tau_deep = deep[k++];
      record.sides.push_back(side_model);
    }
    model.edges.push_back(record);
  }
  return model;
}

smallsig::LoopEstimate estimate_with(double kit_tau) {
  smallsig::LoopEstimate loop;
  loop.loop = balance::Loop::master;
  loop.balance = 0.6;
  loop.nets = 17;
  loop.devices = 34;
  loop.balance_sha256 = "ab";
  for (Method method : smallsig::methods()) {
    auto& result = loop.methods[static_cast<std::size_t>(method)];
    result.method = method;
    result.tau = kit_tau * (method == Method::kit ? 1.0 : 1.2);
    result.next_rate = -1.5e9;
    result.loop_gm_error = method == Method::kit ? 0 : -0.1;
  }
  return loop;
}

study::StudyRow row_with(const std::string& cell, double kit_tau, std::array<double, 4> deep) {
  study::StudyRow row;
  row.cell = cell;
  row.corner = "tt";
  row.loop = balance::Loop::master;
  row.transient = model_with(cell, deep);
  row.estimate = estimate_with(kit_tau);
  return row;
}

}  // namespace

// dfrbp_1 at tt: deep slopes 65.37, 66.33, 65.78 and 65.78 ps, kit tau_ss 66.16 ps, worked by hand
// to a reference of 65.815 ps and an error of +0.5242 %
TEST(Study, ReferenceAndErrorByHand) {
  auto model = model_with("sg13g2_dfrbp_1", {65.37e-12, 66.33e-12, 65.78e-12, 65.78e-12});
  EXPECT_NEAR(study::reference_tau(model), 65.815e-12, 1e-17);
  EXPECT_NEAR(study::reference_spread(model), (66.33 - 65.37) / 65.815, 1e-12);
  EXPECT_NEAR(study::relative_error(66.16e-12, study::reference_tau(model)), 0.0052419661, 1e-9);

  auto csv = study::format_csv({row_with("sg13g2_dfrbp_1", 66.16e-12, {65.37e-12, 66.33e-12, 65.78e-12, 65.78e-12})});
  EXPECT_NE(csv.find("sg13g2_dfrbp_1,tt,master,kit,6.616000e-11,6.581500e-11,0.005242"), std::string::npos) << csv;
}

TEST(Study, RelativeErrorRefusesAZeroReference) {
  EXPECT_THROW(study::relative_error(1e-11, 0), std::invalid_argument);
  EXPECT_THROW(study::relative_error(std::nan(""), 1e-11), std::invalid_argument);
}

TEST(Study, WorstErrorIsFoundInEitherOrder) {
  auto small = row_with("small", 63e-12, {60e-12, 60e-12, 60e-12, 60e-12});   // +5 %
  auto large = row_with("large", 55.2e-12, {60e-12, 60e-12, 60e-12, 60e-12}); // -8 %
  for (const auto& rows : {std::vector<study::StudyRow>{small, large}, std::vector<study::StudyRow>{large, small}}) {
    auto summary = study::summarise(rows, Method::kit);
    EXPECT_EQ(summary.rows, 2);
    EXPECT_NEAR(summary.worst, -0.08, 1e-12);
    EXPECT_EQ(summary.worst_row, "large tt");
    EXPECT_NEAR(summary.median, -0.015, 1e-12);
    EXPECT_NEAR(summary.mean_abs, 0.065, 1e-12);
  }
}

TEST(Study, EqualErrorsGoToTheEarlierRow) {
  auto above = row_with("above", 63e-12, {60e-12, 60e-12, 60e-12, 60e-12});
  auto below = row_with("below", 57e-12, {60e-12, 60e-12, 60e-12, 60e-12});
  EXPECT_EQ(study::summarise({above, below}, Method::kit).worst_row, "above tt");
  EXPECT_EQ(study::summarise({below, above}, Method::kit).worst_row, "below tt");
}

TEST(Study, SlaveRowsAndMissingMethodsAreNotCounted) {
  auto master = row_with("cell", 63e-12, {60e-12, 60e-12, 60e-12, 60e-12});
  auto slave = master;
  slave.loop = balance::Loop::slave;
  slave.transient.reset();
  auto failed = row_with("failed", 63e-12, {60e-12, 60e-12, 60e-12, 60e-12});
  auto& result = failed.estimate->methods[static_cast<std::size_t>(Method::linearised_balance)];
  result.tau.reset();
  result.missing = "the fit did not converge";

  auto summary = study::summarise({master, slave, failed}, Method::linearised_balance);
  EXPECT_EQ(summary.rows, 1);
  EXPECT_EQ(summary.missing, 1);
  EXPECT_NEAR(summary.worst, 0.26, 1e-12);

  auto text = study::format_study({master, slave, failed});
  EXPECT_NE(text.find("a row without them shows none"), std::string::npos);
  EXPECT_NE(text.find("missing"), std::string::npos);

  // with the handoff sweeps' reference the slave counts among the slave rows, never the others
  auto referenced = row_with("cell", 99e-12, {90e-12, 90e-12, 90e-12, 90e-12});
  referenced.loop = balance::Loop::slave;
  EXPECT_EQ(study::summarise({master, referenced}, Method::kit).rows, 1);
  auto slaves = study::summarise({master, referenced}, Method::kit, true);
  EXPECT_EQ(slaves.rows, 1);
  EXPECT_NEAR(slaves.worst, 0.1, 1e-12);
}

// The reference of a slave is the mean over both handoffs of each side's deep slope
TEST(Study, SlaveReferenceAveragesBothHandoffs) {
  mtbf::MtbfRecord record;
  record.cell = "sg13g2_dfrbp_1";
  record.corner = "tt";
  double deep[2][2][2] = {{{90e-12, 92e-12}, {91e-12, 95e-12}}, {{93e-12, 89e-12}, {90e-12, 90e-12}}};
  for (int e = 0; e < 2; ++e) {
    mtbf::EdgeHandoffs edge;
    edge.edge = e == 0 ? kit::Edge::rise : kit::Edge::fall;
    for (int h = 0; h < 2; ++h) {
      mtbf::HandoffRecord handoff;
      for (int s = 0; s < 2; ++s) {
        mtbf::HandoffSide side;
        side.side = s == 0 ? meta::Side::capture : meta::Side::miss;
        side.tau = 100e-12;
        side.tau_deep = deep[e][h][s];
        handoff.sides.push_back(side);
      }
      edge.handoffs.push_back(handoff);
    }
    record.edges.push_back(edge);
  }
  auto model = study::slave_reference(record);
  // (90 + 91)/2, (92 + 95)/2, (93 + 90)/2, (89 + 90)/2 = 90.5, 93.5, 91.5, 89.5; mean 91.25
  EXPECT_NEAR(study::reference_tau(model), 91.25e-12, 1e-18);
  EXPECT_NEAR(model.edge(kit::Edge::rise).sides[1].tau_deep, 93.5e-12, 1e-18);
  record.edges.pop_back();
  EXPECT_THROW(study::slave_reference(record), std::runtime_error);
}

TEST(Estimate, RoundTrip) {
  smallsig::CellEstimate estimate;
  estimate.cell = "sg13g2_dfrbp_1";
  estimate.corner = "tt";
  estimate.load = 5e-15;
  estimate.devices_sha256 = "cd";
  estimate.loops.push_back(estimate_with(66.16e-12));
  auto& missing = estimate.loops[0].methods[static_cast<std::size_t>(Method::charge_sheet_strong)];
  missing.tau.reset();
  missing.missing = "no positive real eigenvalue";

  auto parsed = smallsig::parse_estimate(smallsig::format_estimate(estimate), "round trip");
  ASSERT_EQ(parsed.loops.size(), 1u);
  const auto& loop = parsed.loops[0];
  EXPECT_EQ(loop.nets, 17);
  EXPECT_EQ(*loop.method(Method::kit).tau, 66.16e-12);
  EXPECT_EQ(*loop.method(Method::linearised_strong).tau, 66.16e-12 * 1.2);
  EXPECT_EQ(loop.method(Method::linearised_strong).loop_gm_error, -0.1);
  EXPECT_FALSE(loop.method(Method::charge_sheet_strong).tau);
  EXPECT_EQ(loop.method(Method::charge_sheet_strong).missing, "no positive real eigenvalue");
}

TEST(Estimate, GarbledFilesAreRefused) {
  smallsig::CellEstimate estimate;
  estimate.cell = "sg13g2_dlhq_1";
  estimate.corner = "tt";
  estimate.load = 5e-15;
  estimate.devices_sha256 = "cd";
  estimate.loops.push_back(estimate_with(57e-12));
  std::string good = smallsig::format_estimate(estimate);
  EXPECT_NO_THROW(smallsig::parse_estimate(good, "good"));

  auto without = [&](const std::string& cut) {
    std::string text = good;
    auto at = text.find(cut);
    EXPECT_NE(at, std::string::npos) << cut;
    return text.erase(at, cut.size());
  };
  EXPECT_THROW(smallsig::parse_estimate(without("[loop.charge_sheet_balance]\n"), "no method"), balance::BalanceError);
  EXPECT_THROW(smallsig::parse_estimate(without("nets = 17\n"), "no nets"), balance::BalanceError);
  EXPECT_THROW(smallsig::parse_estimate(good.substr(0, good.size() / 2), "truncated"), balance::BalanceError);

  std::string negative = good;
  negative.replace(negative.find("tau = "), 6, "tau = -");
  EXPECT_THROW(smallsig::parse_estimate(negative, "negative tau"), balance::BalanceError);
  std::string both = good;
  both.replace(both.find("[loop.kit]\n"), 11, "[loop.kit]\nmissing = \"none\"\n");
  EXPECT_THROW(smallsig::parse_estimate(both, "tau and missing"), balance::BalanceError);
  EXPECT_THROW(smallsig::read_estimate("build/study/nokit/none.toml"), balance::BalanceError);
}
