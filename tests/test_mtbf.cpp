#include "kit/cells.h"
#include "mtbf/calculator.h"
#include "mtbf/setup_time.h"
#include "mtbf/stage.h"
#include "spice/hash.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

using namespace circuitsettle;
using namespace circuitsettle::mtbf;
using circuitsettle::testing::replaced;
using kit::Edge;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;
const std::vector<std::string> kCornerOrder = {"tt", "ss", "ff", "sf", "fs"};

// A line through its own deepest point, tau_deep equal to tau
Line line(double tau, double delta_min, double tcq_min) {
  Line result;
  result.tau = result.tau_deep = tau;
  result.delta_min = delta_min;
  result.tcq_min = tcq_min;
  result.a = tcq_min + tau * std::log(delta_min);
  return result;
}

CornerResult ranked(const std::string& corner, double tau_used, double failure_rate) {
  CornerResult result;
  result.corner = corner;
  result.tau_used = tau_used;
  result.failure_rate = failure_rate;
  result.log_failure_rate = std::log(failure_rate);
  return result;
}

// Master at tau_x,m = 50 ps (its own tau 40 ps, tau_ss 50 ps), handoffs at 2 and 4 ns, slave at
// tau_x,s = 80 ps (its own tau 70 ps, tau_ss 80 ps). At h = 5 ns the 4 ns handoff is the anchor.
SideInput hand_side(double anchor_log_delta_min) {
  SideInput side;
  side.master = line(40e-12, std::exp(-40.0), 1.95e-9);
  side.handoffs = {{2e-9, line(70e-12, std::exp(-30.0), 2.5e-9)},
                   {4e-9, line(70e-12, std::exp(anchor_log_delta_min), 4.95e-9)}};
  return side;
}

CornerInput hand_corner() {
  CornerInput input;
  input.corner = "tt";
  input.tau_ss_master = 50e-12;
  input.tau_ss_slave = 80e-12;
  input.rise.capture = input.fall.capture = hand_side(-46);
  input.rise.miss = input.fall.miss = hand_side(-47);
  input.rise.setup = 50e-12;
  input.fall.setup = 90e-12;
  return input;
}

Clocking hand_clocking() {
  Clocking clocking;
  clocking.clock_hz = 1e8;
  clocking.duty_cycle = 0.5;
  clocking.data_transitions_per_second = 2e7;
  return clocking;
}

Synchroniser latch_pair(Edge first, Edge second) {
  Synchroniser synchroniser;
  synchroniser.latch_pair = true;
  synchroniser.first_closes = first;
  synchroniser.second_closes = second;
  return synchroniser;
}

}  // namespace

// Worst corner

TEST(Mtbf, WorstCornerTakesTheLargerTauInBothOrders) {
  // the smaller tau has the larger rate, so only tau can decide
  auto slow = ranked("ss", 80e-12, 1e-30);
  auto typical = ranked("tt", 70e-12, 1e-20);
  EXPECT_EQ(worst_corner({slow, typical}, kCornerOrder), 0u);
  EXPECT_EQ(worst_corner({typical, slow}, kCornerOrder), 1u);
}

TEST(Mtbf, WorstCornerTieInTauGoesToTheLargerRate) {
  auto lower = ranked("ss", 80e-12, 1e-30);
  auto higher = ranked("ff", 80e-12, 2e-30);
  EXPECT_EQ(worst_corner({lower, higher}, kCornerOrder), 1u);
  EXPECT_EQ(worst_corner({higher, lower}, kCornerOrder), 0u);
}

TEST(Mtbf, WorstCornerFullTieGoesToTheEarlierCorner) {
  auto typical = ranked("tt", 80e-12, 1e-30);
  auto slow = ranked("ss", 80e-12, 1e-30);
  EXPECT_EQ(worst_corner({slow, typical}, kCornerOrder), 1u);
  EXPECT_EQ(worst_corner({typical, slow}, kCornerOrder), 0u);
  EXPECT_EQ(worst_corner({slow, typical}, {"ss", "tt"}), 0u);
}

TEST(Mtbf, WorstCornerTieInTauWithUnderflowedRatesUsesTheLogs) {
  auto lower = ranked("ss", 80e-12, 1);
  auto higher = ranked("ff", 80e-12, 1);
  lower.failure_rate = higher.failure_rate = 0;
  lower.log_failure_rate = -900;
  higher.log_failure_rate = -800;
  EXPECT_EQ(worst_corner({lower, higher}, kCornerOrder), 1u);
  EXPECT_EQ(worst_corner({higher, lower}, kCornerOrder), 0u);
}

TEST(Mtbf, WorstCornerRefusesBadInput) {
  EXPECT_THROW(worst_corner({}, kCornerOrder), MtbfError);
  EXPECT_THROW(worst_corner({ranked("nokit", 80e-12, 1e-30)}, kCornerOrder), MtbfError);
  EXPECT_THROW(worst_corner({ranked("tt", 80e-12, 1e-30), ranked("tt", 70e-12, 1e-30)}, kCornerOrder), MtbfError);
}

// Settling line

TEST(Mtbf, TauXIsTheLargestOfTheThreeSlopes) {
  Line master = line(50e-12, 1e-20, 1e-9);
  master.tau_deep = 55e-12;
  EXPECT_EQ(extrapolation_tau(master, 60e-12), 60e-12);
  EXPECT_EQ(extrapolation_tau(master, 52e-12), 55e-12);
  master.tau_deep = 45e-12;
  EXPECT_EQ(extrapolation_tau(master, 30e-12), 50e-12);
}

TEST(Mtbf, LineIsContinuousAtItsDeepestPoint) {
  Line settling = line(50e-12, 1e-20, 2e-9);
  double tau_x = 70e-12;
  double deepest = std::log(1e-20);
  EXPECT_NEAR(ln_offset(settling, tau_x, 2e-9), deepest, 1e-9);
  // 1 fs before on the fitted slope, 1 fs after on tau_x
  EXPECT_NEAR(ln_offset(settling, tau_x, 2e-9 - 1e-15), deepest + 1e-15 / 50e-12, 1e-9);
  EXPECT_NEAR(ln_offset(settling, tau_x, 2e-9 + 1e-15), deepest - 1e-15 / 70e-12, 1e-9);
  // far past it, on tau_x only
  EXPECT_NEAR(ln_offset(settling, tau_x, 9e-9), deepest - 7e-9 / 70e-12, 1e-9);
}

TEST(Mtbf, SlaveLineIsContinuousAtItsDeepestPoint) {
  SideInput side;
  side.master = line(50e-12, 1e-30, 1e-9);
  side.handoffs = {{3e-9, line(80e-12, 1e-18, 3.5e-9)}};
  double h = 4e-9;
  // t' = 3 ns + (t - 4 ns) meets tcq_min = 3.5 ns at t = 4.5 ns
  double at = std::log(1e-18) - 1e-9 / 50e-12;
  EXPECT_NEAR(flip_flop_side(side, 40e-12, 60e-12, 4.5e-9, h).log_delta, at, 1e-9);
  EXPECT_NEAR(flip_flop_side(side, 40e-12, 60e-12, 4.5e-9 - 1e-15, h).log_delta, at + 1e-15 / 80e-12, 1e-9);
  EXPECT_NEAR(flip_flop_side(side, 40e-12, 60e-12, 4.5e-9 + 1e-15, h).log_delta, at - 1e-15 / 80e-12, 1e-9);
}

TEST(Mtbf, BadLinesAreRefused) {
  SideInput side;
  side.master = line(50e-12, 1e-20, 1e-9);
  side.handoffs = {{3e-9, line(80e-12, 1e-18, 3.5e-9)}, {6e-9, line(80e-12, 1e-21, 6.5e-9)}};
  EXPECT_NO_THROW(flip_flop_side(side, 40e-12, 60e-12, 9e-9, 5e-9));

  auto refused = [&](SideInput bad) { EXPECT_THROW(flip_flop_side(bad, 40e-12, 60e-12, 9e-9, 5e-9), MtbfError); };
  auto bad = side;
  bad.master.tau = 0;
  refused(bad);
  bad = side;
  bad.master.tau_deep = -1e-12;
  refused(bad);
  bad = side;
  bad.handoffs[1].line.delta_min = 0;
  refused(bad);
  bad = side;
  bad.handoffs[1].line.tau = std::numeric_limits<double>::quiet_NaN();
  refused(bad);
  bad = side;
  bad.handoffs[1].h = 3e-9;
  refused(bad);
  bad = side;
  std::swap(bad.handoffs[0], bad.handoffs[1]);
  refused(bad);
  bad = side;
  bad.handoffs.clear();
  refused(bad);

  EXPECT_THROW(flip_flop_side(side, 0, 60e-12, 9e-9, 5e-9), MtbfError);
  EXPECT_THROW(flip_flop_side(side, 40e-12, -60e-12, 9e-9, 5e-9), MtbfError);
  EXPECT_THROW(latch_side(side, 40e-12, 9e-9), MtbfError);
}

// Duty-cycle split

TEST(Mtbf, DutyCycleSplitsTheTimeBetweenMasterAndSlave) {
  // T = 10 ns and t_su = 50 ps give t = 9.95 ns. Master: tau 50 ps, tau_deep 45 ps, tau_ss 30 ps,
  // so tau_x,m = 50 ps. Handoffs at 3 ns (delta_min 1e-18, tcq_min 3.5 ns) and 6 ns (1e-21,
  // 6.5 ns). Past every deepest point ln Delta follows the anchor's deepest point:
  //   ln delta_min_i - (h - h_i)/tau_x,m - (t - h - (tcq_min_i - h_i))/tau_x,s
  // H = 0.4: h = 4 ns, anchor 3 ns, so ln 1e-18 - 1 ns/50 ps - 5.45 ns/tau_s
  // H = 0.7: h = 7 ns, anchor 6 ns, so ln 1e-21 - 1 ns/50 ps - 2.45 ns/tau_s
  // The master alone gives ln 1e-20 - 8.95 ns/50 ps = -225.05, below every slave term.
  double t = 9.95e-9;
  for (double tau_s : {80e-12, 40e-12}) {
    SideInput side;
    side.master = line(50e-12, 1e-20, 1e-9);
    side.master.tau_deep = 45e-12;
    side.handoffs = {{3e-9, line(tau_s, 1e-18, 3.5e-9)}, {6e-9, line(tau_s, 1e-21, 6.5e-9)}};

    auto early = flip_flop_side(side, 30e-12, 20e-12, t, 4e-9);
    EXPECT_NEAR(early.log_delta, std::log(1e-18) - 1e-9 / 50e-12 - 5.45e-9 / tau_s, 1e-9) << tau_s;
    EXPECT_EQ(early.tau_x_master, 50e-12);
    EXPECT_EQ(early.tau_x_slave, tau_s);
    EXPECT_TRUE(early.slave_used);

    auto late = flip_flop_side(side, 30e-12, 20e-12, t, 7e-9);
    EXPECT_NEAR(late.log_delta, std::log(1e-21) - 1e-9 / 50e-12 - 2.45e-9 / tau_s, 1e-9) << tau_s;
    EXPECT_NEAR(late.delta, std::exp(late.log_delta), 1e-12 * late.delta);
  }
}

TEST(Mtbf, ClockBeforeTheFirstHandoffUsesTheSmallerMasterSlope) {
  // h = 2 ns lies before the first handoff at 3 ns, which is still the anchor. The missing 1 ns is
  // added back at min(tau, tau_deep) = 45 ps: ln 1e-18 + 1 ns/45 ps - (9.95 - 2 - 0.5) ns/80 ps.
  SideInput side;
  side.master = line(50e-12, 1e-20, 1e-9);
  side.master.tau_deep = 45e-12;
  side.handoffs = {{3e-9, line(80e-12, 1e-18, 3.5e-9)}, {6e-9, line(80e-12, 1e-21, 6.5e-9)}};
  auto result = flip_flop_side(side, 30e-12, 20e-12, 9.95e-9, 2e-9);
  EXPECT_NEAR(result.log_delta, std::log(1e-18) + 1e-9 / 45e-12 - 7.45e-9 / 80e-12, 1e-9);
  EXPECT_EQ(result.tau_x_master, 50e-12);
}

TEST(Mtbf, AnchorIsTheLastHandoffAtOrBeforeTheClockReturn) {
  // t = 9 ns, slave lines at 80 ps past their deepest points, master at 50 ps
  //   h = 6 ns exactly: anchor 6 ns, ln 1e-21 - (9 - 6 - 0.5) ns/80 ps
  //   h = 5.999 ns: anchor 3 ns, ln 1e-18 - 2.999 ns/50 ps - (9 - 5.999 - 0.5) ns/80 ps
  SideInput side;
  side.master = line(50e-12, 1e-30, 1e-9);
  side.handoffs = {{3e-9, line(80e-12, 1e-18, 3.5e-9)}, {6e-9, line(80e-12, 1e-21, 6.5e-9)}};
  EXPECT_NEAR(flip_flop_side(side, 40e-12, 60e-12, 9e-9, 6e-9).log_delta, std::log(1e-21) - 2.5e-9 / 80e-12, 1e-9);
  EXPECT_NEAR(flip_flop_side(side, 40e-12, 60e-12, 9e-9, 5.999e-9).log_delta,
              std::log(1e-18) - 2.999e-9 / 50e-12 - 2.501e-9 / 80e-12, 1e-9);
}

TEST(Mtbf, DeadlineAtTheClockReturnUsesTheMasterOnly) {
  SideInput side;
  side.master = line(50e-12, 1e-20, 1e-9);
  side.handoffs = {{3e-9, line(80e-12, 1e-18, 3.5e-9)}};
  double h = 5e-9;
  double master = std::log(1e-20) - 4e-9 / 60e-12;

  auto at = flip_flop_side(side, 60e-12, 70e-12, h, h);
  EXPECT_FALSE(at.slave_used);
  EXPECT_NEAR(at.log_delta, master, 1e-9);

  // 1 fs later the slave has just taken over at t' = 3 ns, still on its fitted line
  auto past = flip_flop_side(side, 60e-12, 70e-12, h + 1e-15, h);
  EXPECT_TRUE(past.slave_used);
  double slave = (side.handoffs[0].line.a - (3e-9 + 1e-15)) / 80e-12 - 2e-9 / 60e-12;
  EXPECT_NEAR(past.log_delta, slave, 1e-9);
  EXPECT_GT(past.log_delta, master);
}

TEST(Mtbf, TauUsedTakesTheSlaveOnlyPastTheClockReturn) {
  auto clocking = hand_clocking();
  auto result = corner_result(hand_corner(), clocking, {});
  EXPECT_EQ(result.tau_x_master, 50e-12);
  EXPECT_EQ(result.tau_x_slave, 80e-12);
  EXPECT_EQ(result.tau_used, 80e-12);

  // h = 9.99 ns lies after both deadlines (9.95 and 9.91 ns)
  clocking.duty_cycle = 0.999;
  result = corner_result(hand_corner(), clocking, {});
  EXPECT_FALSE(result.rise.capture.slave_used);
  EXPECT_EQ(result.tau_x_slave, 80e-12);
  EXPECT_EQ(result.tau_used, 50e-12);
}

// Chain

TEST(Mtbf, ChainFactorForOneTwoAndThreeStages) {
  // The hand corner with the receiving cell's balance 100 ps before the clock and Q settling 60 ps
  // after its mid-rail crossing, so the stage before must settle by 10 - 0.1 + 0.06 = 9.96 ns.
  // Rising data, capture side there: t' = 4 + (9.96 - 5) = 8.96 ns, 4.01 ns past the anchor's
  // deepest point at 4.95 ns, so ln Delta = -46 - 1 ns/50 ps - 4.01 ns/80 ps = -116.125 (the master
  // alone gives -40 - 8.01 ns/50 ps = -200.2). The slope there is tau_x,s = 80 ps, so
  //   N = 2: ln factor = -116.125 - ln(80e-12) = -116.125 + 23.248994 = -92.876006
  //   N = 3: twice that, -185.752012
  // The window of the last stage is the single stage's, e^-116 + e^-117 at rising data.
  auto input = hand_corner();
  for (auto* edge : {&input.rise, &input.fall}) {
    edge->balance_offset = -100e-12;
    edge->q_lag = 60e-12;
  }
  auto clocking = hand_clocking();
  auto single = corner_result(input, clocking, {});
  EXPECT_EQ(single.chain_factor, 1);
  EXPECT_NEAR(single.window_rise, 5.726482e-51, 1e-6 * 5.726482e-51);

  clocking.stages = 2;
  auto pair = corner_result(input, clocking, {});
  EXPECT_NEAR(pair.rise.arrival, 9.96e-9, 1e-21);
  EXPECT_NEAR(pair.rise.log_arrival_offset, -116.125, 1e-9);
  EXPECT_EQ(pair.rise.tau_slope, 80e-12);
  EXPECT_NEAR(pair.rise.log_chain_factor, -92.876006, 1e-6);
  EXPECT_NEAR(pair.window_rise, single.window_rise, 1e-12 * single.window_rise);

  clocking.stages = 3;
  auto triple = corner_result(input, clocking, {});
  EXPECT_NEAR(triple.rise.log_chain_factor, -185.752012, 1e-6);
  // falling data needs the same arrival, since the setup time does not enter it
  EXPECT_NEAR(triple.fall.log_chain_factor, -185.752012, 1e-6);
  double rate = 1e8 * 1e7 * (triple.window_rise + triple.window_fall) * std::exp(-185.752012);
  EXPECT_NEAR(triple.failure_rate, rate, 1e-5 * rate);

  // a lag that puts the arrival later takes a smaller offset, by the slope
  input.rise.q_lag = 140e-12;
  clocking.stages = 2;
  EXPECT_NEAR(corner_result(input, clocking, {}).rise.log_chain_factor, -92.876006 - 80e-12 / 80e-12, 1e-6);
}

TEST(Mtbf, ReportedChainIsOneStage) {
  Clocking clocking;
  clocking.clock_hz = 1e8;
  clocking.duty_cycle = 0.5;
  clocking.data_transitions_per_second = 2e7;
  clocking.stages = 1;
  EXPECT_NO_THROW(refuse_unchecked_chain(clocking));
  clocking.stages = 2;
  EXPECT_THROW(refuse_unchecked_chain(clocking), MtbfError);
}

TEST(Mtbf, ChainOfLatchPairsIsRefused) {
  CornerInput input;
  input.corner = "tt";
  input.tau_ss_master = 50e-12;
  input.rise.capture.master = input.rise.miss.master = line(60e-12, 1e-20, 1e-9);
  input.fall = input.rise;
  auto clocking = hand_clocking();
  EXPECT_NO_THROW(corner_result(input, clocking, latch_pair(Edge::fall, Edge::rise)));
  clocking.stages = 2;
  EXPECT_THROW(corner_result(input, clocking, latch_pair(Edge::fall, Edge::rise)), MtbfError);
}

// Deadlines

TEST(Mtbf, LatchPairsInBothOrders) {
  // 200 MHz, t_su(B) = 80 ps. First latch closing on the falling edge: (1 - H) T - t_su, else H T - t_su.
  auto high_closing = kit::load_cell(kRoot / "cells", "sg13g2_dlhq_1");
  auto low_closing = kit::load_cell(kRoot / "cells", "sg13g2_dllrq_1");
  ASSERT_EQ(high_closing.clock_edge, Edge::fall);
  ASSERT_EQ(low_closing.clock_edge, Edge::rise);
  double period = 5e-9;
  auto deadline = [&](double duty, const kit::CellDescription& first, const kit::CellDescription& second) {
    return latch_pair_deadline(duty, period, first.clock_edge, second.clock_edge, 80e-12);
  };
  EXPECT_NEAR(deadline(0.3, high_closing, low_closing), 3.42e-9, 1e-21);
  EXPECT_NEAR(deadline(0.7, high_closing, low_closing), 1.42e-9, 1e-21);
  EXPECT_NEAR(deadline(0.3, low_closing, high_closing), 1.42e-9, 1e-21);
  EXPECT_NEAR(deadline(0.7, low_closing, high_closing), 3.42e-9, 1e-21);
  EXPECT_NEAR(deadline(0.6, high_closing, low_closing), 1.92e-9, 1e-21);
}

TEST(Mtbf, LatchPairCornerUsesItsOwnDeadline) {
  // 200 MHz, H = 0.3, first latch closing on the falling edge: 3.5 ns - 80 ps = 3.42 ns
  CornerInput input;
  input.corner = "tt";
  input.tau_ss_master = 50e-12;
  input.rise.capture.master = input.rise.miss.master = line(60e-12, 1e-20, 1e-9);
  input.rise.setup = 80e-12;
  input.fall = input.rise;
  Clocking clocking;
  clocking.clock_hz = 2e8;
  clocking.duty_cycle = 0.3;
  clocking.data_transitions_per_second = 2e7;
  auto result = corner_result(input, clocking, latch_pair(Edge::fall, Edge::rise));
  EXPECT_NEAR(result.resolution, 3.42e-9, 1e-21);
  EXPECT_NEAR(result.rise.capture.log_delta, std::log(1e-20) - 2.42e-9 / 60e-12, 1e-9);
  EXPECT_EQ(result.tau_used, 60e-12);
  EXPECT_EQ(result.tau_x_slave, 0);
}

TEST(Mtbf, SamePhaseLatchPairIsRefused) {
  EXPECT_THROW(latch_pair_deadline(0.5, 5e-9, Edge::fall, Edge::fall, 80e-12), MtbfError);
  EXPECT_THROW(latch_pair_deadline(0.5, 5e-9, Edge::rise, Edge::rise, 80e-12), MtbfError);
}

TEST(Mtbf, NonPositiveTimeIsRefused) {
  EXPECT_GT(flip_flop_deadline(1e-8, 0.999e-8), 0);
  EXPECT_THROW(flip_flop_deadline(1e-8, 1e-8), MtbfError);
  EXPECT_THROW(flip_flop_deadline(1e-8, 2e-8), MtbfError);
  EXPECT_THROW(flip_flop_deadline(1e-8, std::numeric_limits<double>::quiet_NaN()), MtbfError);

  EXPECT_GT(latch_pair_deadline(0.5, 4e-9, Edge::fall, Edge::rise, 1.999e-9), 0);
  EXPECT_THROW(latch_pair_deadline(0.5, 4e-9, Edge::fall, Edge::rise, 2e-9), MtbfError);
  EXPECT_THROW(latch_pair_deadline(0.5, 4e-9, Edge::rise, Edge::fall, 2.5e-9), MtbfError);

  auto input = hand_corner();
  input.fall.setup = 1e-8;
  try {
    corner_result(input, hand_clocking(), {});
    FAIL() << "a corner with no time to settle was accepted";
  } catch (const MtbfError& error) {
    EXPECT_NE(std::string(error.what()).find("corner tt, falling data"), std::string::npos) << error.what();
  }
}

// Clocking limits

TEST(Mtbf, ClockingJustPastEachLimitIsRefused) {
  auto input = hand_corner();
  auto refused = [&](Clocking clocking) { EXPECT_THROW(corner_result(input, clocking, {}), MtbfError); };
  auto accepted = [&](Clocking clocking) { EXPECT_NO_THROW(corner_result(input, clocking, {})); };

  auto clocking = hand_clocking();
  clocking.duty_cycle = 0;
  refused(clocking);
  clocking.duty_cycle = 1;
  refused(clocking);
  clocking.duty_cycle = 0.001;
  accepted(clocking);
  clocking.duty_cycle = 0.999;
  accepted(clocking);

  clocking = hand_clocking();
  clocking.data_transitions_per_second = 0;
  refused(clocking);
  clocking.data_transitions_per_second = -2e7;
  refused(clocking);
  clocking.data_transitions_per_second = std::numeric_limits<double>::infinity();
  refused(clocking);

  clocking = hand_clocking();
  clocking.clock_hz = 0;
  refused(clocking);
  clocking.clock_hz = std::numeric_limits<double>::quiet_NaN();
  refused(clocking);

  clocking = hand_clocking();
  clocking.stages = 0;
  refused(clocking);
  clocking.stages = 1;
  accepted(clocking);
}

// Hand calculation

TEST(Mtbf, SquareWaveMtbfByHand) {
  // 10 MHz square wave, R = 2e7 transitions per second, into the hand corner at 100 MHz, H = 0.5.
  //   T = 10 ns, h = 5 ns, anchor the 4 ns handoff (the last at or before h)
  //   tau_x,m = max(40, 40, 50) ps = 50 ps, tau_x,s = max(70, 70, 80) ps = 80 ps
  // Rising data, t_su = 50 ps:
  //   t = 9.95 ns > h, t' = 4 + (9.95 - 5) = 8.95 ns, 4 ns past the anchor's tcq_min of 4.95 ns
  //   capture: ln Delta = -46 - (5 - 4) ns/50 ps - 4 ns/80 ps = -46 - 20 - 50 = -116
  //   miss:    -47 - 20 - 50 = -117
  //   master alone: -40 - (9.95 - 1.95) ns/50 ps = -200, below both
  //   W_rise = e^-116 + e^-117 = 4.186394e-51 * 1.367879 = 5.726482e-51 s
  // Falling data, t_su = 90 ps:
  //   t = 9.91 ns, t' = 8.91 ns, 3.96 ns/80 ps = 49.5
  //   capture -115.5, miss -116.5
  //   W_fall = e^-115.5 * 1.367879 = 6.902197e-51 * 1.367879 = 9.441373e-51 s
  // Rate = F (R/2) (W_rise + W_fall) = 1e8 * 1e7 * 1.516786e-50 = 1.516786e-35 per s
  // MTBF = 1 / rate = 6.592890e34 s
  auto result = corner_result(hand_corner(), hand_clocking(), {});
  EXPECT_NEAR(result.resolution, 9.95e-9, 1e-21);
  EXPECT_NEAR(result.rise.capture.log_delta, -116, 1e-9);
  EXPECT_NEAR(result.rise.miss.log_delta, -117, 1e-9);
  EXPECT_NEAR(result.fall.capture.log_delta, -115.5, 1e-9);
  EXPECT_NEAR(result.fall.miss.log_delta, -116.5, 1e-9);
  EXPECT_NEAR(result.window_rise, 5.726482e-51, 1e-6 * 5.726482e-51);
  EXPECT_NEAR(result.window_fall, 9.441373e-51, 1e-6 * 9.441373e-51);
  EXPECT_NEAR(result.failure_rate, 1.516786e-35, 1e-6 * 1.516786e-35);
  EXPECT_NEAR(result.log_failure_rate, std::log(1.516786e-35), 1e-6);
  EXPECT_NEAR(result.mtbf, 6.592890e34, 1e-6 * 6.592890e34);
  EXPECT_EQ(result.chain_factor, 1);
}

TEST(Mtbf, SquareWaveFrequencyGivenAsRateDoublesTheMtbf) {
  // A 10 MHz square wave has R = 2e7. Given as 1e7, the MTBF comes out twice too long.
  auto clocking = hand_clocking();
  auto right = corner_result(hand_corner(), clocking, {});
  clocking.data_transitions_per_second = 1e7;
  auto hertz = corner_result(hand_corner(), clocking, {});
  EXPECT_DOUBLE_EQ(hertz.mtbf, 2 * right.mtbf);
}

TEST(Mtbf, TinyWindowsUnderflowWithoutNaN) {
  // At 1 Hz the slave has about 0.5 s at 80 ps, some 6e9 e-folds, and the second stage doubles that
  auto clocking = hand_clocking();
  clocking.clock_hz = 1;
  clocking.stages = 2;
  auto result = corner_result(hand_corner(), clocking, {});
  EXPECT_EQ(result.window_rise, 0);
  EXPECT_EQ(result.failure_rate, 0);
  EXPECT_TRUE(std::isinf(result.mtbf));
  EXPECT_TRUE(std::isfinite(result.log_failure_rate));
  EXPECT_LT(result.log_failure_rate, -1.2e10);
  EXPECT_FALSE(std::isnan(result.chain_factor));
}

// Setup time

namespace {

// Three by three, variables in the order the kit files do not use, so a swap shows. Rows are the
// clock slew (0.02, 0.1, 0.5 ns) and columns the data slew (0.02, 0.2, 1.0 ns).
const std::string kSmallLibrary = R"(library (circuitsettle_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (setup_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.02, 0.2, 1.0");
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (setup_3x3) {
          values ("-0.5, -0.5, -0.5", "-0.5, -0.5, -0.5", "-0.5, -0.5, -0.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_3x3) {
          values ("0.10, 0.16, 0.40", \
            "0.07, 0.12, 0.33", \
            "0.02, 0.05, 0.21");
        }
      }
    }
  }
}
)";

kit::CellDescription flip_flop() {
  kit::CellDescription cell;
  cell.cell = "sg13g2_dfrbp_1";
  cell.group = "ff";
  cell.clock_pin = "CLK";
  cell.clock_edge = Edge::rise;
  cell.data_pin = "D";
  return cell;
}

double small_lookup(double data_slew, double clock_slew, const std::string& text = kSmallLibrary) {
  return setup_time(text, "small.lib", flip_flop(), Edge::rise, data_slew, clock_slew);
}

void expect_refused(const std::string& text, const kit::CellDescription& cell, Edge edge, const std::string& words) {
  try {
    setup_time(text, "small.lib", cell, edge, 0.1e-9, 0.1e-9);
    FAIL() << "accepted a lookup that should fail with: " << words;
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

}  // namespace

TEST(SetupTime, OffTheGridInBothAxesAndInTheLastInterval) {
  // First cell, clock 0.06 ns (u = 0.5), data 0.065 ns (v = 0.25):
  //   0.375 * 0.10 + 0.375 * 0.07 + 0.125 * 0.16 + 0.125 * 0.12 = 0.09875 ns
  EXPECT_NEAR(small_lookup(0.065e-9, 0.06e-9), 0.09875e-9, 1e-21);
  // Last cell, clock 0.4 ns (u = 0.75), data 0.8 ns (v = 0.75):
  //   0.0625 * 0.12 + 0.1875 * 0.05 + 0.1875 * 0.33 + 0.5625 * 0.21 = 0.196875 ns
  EXPECT_NEAR(small_lookup(0.8e-9, 0.4e-9), 0.196875e-9, 1e-21);
  // Grid points come back as written, the far corner included
  EXPECT_EQ(small_lookup(0.2e-9, 0.02e-9), 0.16e-9);
  EXPECT_EQ(small_lookup(1.0e-9, 0.5e-9), 0.21e-9);
}

TEST(SetupTime, PointOutsideTheTableIsRefused) {
  EXPECT_THROW(small_lookup(1.001e-9, 0.1e-9), MtbfError);
  EXPECT_THROW(small_lookup(0.0199e-9, 0.1e-9), MtbfError);
  EXPECT_THROW(small_lookup(0.1e-9, 0.501e-9), MtbfError);
  EXPECT_THROW(small_lookup(0.1e-9, 0.0199e-9), MtbfError);
  EXPECT_THROW(small_lookup(0, 0.1e-9), MtbfError);
}

TEST(SetupTime, MissingCellPinGroupOrTableIsRefused) {
  auto cell = flip_flop();
  cell.cell = "sg13g2_nosuch_1";
  expect_refused(kSmallLibrary, cell, Edge::rise, "no cell sg13g2_nosuch_1");

  cell = flip_flop();
  cell.data_pin = "SCD";
  expect_refused(kSmallLibrary, cell, Edge::rise, "no pin SCD");

  cell = flip_flop();
  cell.clock_edge = Edge::fall;
  expect_refused(kSmallLibrary, cell, Edge::rise, "no setup_falling timing group against CLK");

  cell = flip_flop();
  cell.clock_pin = "GATE";
  expect_refused(kSmallLibrary, cell, Edge::rise, "no setup_rising timing group against GATE");

  expect_refused(kSmallLibrary, flip_flop(), Edge::fall, "no fall_constraint");

  expect_refused(replaced(kSmallLibrary, "lu_table_template (setup_3x3)", "lu_table_template (other_3x3)"),
                 flip_flop(), Edge::rise, "no lu_table_template setup_3x3");
}

TEST(SetupTime, GarbledFileIsRefused) {
  auto cell = flip_flop();
  expect_refused(kSmallLibrary.substr(0, kSmallLibrary.size() / 2), cell, Edge::rise, "truncated");
  expect_refused(replaced(kSmallLibrary, "0.07, 0.12", "0.07, 0.1x2"), cell, Edge::rise, "is not a number");
  expect_refused(replaced(kSmallLibrary, "0.07, 0.12, 0.33", "0.07, 0.12"), cell, Edge::rise, "row");
  expect_refused(replaced(kSmallLibrary, "\"1ns\"", "\"1nF\""), cell, Edge::rise, "time_unit");
  expect_refused(replaced(kSmallLibrary, "index_1 (\"0.02, 0.1, 0.5\")", "index_1 (\"0.02, 0.5, 0.1\")"), cell,
                 Edge::rise, "does not rise strictly");
  expect_refused(replaced(kSmallLibrary, "variable_1 : related_pin_transition", "variable_1 : input_net_transition"),
                 cell, Edge::rise, "not the two pin transitions");
  expect_refused("", cell, Edge::rise, "empty");
}

TEST(SetupTime, TimeUnitScalesTheTable) {
  // The same numbers in units of 100 ps are a tenth of the nanosecond values
  auto text = replaced(kSmallLibrary, "\"1ns\"", "\"100ps\"");
  EXPECT_NEAR(small_lookup(0.065e-10, 0.06e-10, text), 0.09875e-10, 1e-22);
}

TEST(SetupTime, RealLibraryFlipFlopRise) {
  // lib/circuitsettle_tt.lib, sg13g2_dfrbp_1 D setup_rising rise_constraint on its own index, data
  // slew on index_1 (0.0186 and 0.14304 ns around 0.0966 ns) and clock slew on index_2 (0.08082
  // and 0.14304 ns):
  //   (0.0186, 0.08082) 0.09561001    (0.0186, 0.14304) 0.08300924
  //   (0.14304, 0.08082) 0.1433262    (0.14304, 0.14304) 0.1305714
  //   u = (0.0966 - 0.0186)/(0.14304 - 0.0186) = 0.6268081
  //   v = (0.0966 - 0.08082)/(0.14304 - 0.08082) = 0.2536162
  //   (1-u)(1-v) 0.09561001 + u(1-v) 0.1433262 + (1-u)v 0.08300924 + uv 0.1305714 = 0.1222987 ns
  auto text = spice::read_text(kRoot / "lib/circuitsettle_tt.lib");
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dfrbp_1");
  double value = setup_time(text, "circuitsettle_tt.lib", cell, Edge::rise, 0.0966e-9, 0.0966e-9);
  EXPECT_NEAR(value, 0.1222987e-9, 1e-16);
}

TEST(SetupTime, RealLibraryLatchTakesItsClosingEdge) {
  // sg13g2_dlhq_1 closes on the falling edge of GATE, so its setup_falling fall_constraint is
  // read. Its first entry, at 0.0186 ns on both axes, is 0.046081 ns.
  auto text = spice::read_text(kRoot / "lib/circuitsettle_tt.lib");
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dlhq_1");
  EXPECT_EQ(setup_time(text, "circuitsettle_tt.lib", cell, Edge::fall, 0.0186e-9, 0.0186e-9), 0.046081e-9);
}
