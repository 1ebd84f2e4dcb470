#include "kit/corners.h"
#include "kit/kit.h"
#include "spice/stamp.h"
#include "smallsig/linear_kick.h"
#include "smallsig/network.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

using namespace circuitsettle;
using namespace circuitsettle::balance;
using namespace circuitsettle::smallsig;
namespace fs = std::filesystem;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

DeviceStamp transistor(const std::string& name, const std::string& gate_net, const std::string& drain_net,
                       const std::string& supply, double gm, double gds, double gmb) {
  DeviceStamp device;
  device.name = name;
  device.nodes = {gate_net, drain_net, supply, supply};
  device.gm = gm;
  device.gds = gds;
  device.gmb = gmb;
  return device;
}

// Inverter from input to output: an nmos to vss and a pmos to vdd
void add_inverter(Network& network, const std::string& input, const std::string& output, double gm_n, double gds_n,
                  double gm_p, double gds_p) {
  network.devices.push_back(transistor("xn_" + output, input, output, "vss", gm_n, gds_n, 0.3 * gm_n));
  network.devices.push_back(transistor("xp_" + output, input, output, "vdd", gm_p, gds_p, 0.2 * gm_p));
}

// Intrinsic matrix in units of 2^-53 F, so that every sum below is exact. Rows and columns sum to
// zero, the matrix is not symmetric, and dQd/dVs and dQs/dVd are positive as in the kit's own
// operating points, so the drain-source capacitor of the reciprocal part is negative.
std::array<std::array<double, 4>, 4> charge_matrix() {
  const double unit = std::ldexp(1.0, -53);
  std::array<std::array<double, 4>, 4> q = {{{4, -1, -2, -1}, {-3, 2, 0.5, 0.5}, {-0.5, 0.5, 2.5, -2.5}, {-0.5, -1.5, -1, 3}}};
  for (auto& row : q)
    for (auto& value : row) value *= unit;
  return q;
}

template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const NetworkError& error) {
    return error.what();
  }
  return "";
}

fs::path scratch(const std::string& name) {
  fs::path dir = fs::path(SOURCE_ROOT) / "build/test_scratch" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return dir;
}

// Samples of 1 uV growing at tau, every tau / 100 up to the given number of taus
KickSamples exponential(double tau, double taus, double sign = 1, double step_taus = 0.01) {
  KickSamples samples;
  int count = static_cast<int>(std::round(taus / step_taus));
  for (int k = 0; k <= count; ++k) {
    double time = k * step_taus * tau;
    samples.time.push_back(time);
    samples.departure.push_back(sign * 1e-6 * std::exp(time / tau));
  }
  return samples;
}

}  // namespace

// Assembly

TEST(NetworkAssembly, SymmetricPairGrowsAtGmLessGoOverC) {
  double gm_n = 3e-4, gds_n = 2e-5, gm_p = 2e-4, gds_p = 1.5e-5, load = 4e-15;
  Network network;
  network.nets = {"a", "b"};
  add_inverter(network, "a", "b", gm_n, gds_n, gm_p, gds_p);
  add_inverter(network, "b", "a", gm_n, gds_n, gm_p, gds_p);
  network.grounded = {{"a", load}, {"b", load}};

  auto matrices = assemble(network);
  EXPECT_DOUBLE_EQ(matrices.conductance(1, 0), gm_n + gm_p);
  EXPECT_DOUBLE_EQ(matrices.conductance(1, 1), gds_n + gds_p);
  EXPECT_DOUBLE_EQ(matrices.capacitance(0, 0), load);
  EXPECT_EQ(matrices.capacitance(0, 1), 0);

  auto result = growth(matrices, "a");
  double expected = (gm_n + gm_p - gds_n - gds_p) / load;
  EXPECT_NEAR(result.rate / expected - 1, 0, 1e-9);
  EXPECT_NEAR(result.tau * expected - 1, 0, 1e-9);
  EXPECT_DOUBLE_EQ(result.mode(0), 1);
  EXPECT_NEAR(result.mode(1), -1, 1e-9);
  EXPECT_EQ(result.eigenvalues.size(), 2u);
}

TEST(NetworkAssembly, UnequalPairMatchesTheTwoByTwoClosedForm) {
  // a drives b through the first inverter, b drives a through the second
  double gm_1 = 3e-4 + 2e-4, go_1 = 2e-5 + 1.5e-5, gm_2 = 1.2e-4 + 0.9e-4, go_2 = 0.8e-5 + 0.6e-5;
  double ca = 6e-15, cb = 2.5e-15;
  Network network;
  network.nets = {"a", "b"};
  add_inverter(network, "a", "b", 3e-4, 2e-5, 2e-4, 1.5e-5);
  add_inverter(network, "b", "a", 1.2e-4, 0.8e-5, 0.9e-4, 0.6e-5);
  network.grounded = {{"a", ca}, {"b", cb}};

  // det(G + lambda C) = 0 with G = [[go_2, gm_2], [gm_1, go_1]] and C = diag(ca, cb)
  double half_trace = -0.5 * (go_2 / ca + go_1 / cb);
  double determinant = (go_1 * go_2 - gm_1 * gm_2) / (ca * cb);
  double expected = half_trace + std::sqrt(half_trace * half_trace - determinant);
  double mode_b = -(expected * ca + go_2) / gm_2;

  for (const std::string storage : {"a", "b"}) {
    auto result = growth(assemble(network), storage);
    EXPECT_NEAR(result.rate / expected - 1, 0, 1e-9) << storage;
    double ratio = storage == "a" ? result.mode(1) / mode_b : result.mode(0) * mode_b;
    EXPECT_NEAR(ratio - 1, 0, 1e-9) << storage;
  }
}

TEST(NetworkAssembly, StampPlacesCurrentsAndChargesOnTheirNets) {
  DeviceStamp device;
  device.name = "xn1";
  device.nodes = {"g", "d", "s", "b"};
  device.gm = 1e-4;
  device.gds = 2e-5;
  device.gmb = 3e-5;
  device.charge = charge_matrix();
  device.gate_source = 1e-17;
  device.gate_drain = 2e-17;
  device.source_bulk = 3e-17;
  device.drain_bulk = 4e-17;
  Network network;
  network.nets = {"g", "d", "s", "b"};
  network.devices = {device};
  auto m = assemble(network);
  const auto& q = device.charge;

  EXPECT_DOUBLE_EQ(m.conductance(1, 0), 1e-4);
  EXPECT_DOUBLE_EQ(m.conductance(1, 1), 2e-5);
  EXPECT_DOUBLE_EQ(m.conductance(1, 3), 3e-5);
  EXPECT_DOUBLE_EQ(m.conductance(1, 2), -1.5e-4);
  EXPECT_DOUBLE_EQ(m.conductance(2, 0), -1e-4);
  EXPECT_DOUBLE_EQ(m.conductance(2, 2), 1.5e-4);
  EXPECT_EQ(m.conductance.row(0).norm(), 0);
  EXPECT_EQ(m.conductance.row(3).norm(), 0);

  EXPECT_DOUBLE_EQ(m.capacitance(0, 0), q[0][0] + 1e-17 + 2e-17);
  EXPECT_DOUBLE_EQ(m.capacitance(1, 0), q[1][0] - 2e-17);
  EXPECT_DOUBLE_EQ(m.capacitance(0, 1), q[0][1] - 2e-17);
  EXPECT_DOUBLE_EQ(m.capacitance(2, 2), q[2][2] + 1e-17 + 3e-17);
  EXPECT_DOUBLE_EQ(m.capacitance(3, 1), q[3][1] - 4e-17);
  EXPECT_DOUBLE_EQ(m.capacitance(3, 3), q[3][3] + 3e-17 + 4e-17);
  EXPECT_DOUBLE_EQ(m.capacitance(1, 2), q[1][2]);

  // with s and b at AC ground only the gate and drain rows and columns stay
  network.nets = {"d", "g"};
  auto kept = assemble(network);
  EXPECT_DOUBLE_EQ(kept.capacitance(0, 1), q[1][0] - 2e-17);
  EXPECT_DOUBLE_EQ(kept.capacitance(1, 1), q[0][0] + 1e-17 + 2e-17);
  EXPECT_DOUBLE_EQ(kept.conductance(0, 1), 1e-4);
}

TEST(NetworkAssembly, GarbledNetworksThrow) {
  Network network;
  network.nets = {"a", "b"};
  add_inverter(network, "a", "b", 3e-4, 2e-5, 2e-4, 1.5e-5);
  network.grounded = {{"a", 1e-15}, {"b", 1e-15}};
  EXPECT_NO_THROW(assemble(network));

  Network twice = network;
  twice.nets = {"a", "B", "b"};
  EXPECT_NE(error_of([&] { assemble(twice); }).find("listed twice"), std::string::npos);

  Network stray = network;
  stray.grounded["c"] = 1e-15;
  EXPECT_NE(error_of([&] { assemble(stray); }).find("c, which is not a kept net"), std::string::npos);

  Network loaded_twice = network;
  loaded_twice.grounded["A"] = 1e-15;
  EXPECT_NE(error_of([&] { assemble(loaded_twice); }).find("given twice"), std::string::npos);

  Network garbled = network;
  garbled.devices[1].charge[2][1] = kNaN;
  EXPECT_NE(error_of([&] { assemble(garbled); }).find("xp_b dQsource/dVdrain"), std::string::npos);

  Network unnamed = network;
  unnamed.devices[0].nodes[drain] = "";
  EXPECT_NE(error_of([&] { assemble(unnamed); }).find("no drain net"), std::string::npos);
}

// Eigenvalues

TEST(NetworkEigen, LargestPositiveRealInBothOrders) {
  using value = std::complex<double>;
  EXPECT_EQ(largest_positive_real({value(1e9, 0), value(3e9, 0)}), 1u);
  EXPECT_EQ(largest_positive_real({value(3e9, 0), value(1e9, 0)}), 0u);
  EXPECT_EQ(largest_positive_real({value(-5e9, 0), value(2e9, 0), value(-1e9, 0)}), 1u);
}

TEST(NetworkEigen, ComplexPairIsSkipped) {
  using value = std::complex<double>;
  EXPECT_EQ(largest_positive_real({value(5e9, 1e9), value(5e9, -1e9), value(1e9, 0)}), 2u);
  // just inside and just past the real tolerance
  EXPECT_EQ(largest_positive_real({value(5e9, 0.9e-9 * 5e9), value(1e9, 0)}), 0u);
  EXPECT_EQ(largest_positive_real({value(5e9, 1.1e-9 * 5e9), value(1e9, 0)}), 1u);
}

TEST(NetworkEigen, NoPositiveRealEigenvalueThrows) {
  using value = std::complex<double>;
  EXPECT_NE(error_of([] { largest_positive_real({value(-1e9, 0), value(2e9, 1e9), value(2e9, -1e9)}); })
                .find("no positive real eigenvalue"),
            std::string::npos);
  EXPECT_THROW(largest_positive_real({}), NetworkError);
  EXPECT_THROW(largest_positive_real({value(0, 0)}), NetworkError);
  EXPECT_THROW(largest_positive_real({value(kNaN, 0), value(1e9, 0)}), NetworkError);

  // two plain inverters in a row do not regenerate
  Network chain;
  chain.nets = {"a", "b"};
  add_inverter(chain, "a", "b", 3e-4, 2e-5, 2e-4, 1.5e-5);
  chain.devices.push_back(transistor("xr", "a", "a", "vss", 0, 1e-5, 0));
  chain.grounded = {{"a", 1e-15}, {"b", 1e-15}};
  EXPECT_THROW(growth(assemble(chain), "a"), NetworkError);
}

TEST(NetworkEigen, SingularCapacitanceThrowsAndNamesTheNet) {
  Network network;
  network.nets = {"a", "b"};
  add_inverter(network, "a", "b", 3e-4, 2e-5, 2e-4, 1.5e-5);
  add_inverter(network, "b", "a", 3e-4, 2e-5, 2e-4, 1.5e-5);
  network.grounded = {{"a", 1e-15}};
  std::string message = error_of([&] { growth(assemble(network), "a"); });
  EXPECT_NE(message.find("no capacitance on net b"), std::string::npos) << message;

  // a capacitor between the two nets and none to ground leaves C singular without an empty row
  network.grounded.clear();
  network.devices[0].gate_drain = 1e-15;
  message = error_of([&] { growth(assemble(network), "a"); });
  EXPECT_NE(message.find("badly conditioned"), std::string::npos) << message;
  EXPECT_NE(message.find("net a, b"), std::string::npos) << message;
}

TEST(NetworkEigen, ModeThatMissesTheStorageNodeThrows) {
  Network network;
  network.nets = {"a", "b", "c"};
  add_inverter(network, "a", "b", 3e-4, 2e-5, 2e-4, 1.5e-5);
  add_inverter(network, "b", "a", 3e-4, 2e-5, 2e-4, 1.5e-5);
  network.devices.push_back(transistor("xr", "c", "c", "vss", 0, 1e-5, 0));
  network.grounded = {{"a", 1e-15}, {"b", 1e-15}, {"c", 1e-15}};
  EXPECT_NO_THROW(growth(assemble(network), "a"));
  EXPECT_NE(error_of([&] { growth(assemble(network), "c"); }).find("zero at the storage node c"), std::string::npos);
  EXPECT_NE(error_of([&] { growth(assemble(network), "q"); }).find("q is not a kept net"), std::string::npos);
}

// Stamps

TEST(NetworkStamp, KitStampSignsAndPlacements) {
  DeviceAtBalance device;
  device.name = "XN8";
  device.model = "sg13_lv_nmos";
  device.gate = "net6";
  device.drain = "net4";
  device.source = "VSS";
  device.bulk = "VSS";
  device.gm = 1.1e-4;
  device.gds = 2.2e-5;
  device.gmb = 3.3e-5;
  auto& op = device.op;
  op.cgg = 11e-17, op.cgd = 12e-17, op.cgs = 13e-17, op.cgb = 14e-17;
  op.cdg = 21e-17, op.cdd = 22e-17, op.cds = -23e-17, op.cdb = 24e-17;
  op.csg = 31e-17, op.csd = 32e-17, op.css = 33e-17, op.csb = 34e-17;
  op.cbg = 41e-17, op.cbd = 42e-17, op.cbs = 43e-17, op.cbb = 44e-17;
  op.cgsol = 5e-17, op.cgdol = 6e-17, op.cjs = 7e-17, op.cjd = 8e-17;

  auto stamp = kit_stamp(device);
  EXPECT_EQ(stamp.name, "XN8");
  EXPECT_EQ(stamp.nodes[gate], "net6");
  EXPECT_EQ(stamp.nodes[drain], "net4");
  EXPECT_EQ(stamp.nodes[source], "VSS");
  EXPECT_EQ(stamp.nodes[bulk], "VSS");
  EXPECT_EQ(stamp.gm, 1.1e-4);
  EXPECT_EQ(stamp.gds, 2.2e-5);
  EXPECT_EQ(stamp.gmb, 3.3e-5);
  EXPECT_EQ(stamp.charge[gate][gate], 11e-17);
  EXPECT_EQ(stamp.charge[gate][drain], -12e-17);
  EXPECT_EQ(stamp.charge[drain][gate], -21e-17);
  EXPECT_EQ(stamp.charge[drain][drain], 22e-17);
  EXPECT_EQ(stamp.charge[drain][source], 23e-17);
  EXPECT_EQ(stamp.charge[source][bulk], -34e-17);
  EXPECT_EQ(stamp.charge[bulk][source], -43e-17);
  EXPECT_EQ(stamp.charge[bulk][bulk], 44e-17);
  EXPECT_EQ(stamp.gate_source, 5e-17);
  EXPECT_EQ(stamp.gate_drain, 6e-17);
  EXPECT_EQ(stamp.source_bulk, 7e-17);
  EXPECT_EQ(stamp.drain_bulk, 8e-17);

  // The drain's AC current for a gate drive is -jw(cdg + cgdol)
  Network network;
  network.nets = {"net6", "net4"};
  network.devices = {stamp};
  auto m = assemble(network);
  EXPECT_DOUBLE_EQ(m.capacitance(1, 0), -(op.cdg + op.cgdol));
  EXPECT_DOUBLE_EQ(m.capacitance(0, 0), op.cgg + op.cgsol + op.cgdol);
  EXPECT_DOUBLE_EQ(m.capacitance(1, 1), op.cdd + op.cgdol + op.cjd);
  EXPECT_DOUBLE_EQ(m.conductance(1, 0), device.gm);

  device.op.cbd = kNaN;
  EXPECT_THROW(kit_stamp(device), NetworkError);
}

namespace {

DeviceAtBalance balance_device(const std::string& model, double vg, double vd, double vs, double vb) {
  DeviceAtBalance device;
  device.name = "XN1";
  device.model = model;
  device.gate = "g";
  device.drain = "d";
  device.source = "s";
  device.bulk = "b";
  device.vg = vg, device.vd = vd, device.vs = vs, device.vb = vb;
  return device;
}

device::FittedDevice fitted_device(psp::Channel channel) {
  device::FittedDevice fitted;
  fitted.current.channel = channel;
  fitted.current.width = 0.42e-6;
  fitted.current.length = 0.13e-6;
  fitted.current.tox = 2.2e-9;
  fitted.current.mue = 0.5e-8;
  fitted.current.thesat = 0.8;
  fitted.current.alp = 0.02;
  fitted.charge = fitted.current;
  fitted.charge.length = 0.11e-6;
  fitted.path = psp::CurrentPath::linearised;
  fitted.gate_source = 1e-16;
  fitted.gate_drain = 2e-16;
  fitted.source_bulk = 3e-16;
  fitted.drain_bulk = 4e-16;
  return fitted;
}

}  // namespace

TEST(NetworkStamp, FittedStampConservesChargeAndIsTranslationInvariant) {
  struct Case {
    std::string model;
    psp::Channel channel;
    double vg, vd, vs, vb;
  };
  for (const auto& c : {Case{"sg13_lv_nmos", psp::Channel::n, 0.62, 0.58, 0, 0},
                        Case{"sg13_lv_pmos", psp::Channel::p, 0.58, 0.62, 1.2, 1.2},
                        Case{"sg13_lv_nmos", psp::Channel::n, 0.6, 0.3, 0.1, 0}}) {
    auto device = balance_device(c.model, c.vg, c.vd, c.vs, c.vb);
    auto fitted = fitted_device(c.channel);
    auto stamp = fitted_stamp(device, fitted);

    double largest = 0;
    for (const auto& row : stamp.charge)
      for (double value : row) largest = std::max(largest, std::abs(value));
    ASSERT_GT(largest, 1e-17) << c.model;
    for (int k = 0; k < 4; ++k) {
      double row = 0, column = 0;
      for (int j = 0; j < 4; ++j) {
        row += stamp.charge[k][j];
        column += stamp.charge[j][k];
      }
      EXPECT_LT(std::abs(column), 1e-9 * largest) << c.model << " column " << k;
      // Each charge set conserves exactly, but the h^2 terms of the four differences do not
      // cancel along the common mode: rows sum to 1.1e-6 of the largest entry at 1 mV and a
      // quarter of that at 0.5 mV
      EXPECT_LT(std::abs(row), 1e-5 * largest) << c.model << " row " << k;
    }
    EXPECT_GT(stamp.charge[gate][gate], 0) << c.model;

    psp::Terminals up{c.vg + 1e-3, c.vd, c.vs, c.vb}, down{c.vg - 1e-3, c.vd, c.vs, c.vb};
    double direct = (psp::drain_current(fitted.current, up, fitted.path) -
                     psp::drain_current(fitted.current, down, fitted.path)) / 2e-3;
    EXPECT_NEAR(stamp.gm / direct - 1, 0, 1e-12) << c.model;
    psp::Terminals at{c.vg, c.vd, c.vs, c.vb};
    double forward = (psp::drain_current(fitted.current, up, fitted.path) -
                      psp::drain_current(fitted.current, at, fitted.path)) / 1e-3;
    // a one-sided step is off by h f''/2, 0.17 to 0.26 % at these points
    EXPECT_NEAR(stamp.gm / forward - 1, 0, 0.01) << c.model;
    EXPECT_GT(stamp.gm, 0) << c.model;
    EXPECT_GT(stamp.gds, 0) << c.model;

    EXPECT_EQ(stamp.gate_source, 1e-16);
    EXPECT_EQ(stamp.gate_drain, 2e-16);
    EXPECT_EQ(stamp.source_bulk, 3e-16);
    EXPECT_EQ(stamp.drain_bulk, 4e-16);
  }
}

TEST(NetworkStamp, FittedStampUsesItsOwnPathAndPolarity) {
  auto device = balance_device("sg13_lv_nmos", 0.62, 0.58, 0, 0);
  auto fitted = fitted_device(psp::Channel::n);
  auto linearised = fitted_stamp(device, fitted);
  fitted.path = psp::CurrentPath::charge_sheet;
  auto charge_sheet = fitted_stamp(device, fitted);
  psp::Terminals up{0.621, 0.58, 0, 0}, down{0.619, 0.58, 0, 0};
  double direct = (psp::drain_current(fitted.current, up, fitted.path) -
                   psp::drain_current(fitted.current, down, fitted.path)) / 2e-3;
  EXPECT_NEAR(charge_sheet.gm / direct - 1, 0, 1e-12);
  EXPECT_NE(charge_sheet.gm, linearised.gm);

  auto wrong = fitted_device(psp::Channel::p);
  EXPECT_NE(error_of([&] { fitted_stamp(device, wrong); }).find("polarity"), std::string::npos);
  device.model = "nokit_nmos";
  EXPECT_NE(error_of([&] { fitted_stamp(device, fitted); }).find("nokit_nmos"), std::string::npos);
}

// Growth fit

TEST(NetworkKick, FitReturnsTheExponentialsTau) {
  double tau = 50e-12;
  for (double sign : {1.0, -1.0}) {
    auto samples = exponential(tau, 12, sign);
    auto fit = fit_kick_growth(samples.time, samples.departure);
    EXPECT_NEAR(fit.tau / tau - 1, 0, 1e-9);
    // ln(1e-2 / 1e-5) = 6.91 tau at 100 samples a tau
    EXPECT_EQ(fit.points, 691);
  }
}

TEST(NetworkKick, ThreePercentJustInsideAndJustPast) {
  double tau_ss = 50e-12;
  for (double factor : {1.029, 1 / 1.029, 1 - 0.029}) {
    auto samples = exponential(tau_ss * factor, 12);
    auto check = compare_kick(fit_kick_growth(samples.time, samples.departure).tau, tau_ss);
    EXPECT_TRUE(check.agrees) << factor;
    EXPECT_NEAR(check.error, std::abs(factor - 1), 1e-9) << factor;
  }
  for (double factor : {1.031, 1 - 0.031}) {
    auto samples = exponential(tau_ss * factor, 12);
    auto check = compare_kick(fit_kick_growth(samples.time, samples.departure).tau, tau_ss);
    EXPECT_FALSE(check.agrees) << factor;
    EXPECT_NEAR(check.error, 0.031, 1e-9) << factor;
  }
  EXPECT_THROW(compare_kick(50e-12, 0), NetworkError);
  EXPECT_THROW(compare_kick(kNaN, 50e-12), NetworkError);
}

TEST(NetworkKick, WindowNeverReachedThrows) {
  auto samples = exponential(50e-12, 9);  // 1 uV reaches 8.1e-3 V
  EXPECT_NE(error_of([&] { fit_kick_growth(samples.time, samples.departure); }).find("never reaches"),
            std::string::npos);
}

TEST(NetworkKick, FiveWindowPointsPassAndFourThrow) {
  // Samples every 1.5 tau leave five in the window, every 1.8 tau four
  auto five = exponential(50e-12, 12, 1, 1.5);
  EXPECT_EQ(fit_kick_growth(five.time, five.departure).points, 5);
  auto four = exponential(50e-12, 12, 1, 1.8);
  EXPECT_NE(error_of([&] { fit_kick_growth(four.time, four.departure); }).find("fewer than 5"), std::string::npos);
}

TEST(NetworkKick, SignChangeInsideTheWindowThrows) {
  auto samples = exponential(50e-12, 12);
  samples.departure[500] = -samples.departure[500];
  EXPECT_NE(error_of([&] { fit_kick_growth(samples.time, samples.departure); }).find("changes sign"),
            std::string::npos);
  // before the window the departure may still cross zero
  auto early = exponential(50e-12, 12);
  early.departure[10] = -early.departure[10];
  EXPECT_NO_THROW(fit_kick_growth(early.time, early.departure));
}

TEST(NetworkKick, DecayingKickThrows) {
  auto samples = exponential(50e-12, 12);
  std::vector<double> reversed(samples.departure.rbegin(), samples.departure.rend());
  EXPECT_NE(error_of([&] { fit_kick_growth(samples.time, reversed); }).find("does not grow"), std::string::npos);
}

TEST(NetworkKick, GarbledSamplesThrow) {
  auto samples = exponential(50e-12, 12);
  auto bad = samples;
  bad.departure[300] = kNaN;
  EXPECT_NE(error_of([&] { fit_kick_growth(bad.time, bad.departure); }).find("sample 300"), std::string::npos);
  bad = samples;
  bad.time[40] = bad.time[39];
  EXPECT_NE(error_of([&] { fit_kick_growth(bad.time, bad.departure); }).find("does not increase"), std::string::npos);
  bad = samples;
  bad.time.pop_back();
  EXPECT_THROW(fit_kick_growth(bad.time, bad.departure), NetworkError);
  EXPECT_THROW(fit_kick_growth({}, {}), NetworkError);
}

TEST(NetworkKick, TruncatedOrGarbledOutputThrows) {
  std::string good = "point = 0\nt = 0\ndeparture = 1e-6\npoint_end = 0\npoint = 1\nt = 1e-12\n"
                     "departure = 1.1e-6\npoint_end = 1\npoints = 2\nkick_end = 1\n";
  auto samples = read_kick(spice::parse_output(good, "good"), "good");
  ASSERT_EQ(samples.time.size(), 2u);
  EXPECT_EQ(samples.departure[1], 1.1e-6);

  std::string truncated = good.substr(0, good.find("points"));
  EXPECT_NE(error_of([&] { read_kick(spice::parse_output(truncated, "cut"), "cut"); }).find("truncated"),
            std::string::npos);
  std::string short_count = good;
  short_count.replace(short_count.find("points = 2"), 10, "points = 3");
  EXPECT_THROW(read_kick(spice::parse_output(short_count, "count"), "count"), NetworkError);
  std::string missing = good;
  missing.erase(missing.find("departure = 1.1e-6\n"), 19);
  EXPECT_NE(error_of([&] { read_kick(spice::parse_output(missing, "missing"), "missing"); }).find("point 1"),
            std::string::npos);
  std::string failed = good;
  failed.insert(failed.find("point_end = 1"), "Error: timestep too small\n");
  EXPECT_NE(error_of([&] { read_kick(spice::parse_output(failed, "failed"), "failed"); }).find("has an error"),
            std::string::npos);
}

// Linear netlist

TEST(NetworkNetlist, ElementLinesOfATinyNetwork) {
  const double u = std::ldexp(1.0, -53);
  auto x = [](double value) { return spice::exact(value); };
  DeviceStamp first;
  first.name = "XN1";
  first.nodes = {"A", "B", "VSS", "VSS"};
  first.gm = 1e-4;
  first.gds = 2e-5;
  first.gmb = 3e-6;
  first.charge = charge_matrix();
  first.gate_source = 1e-17;
  first.gate_drain = 2e-17;
  first.source_bulk = 3e-17;
  first.drain_bulk = 4e-17;
  DeviceStamp second = first;
  second.name = "XN2";
  second.nodes = {"B", "A", "m", "VSS"};
  Network network;
  network.nets = {"A", "B", "m"};
  network.devices = {first, second};
  network.grounded = {{"B", 5e-15}};

  std::vector<std::string> expected = {
      "gm_xn1 B 0 A 0 " + x(1e-4),
      "gds_xn1 B 0 B 0 " + x(2e-5),
      "cigd_xn1 A B " + x(2 * u),
      "cigs_xn1 A 0 " + x(1.25 * u),
      "cigb_xn1 A 0 " + x(0.75 * u),
      "cids_xn1 B 0 " + x(-0.5 * u),
      "cidb_xn1 B 0 " + x(0.5 * u),
      "big_xn1 A 0 i=ddt(" + x(u) + "*v(B))",
      "bid_xn1 B 0 i=ddt(" + x(-u) + "*v(A))",
      "cgso_xn1 A 0 " + x(1e-17),
      "cgdo_xn1 A B " + x(2e-17),
      "cjd_xn1 B 0 " + x(4e-17),
      "gm_xn2 A m B m " + x(1e-4),
      "gds_xn2 A m A m " + x(2e-5),
      "gmb_xn2 A m 0 m " + x(3e-6),
      "cigd_xn2 B A " + x(2 * u),
      "cigs_xn2 B m " + x(1.25 * u),
      "cigb_xn2 B 0 " + x(0.75 * u),
      "cids_xn2 A m " + x(-0.5 * u),
      "cidb_xn2 A 0 " + x(0.5 * u),
      "cisb_xn2 m 0 " + x(1.75 * u),
      "big_xn2 B 0 i=ddt(" + x(u) + "*v(A) - " + x(0.75 * u) + "*v(m))",
      "bid_xn2 A 0 i=ddt(" + x(-u) + "*v(B))",
      "bis_xn2 m 0 i=ddt(" + x(0.75 * u) + "*v(B))",
      "cgso_xn2 B m " + x(1e-17),
      "cgdo_xn2 B A " + x(2e-17),
      "cjs_xn2 m 0 " + x(3e-17),
      "cjd_xn2 A 0 " + x(4e-17),
      "cload_b B 0 " + x(5e-15),
  };
  auto lines = linear_elements(network);
  ASSERT_EQ(lines.size(), expected.size());
  for (std::size_t k = 0; k < lines.size(); ++k) EXPECT_EQ(lines[k], expected[k]) << k;

  Network twice = network;
  twice.devices[1].name = "xn1";
  EXPECT_NE(error_of([&] { linear_elements(twice); }).find("listed twice"), std::string::npos);
  Network ground = network;
  ground.nets.push_back("gnd");
  EXPECT_NE(error_of([&] { linear_elements(ground); }).find("ground"), std::string::npos);
}

// The hand pair with intrinsic matrices, which give negative capacitors and B sources, through
// ngspice: the kick must grow at the C++ rate
TEST(NetworkNetlist, NgspiceKickGrowsAtTheAssembledRate) {
  Network network;
  network.nets = {"a", "b"};
  add_inverter(network, "a", "b", 3e-4, 2e-5, 2e-4, 1.5e-5);
  add_inverter(network, "b", "a", 2.5e-4, 1.8e-5, 1.7e-4, 1.2e-5);
  for (std::size_t k = 0; k < network.devices.size(); ++k) {
    auto& device = network.devices[k];
    device.charge = charge_matrix();
    for (auto& row : device.charge)
      for (auto& value : row) value *= 1 + 0.3 * static_cast<double>(k);
    device.gate_drain = 3e-17;
    device.drain_bulk = 2e-16;
  }
  network.grounded = {{"a", 5e-15}};
  auto matrices = assemble(network);
  auto result = growth(matrices, "a");
  ASSERT_GT(result.tau, 1e-12);

  auto kit = kit::open_kit("ihp-sg13g2");
  auto corner = kit::find_corner(kit::read_corners(fs::path(SOURCE_ROOT) / "corners.toml"), "tt");
  auto plan = kick_plan(network, result, "a", corner, spice::deck_stamp(kit.simulator(), kit.model_files("cornerMOSlv.lib")));
  std::string deck = render_linear_kick(plan, spice::read_text(fs::path(SOURCE_ROOT) / "decks/linear_kick.sp"));
  EXPECT_NE(deck.find("\n.ic v(a)=" + spice::exact(1e-6) + "\n"), std::string::npos);
  EXPECT_NE(deck.find("\ncids_xn_b b 0 -"), std::string::npos);  // a negative reciprocal capacitor

  fs::path dir = scratch("linear_kick");
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  auto run = runner.run(deck, dir / "run");
  auto samples = read_kick(spice::parse_output(run.output, "linear_kick"), "linear_kick");
  auto fit = fit_kick_growth(samples.time, samples.departure);
  auto check = compare_kick(fit.tau, result.tau);
  EXPECT_LT(check.error, 0.01) << "kick " << fit.tau << " s, small-signal " << result.tau << " s";
  EXPECT_GE(fit.points, 600);
}
