#include "device/balance_bias.h"

#include "device/fit.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <set>

namespace circuitsettle::device {

namespace {

// Grid voltages carry about 1e-16 V of rounding, so a point on the window's edge counts as inside
constexpr double kEdgeSlack = 1e-9;  // V

bool within(double a, double b) { return std::fabs(a - b) <= kWindowHalfWidth + kEdgeSlack; }

}  // namespace

Magnitudes conducting_frame(Channel channel, double vg, double vd, double vs, double vb) {
  double sign = channel == Channel::n ? 1 : -1;
  double source = sign * vd < sign * vs ? vd : vs;
  double drain = source == vd ? vs : vd;
  return {sign * (vg - source), sign * (drain - source), sign * (source - vb)};
}

BalanceBias balance_bias(const balance::DeviceAtBalance& device, const std::string& cell, balance::Loop loop,
                         const std::vector<std::string>& loop_nets) {
  std::string where = cell + " " + balance::loop_name(loop) + " " + device.name;
  BalanceBias bias;
  bias.cell = cell;
  bias.loop = balance::loop_name(loop);
  bias.name = device.name;
  if (device.model == "sg13_lv_nmos") bias.channel = Channel::n;
  else if (device.model == "sg13_lv_pmos") bias.channel = Channel::p;
  else throw DeviceError(where + ": model " + device.model + " is not sg13_lv_nmos or sg13_lv_pmos");

  bias.vg = device.vg;
  bias.vd = device.vd;
  bias.vs = device.vs;
  bias.vb = device.vb;
  bias.magnitudes = conducting_frame(bias.channel, device.vg, device.vd, device.vs, device.vb);
  bias.id = bias.channel == Channel::n ? device.ids : -device.ids;
  bias.gm = device.gm;
  bias.gds = device.gds;
  if (loop_nets.size() != 2) throw DeviceError(where + ": the loop has " + std::to_string(loop_nets.size()) + " nets, not two");
  for (const auto& net : loop_nets) bias.loop_gate = bias.loop_gate || spice::lower(net) == spice::lower(device.gate);
  for (double value : {bias.vg, bias.vd, bias.vs, bias.vb, bias.id, bias.gm, bias.gds})
    if (!std::isfinite(value)) throw DeviceError(where + ": a balance value is not a finite number");
  return bias;
}

std::vector<balance::BalancePoint> read_balance_points(const std::vector<CellNetlist>& cells,
                                                        const std::string& corner,
                                                        const std::filesystem::path& root) {
  std::vector<balance::BalancePoint> points;
  for (const auto& cell : cells)
    for (auto loop : balance::cell_loops(cell.description)) {
      auto file = root / balance::balance_file(corner, cell.description.cell, loop);
      auto point = balance::read_balance(file);
      if (point.cell != cell.description.cell || point.corner != corner || point.loop != loop)
        throw DeviceError(file.string() + ": holds " + point.cell + " " + point.corner + " " +
                          balance::loop_name(point.loop) + ", not " + cell.description.cell + " " + corner + " " +
                          balance::loop_name(loop));
      points.push_back(std::move(point));
    }
  return points;
}

std::map<std::string, std::vector<BalanceBias>> balance_biases(const std::vector<LoopDevice>& devices,
                                                               const std::vector<balance::BalancePoint>& points) {
  std::map<std::string, std::vector<BalanceBias>> biases;
  std::set<std::string> seen;
  for (const auto& point : points) {
    std::string where = point.cell + " " + point.corner + " " + balance::loop_name(point.loop);
    if (!seen.insert(where).second) throw DeviceError(where + ": balance point given twice");

    for (const auto& device : devices)
      for (const auto& instance : device.instances) {
        if (instance.cell != point.cell) continue;
        auto found = std::find_if(point.devices.begin(), point.devices.end(), [&](const balance::DeviceAtBalance& d) {
          return spice::lower(d.name) == spice::lower(instance.name);
        });
        if (found == point.devices.end()) throw DeviceError(where + ": no transistor " + instance.name + " at the balance");
        std::string at = where + " " + found->name;
        std::string id = size_id(found->model, found->parameters, at);
        if (id != device.id) throw DeviceError(at + ": size " + id + " at the balance, " + device.id + " in the netlist");
        biases[device.id].push_back(balance_bias(*found, point.cell, point.loop, point.hold.loop_nets));
      }
  }
  for (const auto& device : devices)
    if (!biases.count(device.id)) throw DeviceError(device.id + ": no transistor of this size at any balance point");
  return biases;
}

std::vector<double> body_levels(const std::vector<BalanceBias>& biases, double step) {
  if (!(step > 0)) throw DeviceError("the sweep step must be positive");
  std::vector<double> body;
  for (const auto& bias : biases) body.push_back(bias.magnitudes.vsb);
  std::sort(body.begin(), body.end());

  std::vector<double> levels = {0, kBodyBias};
  for (double vsb : body) {
    bool covered = std::any_of(levels.begin(), levels.end(), [&](double level) { return within(level, vsb); });
    if (!covered) levels.push_back(std::round(vsb / step) * step);
  }
  return levels;
}

bool in_window(const SweepPoint& point, Channel channel, const std::vector<BalanceBias>& biases) {
  auto grid = conducting_frame(channel, point.vg, point.vd, point.vs, point.vb);
  return std::any_of(biases.begin(), biases.end(), [&](const BalanceBias& bias) {
    return within(grid.vgs, bias.magnitudes.vgs) && within(grid.vsb, bias.magnitudes.vsb);
  });
}

WeightedPoints balance_fit_points(const std::vector<SweepPoint>& points, Channel channel,
                                  const std::vector<BalanceBias>& biases) {
  if (biases.empty()) throw DeviceError("a balance window needs at least one transistor");
  WeightedPoints weighted;
  for (const auto& point : points) {
    bool window = in_window(point, channel, biases);
    bool strong = classify_overdrive(overdrive(point, channel)) == Region::strong;
    if (!window && !strong) continue;
    weighted.points.push_back(point);
    weighted.weights.push_back(window ? kWindowWeight : 1.0);
    weighted.window += window ? 1 : 0;
  }
  return weighted;
}

}  // namespace circuitsettle::device
