#pragma once

#include "balance/balance.h"
#include "device/psp_fit.h"
#include "psp/model.h"

#include <Eigen/Dense>

#include <array>
#include <complex>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::smallsig {

struct NetworkError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Terminal order of every stamp
enum Terminal { gate = 0, drain = 1, source = 2, bulk = 3 };

// Linear model of one transistor. charge[x][y] is dQx/dVy over the terminals above, so the kit's
// cxy = -dQx/dVy becomes -cxy off the diagonal.
struct DeviceStamp {
  std::string name;
  std::array<std::string, 4> nodes;  // nets at gate, drain, source, bulk
  double gm = 0, gds = 0, gmb = 0;   // current into the drain by vg, vd, vb with the source held
  std::array<std::array<double, 4>, 4> charge{};  // intrinsic, F
  // Two-terminal capacitors beside the intrinsic matrix: overlap and junction, F
  double gate_source = 0, gate_drain = 0, source_bulk = 0, drain_bulk = 0;
};

// Kept nets are the unknowns, every other node is at AC ground
struct Network {
  std::vector<std::string> nets;
  std::vector<DeviceStamp> devices;
  std::map<std::string, double> grounded;  // added capacitance to ground, F (the load on Q)
};

struct Matrices {
  std::vector<std::string> nets;
  Eigen::MatrixXd conductance;  // G, so that G v + C dv/dt = 0
  Eigen::MatrixXd capacitance;  // C
};

Matrices assemble(const Network& network);

struct Growth {
  double rate = 0;  // the largest positive real lambda of G v = -lambda C v, 1/s
  double tau = 0;   // 1/rate, s
  Eigen::VectorXd mode;  // its eigenvector over the kept nets, 1 at the storage node
  std::vector<std::complex<double>> eigenvalues;
};

// A singular C, or no positive real eigenvalue, throws
constexpr double kConditionLimit = 1e12;  // largest over least singular value of C
constexpr double kModeFloor = 1e-6;       // least storage-node entry of the mode, of its largest entry
Growth growth(const Matrices& matrices, const std::string& storage_node);

// Index of the largest eigenvalue with a positive real part and no imaginary part. None throws.
constexpr double kRealTolerance = 1e-9;  // imaginary part below this fraction of the modulus
std::size_t largest_positive_real(const std::vector<std::complex<double>>& eigenvalues);

// The kit's own operating point as a stamp: cgsol, cgdol, cjs and cjd as the two-terminal capacitors
DeviceStamp kit_stamp(const balance::DeviceAtBalance& device);

// gm, gds, gmb and the 16 intrinsic derivatives by central differences at the kit's balance voltages
DeviceStamp fitted_stamp(const balance::DeviceAtBalance& device, const device::FittedDevice& fitted);

}  // namespace circuitsettle::smallsig
