#pragma once

#include "device/psp_fit.h"
#include "balance/balance_run.h"
#include "smallsig/estimate.h"
#include "smallsig/linear_kick.h"
#include "smallsig/network.h"

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

namespace circuitsettle::smallsig {

// The stamp of one transistor by one method
using StampMaker = std::function<DeviceStamp(const balance::DeviceAtBalance&)>;

// Every transistor of the balance point by one method, over the cell's kept nets, with the load on
// the output pin
Network loop_network(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit, const balance::BalancePoint& point,
                     double load, const StampMaker& stamp);

// Sum of gm over the transistors whose gate is one of the loop nets
double loop_transconductance(const Network& network, const std::vector<std::string>& loop_nets);

// Real part of the largest eigenvalue other than the growing one, 1/s
double next_rate(const Growth& growth);

// tau_ss of one method, and the loop transconductance against the kit's
MethodEstimate estimate_method(Method method, const Network& network, const balance::LoopHold& hold, double kit_loop_gm);

// A fitted method's region and current path
device::FitRegion method_region(Method method);
psp::CurrentPath method_path(Method method);

// Every transistor of the balance point as one fitted method gives it, found by its size
StampMaker fitted_stamps(const std::vector<device::StoredDevice>& fits, Method method);

// tau_ss of every method for one loop. A fitted method that gives none is kept with the reason.
LoopEstimate estimate_loop(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit,
                           const balance::BalancePoint& point, double load, const std::vector<device::StoredDevice>& fits);

// The fitted small-signal devices as a linear ngspice netlist, kicked along the C++ mode
struct LinearCheck {
  Method method = Method::kit;
  double tau_ss = 0;    // s, C++ eigenvalue
  double tau_kick = 0;  // s, growth of the linear netlist in ngspice
  double error = 0;
  int points = 0;
  double gate_capacitance_error = 0;  // (fit - kit) / kit of one transistor's gate capacitance
};

// Fitted gate capacitance, intrinsic dQg/dVg plus both overlaps, against the kit's cgg + cgsol + cgdol
double gate_capacitance_error(const DeviceStamp& fitted, const balance::DeviceAtBalance& kit);

LinearCheck linear_check(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit, const balance::BalancePoint& point,
                         double load, const std::vector<device::StoredDevice>& fits, Method method,
                         const std::string& gate_device, const kit::Corner& corner, const std::string& stamp,
                         const spice::Runner& runner, const std::string& template_text,
                         const std::filesystem::path& run_dir);

// A kick from the balance point at transistor level: every kept net starts at its balance voltage
// plus a small step along the growing mode, and the run stops once the storage node has left its
// balance by stop_departure either way
struct TransistorKick {
  std::map<std::string, double> start;  // kept net, V
  double balance = 0;                   // storage node, V
  double stop_departure = 0;            // V
  double step = 0, stop = 0;            // step ceiling and stop time, s
};

// decks/balance_kick.sp
std::string render_kick_deck(const balance::BalancePlan& plan, const TransistorKick& kick, const std::string& template_text);

// The transistor-level kick: 1 uV along the kit's growing mode, a step ceiling of 1 ps and a stop
// once the storage node is 20 mV off its balance. Neither depends on tau_ss, so a wrong tau_ss
// cannot shorten or coarsen the run that checks it.
constexpr double kKickStopDeparture = 2e-2;  // V
constexpr double kKickStep = 1e-12;          // s
constexpr double kKickStop = 10e-9;          // s

struct KickResult {
  double tau_ss = 0;    // s, kit operating point
  double tau_kick = 0;  // s, growth of the transient
  double error = 0;     // |tau_kick - tau_ss| / tau_ss
  int points = 0;       // samples in the fit window
  double cpu_seconds = 0;
};

KickResult transistor_kick(const balance::BalancePlan& plan, const balance::BalancePoint& point, const spice::Runner& runner,
                           const std::string& template_text, const std::filesystem::path& run_dir);

}  // namespace circuitsettle::smallsig
