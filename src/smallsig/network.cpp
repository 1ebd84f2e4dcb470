#include "smallsig/network.h"

#include "psp/difference.h"
#include "spice/netlist.h"

#include <Eigen/Eigenvalues>
#include <Eigen/SVD>

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace circuitsettle::smallsig {

namespace {

const char* const kTerminalNames[4] = {"gate", "drain", "source", "bulk"};

std::string number_text(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

void require_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw NetworkError(what + " is not a finite number");
}

// Index of every kept net by its lower-case name, so that nets compare without case as in SPICE
std::map<std::string, int> net_index(const std::vector<std::string>& nets) {
  std::map<std::string, int> index;
  for (std::size_t k = 0; k < nets.size(); ++k) {
    if (nets[k].empty()) throw NetworkError("kept net " + std::to_string(k) + " has no name");
    if (!index.emplace(spice::lower(nets[k]), static_cast<int>(k)).second)
      throw NetworkError("kept net " + nets[k] + " is listed twice");
  }
  return index;
}

void check_stamp(const DeviceStamp& device) {
  std::string where = "device " + device.name;
  if (device.name.empty()) throw NetworkError("a device stamp has no name");
  for (int t = 0; t < 4; ++t)
    if (device.nodes[t].empty()) throw NetworkError(where + " has no " + kTerminalNames[t] + " net");
  require_finite(device.gm, where + " gm");
  require_finite(device.gds, where + " gds");
  require_finite(device.gmb, where + " gmb");
  for (int x = 0; x < 4; ++x)
    for (int y = 0; y < 4; ++y)
      require_finite(device.charge[x][y], where + " dQ" + kTerminalNames[x] + "/dV" + kTerminalNames[y]);
  require_finite(device.gate_source, where + " gate-source capacitance");
  require_finite(device.gate_drain, where + " gate-drain capacitance");
  require_finite(device.source_bulk, where + " source-bulk capacitance");
  require_finite(device.drain_bulk, where + " drain-bulk capacitance");
}

psp::Channel model_channel(const std::string& model, const std::string& where) {
  std::string name = spice::lower(model);
  if (name == "sg13_lv_nmos") return psp::Channel::n;
  if (name == "sg13_lv_pmos") return psp::Channel::p;
  throw NetworkError(where + ": model " + model + " is not sg13_lv_nmos or sg13_lv_pmos");
}

}  // namespace

Matrices assemble(const Network& network) {
  auto index = net_index(network.nets);
  int size = static_cast<int>(network.nets.size());
  if (size == 0) throw NetworkError("the network keeps no nets");

  Matrices matrices;
  matrices.nets = network.nets;
  matrices.conductance = Eigen::MatrixXd::Zero(size, size);
  matrices.capacitance = Eigen::MatrixXd::Zero(size, size);
  auto& g = matrices.conductance;
  auto& c = matrices.capacitance;

  for (const auto& device : network.devices) {
    check_stamp(device);
    std::array<int, 4> node{};
    for (int t = 0; t < 4; ++t) {
      auto found = index.find(spice::lower(device.nodes[t]));
      node[t] = found == index.end() ? -1 : found->second;
    }
    auto add = [](Eigen::MatrixXd& matrix, int row, int column, double value) {
      if (row >= 0 && column >= 0) matrix(row, column) += value;
    };

    // drain current, into the drain and out of the source
    std::array<double, 4> current{};
    current[gate] = device.gm;
    current[drain] = device.gds;
    current[bulk] = device.gmb;
    current[source] = -(device.gm + device.gds + device.gmb);
    for (int t = 0; t < 4; ++t) {
      add(g, node[drain], node[t], current[t]);
      add(g, node[source], node[t], -current[t]);
    }

    // intrinsic charges
    for (int x = 0; x < 4; ++x)
      for (int y = 0; y < 4; ++y) add(c, node[x], node[y], device.charge[x][y]);

    // overlap and junction capacitors
    auto capacitor = [&](int a, int b, double value) {
      add(c, node[a], node[a], value);
      add(c, node[b], node[b], value);
      add(c, node[a], node[b], -value);
      add(c, node[b], node[a], -value);
    };
    capacitor(gate, source, device.gate_source);
    capacitor(gate, drain, device.gate_drain);
    capacitor(source, bulk, device.source_bulk);
    capacitor(drain, bulk, device.drain_bulk);
  }

  std::set<int> loaded;
  for (const auto& [net, value] : network.grounded) {
    auto found = index.find(spice::lower(net));
    if (found == index.end()) throw NetworkError("grounded capacitance on " + net + ", which is not a kept net");
    if (!loaded.insert(found->second).second) throw NetworkError("grounded capacitance on " + net + " is given twice");
    require_finite(value, "grounded capacitance on " + net);
    c(found->second, found->second) += value;
  }
  return matrices;
}

std::size_t largest_positive_real(const std::vector<std::complex<double>>& eigenvalues) {
  std::size_t best = eigenvalues.size();
  for (std::size_t k = 0; k < eigenvalues.size(); ++k) {
    const auto& value = eigenvalues[k];
    if (!std::isfinite(value.real()) || !std::isfinite(value.imag()))
      throw NetworkError("eigenvalue " + std::to_string(k) + " is not finite");
    if (value.real() <= 0 || std::abs(value.imag()) >= kRealTolerance * std::abs(value)) continue;
    if (best == eigenvalues.size() || value.real() > eigenvalues[best].real()) best = k;
  }
  if (best == eigenvalues.size()) {
    std::string list;
    for (const auto& value : eigenvalues)
      list += (list.empty() ? "" : ", ") + number_text(value.real()) +
              (value.imag() == 0 ? "" : (value.imag() > 0 ? "+" : "") + number_text(value.imag()) + "j");
    throw NetworkError("no positive real eigenvalue among " + std::to_string(eigenvalues.size()) + " (" + list + ")");
  }
  return best;
}

Growth growth(const Matrices& matrices, const std::string& storage_node) {
  const auto& g = matrices.conductance;
  const auto& c = matrices.capacitance;
  int size = static_cast<int>(matrices.nets.size());
  if (size == 0 || g.rows() != size || g.cols() != size || c.rows() != size || c.cols() != size)
    throw NetworkError("G and C must both be square over the " + std::to_string(size) + " kept nets");
  if (!g.allFinite() || !c.allFinite()) throw NetworkError("G or C holds a non-finite entry");

  int storage = -1;
  for (int k = 0; k < size; ++k)
    if (spice::lower(matrices.nets[k]) == spice::lower(storage_node)) storage = k;
  if (storage < 0) throw NetworkError("storage node " + storage_node + " is not a kept net");

  // nets without capacitance
  std::string empty;
  for (int k = 0; k < size; ++k)
    if (c.row(k).cwiseAbs().maxCoeff() == 0 && c.col(k).cwiseAbs().maxCoeff() == 0)
      empty += (empty.empty() ? "" : ", ") + matrices.nets[k];
  if (!empty.empty()) throw NetworkError("C is singular: no capacitance on net " + empty);

  Eigen::JacobiSVD<Eigen::MatrixXd> svd(c, Eigen::ComputeFullV);
  const auto& singular = svd.singularValues();
  double condition = singular(0) / singular(size - 1);
  if (!(condition <= kConditionLimit)) {
    // The weakest direction of C says which nets lack capacitance together
    Eigen::VectorXd weakest = svd.matrixV().col(size - 1).cwiseAbs();
    std::string nets;
    for (int k = 0; k < size; ++k)
      if (weakest(k) >= 0.3 * weakest.maxCoeff()) nets += (nets.empty() ? "" : ", ") + matrices.nets[k];
    throw NetworkError("C is singular or badly conditioned (condition number " + number_text(condition) +
                       ", limit " + number_text(kConditionLimit) + "), weakest on net " + nets);
  }

  Eigen::GeneralizedEigenSolver<Eigen::MatrixXd> solver(-g, c, true);
  if (solver.info() != Eigen::Success) throw NetworkError("the generalised eigensolver did not converge");

  Growth result;
  Eigen::VectorXcd values = solver.eigenvalues();
  for (int k = 0; k < size; ++k) result.eigenvalues.push_back(values(k));
  std::size_t chosen = largest_positive_real(result.eigenvalues);
  result.rate = result.eigenvalues[chosen].real();
  result.tau = 1 / result.rate;

  Eigen::VectorXcd vector = solver.eigenvectors().col(static_cast<Eigen::Index>(chosen));
  double largest = vector.cwiseAbs().maxCoeff();
  if (!(std::abs(vector(storage)) > kModeFloor * largest))
    throw NetworkError("the growing mode is zero at the storage node " + storage_node + " (" +
                       number_text(std::abs(vector(storage)) / largest) + " of its largest entry)");
  result.mode = (vector / vector(storage)).real();
  return result;
}

DeviceStamp kit_stamp(const balance::DeviceAtBalance& device) {
  DeviceStamp stamp;
  stamp.name = device.name;
  stamp.nodes = {device.gate, device.drain, device.source, device.bulk};
  stamp.gm = device.gm;
  stamp.gds = device.gds;
  stamp.gmb = device.gmb;

  // PSP writes cxy = -dQx/dVy off the diagonal and cxx = dQx/dVx on it
  const auto& op = device.op;
  const double psp[4][4] = {{op.cgg, op.cgd, op.cgs, op.cgb},
                            {op.cdg, op.cdd, op.cds, op.cdb},
                            {op.csg, op.csd, op.css, op.csb},
                            {op.cbg, op.cbd, op.cbs, op.cbb}};
  for (int x = 0; x < 4; ++x)
    for (int y = 0; y < 4; ++y) stamp.charge[x][y] = x == y ? psp[x][y] : -psp[x][y];

  stamp.gate_source = op.cgsol;
  stamp.gate_drain = op.cgdol;
  stamp.source_bulk = op.cjs;
  stamp.drain_bulk = op.cjd;
  check_stamp(stamp);
  return stamp;
}

DeviceStamp fitted_stamp(const balance::DeviceAtBalance& device, const device::FittedDevice& fitted) {
  std::string where = "device " + device.name;
  psp::Channel channel = model_channel(device.model, where);
  if (fitted.current.channel != channel || fitted.charge.channel != channel)
    throw NetworkError(where + ": the fitted parameters are not of the device's polarity (" + device.model + ")");

  DeviceStamp stamp;
  stamp.name = device.name;
  stamp.nodes = {device.gate, device.drain, device.source, device.bulk};

  const psp::Terminals balance{device.vg, device.vd, device.vs, device.vb};
  auto moved = [&](int terminal, double voltage) {
    psp::Terminals terminals = balance;
    double* slot[4] = {&terminals.vg, &terminals.vd, &terminals.vs, &terminals.vb};
    *slot[terminal] = voltage;
    return terminals;
  };
  const double at[4] = {balance.vg, balance.vd, balance.vs, balance.vb};

  // conductances
  auto current_by = [&](int terminal) {
    return psp::central_difference(
        [&](double voltage) { return psp::drain_current(fitted.current, moved(terminal, voltage), fitted.path); },
        at[terminal]);
  };
  stamp.gm = current_by(gate);
  stamp.gds = current_by(drain);
  stamp.gmb = current_by(bulk);

  // intrinsic charges
  for (int y = 0; y < 4; ++y)
    for (int x = 0; x < 4; ++x)
      stamp.charge[x][y] = psp::central_difference(
          [&](double voltage) {
            auto charges = psp::terminal_charges(fitted.charge, moved(y, voltage));
            const double by_terminal[4] = {charges.qg, charges.qd, charges.qs, charges.qb};
            return by_terminal[x];
          },
          at[y]);

  stamp.gate_source = fitted.gate_source;
  stamp.gate_drain = fitted.gate_drain;
  stamp.source_bulk = fitted.source_bulk;
  stamp.drain_bulk = fitted.drain_bulk;
  check_stamp(stamp);
  return stamp;
}

}  // namespace circuitsettle::smallsig
