#include "smallsig/linear_kick.h"

#include "spice/deck_template.h"
#include "spice/netlist.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

namespace circuitsettle::smallsig {

namespace {

const char kTerminalLetters[4] = {'g', 'd', 's', 'b'};
constexpr double kResidueFloor = 1e-12;

std::string short_number(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

}  // namespace

std::vector<std::string> linear_elements(const Network& network) {
  std::map<std::string, std::string> kept;
  for (const auto& net : network.nets) {
    std::string name = spice::lower(net);
    if (name == "0" || name == "gnd") throw NetworkError("kept net " + net + " would be ngspice's ground");
    if (!kept.emplace(name, net).second) throw NetworkError("kept net " + net + " is listed twice");
  }
  auto node_of = [&](const std::string& net) {
    auto found = kept.find(spice::lower(net));
    return found == kept.end() ? std::string("0") : found->second;
  };

  // Assembly checks every value, so a network it refuses is never written
  assemble(network);

  std::vector<std::string> lines;
  std::set<std::string> names;
  for (const auto& device : network.devices) {
    std::string suffix = "_" + spice::lower(device.name);
    if (!names.insert(suffix).second) throw NetworkError("device " + device.name + " is listed twice");
    std::array<std::string, 4> node;
    for (int t = 0; t < 4; ++t) node[t] = node_of(device.nodes[t]);

    // drain current
    auto controlled = [&](const std::string& name, int control, double value) {
      if (value == 0 || node[drain] == node[source] || node[control] == node[source]) return;
      lines.push_back(name + suffix + " " + node[drain] + " " + node[source] + " " + node[control] + " " +
                      node[source] + " " + spice::exact(value));
    };
    controlled("gm", gate, device.gm);
    controlled("gds", drain, device.gds);
    controlled("gmb", bulk, device.gmb);

    // Reciprocal part of the intrinsic matrix as capacitors between terminals. What its rows leave
    // over goes to ground, so the capacitors give back the symmetric part. A remainder below
    // kResidueFloor of the row is rounding of a conserving matrix and is left out.
    double symmetric[4][4], skew[4][4];
    for (int x = 0; x < 4; ++x)
      for (int y = 0; y < 4; ++y) {
        symmetric[x][y] = 0.5 * (device.charge[x][y] + device.charge[y][x]);
        skew[x][y] = 0.5 * (device.charge[x][y] - device.charge[y][x]);
      }
    auto capacitor = [&](const std::string& name, const std::string& a, const std::string& b, double value) {
      if (value == 0 || a == b) return;
      lines.push_back(name + suffix + " " + a + " " + b + " " + spice::exact(value));
    };
    for (int x = 0; x < 4; ++x)
      for (int y = x + 1; y < 4; ++y)
        capacitor(std::string("ci") + kTerminalLetters[x] + kTerminalLetters[y], node[x], node[y], -symmetric[x][y]);
    for (int x = 0; x < 4; ++x) {
      double residue = 0, largest = 0;
      for (int y = 0; y < 4; ++y) {
        residue += symmetric[x][y];
        largest = std::max(largest, std::abs(symmetric[x][y]));
      }
      if (std::abs(residue) > kResidueFloor * largest)
        capacitor(std::string("ci") + kTerminalLetters[x], node[x], "0", residue);
    }

    // Non-reciprocal part as the current into each terminal, with the terms of one net summed
    for (int x = 0; x < 4; ++x) {
      if (node[x] == "0") continue;
      std::vector<std::pair<std::string, double>> terms;
      for (int y = 0; y < 4; ++y) {
        if (node[y] == "0" || skew[x][y] == 0) continue;
        bool merged = false;
        for (auto& term : terms)
          if (term.first == node[y]) {
            term.second += skew[x][y];
            merged = true;
          }
        if (!merged) terms.emplace_back(node[y], skew[x][y]);
      }
      std::string expression;
      for (const auto& [net, value] : terms) {
        if (value == 0) continue;
        if (expression.empty())
          expression = spice::exact(value);
        else
          expression += value < 0 ? " - " + spice::exact(-value) : " + " + spice::exact(value);
        expression += "*v(" + net + ")";
      }
      if (!expression.empty())
        lines.push_back(std::string("bi") + kTerminalLetters[x] + suffix + " " + node[x] + " 0 i=ddt(" + expression + ")");
    }

    // overlap and junction
    capacitor("cgso", node[gate], node[source], device.gate_source);
    capacitor("cgdo", node[gate], node[drain], device.gate_drain);
    capacitor("cjs", node[source], node[bulk], device.source_bulk);
    capacitor("cjd", node[drain], node[bulk], device.drain_bulk);
  }

  for (const auto& [net, value] : network.grounded)
    if (value != 0) lines.push_back("cload_" + spice::lower(net) + " " + node_of(net) + " 0 " + spice::exact(value));
  return lines;
}

KickPlan kick_plan(const Network& network, const Growth& growth, const std::string& storage_node,
                   const kit::Corner& corner, const std::string& stamp) {
  if (!(growth.tau > 0) || !std::isfinite(growth.tau)) throw NetworkError("the kick needs a positive finite tau");
  if (growth.mode.size() != static_cast<Eigen::Index>(network.nets.size()) || !growth.mode.allFinite())
    throw NetworkError("the mode has " + std::to_string(growth.mode.size()) + " finite entries for " +
                       std::to_string(network.nets.size()) + " kept nets");
  KickPlan plan;
  for (std::size_t k = 0; k < network.nets.size(); ++k)
    if (spice::lower(network.nets[k]) == spice::lower(storage_node)) plan.storage_node = network.nets[k];
  if (plan.storage_node.empty()) throw NetworkError("storage node " + storage_node + " is not a kept net");

  plan.title = "circuitsettle linear kick";
  plan.stamp = stamp;
  plan.corner = corner;
  plan.elements = linear_elements(network);
  plan.nets = network.nets;
  plan.start = kKickSize * growth.mode;
  plan.stop = kKickStopTaus * growth.tau;
  plan.max_step = growth.tau / kKickStepsPerTau;
  return plan;
}

std::string render_linear_kick(const KickPlan& plan, const std::string& template_text) {
  std::string elements, start;
  for (const auto& line : plan.elements) elements += (elements.empty() ? "" : "\n") + line;
  for (std::size_t k = 0; k < plan.nets.size(); ++k)
    start += (start.empty() ? "" : "\n") + std::string(".ic v(") + plan.nets[k] +
             ")=" + spice::exact(plan.start(static_cast<Eigen::Index>(k)));
  std::map<std::string, std::string> fields = {
      {"title", plan.title},
      {"stamp", plan.stamp},
      {"section", plan.corner.section},
      {"temperature", spice::exact(plan.corner.temperature)},
      {"elements", elements},
      {"start", start},
      {"stop", spice::exact(plan.stop)},
      {"max_step", spice::exact(plan.max_step)},
      {"storage_node", plan.storage_node},
  };
  return spice::expand_template(template_text, fields, "linear_kick.sp");
}

KickSamples read_kick(const spice::DeckOutput& output, const std::string& source_name) {
  if (!output.has("kick_end")) throw NetworkError(source_name + ": output is truncated, kick_end is missing");
  double count = output.at("points");
  if (count != static_cast<double>(output.points.size()))
    throw NetworkError(source_name + ": " + std::to_string(output.points.size()) + " points printed where the deck counts " +
                       short_number(count));
  KickSamples samples;
  for (const auto& point : output.points) {
    std::string where = source_name + ": point " + std::to_string(point.index);
    if (!point.usable()) throw NetworkError(where + " has an error: " + point.errors.front());
    if (!point.has("t") || !point.has("departure")) throw NetworkError(where + " has no t or no departure");
    samples.time.push_back(point.at("t"));
    samples.departure.push_back(point.at("departure"));
  }
  return samples;
}

KickGrowth fit_kick_growth(const std::vector<double>& time, const std::vector<double>& departure) {
  if (time.size() != departure.size())
    throw NetworkError("kick has " + std::to_string(time.size()) + " times and " + std::to_string(departure.size()) +
                       " departures");
  for (std::size_t k = 0; k < time.size(); ++k) {
    if (!std::isfinite(time[k]) || !std::isfinite(departure[k]))
      throw NetworkError("kick sample " + std::to_string(k) + " is not a finite number");
    if (k > 0 && !(time[k] > time[k - 1])) throw NetworkError("kick time does not increase at sample " + std::to_string(k));
  }

  std::vector<std::size_t> window;
  bool reached = false;
  for (std::size_t k = 0; k < time.size(); ++k) {
    double size = std::abs(departure[k]);
    if (size >= kWindowLow && size <= kWindowHigh) window.push_back(k);
    if (size >= kWindowHigh) reached = true;
  }
  if (!reached)
    throw NetworkError("kick never reaches " + short_number(kWindowHigh) + " V (" + std::to_string(time.size()) +
                       " samples)");
  if (static_cast<int>(window.size()) < kLeastWindowPoints)
    throw NetworkError("kick has " + std::to_string(window.size()) + " samples between " + short_number(kWindowLow) +
                       " and " + short_number(kWindowHigh) + " V, fewer than " + std::to_string(kLeastWindowPoints));
  bool positive = departure[window.front()] > 0;
  for (std::size_t k = window.front(); k <= window.back(); ++k)
    if (departure[k] == 0 || (departure[k] > 0) != positive)
      throw NetworkError("kick departure changes sign inside the fit window at sample " + std::to_string(k));

  double mean_time = 0, mean_log = 0;
  for (auto k : window) {
    mean_time += time[k];
    mean_log += std::log(std::abs(departure[k]));
  }
  mean_time /= static_cast<double>(window.size());
  mean_log /= static_cast<double>(window.size());
  double spread = 0, covariance = 0;
  for (auto k : window) {
    double dt = time[k] - mean_time;
    spread += dt * dt;
    covariance += dt * (std::log(std::abs(departure[k])) - mean_log);
  }
  double slope = covariance / spread;
  if (!(slope > 0) || !std::isfinite(slope))
    throw NetworkError("kick does not grow inside the fit window (slope " + short_number(slope) + " 1/s)");
  return {1 / slope, static_cast<int>(window.size())};
}

KickCheck compare_kick(double tau_kick, double tau_ss) {
  if (!(tau_ss > 0) || !std::isfinite(tau_ss)) throw NetworkError("small-signal tau must be positive and finite");
  if (!(tau_kick > 0) || !std::isfinite(tau_kick)) throw NetworkError("kick tau must be positive and finite");
  KickCheck check;
  check.error = std::abs(tau_kick - tau_ss) / tau_ss;
  check.agrees = check.error <= kKickAgreement;
  return check;
}

}  // namespace circuitsettle::smallsig
