#pragma once

#include "device/devices.h"
#include "device/sweep.h"
#include "balance/balance.h"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace circuitsettle::device {

// A grid point is in a size's balance window when it lies within this of the balance |Vgs| and
// |Vsb| of one of the size's transistors
constexpr double kWindowHalfWidth = 0.15;  // V
// Weight of a window point in the squared error sum, against 1 for a strong-inversion point
constexpr double kWindowWeight = 4;

// Bias magnitudes with the device's polarity applied and the source taken at the end of lower
// n-equivalent potential, as on the sweep grid. vgs is negative for a device held off beyond 0 V.
struct Magnitudes {
  double vgs = 0, vds = 0, vsb = 0;
};
Magnitudes conducting_frame(Channel channel, double vg, double vd, double vs, double vb);

// One transistor of a cell at its loop's balance, with the kit's current into the drain and its
// derivatives by vg and vd
struct BalanceBias {
  std::string cell, loop, name;
  Channel channel = Channel::n;
  double vg = 0, vd = 0, vs = 0, vb = 0;  // node voltages, V
  Magnitudes magnitudes;
  double id = 0, gm = 0, gds = 0;  // A, S, S
  // Gate on one of the loop's two nets, so its gm takes part in the loop gain. The others are
  // held off, pass the loop current as closed switches or drive nets outside the loop.
  bool loop_gate = false;
};

// PSP reports ids of a conducting pmos positive, so the current into its drain is -ids
BalanceBias balance_bias(const balance::DeviceAtBalance& device, const std::string& cell, balance::Loop loop,
                         const std::vector<std::string>& loop_nets);

// Balance points of every cell and loop at a corner, from root/build/balance. A missing file throws.
std::vector<balance::BalancePoint> read_balance_points(const std::vector<CellNetlist>& cells,
                                                        const std::string& corner,
                                                        const std::filesystem::path& root = ".");

// The listed transistors at every balance point, by size id. A listed transistor that a balance
// point of its cell lacks, or lists with another size, throws, and so does a size left without one.
std::map<std::string, std::vector<BalanceBias>> balance_biases(const std::vector<LoopDevice>& devices,
                                                               const std::vector<balance::BalancePoint>& points);

// 0 and kBodyBias, then a level at every balance |Vsb| with no level within kWindowHalfWidth,
// rounded to the sweep's step and taken in rising order of |Vsb|
std::vector<double> body_levels(const std::vector<BalanceBias>& biases, double step);

bool in_window(const SweepPoint& point, Channel channel, const std::vector<BalanceBias>& biases);

struct WeightedPoints {
  std::vector<SweepPoint> points;
  std::vector<double> weights;  // in the squared sum
  int window = 0;               // points in the window
};

// The strong-inversion points and the window points of those given, a point in both once and at
// the window's weight
WeightedPoints balance_fit_points(const std::vector<SweepPoint>& points, Channel channel,
                                  const std::vector<BalanceBias>& biases);

}  // namespace circuitsettle::device
