#include "smallsig/loop.h"

#include "spice/deck_template.h"
#include "spice/output.h"

#include <cmath>
#include <limits>
#include <set>

namespace circuitsettle::smallsig {

namespace fs = std::filesystem;

Network loop_network(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit, const balance::BalancePoint& point,
                     double load, const StampMaker& stamp) {
  if (point.cell != cell.cell) throw balance::BalanceError("the balance point of " + point.cell + " was given for " + cell.cell);
  if (point.devices.size() != subcircuit.devices.size())
    throw balance::BalanceError(point.cell + " " + balance::loop_name(point.loop) + ": the balance point holds " +
                       std::to_string(point.devices.size()) + " transistors where the netlist has " +
                       std::to_string(subcircuit.devices.size()));
  Network network;
  network.nets = balance::kept_nets(cell, subcircuit);
  for (const auto& device : point.devices) network.devices.push_back(stamp(device));
  network.grounded[cell.output_pin] = load;
  return network;
}

double loop_transconductance(const Network& network, const std::vector<std::string>& loop_nets) {
  std::set<std::string> loop;
  for (const auto& net : loop_nets) loop.insert(spice::lower(net));
  double sum = 0;
  int gated = 0;
  for (const auto& device : network.devices)
    if (loop.count(spice::lower(device.nodes[gate]))) {
      sum += device.gm;
      ++gated;
    }
  if (gated == 0) throw NetworkError("no transistor has its gate on a loop net");
  return sum;
}

double next_rate(const Growth& growth) {
  double growing = growth.rate;
  bool skipped = false;
  double next = -std::numeric_limits<double>::infinity();
  for (const auto& value : growth.eigenvalues) {
    if (!skipped && value.real() == growing && value.imag() == 0) {
      skipped = true;
      continue;
    }
    next = std::max(next, value.real());
  }
  if (!skipped || !std::isfinite(next)) throw NetworkError("the network has no eigenvalue beside the growing one");
  return next;
}

MethodEstimate estimate_method(Method method, const Network& network, const balance::LoopHold& hold, double kit_loop_gm) {
  MethodEstimate estimate;
  estimate.method = method;
  auto result = growth(assemble(network), hold.storage_node);
  estimate.tau = result.tau;
  estimate.next_rate = next_rate(result);
  if (method != Method::kit) {
    if (!(kit_loop_gm > 0)) throw NetworkError("the kit's loop transconductance is not positive");
    estimate.loop_gm_error = loop_transconductance(network, hold.loop_nets) / kit_loop_gm - 1;
  }
  return estimate;
}

device::FitRegion method_region(Method method) {
  if (method == Method::linearised_strong || method == Method::charge_sheet_strong) return device::FitRegion::strong;
  if (method == Method::linearised_balance || method == Method::charge_sheet_balance) return device::FitRegion::balance;
  throw NetworkError("the kit method has no fit region");
}

psp::CurrentPath method_path(Method method) {
  if (method == Method::linearised_strong || method == Method::linearised_balance) return psp::CurrentPath::linearised;
  if (method == Method::charge_sheet_strong || method == Method::charge_sheet_balance) return psp::CurrentPath::charge_sheet;
  throw NetworkError("the kit method has no current path");
}

StampMaker fitted_stamps(const std::vector<device::StoredDevice>& fits, Method method) {
  auto region = method_region(method);
  auto path = method_path(method);
  return [&fits, region, path](const balance::DeviceAtBalance& device) {
    auto id = device::size_id(device.model, device.parameters, device.name);
    return fitted_stamp(device, device::fitted_device(fits, id, region, path));
  };
}

LoopEstimate estimate_loop(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit,
                           const balance::BalancePoint& point, double load, const std::vector<device::StoredDevice>& fits) {
  LoopEstimate estimate;
  estimate.loop = point.loop;
  estimate.balance = point.balance;
  estimate.devices = static_cast<int>(point.devices.size());

  auto kit_network = loop_network(cell, subcircuit, point, load, kit_stamp);
  estimate.nets = static_cast<int>(kit_network.nets.size());
  double kit_loop_gm = loop_transconductance(kit_network, point.hold.loop_nets);
  estimate.methods[0] = estimate_method(Method::kit, kit_network, point.hold, kit_loop_gm);

  // A fitted method may fail where its fit did, and the others still count
  for (std::size_t k = 1; k < kMethods; ++k) {
    Method method = methods()[k];
    auto& result = estimate.methods[k];
    try {
      result = estimate_method(method, loop_network(cell, subcircuit, point, load, fitted_stamps(fits, method)),
                               point.hold, kit_loop_gm);
    } catch (const std::runtime_error& error) {
      result = MethodEstimate{};
      result.method = method;
      result.missing = error.what();
    }
  }
  return estimate;
}

double gate_capacitance_error(const DeviceStamp& fitted, const balance::DeviceAtBalance& kit) {
  double kit_gate = kit.op.cgg + kit.op.cgsol + kit.op.cgdol;
  if (!(kit_gate > 0)) throw NetworkError(kit.name + ": the kit's gate capacitance is not positive");
  double fitted_gate = fitted.charge[gate][gate] + fitted.gate_source + fitted.gate_drain;
  return (fitted_gate - kit_gate) / kit_gate;
}

LinearCheck linear_check(const kit::CellDescription& cell, const spice::Subcircuit& subcircuit, const balance::BalancePoint& point,
                         double load, const std::vector<device::StoredDevice>& fits, Method method,
                         const std::string& gate_device, const kit::Corner& corner, const std::string& stamp,
                         const spice::Runner& runner, const std::string& template_text, const fs::path& run_dir) {
  LinearCheck check;
  check.method = method;
  auto stamps = fitted_stamps(fits, method);
  auto network = loop_network(cell, subcircuit, point, load, stamps);
  auto mode = growth(assemble(network), point.hold.storage_node);
  check.tau_ss = mode.tau;

  auto plan = kick_plan(network, mode, point.hold.storage_node, corner, stamp);
  plan.title += " " + cell.cell + " " + corner.name + " " + balance::loop_name(point.loop) + " " + method_name(method);
  auto result = runner.run(render_linear_kick(plan, template_text), run_dir);
  auto samples = read_kick(spice::parse_output(result.output, run_dir.string()), run_dir.string());
  auto fitted = fit_kick_growth(samples.time, samples.departure);
  check.tau_kick = fitted.tau;
  check.points = fitted.points;
  check.error = compare_kick(fitted.tau, mode.tau).error;

  const balance::DeviceAtBalance* chosen = nullptr;
  for (const auto& device : point.devices)
    if (spice::lower(device.name) == spice::lower(gate_device)) chosen = &device;
  if (!chosen) throw balance::BalanceError(cell.cell + " has no transistor " + gate_device);
  check.gate_capacitance_error = gate_capacitance_error(stamps(*chosen), *chosen);
  return check;
}

std::string render_kick_deck(const balance::BalancePlan& plan, const TransistorKick& kick, const std::string& template_text) {
  auto fields = balance::deck_fields(plan, balance::BalanceDeck::op);
  fields.erase("net_values");
  fields.erase("devices");
  fields["title"] = plan.title + " kick";

  std::ostringstream initial;
  auto kept = balance::kept_nets(plan.cell, plan.subcircuit);
  for (const auto& net : kept) {
    auto found = kick.start.find(net);
    if (found == kick.start.end()) throw balance::BalanceError(plan.title + ": the kick gives no start for kept net " + net);
    initial << ".ic v(" << balance::net_node(plan, net) << ")=" << spice::exact(found->second) << "\n";
  }
  if (kick.start.size() != kept.size()) throw balance::BalanceError(plan.title + ": the kick starts a net that is not kept");
  if (!(kick.stop_departure > 0) || !(kick.step > 0) || !(kick.stop > kick.step))
    throw balance::BalanceError(plan.title + ": the kick needs a positive stop departure, step and stop time");

  std::string initial_lines = initial.str();
  initial_lines.pop_back();
  fields["initial"] = initial_lines;
  fields["balance"] = spice::exact(kick.balance);
  fields["stop_high"] = spice::exact(kick.balance + kick.stop_departure);
  fields["stop_low"] = spice::exact(kick.balance - kick.stop_departure);
  fields["step"] = spice::exact(kick.step);
  fields["tstop"] = spice::exact(kick.stop);
  return spice::expand_template(template_text, fields, "balance_kick.sp");
}

KickResult transistor_kick(const balance::BalancePlan& plan, const balance::BalancePoint& point, const spice::Runner& runner,
                           const std::string& template_text, const fs::path& run_dir) {
  auto network = loop_network(plan.cell, plan.subcircuit, point, plan.load, kit_stamp);
  auto mode = growth(assemble(network), plan.hold.storage_node);

  TransistorKick kick;
  kick.balance = point.balance;
  kick.stop_departure = kKickStopDeparture;
  kick.step = kKickStep;
  kick.stop = kKickStop;
  for (std::size_t k = 0; k < network.nets.size(); ++k) {
    const auto& net = network.nets[k];
    auto voltage = point.nets.find(net);
    if (voltage == point.nets.end()) throw balance::BalanceError(plan.title + ": the balance point has no voltage on " + net);
    kick.start[net] = voltage->second + kKickSize * mode.mode(static_cast<Eigen::Index>(k));
  }

  auto result = runner.run(render_kick_deck(plan, kick, template_text), run_dir);
  auto samples = read_kick(spice::parse_output(result.output, run_dir.string()), run_dir.string());
  auto fitted = fit_kick_growth(samples.time, samples.departure);

  KickResult kicked;
  kicked.tau_ss = mode.tau;
  kicked.tau_kick = fitted.tau;
  kicked.error = compare_kick(fitted.tau, mode.tau).error;
  kicked.points = fitted.points;
  kicked.cpu_seconds = result.cpu_seconds;
  return kicked;
}

}  // namespace circuitsettle::smallsig
