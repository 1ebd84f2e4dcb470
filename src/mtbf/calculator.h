#pragma once

#include "kit/cells.h"

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::mtbf {

struct MtbfError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One side of a settling line, tcq(Delta) = a - tau ln(Delta) down to (delta_min, tcq_min), times
// from the reference clock edge
struct Line {
  double a = 0, tau = 0, tau_deep = 0;
  double delta_min = 0, tcq_min = 0;
};

// The slave's line of one side after the clock returned h after the reference edge
struct HandoffLine {
  double h = 0;
  Line line;
};

struct SideInput {
  Line master;                        // the offset sweep's line (a latch's only loop)
  std::vector<HandoffLine> handoffs;  // a flip-flop's handoff times, ascending; empty for a latch
  // The master's tau between the two handoffs, from how much earlier the later one settles; zero
  // where it was not measured
  double tau_between = 0;
};

struct EdgeInput {
  SideInput capture, miss;
  double setup = 0;  // t_su of this data edge at the receiving cell, s
  // For a chain: the receiving cell's balance offset (data before the clock is negative), and how
  // long Q takes from its last 50 % crossing to settling on the capture side
  double balance_offset = 0;
  double q_lag = 0;
};

struct CornerInput {
  std::string corner;
  double tau_ss_master = 0;  // the latch's loop for a latch
  double tau_ss_slave = 0;   // zero for a latch
  EdgeInput rise, fall;
};

struct Clocking {
  double clock_hz = 0;
  double duty_cycle = 0;                   // H, the share of the period after the active edge
  double data_transitions_per_second = 0;  // R; a square wave of f hertz has R = 2f
  int stages = 1;
};

// A chain of flip-flops, or a latch pair whose first latch closes on first_closes
struct Synchroniser {
  bool latch_pair = false;
  kit::Edge first_closes = kit::Edge::fall;
  kit::Edge second_closes = kit::Edge::rise;
};

struct SideResult {
  double log_delta = 0;  // ln of the offsets on this side still unsettled at the deadline
  double delta = 0;      // s, zero where it underflows
  double tau_x_master = 0;
  double tau_x_slave = 0;  // the anchor's; zero for a latch
  bool slave_used = false;  // the deadline lies after the clock returned
};

struct EdgeResult {
  double deadline = 0;
  SideResult capture, miss;
  double log_window = 0, window = 0;
  // A chain: the time after its own edge at which a cell's Q must cross mid-rail to land on the next
  // cell's balance, T_clk + delta0 + the lag of Q, the capture side's offset there and the slope at
  // which the settling moves through it
  double arrival = 0;
  double log_arrival_offset = 0;
  double tau_slope = 0;
  double log_chain_factor = 0, chain_factor = 1;
};

struct CornerResult {
  std::string corner;
  double resolution = 0;                     // deadline of the rising data edge, s
  double tau_x_master = 0, tau_x_slave = 0;  // largest over edges and sides
  double window_rise = 0, window_fall = 0;   // first stage's window, s
  double chain_factor = 1;                   // the rising edge's product over further stages
  double failure_rate = 0;                   // per second
  double log_failure_rate = 0;               // kept where the rate underflows to zero
  double mtbf = 0;                           // s
  double tau_used = 0;                       // largest tau_x the calculation used
  EdgeResult rise, fall;
};

// Refuses a tau or tau_deep that is not positive, delta_min <= 0, or a value that is not finite
void check_line(const Line& line, const std::string& where);

// The largest of the line's fitted and deep slopes and the small-signal tau of its loop
double extrapolation_tau(const Line& line, double tau_ss);

// ln Delta still unsettled at the deadline: the fitted line down to its deepest point, beyond it
// tau_x from that point
double ln_offset(const Line& line, double tau_x, double deadline);

// clock_return is h = H T_clk. Handoffs must rise strictly.
SideResult flip_flop_side(const SideInput& side, double tau_ss_master, double tau_ss_slave, double deadline,
                          double clock_return);
SideResult latch_side(const SideInput& side, double tau_ss, double deadline);

// ln(Delta_capture + Delta_miss)
double log_window(const SideResult& capture, const SideResult& miss);

// Both refuse a deadline that is not positive, and the latch pair refuses two latches of one phase
double flip_flop_deadline(double clock_period, double setup);
double latch_pair_deadline(double duty_cycle, double clock_period, kit::Edge first_closes, kit::Edge second_closes,
                           double setup);

void check_clocking(const Clocking& clocking);

CornerResult corner_result(const CornerInput& input, const Clocking& clocking, const Synchroniser& synchroniser);

// Index of the corner with the largest tau_used. An exact tie goes to the larger failure rate and
// then to the corner that comes first in order.
std::size_t worst_corner(const std::vector<CornerResult>& results, const std::vector<std::string>& order);

}  // namespace circuitsettle::mtbf
