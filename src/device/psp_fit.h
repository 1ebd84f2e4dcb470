#pragma once

#include "device/fit.h"
#include "device/sweep.h"
#include "psp/model.h"

#include <array>
#include <filesystem>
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

struct PathFit {
  psp::CurrentPath path = psp::CurrentPath::linearised;
  FitResult result;
  psp::Parameters parameters;  // valid only when result.converged
  std::array<RegionError, 3> regions{};
  ExtrinsicFit capacitance;    // remainder of the shared constants with this path's intrinsic part
};

struct DeviceFit {
  std::string id;
  Channel channel = Channel::n;
  double w = 0, l = 0, temperature = 0;       // drawn, m, and K
  double weff = 0, leff = 0;                  // the kit's effective geometry, which the model uses
  double tox = 0;            // m, the kit's own local TOX
  double charge_length = 0;  // m, length of the intrinsic charges, from the kit's cgg
  std::string iv_key, cv_key;
  ExtrinsicFit extrinsic;    // shared constants, fitted with the linearised path's charges
  PathFit linearised, charge_sheet;
  double fit_cpu_seconds = 0;  // not written to the model file
};

std::string path_name(psp::CurrentPath path);

// Temperature, geometry, polarity and TOX of a sweep, before any fit
psp::Parameters base_parameters(const DeviceSweep& sweep);
double oxide_thickness(const DeviceSweep& sweep);
std::pair<double, double> effective_geometry(const DeviceSweep& sweep);

// The fitted set with its fixed start, the same for every device of a polarity
std::vector<FitParameter> fit_parameters(Channel channel);
psp::Parameters apply(const psp::Parameters& base, const std::vector<std::string>& names,
                      const std::vector<double>& values);

double model_current(const psp::Parameters& parameters, const SweepPoint& point, psp::CurrentPath path);
IntrinsicCapacitance model_capacitance(const psp::Parameters& parameters, const SweepPoint& point);

DeviceFit fit_device(const DeviceSweep& sweep, const FitOptions& options = device_fit_options());

// models/CORNER/devices.toml
std::string format_device_fits(const std::string& corner, const std::vector<DeviceFit>& fits);

// Reads a file written by format_device_fits. A missing key, a path without parameters and not
// marked failed, or a value that is not a finite number throw.
struct StoredPath {
  bool converged = false;
  std::string reason;
  int iterations = 0;
  psp::Parameters parameters;
  double rms_error = 0, worst_error = 0;
  std::array<RegionError, 3> regions{};  // worst_point is not kept
};
struct StoredDevice {
  std::string id;
  psp::Parameters base;
  double charge_length = 0;           // m, zero where the linearised fit failed
  std::array<double, 4> extrinsic{};  // cgs, cgd, cbs, cbd, F
  StoredPath linearised, charge_sheet;
};
std::vector<StoredDevice> read_device_fits(const std::filesystem::path& file);

// Tables of doc/device_results.rst from the device files of every corner, in the order given
struct CornerFits {
  std::string corner;
  std::vector<StoredDevice> devices;
};
std::string format_device_results(const std::vector<CornerFits>& corners);

// Kit and both fitted currents at every point, for scripts/plot_devices.py
std::string format_fit_table(const DeviceSweep& sweep, const DeviceFit& fit);

}  // namespace circuitsettle::device
