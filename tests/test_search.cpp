#include "timing/search.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace circuitsettle::timing;

namespace {

// Clock-to-Q against offset near the balance, shaped like the sweeps and the constraint runs of
// sg13g2_dfrbp_1 at tt: tau ln(w/d) close to the balance, falling off about exponentially further
// out, and no capture on the far side or where the cell has not settled 1.5 ns after the edge
struct Pushout {
  double balance = -100e-12;
  int relaxed_side = -1;
  double nominal = 190e-12;
  double tau = 65e-12;
  double width = 13e-12;
  double decay = 39e-12;
  double end_of_window = 1.5e-9;

  double pushout(double d) const { return tau * std::log1p(width / d * std::exp(-d / decay)); }

  Outcome operator()(double offset) const {
    double d = relaxed_side * (offset - balance);
    if (!(d > 0)) return {};
    double tcq = nominal + pushout(d);
    if (tcq > end_of_window) return {};
    return {true, tcq};
  }

  double target() const { return 1.1 * nominal; }
  double answer() const {
    double near = 0, far = 1e-9;
    for (int i = 0; i < 200; ++i) {
      double middle = 0.5 * (near + far);
      (pushout(middle) > 0.1 * nominal ? near : far) = middle;
    }
    return balance + relaxed_side * far;
  }
};

Pushout tt_setup() { return {}; }
Pushout ff_setup() { return {-80e-12, -1, 140e-12, 31e-12, 13.5e-12, 24e-12}; }
Pushout ss_setup() { return {-150e-12, -1, 400e-12, 120e-12, 10e-12, 60e-12}; }
Pushout tt_hold() { return {-90e-12, 1, 170e-12, 66e-12, 12e-12, 39e-12}; }

SearchSpec spec_for(const Pushout& curve, double first, double second, int transients) {
  SearchSpec spec;
  spec.target = curve.target();
  spec.baseline = curve.nominal;
  spec.relaxed_side = curve.relaxed_side;
  spec.first = first;
  spec.second = second;
  spec.max_transients = transients;
  return spec;
}

void expect_converged(const SearchResult& result, const Pushout& curve) {
  ASSERT_TRUE(result.found) << result.refusal;
  EXPECT_NEAR(result.offset, curve.answer(), 0.5e-12);
  EXPECT_LE(std::fabs(result.offset - result.failing_offset), 0.5e-12);
  // the written value is the end where the cell still works
  auto there = curve(result.offset);
  ASSERT_TRUE(there.valued);
  EXPECT_LE(there.value, curve.target());
  EXPECT_GE(curve.relaxed_side * (result.offset - curve.answer()), 0);
}

// No secant step comes before both ends of a straddling bracket carry a value
void expect_no_early_secant(const SearchResult& result, const SearchSpec& spec) {
  bool balance_valued = false;
  for (const auto& step : result.steps) {
    if (step.kind == StepKind::secant) {
      EXPECT_TRUE(balance_valued) << "secant step at " << step.offset << " before the failing end had a value";
    }
    bool works = step.outcome.valued && step.outcome.value <= spec.target;
    if (!works && step.outcome.valued) balance_valued = true;
  }
}

}  // namespace

TEST(ConstraintSearch, FirstPointFromBalanceAndRelaxedOffset) {
  for (auto curve : {tt_setup(), ff_setup(), ss_setup(), tt_hold()}) {
    double relaxed = curve.balance + curve.relaxed_side * 1e-9;
    auto spec = spec_for(curve, curve.balance, relaxed, 16);
    auto result = run_search(spec, curve);
    expect_converged(result, curve);
    EXPECT_LE(result.transients, 16);
    EXPECT_EQ(result.widenings, 0);
    // the balance end does not capture, so bisection leads until a failing end has a value
    EXPECT_EQ(result.steps[2].kind, StepKind::bisect);
    expect_no_early_secant(result, spec);
  }
}

TEST(ConstraintSearch, LaterPointInsideItsSeededBracket) {
  for (auto curve : {tt_setup(), ff_setup(), ss_setup(), tt_hold()}) {
    double neighbour = curve.answer() + curve.relaxed_side * 40e-12;
    auto spec = spec_for(curve, neighbour - 100e-12, neighbour + 100e-12, 12);
    auto result = run_search(spec, curve);
    expect_converged(result, curve);
    EXPECT_EQ(result.widenings, 0);
    expect_no_early_secant(result, spec);
  }
}

TEST(ConstraintSearch, WidensTowardTheBalanceWhenBothEndsWork) {
  // neighbour 180 ps out on the relaxed side: both ends capture within the pushout
  for (auto curve : {tt_setup(), ff_setup(), ss_setup(), tt_hold()}) {
    double neighbour = curve.answer() + curve.relaxed_side * 180e-12;
    auto spec = spec_for(curve, neighbour - 100e-12, neighbour + 100e-12, 12);
    for (double end : {spec.first, spec.second}) {
      auto there = curve(end);
      ASSERT_TRUE(there.valued && there.value <= curve.target()) << "end " << end << " does not work";
    }
    auto result = run_search(spec, curve);
    expect_converged(result, curve);
    EXPECT_EQ(result.widenings, 1);
    EXPECT_EQ(result.steps[2].kind, StepKind::widen);
    for (std::size_t i = 0; i < 3; ++i) EXPECT_NE(result.steps[i].kind, StepKind::secant);
    expect_no_early_secant(result, spec);
  }
}

TEST(ConstraintSearch, WidensTowardTheRelaxedSideWhenBothEndsFail) {
  // a bracket wholly past the balance, where the cell never captures
  for (auto curve : {tt_setup(), ff_setup(), ss_setup(), tt_hold()}) {
    double near = curve.balance - curve.relaxed_side * 20e-12;
    double far = curve.balance - curve.relaxed_side * 70e-12;
    auto spec = spec_for(curve, near, far, 12);
    for (double end : {near, far}) {
      auto there = curve(end);
      ASSERT_FALSE(there.valued && there.value <= curve.target()) << "end " << end << " works";
    }
    auto result = run_search(spec, curve);
    expect_converged(result, curve);
    EXPECT_GE(result.widenings, 1);
    EXPECT_EQ(result.steps[2].kind, StepKind::widen);
    expect_no_early_secant(result, spec);
  }
}

TEST(ConstraintSearch, WidensAtMostFourTimesThenRefuses) {
  // a curve that never pushes out far enough: every offset works
  auto curve = tt_setup();
  auto flat = [&](double) { return Outcome{true, curve.nominal}; };
  auto spec = spec_for(curve, -300e-12, -200e-12, 12);
  auto result = run_search(spec, flat);
  EXPECT_FALSE(result.found);
  EXPECT_EQ(result.widenings, 4);
  EXPECT_EQ(result.transients, 6);
  EXPECT_NE(result.refusal.find("4 widenings"), std::string::npos) << result.refusal;
  for (const auto& step : result.steps) EXPECT_NE(step.kind, StepKind::secant);

  // and a cell that never captures
  auto never = [](double) { return Outcome{}; };
  result = run_search(spec, never);
  EXPECT_FALSE(result.found);
  EXPECT_EQ(result.widenings, 4);
  EXPECT_NE(result.refusal.find("both ends fail"), std::string::npos) << result.refusal;
}

TEST(ConstraintSearch, FifthWideningIsNotTaken) {
  // From a 10 ps bracket four doublings reach 160 ps past the relaxed end
  auto curve = tt_setup();
  int toward_balance = -curve.relaxed_side;
  double relaxed = curve.answer() - toward_balance * 150e-12;
  auto spec = spec_for(curve, relaxed, relaxed + toward_balance * 10e-12, 16);
  auto result = run_search(spec, curve);
  expect_converged(result, curve);
  EXPECT_EQ(result.widenings, 4);
  EXPECT_NEAR(result.steps[5].offset, relaxed + toward_balance * 160e-12, 1e-18);

  relaxed = curve.answer() - toward_balance * 170e-12;
  spec = spec_for(curve, relaxed, relaxed + toward_balance * 10e-12, 16);
  result = run_search(spec, curve);
  EXPECT_FALSE(result.found);
  EXPECT_EQ(result.widenings, 4);
}

TEST(ConstraintSearch, RefusesACellThatFailsTowardTheRelaxedSide) {
  auto curve = tt_setup();
  auto inverted = [&](double offset) { return curve(-400e-12 - offset); };
  auto result = run_search(spec_for(curve, -400e-12, -200e-12, 12), inverted);
  EXPECT_FALSE(result.found);
  EXPECT_NE(result.refusal.find("relaxed side"), std::string::npos) << result.refusal;
}

TEST(ConstraintSearch, TransientLimitJustInsideAndJustPast) {
  for (auto curve : {tt_setup(), ss_setup()}) {
    double relaxed = curve.balance + curve.relaxed_side * 1e-9;
    auto spec = spec_for(curve, curve.balance, relaxed, 40);
    int needed = run_search(spec, curve).transients;
    ASSERT_GT(needed, 3);

    spec.max_transients = needed;
    expect_converged(run_search(spec, curve), curve);

    spec.max_transients = needed - 1;
    auto short_of = run_search(spec, curve);
    EXPECT_FALSE(short_of.found);
    EXPECT_EQ(short_of.transients, needed - 1);
    EXPECT_NE(short_of.refusal.find("transients"), std::string::npos) << short_of.refusal;
  }
}

TEST(ConstraintSearch, LatchHoldOnTheHeldLevelExcursion) {
  // Q's excursion from its held level as sg13g2_dlhq_1 shows it: a latch that loses its level
  // has no value, and one that keeps it is pulled away steeply within a few ps of the balance
  double balance = -88.8e-12, vdd = 1.2;
  auto excursion = [&](double offset) {
    double d = offset - balance;
    if (d <= 0) return Outcome{};
    return Outcome{true, 0.0009 + 0.2 * std::exp(-d / 1.1e-12) + 0.03 * std::exp(-d / 10e-12)};
  };
  double low = balance, high = balance + 50e-12;
  for (int i = 0; i < 100; ++i) {
    double middle = 0.5 * (low + high);
    (excursion(middle).value > 0.1 * vdd ? low : high) = middle;
  }

  for (double first : {balance - 17e-12, high - 100e-12}) {
    SearchSpec spec;
    spec.target = 0.1 * vdd;
    spec.relaxed_side = 1;
    spec.first = first;
    spec.second = first == high - 100e-12 ? high + 100e-12 : balance + 1e-9;
    spec.max_transients = first == high - 100e-12 ? 12 : 16;
    auto result = run_search(spec, excursion);
    ASSERT_TRUE(result.found) << result.refusal;
    EXPECT_NEAR(result.offset, high, 0.5e-12);
    EXPECT_GE(result.offset, high);
  }
}

TEST(ConstraintSearch, RefusesBadSpecsAndValues) {
  auto curve = tt_setup();
  auto spec = spec_for(curve, -200e-12, -200e-12, 12);
  EXPECT_FALSE(run_search(spec, curve).found);
  spec = spec_for(curve, -300e-12, -100e-12, 12);
  spec.relaxed_side = 0;
  EXPECT_THROW(ConstraintSearch{spec}, std::invalid_argument);
  spec = spec_for(curve, -300e-12, -100e-12, 12);
  spec.baseline = spec.target;
  EXPECT_THROW(ConstraintSearch{spec}, std::invalid_argument);
  spec = spec_for(curve, -300e-12, -100e-12, 12);
  ConstraintSearch search(spec);
  EXPECT_THROW(search.record(Outcome{true, std::nan("")}), std::invalid_argument);
}
