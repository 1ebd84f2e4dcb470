#pragma once

#include "kit/corners.h"
#include "smallsig/network.h"
#include "spice/output.h"

#include <Eigen/Dense>

#include <string>
#include <vector>

namespace circuitsettle::smallsig {

// Element lines of a network as a linear ngspice netlist on the cell's own net names, nodes at AC
// ground written as 0. ngspice does the nodal assembly from them: G elements for gm, gds and gmb,
// capacitors for the reciprocal part of each intrinsic matrix and B sources with ddt() for the rest,
// the overlap and junction capacitors, and the grounded capacitances.
std::vector<std::string> linear_elements(const Network& network);

// The kick starts 1 uV out along the growing mode and runs until it should be well past the fit
// window, with the time step held to a fraction of tau
constexpr double kKickSize = 1e-6;        // V at the storage node
constexpr double kKickStopTaus = 12;      // 1 uV grows past 1e-2 V after 9.2 tau
constexpr double kKickStepsPerTau = 100;  // step ceiling tau / 100

struct KickPlan {
  std::string title, stamp;
  kit::Corner corner;
  std::vector<std::string> elements;
  std::vector<std::string> nets;
  Eigen::VectorXd start;  // V on every kept net
  std::string storage_node;
  double stop = 0, max_step = 0;  // s
};

KickPlan kick_plan(const Network& network, const Growth& growth, const std::string& storage_node,
                   const kit::Corner& corner, const std::string& stamp);

// decks/linear_kick.sp
std::string render_linear_kick(const KickPlan& plan, const std::string& template_text);

struct KickSamples {
  std::vector<double> time;       // s
  std::vector<double> departure;  // V, storage node off its balance
};

// A point with an error, a missing value, a count that does not match or a truncated output throws
KickSamples read_kick(const spice::DeckOutput& output, const std::string& source_name);

// Least-squares fit of ln|departure| against time over the samples inside the window
constexpr double kWindowLow = 1e-5;   // V
constexpr double kWindowHigh = 1e-2;  // V
constexpr int kLeastWindowPoints = 5;

struct KickGrowth {
  double tau = 0;  // s
  int points = 0;
};

// Fewer than kLeastWindowPoints in the window, a departure that never reaches kWindowHigh, a sign
// change between the first and last window sample, a kick that does not grow, times out of order
// and non-finite input throw
KickGrowth fit_kick_growth(const std::vector<double>& time, const std::vector<double>& departure);

// The kick's tau against the small-signal one
constexpr double kKickAgreement = 0.03;

struct KickCheck {
  double error = 0;  // |tau_kick - tau_ss| / tau_ss
  bool agrees = false;
};

KickCheck compare_kick(double tau_kick, double tau_ss);

}  // namespace circuitsettle::smallsig
