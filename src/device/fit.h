#pragma once

#include "device/sweep.h"

#include <array>
#include <functional>
#include <string>
#include <vector>

namespace circuitsettle::device {

// Relative errors divide by max(|I_kit|, floor). Below 1 pA the kit's drain current is mostly
// junction and gate leakage, which the intrinsic model does not describe.
constexpr double kCurrentFloor = 1e-12;

struct FitParameter {
  std::string name;
  double start = 0;
  bool log_scale = false;  // fitted as ln(value), so the value stays positive
  bool fixed = false;      // held at start
  bool square = false;     // fitted as sqrt(value), so the value stays at or above zero and can reach it
};

struct FitOptions {
  int max_iterations = 200;      // Levenberg-Marquardt steps, one Jacobian each
  int max_evaluations = 20000;   // passes of the model over every point, the Jacobian's included
  double current_floor = kCurrentFloor;
  double tolerance = 1e-10;      // relative change of the parameters and of the error sum at convergence
  // First step at most this times the scaled start (MINPACK's factor, which suggests 100). On the
  // toy EKV fit of the tests, 6 of 6 starts came back at 0.01 against 4 of 6 at 100, where the
  // first step threw a log-space parameter onto a plateau near zero.
  double step_bound = 0.01;
  // Every this many steps, a square-root parameter that does no worse at zero than at its value is
  // held at zero and the fit starts again from there (0 never holds one)
  int hold_interval = 0;
};

// Drain current into the drain terminal, in the sign convention of SweepPoint::id
using CurrentModel = std::function<double(const std::vector<double>& parameters, const SweepPoint& point)>;

struct FitResult {
  bool converged = false;
  std::string reason;
  std::vector<std::string> names;
  std::vector<double> parameters;  // empty unless converged
  int iterations = 0;   // over every stage
  int evaluations = 0;
  int holds = 0, releases = 0;
  std::vector<std::string> held;  // square-root parameters held at zero at the end
  double rms_error = 0;    // relative current error over every point, at the solution
  double worst_error = 0;
};

double relative_error(double model_current, double kit_current, double current_floor);

// A held parameter is tried at this fraction of its start to see whether the error sum falls
constexpr double kReleaseStep = 1e-6;

// A log-space parameter that ends more than this factor away from its start has run onto a plateau
constexpr double kRunOffFactor = 1e12;

// Least-squares fit of the relative current error from the parameters' start values. A fit that
// runs out of iterations or evaluations, meets a non-finite current or lets a log-space parameter
// run off comes back unconverged and without parameters.
FitResult fit_currents(const std::vector<SweepPoint>& points, const std::vector<FitParameter>& parameters,
                       const CurrentModel& model, const FitOptions& options = {});

// The same with a weight for every point in the squared sum, so a point of weight 4 has its
// residual doubled. rms_error and worst_error stay unweighted.
FitResult fit_currents(const std::vector<SweepPoint>& points, const std::vector<double>& weights,
                       const std::vector<FitParameter>& parameters, const CurrentModel& model,
                       const FitOptions& options = {});

// Regions by overdrive Vgs - Vth with the kit's own vth at each point
enum class Region { subthreshold, moderate, strong };
constexpr double kModerateFrom = -0.1;  // V, subthreshold below
constexpr double kStrongAbove = 0.2;    // V, strong inversion above
std::string region_name(Region region);
Region classify_overdrive(double overdrive);

struct RegionError {
  Region region = Region::subthreshold;
  int points = 0;
  double rms = 0;    // relative current error
  double worst = 0;  // largest |relative error|
  int worst_point = -1;  // index into the points given
};

// model_currents[i] belongs to points[i]. Every region is listed, empty ones with zero points.
std::array<RegionError, 3> region_errors(const std::vector<SweepPoint>& points, Channel channel,
                                         const std::vector<double>& model_currents,
                                         double current_floor = kCurrentFloor);

// Intrinsic capacitances of a model at a point, in PSP's convention like OperatingPoint
struct IntrinsicCapacitance {
  double cgs = 0, cgd = 0, cbs = 0, cbd = 0;
};
using CapacitanceModel = std::function<IntrinsicCapacitance(const SweepPoint& point)>;

struct ExtrinsicTerm {
  double value = 0;  // F
  double rms = 0;    // of the kit total minus intrinsic minus value, F
  double worst = 0;
  int points = 0;
};

// Constant capacitances that the intrinsic model leaves out. Each is the least-squares constant
// of the kit's total for its pair less the model's intrinsic value:
//   gate_source      cgs + cgsol
//   gate_drain       cgd + cgdol
//   source_junction  cbs + cjs
//   drain_junction   cbd + cjd
struct ExtrinsicFit {
  ExtrinsicTerm gate_source, gate_drain, source_junction, drain_junction;
};

ExtrinsicFit fit_extrinsic(const std::vector<SweepPoint>& points, const CapacitanceModel& intrinsic);

}  // namespace circuitsettle::device
