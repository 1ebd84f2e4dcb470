#include "mtbf/calculator.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace circuitsettle::mtbf {

namespace {

std::string text(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

void check_positive(double value, const std::string& name, const std::string& where) {
  if (!(std::isfinite(value) && value > 0))
    throw MtbfError(where + ": " + name + " must be positive and finite, not " + text(value));
}

void check_finite(double value, const std::string& name, const std::string& where) {
  if (!std::isfinite(value)) throw MtbfError(where + ": " + name + " is not a finite number");
}

// ln(exp(x) + exp(y)) without leaving the logs
double log_sum(double x, double y) {
  double high = std::max(x, y), low = std::min(x, y);
  return high + std::log1p(std::exp(low - high));
}

void check_handoffs(const SideInput& side, const std::string& where) {
  if (side.handoffs.empty()) throw MtbfError(where + ": a flip-flop side needs at least one handoff line");
  for (std::size_t i = 0; i < side.handoffs.size(); ++i) {
    const auto& handoff = side.handoffs[i];
    std::string name = "handoff line at h = " + text(handoff.h);
    check_finite(handoff.h, "a handoff time", where);
    check_line(handoff.line, where + ", " + name);
    if (i > 0 && !(handoff.h > side.handoffs[i - 1].h))
      throw MtbfError(where + ": handoff times must rise strictly, but " + text(handoff.h) + " s follows " +
                      text(side.handoffs[i - 1].h) + " s");
  }
}

// A side's own errors come out with the corner, edge and side in front
template <typename Step>
auto with_place(const std::string& place, Step step) {
  try {
    return step();
  } catch (const MtbfError& error) {
    throw MtbfError(place + ": " + error.what());
  }
}

EdgeResult edge_result(const EdgeInput& edge, const CornerInput& input, const Clocking& clocking,
                       const Synchroniser& synchroniser, const std::string& place) {
  double period = 1 / clocking.clock_hz;
  double clock_return = clocking.duty_cycle * period;

  EdgeResult result;
  result.deadline = with_place(place, [&] {
    return synchroniser.latch_pair ? latch_pair_deadline(clocking.duty_cycle, period, synchroniser.first_closes,
                                                         synchroniser.second_closes, edge.setup)
                                   : flip_flop_deadline(period, edge.setup);
  });

  auto side = [&](const SideInput& input_side, const std::string& name) {
    return with_place(place + ", " + name + " side", [&] {
      return synchroniser.latch_pair
                 ? latch_side(input_side, input.tau_ss_master, result.deadline)
                 : flip_flop_side(input_side, input.tau_ss_master, input.tau_ss_slave, result.deadline, clock_return);
    });
  };
  result.capture = side(edge.capture, "capture");
  result.miss = side(edge.miss, "miss");
  result.log_window = log_window(result.capture, result.miss);
  result.window = std::exp(result.log_window);

  // Chain factor
  // A further stage fails only where the stage before it lands its Q on this stage's balance
  // within this stage's window. Only the capture side makes that edge, and its offsets that do so
  // span the window divided by the slope of the settling there.
  if (clocking.stages > 1) {
    with_place(place, [&] {
      check_finite(edge.balance_offset, "the balance offset", "chain");
      check_finite(edge.q_lag, "the lag of Q", "chain");
      result.arrival = period + edge.balance_offset + edge.q_lag;
      check_positive(result.arrival, "the arrival time", "chain");
      return 0;
    });
    auto arrival = with_place(place + ", capture side", [&] {
      return flip_flop_side(edge.capture, input.tau_ss_master, input.tau_ss_slave, result.arrival, clock_return);
    });
    result.log_arrival_offset = arrival.log_delta;
    result.tau_slope = arrival.slave_used ? arrival.tau_x_slave : arrival.tau_x_master;
    result.log_chain_factor = (clocking.stages - 1) * (arrival.log_delta - std::log(result.tau_slope));
  }
  result.chain_factor = std::exp(result.log_chain_factor);
  return result;
}

double tau_used(const EdgeResult& edge) {
  double used = std::max(edge.capture.tau_x_master, edge.miss.tau_x_master);
  if (edge.capture.slave_used) used = std::max({used, edge.capture.tau_x_slave, edge.miss.tau_x_slave});
  return used;
}

}  // namespace

void check_line(const Line& line, const std::string& where) {
  check_finite(line.a, "a", where);
  check_finite(line.tcq_min, "tcq_min", where);
  check_positive(line.tau, "tau", where);
  check_positive(line.tau_deep, "tau_deep", where);
  check_positive(line.delta_min, "delta_min", where);
}

double extrapolation_tau(const Line& line, double tau_ss) {
  check_line(line, "settling line");
  check_positive(tau_ss, "tau_ss", "settling line");
  return std::max({line.tau, line.tau_deep, tau_ss});
}

double ln_offset(const Line& line, double tau_x, double deadline) {
  check_line(line, "settling line");
  check_positive(tau_x, "tau_x", "settling line");
  check_finite(deadline, "the deadline", "settling line");
  if (deadline <= line.tcq_min) return (line.a - deadline) / line.tau;
  return std::log(line.delta_min) - (deadline - line.tcq_min) / tau_x;
}

SideResult flip_flop_side(const SideInput& side, double tau_ss_master, double tau_ss_slave, double deadline,
                          double clock_return) {
  check_line(side.master, "master line");
  check_handoffs(side, "flip-flop");
  check_positive(tau_ss_master, "tau_ss of the master", "flip-flop");
  check_positive(tau_ss_slave, "tau_ss of the slave", "flip-flop");
  check_finite(deadline, "the deadline", "flip-flop");
  check_positive(clock_return, "the clock's return h", "flip-flop");

  // Anchor: the last handoff at or before h, else the first
  std::size_t anchor = 0;
  for (std::size_t i = 0; i < side.handoffs.size(); ++i)
    if (side.handoffs[i].h <= clock_return) anchor = i;
  const HandoffLine& handoff = side.handoffs[anchor];

  SideResult result;
  if (!(side.tau_between >= 0) || !std::isfinite(side.tau_between))
    throw MtbfError("flip-flop: the master's tau between the handoffs must not be negative");
  result.tau_x_master = std::max(extrapolation_tau(side.master, tau_ss_master), side.tau_between);
  result.tau_x_slave = extrapolation_tau(handoff.line, tau_ss_slave);
  result.log_delta = ln_offset(side.master, result.tau_x_master, deadline);

  if (deadline > clock_return) {
    double slave_time = handoff.h + (deadline - clock_return);
    // With h before the anchor's handoff the master has had less time than the anchor line
    // assumes. We add that time back at the smaller fitted slope, which gives the larger offset.
    double master_tau =
        clock_return >= handoff.h ? result.tau_x_master : std::min(side.master.tau, side.master.tau_deep);
    double log_slave =
        ln_offset(handoff.line, result.tau_x_slave, slave_time) - (clock_return - handoff.h) / master_tau;
    result.log_delta = std::max(result.log_delta, log_slave);
    result.slave_used = true;
  }
  result.delta = std::exp(result.log_delta);
  return result;
}

SideResult latch_side(const SideInput& side, double tau_ss, double deadline) {
  if (!side.handoffs.empty()) throw MtbfError("latch: a latch has one loop and takes no handoff lines");
  SideResult result;
  result.tau_x_master = extrapolation_tau(side.master, tau_ss);
  result.log_delta = ln_offset(side.master, result.tau_x_master, deadline);
  result.delta = std::exp(result.log_delta);
  return result;
}

double log_window(const SideResult& capture, const SideResult& miss) {
  return log_sum(capture.log_delta, miss.log_delta);
}

double flip_flop_deadline(double clock_period, double setup) {
  check_positive(clock_period, "the clock period", "flip-flop deadline");
  check_finite(setup, "the setup time", "flip-flop deadline");
  double deadline = clock_period - setup;
  if (!(deadline > 0))
    throw MtbfError("flip-flop deadline: T_clk " + text(clock_period) + " s less the setup time " + text(setup) +
                    " s leaves no time to settle (" + text(deadline) + " s)");
  return deadline;
}

double latch_pair_deadline(double duty_cycle, double clock_period, kit::Edge first_closes, kit::Edge second_closes,
                           double setup) {
  std::string where = "latch pair deadline";
  if (!(duty_cycle > 0 && duty_cycle < 1))
    throw MtbfError(where + ": the duty cycle must lie strictly between 0 and 1, not " + text(duty_cycle));
  check_positive(clock_period, "the clock period", where);
  check_finite(setup, "the setup time", where);
  if (first_closes == second_closes)
    throw MtbfError(where + ": both latches close on the " + kit::edge_name(first_closes) +
                    " clock edge, and only a pair on opposite phases is a synchroniser");

  double share = first_closes == kit::Edge::fall ? 1 - duty_cycle : duty_cycle;
  double deadline = share * clock_period - setup;
  if (!(deadline > 0))
    throw MtbfError(where + ": the first latch closes on the " + kit::edge_name(first_closes) + " edge and has " +
                    text(share * clock_period) + " s until the second closes, which its setup time " + text(setup) +
                    " s uses up (" + text(deadline) + " s left)");
  return deadline;
}

void check_clocking(const Clocking& clocking) {
  check_positive(clocking.clock_hz, "the clock frequency", "clocking");
  check_positive(clocking.data_transitions_per_second, "the data transitions per second", "clocking");
  if (!(clocking.duty_cycle > 0 && clocking.duty_cycle < 1))
    throw MtbfError("clocking: the duty cycle must lie strictly between 0 and 1, not " + text(clocking.duty_cycle));
  if (clocking.stages < 1)
    throw MtbfError("clocking: a synchroniser has at least one stage, not " + std::to_string(clocking.stages));
}

CornerResult corner_result(const CornerInput& input, const Clocking& clocking, const Synchroniser& synchroniser) {
  std::string place = "corner " + input.corner;
  with_place(place, [&] {
    check_clocking(clocking);
    check_positive(input.tau_ss_master, "tau_ss_master", "small-signal tau");
    if (!synchroniser.latch_pair) check_positive(input.tau_ss_slave, "tau_ss_slave", "small-signal tau");
    // Further latch stages would each have a deadline of their own, which the chain does not model
    if (synchroniser.latch_pair && clocking.stages != 1)
      throw MtbfError("a latch pair is one stage, and chains are for flip-flops only");
  });

  CornerResult result;
  result.corner = input.corner;
  result.rise = edge_result(input.rise, input, clocking, synchroniser, place + ", rising data");
  result.fall = edge_result(input.fall, input, clocking, synchroniser, place + ", falling data");

  result.resolution = result.rise.deadline;
  for (const EdgeResult* edge : {&result.rise, &result.fall})
    for (const SideResult* side : {&edge->capture, &edge->miss}) {
      result.tau_x_master = std::max(result.tau_x_master, side->tau_x_master);
      result.tau_x_slave = std::max(result.tau_x_slave, side->tau_x_slave);
    }
  result.tau_used = std::max(tau_used(result.rise), tau_used(result.fall));
  result.window_rise = result.rise.window;
  result.window_fall = result.fall.window;
  result.chain_factor = result.rise.chain_factor;

  // Rate
  double events = clocking.clock_hz * (clocking.data_transitions_per_second / 2);
  double log_rise = result.rise.log_window + result.rise.log_chain_factor;
  double log_fall = result.fall.log_window + result.fall.log_chain_factor;
  result.failure_rate = events * (std::exp(log_rise) + std::exp(log_fall));
  result.log_failure_rate = std::log(events) + log_sum(log_rise, log_fall);
  result.mtbf = 1 / result.failure_rate;
  return result;
}

std::size_t worst_corner(const std::vector<CornerResult>& results, const std::vector<std::string>& order) {
  if (results.empty()) throw MtbfError("worst corner: no corner results");
  std::vector<std::size_t> rank;
  for (std::size_t i = 0; i < results.size(); ++i) {
    auto found = std::find(order.begin(), order.end(), results[i].corner);
    if (found == order.end()) throw MtbfError("worst corner: corner " + results[i].corner + " is not in the corner order");
    for (std::size_t j = 0; j < i; ++j)
      if (results[j].corner == results[i].corner)
        throw MtbfError("worst corner: corner " + results[i].corner + " has two results");
    rank.push_back(static_cast<std::size_t>(found - order.begin()));
  }

  std::size_t worst = 0;
  for (std::size_t i = 1; i < results.size(); ++i) {
    const auto& candidate = results[i];
    const auto& current = results[worst];
    bool worse = candidate.tau_used > current.tau_used ||
                 (candidate.tau_used == current.tau_used &&
                  (candidate.log_failure_rate > current.log_failure_rate ||
                   (candidate.log_failure_rate == current.log_failure_rate && rank[i] < rank[worst])));
    if (worse) worst = i;
  }
  return worst;
}

}  // namespace circuitsettle::mtbf
