#include "meta/model_file.h"
#include "meta/playback.h"

#include <gtest/gtest.h>

#include <cmath>
#include <regex>

using namespace circuitsettle::meta;

namespace {

ModelFile sample_model() {
  ModelFile model;
  model.cell = "sg13g2_dfrbp_1";
  model.corner = "tt";
  model.group = "ff";
  model.vdd = 1.2;
  model.temperature = 25;
  model.slew = 0.0966e-9;
  model.load = 5e-15;
  for (Edge edge : {Edge::rise, Edge::fall}) {
    EdgeRecord record;
    record.edge = edge;
    record.deck_sha256 = "00ff";
    record.delta0 = -1.0156123456789012e-10;
    record.bracket = 5.8e-21;
    record.t_ref = 2.1e-10;
    record.tcq_nominal = 2.1e-10;
    record.transients = 87;
    record.observe = 4e-9;
    for (Side which : {Side::capture, Side::miss}) {
      SideModel side;
      side.side = which;
      side.tau = which == Side::capture ? 6.3e-11 : 5.9e-11;
      side.a = -1.4e-9;
      side.tau_deep = 6.45e-11;
      side.band_first = 1e-12;
      side.band_last = 1e-17;
      side.delta_min = 1e-17;
      side.rms = 1.1e-12;
      side.tcq_min = side.a - side.tau * std::log(side.delta_min) + 0.5e-12;
      side.t0 = std::exp((side.a - record.t_ref) / side.tau);
      side.points = 21;
      record.tw += side.t0;
      record.sides.push_back(side);
    }
    model.edges.push_back(record);
  }
  return model;
}

std::string replace(const std::string& text, const std::string& pattern, const std::string& with) {
  return std::regex_replace(text, std::regex(pattern), with, std::regex_constants::format_first_only);
}

}  // namespace

TEST(ModelFile, RoundTripsEveryDigit) {
  auto model = sample_model();
  auto back = parse_model(format_model(model), "case");
  EXPECT_EQ(back.cell, model.cell);
  EXPECT_EQ(back.edge(Edge::rise).delta0, model.edges[0].delta0);
  EXPECT_EQ(back.edge(Edge::fall).sides.back().side, Side::miss);
  EXPECT_EQ(back.edge(Edge::rise).sides.front().t0, model.edges[0].sides.front().t0);
  EXPECT_EQ(back.edge(Edge::fall).tw, model.edges[1].tw);
}

TEST(ModelFile, RefusesMissingOrGarbledField) {
  auto text = format_model(sample_model());
  EXPECT_THROW(parse_model(replace(text, "tau = [^\\n]*\\n", ""), "case"), std::runtime_error);
  EXPECT_THROW(parse_model(replace(text, "tau = ", "tau = \"fast\"\n#"), "case"), std::runtime_error);
  EXPECT_THROW(parse_model(replace(text, "\\[fall\\]", "[fal"), "case"), std::runtime_error);
  EXPECT_THROW(parse_model(text.substr(0, text.size() / 2), "case"), std::runtime_error);
}

TEST(ModelFile, RefusesDeepestPointOutsideTheBand) {
  auto model = sample_model();
  model.edges[0].sides[0].delta_min = 1e-18;
  EXPECT_THROW(parse_model(format_model(model), "case"), std::runtime_error);

  model = sample_model();
  model.edges[1].sides[1].band_last = 1e-11;
  EXPECT_THROW(parse_model(format_model(model), "case"), std::runtime_error);
}

// The bound is 4 RMS residuals plus 1 ps: 5.4 ps for an RMS of 1.1 ps
TEST(ModelFile, RefusesDeepestPointOffItsLine) {
  for (double sign : {1.0, -1.0}) {
    auto model = sample_model();
    auto& side = model.edges[1].sides[0];
    double on_line = side.a - side.tau * std::log(side.delta_min);
    side.tcq_min = on_line + sign * 5.39e-12;
    EXPECT_NO_THROW(parse_model(format_model(model), "case")) << sign;
    side.tcq_min = on_line + sign * 5.41e-12;
    try {
      parse_model(format_model(model), "case");
      ADD_FAILURE() << "a tcq_min 5.41 ps off its line was accepted";
    } catch (const std::runtime_error& error) {
      EXPECT_NE(std::string(error.what()).find("off its own line"), std::string::npos) << error.what();
      EXPECT_NE(std::string(error.what()).find("[fall.capture]"), std::string::npos) << error.what();
    }
  }
}

TEST(ModelFile, RefusesGarbledDeepPointOrResidual) {
  auto text = format_model(sample_model());
  EXPECT_THROW(parse_model(replace(text, "tcq_min = [^\\n]*", "tcq_min = 1.2.3e-9"), "case"), std::runtime_error);
  EXPECT_THROW(parse_model(replace(text, "rms_residual = [^\\n]*", "rms_residual = -1e-12"), "case"),
               std::runtime_error);
  EXPECT_THROW(parse_model(replace(text, "rms_residual = [^\\n]*\\n", ""), "case"), std::runtime_error);
  EXPECT_THROW(parse_model(replace(text, "observe = [^\\n]*", "observe = 0"), "case"), std::runtime_error);
}

TEST(ModelFile, RefusesEdgeWithOneSide) {
  auto text = format_model(sample_model());
  auto cut = std::regex_replace(text, std::regex("\\[rise\\.miss\\][^\\[]*"), "");
  EXPECT_THROW(parse_model(cut, "case"), std::runtime_error);
}

TEST(ModelFile, RefusesNonPositiveTau) {
  auto model = sample_model();
  model.edges[1].sides[0].tau = 0;
  EXPECT_THROW(parse_model(format_model(model), "case"), std::runtime_error);
}

TEST(Playback, RatioUsesTheLargerOfFivePercentAndTwoPicoseconds) {
  EXPECT_NEAR(playback_ratio(30e-12, 31.9e-12), 0.95, 1e-9);
  EXPECT_GT(playback_ratio(30e-12, 32.01e-12), 1.0);
  EXPECT_NEAR(playback_ratio(600e-12, 629.9e-12), 29.9 / 30, 1e-9);
  EXPECT_GT(playback_ratio(600e-12, 630.1e-12), 1.0);
  EXPECT_GT(playback_ratio(-600e-12, -569.9e-12), 1.0 - 1e-3);
  EXPECT_GT(playback_ratio(-600e-12, -569.8e-12), 1.0);
}

TEST(Playback, OffsetsLieStrictlyInsideTheBandBetweenSweepOffsets) {
  SideModel side;
  side.band_first = std::pow(10.0, -11.0 - 7 / 4.0);
  side.band_last = 1e-17;
  auto deltas = playback_deltas(side);
  ASSERT_EQ(deltas.size(), 17u);
  EXPECT_NEAR(deltas.front(), std::pow(10.0, -11.0 - 7.5 / 4.0), 1e-30);
  for (double d : deltas) {
    EXPECT_LT(d, side.band_first);
    EXPECT_GT(d, side.band_last);
  }
}

TEST(Playback, WorstOfBothEdgesInEitherOrder) {
  auto model = sample_model();
  auto played = [&](const EdgeRecord& edge, double tcq_shift, double delta0_shift) {
    SweepResult sweep;
    sweep.delta0 = edge.delta0 + delta0_shift;
    const auto& side = edge.sides.front();
    for (double d : playback_deltas(side)) {
      TimedPoint point;
      point.side = side.side;
      point.delta = d;
      point.usable = true;
      point.tcq = side.a - side.tau * std::log(d) + tcq_shift;
      sweep.timed.push_back(point);
    }
    return sweep;
  };
  for (int order = 0; order < 2; ++order) {
    PlaybackFigures figures;
    const auto& first = model.edges[order];
    const auto& second = model.edges[1 - order];
    score_edge(first, played(first, order == 0 ? 1e-12 : 3e-12, order == 0 ? 0.5e-12 : 1.5e-12), figures);
    score_edge(second, played(second, order == 0 ? 3e-12 : 1e-12, order == 0 ? 1.5e-12 : 0.5e-12), figures);
    EXPECT_NEAR(figures.balance_error_ps, 1.5, 1e-6) << order;
    double worst = 0;
    for (const auto& point : figures.detail) worst = std::max(worst, playback_ratio(point.tcq_sim, point.tcq_model));
    EXPECT_EQ(figures.worst_ratio, worst);
    EXPECT_GT(figures.worst_ratio, 3e-12 / (0.05 * 2e-9));
    EXPECT_TRUE(figures.problems.empty());
  }
}

// A search that stops on its first bisection point has the model's delta0 and a 3 ps bracket
TEST(Playback, HalfThePlayedBracketCountsAsBalanceError) {
  auto model = sample_model();
  SweepResult sweep;
  sweep.delta0 = model.edges[0].delta0;
  sweep.bracket = 3e-12;
  PlaybackFigures figures;
  score_edge(model.edges[0], sweep, figures);
  EXPECT_NEAR(figures.balance_error_ps, 1.5, 1e-9);
  sweep.delta0 += 0.6e-12;
  score_edge(model.edges[0], sweep, figures);
  EXPECT_GT(figures.balance_error_ps, 2.0);
}

TEST(Playback, UnusablePointIsAProblemNotAPass) {
  auto model = sample_model();
  SweepResult sweep;
  sweep.delta0 = model.edges[0].delta0;
  TimedPoint point;
  point.side = Side::capture;
  point.delta = 1e-14;
  point.usable = false;
  point.status = "stopped before the end";
  sweep.timed.push_back(point);
  PlaybackFigures figures;
  score_edge(model.edges[0], sweep, figures);
  EXPECT_EQ(figures.points, 0);
  EXPECT_EQ(figures.problems.size(), 1u);
}
