#pragma once

#include "device/balance_bias.h"
#include "device/fit.h"
#include "device/sweep.h"
#include "psp/model.h"

#include <array>
#include <filesystem>
#include <optional>
#include <utility>
#include <string>
#include <vector>

namespace circuitsettle::device {

// Transfer curve whose cgg at |Vgs| = VDD sets the charge length: the first one, |Vds| = 0.05 V
// at Vsb = 0
constexpr int kCapacitanceCurve = 0;

// The intrinsic current is exactly zero at Vds = 0, where the kit's is leakage, so those points are
// left out of the fit and of every error figure
constexpr double kLeastDrainVoltage = 1e-3;  // V
std::vector<SweepPoint> fit_points(const DeviceSweep& sweep);

// The fit runs on the strong-inversion points only (overdrive above kStrongAbove). Fitted over
// moderate inversion as well, the model trades its strong-inversion current for the kit's
// threshold region, which it cannot follow, and mu0 and thesat run off together. The floor only
// matters for points that sit below it, and errors are reported with the 1 pA floor of kCurrentFloor.
constexpr double kFitCurrentFloor = 1e-8;  // A
FitOptions device_fit_options();
// Most balance fits end with one to three square-root parameters at zero, and Levenberg-Marquardt
// crawls towards that bound for hundreds of steps, so the balance fit holds each of them at zero
// once zero does no worse
constexpr int kBalanceHoldInterval = 10;  // steps
FitOptions balance_fit_options();

struct PathFit {
  psp::CurrentPath path = psp::CurrentPath::linearised;
  FitResult result;
  psp::Parameters parameters;  // valid only when result.converged
  std::array<RegionError, 3> regions{};
  ExtrinsicFit capacitance;    // remainder of the shared constants with this path's intrinsic part
  bool warm_start = false;     // started from the strong fit of the same path, not the fixed start
};

// Points a fit runs on: strong inversion alone, or strong inversion and the balance window with
// the window's points at kWindowWeight
enum class FitRegion { strong, balance };
std::string fit_region_name(FitRegion region);
FitRegion parse_fit_region(const std::string& text, const std::string& where);
constexpr std::array<FitRegion, 2> kFitRegions = {FitRegion::strong, FitRegion::balance};
constexpr std::array<psp::CurrentPath, 2> kCurrentPaths = {psp::CurrentPath::linearised, psp::CurrentPath::charge_sheet};

struct RegionFit {
  FitRegion region = FitRegion::strong;
  int points = 0;            // fitted
  double charge_length = 0;  // m, length of the intrinsic charges, from the kit's cgg
  ExtrinsicFit extrinsic;    // shared constants, fitted with the linearised path's charges
  PathFit linearised, charge_sheet;

  const PathFit& path(psp::CurrentPath path) const { return path == psp::CurrentPath::linearised ? linearised : charge_sheet; }
  PathFit& path(psp::CurrentPath path) { return path == psp::CurrentPath::linearised ? linearised : charge_sheet; }
};

// Relative errors (model - kit) / |kit| of one fit at one transistor's balance bias
struct BiasError {
  double id = 0, gm = 0, gds = 0;
};

// Model current into the drain and its central differences by vg and vd at the bias, against the kit's
BiasError bias_error(const psp::Parameters& parameters, psp::CurrentPath path, const BalanceBias& bias);

struct BiasCheck {
  BalanceBias bias;
  // by region and path, present where that fit converged
  std::array<std::array<std::optional<BiasError>, 2>, 2> errors;
};

struct DeviceFit {
  std::string id;
  Channel channel = Channel::n;
  double w = 0, l = 0, temperature = 0;  // drawn, m, and K
  int fingers = 1;
  double weff = 0, leff = 0;  // the kit's effective geometry, weff of one finger
  double tox = 0;             // m, the kit's own local TOX
  std::string iv_key, cv_key;
  std::vector<double> body_levels;  // |Vsb| of the swept curves
  int window_transistors = 0, window_points = 0;
  RegionFit strong, balance;
  std::vector<BiasCheck> biases;
  double fit_cpu_seconds = 0;  // not written to the model file

  const RegionFit& region(FitRegion region) const { return region == FitRegion::strong ? strong : balance; }
};

std::string path_name(psp::CurrentPath path);

// Temperature, geometry, polarity and TOX of a sweep, before any fit. The kit reports weff of one
// finger and the current of all of them, so the model's width is ng times weff.
psp::Parameters base_parameters(const DeviceSweep& sweep);
double oxide_thickness(const DeviceSweep& sweep);
std::pair<double, double> effective_geometry(const DeviceSweep& sweep);

// The fitted set with its fixed start, the same for every device of a polarity
std::vector<FitParameter> fit_parameters(Channel channel);
psp::Parameters apply(const psp::Parameters& base, const std::vector<std::string>& names,
                      const std::vector<double>& values);

double model_current(const psp::Parameters& parameters, const SweepPoint& point, psp::CurrentPath path);
IntrinsicCapacitance model_capacitance(const psp::Parameters& parameters, const SweepPoint& point);

// Both regions and both paths, and the errors of each at every transistor's balance bias
DeviceFit fit_device(const DeviceSweep& sweep, const std::vector<BalanceBias>& biases,
                     const FitOptions& strong_options = device_fit_options(),
                     const FitOptions& balance_options = balance_fit_options());

// models/CORNER/devices.toml
std::string format_device_fits(const std::string& corner, const std::vector<DeviceFit>& fits);

// Reads a file written by format_device_fits. A missing region, path, parameter or bias value, a
// path without parameters and not marked failed, or a value that is not a finite number throw.
struct StoredPath {
  bool converged = false;
  std::string reason;
  int iterations = 0;
  psp::Parameters parameters;
  double rms_error = 0, worst_error = 0;
  std::array<RegionError, 3> regions{};  // worst_point is not kept
};
struct StoredRegion {
  FitRegion region = FitRegion::strong;
  int points = 0;
  double charge_length = 0;           // m, zero where the linearised fit failed
  std::array<double, 4> extrinsic{};  // cgs, cgd, cbs, cbd, F
  StoredPath linearised, charge_sheet;

  const StoredPath& path(psp::CurrentPath path) const { return path == psp::CurrentPath::linearised ? linearised : charge_sheet; }
};
struct StoredBias {
  std::string cell, loop, name;
  bool loop_gate = false;
  Magnitudes magnitudes;
  double id = 0, gm = 0, gds = 0;  // the kit's
  std::array<std::array<std::optional<BiasError>, 2>, 2> errors;  // by region and path
};
struct StoredDevice {
  std::string id;
  psp::Parameters base;  // width ng times weff
  int fingers = 1;
  std::vector<double> body_levels;
  int window_transistors = 0, window_points = 0;
  StoredRegion strong, balance;
  std::vector<StoredBias> biases;

  const StoredRegion& region(FitRegion region) const { return region == FitRegion::strong ? strong : balance; }
};
std::vector<StoredDevice> read_device_fits(const std::filesystem::path& file);

// What the small-signal stage takes for one size, region and path: current from one path's
// parameters, intrinsic charges from the same parameters at the charge length, and the fitted
// constant overlap and junction capacitances. A size that is missing, a failed fit or one without a
// charge length throws.
struct FittedDevice {
  psp::Parameters current;
  psp::Parameters charge;
  psp::CurrentPath path = psp::CurrentPath::linearised;
  double gate_source = 0, gate_drain = 0, source_bulk = 0, drain_bulk = 0;  // F
};
FittedDevice fitted_device(const std::vector<StoredDevice>& devices, const std::string& id, FitRegion region,
                                     psp::CurrentPath path);

// A size whose balance fit misses the kit's gm by more than this at one of its transistors is named
// in the results
constexpr double kGmMiss = 0.05;

// Tables of doc/device_results.rst from the device files of every corner, in the order given
struct CornerFits {
  std::string corner;
  std::vector<StoredDevice> devices;
};
std::string format_device_results(const std::vector<CornerFits>& corners);

// Kit and both fitted currents of one region at every point, for scripts/plot_devices.py
std::string format_fit_table(const DeviceSweep& sweep, const DeviceFit& fit, FitRegion region);

}  // namespace circuitsettle::device
