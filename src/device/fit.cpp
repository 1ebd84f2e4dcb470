#include "device/fit.h"

#include <unsupported/Eigen/LevenbergMarquardt>

#include <algorithm>
#include <cmath>
#include <limits>
#include <memory>
#include <stdexcept>

namespace circuitsettle::device {

namespace {

// Maps the free parameters (log or linear) to the full parameter vector
struct Mapping {
  std::vector<FitParameter> parameters;
  std::vector<std::size_t> free;

  explicit Mapping(const std::vector<FitParameter>& given) : parameters(given) {
    for (std::size_t i = 0; i < given.size(); ++i) {
      const auto& p = given[i];
      if (!std::isfinite(p.start)) throw std::invalid_argument("parameter " + p.name + " starts at a non-finite value");
      if (p.log_scale && p.start <= 0)
        throw std::invalid_argument("parameter " + p.name + " is fitted in log space but starts at " + std::to_string(p.start));
      if (p.square && (p.start < 0 || p.log_scale))
        throw std::invalid_argument("parameter " + p.name + " is fitted as a square root but starts below zero or in log space");
      if (!p.fixed) free.push_back(i);
    }
  }

  Eigen::VectorXd start() const {
    Eigen::VectorXd u(static_cast<Eigen::Index>(free.size()));
    for (std::size_t j = 0; j < free.size(); ++j) {
      const auto& p = parameters[free[j]];
      u[static_cast<Eigen::Index>(j)] = p.log_scale ? std::log(p.start) : p.square ? std::sqrt(p.start) : p.start;
    }
    return u;
  }

  std::vector<double> values(const Eigen::VectorXd& u) const {
    std::vector<double> out;
    for (const auto& p : parameters) out.push_back(p.start);
    for (std::size_t j = 0; j < free.size(); ++j) {
      double x = u[static_cast<Eigen::Index>(j)];
      const auto& p = parameters[free[j]];
      out[free[j]] = p.log_scale ? std::exp(x) : p.square ? x * x : x;
    }
    return out;
  }
};

struct Residuals : Eigen::DenseFunctor<double> {
  const std::vector<SweepPoint>& points;
  const Mapping& mapping;
  const CurrentModel& model;
  double floor;
  std::vector<double> scales;  // square root of each point's weight
  Eigen::VectorXd typical;     // scale of each free variable for the difference step, from the first start

  Residuals(const std::vector<SweepPoint>& points_in, const std::vector<double>& weights, const Mapping& mapping_in,
            const CurrentModel& model_in, double floor_in, const Eigen::VectorXd& scale)
      : DenseFunctor<double>(static_cast<int>(mapping_in.free.size()), static_cast<int>(points_in.size())),
        points(points_in), mapping(mapping_in), model(model_in), floor(floor_in),
        typical(static_cast<Eigen::Index>(mapping_in.free.size())) {
    for (double weight : weights) scales.push_back(std::sqrt(weight));
    for (std::size_t j = 0; j < mapping.free.size(); ++j)
      typical[static_cast<Eigen::Index>(j)] = scale[static_cast<Eigen::Index>(mapping.free[j])];
  }

  int operator()(const Eigen::VectorXd& u, Eigen::VectorXd& residual) const {
    auto values = mapping.values(u);
    for (std::size_t i = 0; i < points.size(); ++i) {
      double current = model(values, points[i]);
      if (!std::isfinite(current)) return -1;
      residual[static_cast<Eigen::Index>(i)] = scales[i] * relative_error(current, points[i].id, floor);
    }
    return 0;
  }

  // Central differences. A log-space variable takes an absolute step, because its zero stands for
  // a value of 1 and not for a small one. A linear one steps with its size or its start, whichever
  // is larger, and with an absolute step where both are zero.
  int df(const Eigen::VectorXd& u, Eigen::MatrixXd& jacobian) const {
    const double relative = std::cbrt(std::numeric_limits<double>::epsilon());
    Eigen::VectorXd shifted = u, plus(values()), minus(values());
    for (Eigen::Index j = 0; j < u.size(); ++j) {
      bool log_scale = mapping.parameters[mapping.free[static_cast<std::size_t>(j)]].log_scale;
      double scale = log_scale ? 1.0 : std::max(std::fabs(u[j]), typical[j]);
      if (scale == 0) scale = 1;
      double h = relative * scale;
      shifted[j] = u[j] + h;
      if ((*this)(shifted, plus) < 0) return -1;
      shifted[j] = u[j] - h;
      if ((*this)(shifted, minus) < 0) return -1;
      shifted[j] = u[j];
      jacobian.col(j) = (plus - minus) / (2 * h);
    }
    return static_cast<int>(2 * u.size());
  }
};

std::string status_text(Eigen::LevenbergMarquardtSpace::Status status) {
  using namespace Eigen::LevenbergMarquardtSpace;
  switch (status) {
    case RelativeReductionTooSmall: return "error sum no longer falls";
    case RelativeErrorTooSmall: return "parameters no longer move";
    case RelativeErrorAndReductionTooSmall: return "error sum and parameters both settled";
    case CosinusTooSmall: return "residuals orthogonal to the Jacobian";
    case FtolTooSmall: return "error sum at machine precision";
    case XtolTooSmall: return "parameters at machine precision";
    case GtolTooSmall: return "gradient at machine precision";
    case TooManyFunctionEvaluation: return "evaluation limit reached";
    case ImproperInputParameters: return "improper input or a failed QR factorisation";
    case UserAsked: return "the model returned a non-finite current";
    default: return "status " + std::to_string(static_cast<int>(status));
  }
}

bool converged_status(Eigen::LevenbergMarquardtSpace::Status status) {
  using namespace Eigen::LevenbergMarquardtSpace;
  return status == RelativeReductionTooSmall || status == RelativeErrorTooSmall ||
         status == RelativeErrorAndReductionTooSmall || status == CosinusTooSmall || status == FtolTooSmall ||
         status == XtolTooSmall || status == GtolTooSmall;
}

}  // namespace

double relative_error(double model_current, double kit_current, double current_floor) {
  return (model_current - kit_current) / std::max(std::fabs(kit_current), current_floor);
}

FitResult fit_currents(const std::vector<SweepPoint>& points, const std::vector<FitParameter>& parameters,
                       const CurrentModel& model, const FitOptions& options) {
  return fit_currents(points, std::vector<double>(points.size(), 1.0), parameters, model, options);
}

FitResult fit_currents(const std::vector<SweepPoint>& points, const std::vector<double>& weights,
                       const std::vector<FitParameter>& parameters, const CurrentModel& model,
                       const FitOptions& options) {
  if (points.empty()) throw std::invalid_argument("no points to fit");
  if (weights.size() != points.size())
    throw std::invalid_argument(std::to_string(weights.size()) + " weights for " + std::to_string(points.size()) + " points");
  for (double weight : weights)
    if (!(weight > 0) || !std::isfinite(weight)) throw std::invalid_argument("a point weight is not a positive number");
  if (options.max_iterations < 1 || options.max_evaluations < 1 || !(options.current_floor > 0) ||
      options.hold_interval < 0)
    throw std::invalid_argument("fit limits and the current floor must be positive, the hold interval not negative");
  for (const auto& p : parameters)
    if (options.hold_interval > 0 && p.square && !p.fixed && !(p.start > 0))
      throw std::invalid_argument("parameter " + p.name + " must start above zero to be held at zero and freed again");
  Mapping given(parameters);
  if (given.free.empty()) throw std::invalid_argument("every parameter is fixed");
  if (given.free.size() > points.size()) throw std::invalid_argument("more free parameters than points");

  // Difference steps keep the scale of the first start in every stage. Taken from a value near
  // zero instead, they fall to where the model's own rounding swamps the slope.
  Eigen::VectorXd scale = Eigen::VectorXd::Zero(static_cast<Eigen::Index>(parameters.size()));
  Eigen::VectorXd first = given.start();
  for (std::size_t j = 0; j < given.free.size(); ++j)
    scale[static_cast<Eigen::Index>(given.free[j])] = std::fabs(first[static_cast<Eigen::Index>(j)]);

  FitResult result;
  for (const auto& p : parameters) result.names.push_back(p.name);

  // Each stage runs Levenberg-Marquardt from where the last one stopped, with the held parameters
  // fixed at zero. A parameter is held once and freed once at most, so the stages end.
  std::vector<FitParameter> stage = parameters;
  std::vector<bool> held(parameters.size(), false), freed(parameters.size(), false);
  std::vector<double> diagonal(parameters.size(), 1.0);
  int evaluations = 0;
  auto status = Eigen::LevenbergMarquardtSpace::NotStarted;
  Eigen::VectorXd u;
  std::unique_ptr<Mapping> mapping;
  std::unique_ptr<Residuals> residuals;
  for (;;) {
    std::vector<FitParameter> fitted = stage;
    for (std::size_t i = 0; i < fitted.size(); ++i)
      if (held[i]) {
        fitted[i].start = 0;
        fitted[i].fixed = true;
      }
    if (result.iterations >= options.max_iterations || evaluations >= options.max_evaluations) {
      result.reason = result.iterations >= options.max_iterations
                          ? "iteration limit of " + std::to_string(options.max_iterations) + " reached"
                          : status_text(Eigen::LevenbergMarquardtSpace::TooManyFunctionEvaluation);
      result.evaluations = evaluations;
      return result;
    }
    mapping = std::make_unique<Mapping>(fitted);
    residuals = std::make_unique<Residuals>(points, weights, *mapping, model, options.current_floor, scale);
    Eigen::LevenbergMarquardt<Residuals> solver(*residuals);
    solver.setMaxfev(options.max_evaluations - evaluations);
    solver.setXtol(options.tolerance);
    solver.setFtol(options.tolerance);
    solver.setFactor(options.step_bound);
    u = mapping->start();
    // A later stage keeps the variable scales that the solver has grown so far. Taken afresh from
    // the Jacobian, a parameter near zero gets almost no scale and the first steps throw it far off.
    bool later = result.iterations > 0;
    if (later) {
      solver.setExternalScaling(true);
      solver.diag().resize(u.size());
      for (std::size_t j = 0; j < mapping->free.size(); ++j)
        solver.diag()[static_cast<Eigen::Index>(j)] = diagonal[mapping->free[j]];
    }

    status = solver.minimizeInit(u);
    if (status != Eigen::LevenbergMarquardtSpace::NotStarted) {
      result.reason = status == Eigen::LevenbergMarquardtSpace::UserAsked
                          ? "the model returned a non-finite current at the start"
                          : status_text(status);
      return result;
    }

    // Hold at zero every square-root parameter that does no worse there than at its value
    auto hold_at_zero = [&]() {
      if (options.hold_interval == 0) return false;
      double now = solver.fvec().squaredNorm();
      Eigen::VectorXd trial = u, residual(static_cast<Eigen::Index>(points.size()));
      std::size_t free_left = mapping->free.size();
      bool any = false;
      for (std::size_t j = 0; j < mapping->free.size() && free_left > 1; ++j) {
        auto i = mapping->free[j];
        auto k = static_cast<Eigen::Index>(j);
        if (!parameters[i].square || freed[i]) continue;
        trial[k] = 0;
        ++evaluations;
        bool no_worse = (*residuals)(trial, residual) == 0 && residual.squaredNorm() <= now;
        trial[k] = u[k];
        if (!no_worse) continue;
        held[i] = true;
        ++result.holds;
        --free_left;
        any = true;
      }
      return any;
    };

    bool restart = false;
    while (result.iterations < options.max_iterations) {
      status = solver.minimizeOneStep(u);
      ++result.iterations;
      if (later)
        for (Eigen::Index j = 0; j < u.size(); ++j)
          solver.diag()[j] = std::max(solver.diag()[j], solver.jacobian().col(j).blueNorm());
      if (status != Eigen::LevenbergMarquardtSpace::Running) break;
      if (options.hold_interval > 0 && result.iterations % options.hold_interval == 0 && hold_at_zero()) {
        restart = true;
        break;
      }
    }
    // Near zero the square root has almost no slope, so the solver can stop there on its step
    // tolerance before the other parameters have settled
    if (converged_status(status) && hold_at_zero()) restart = true;
    evaluations += static_cast<int>(solver.nfev());
    for (std::size_t j = 0; j < mapping->free.size(); ++j)
      diagonal[mapping->free[j]] = solver.diag()[static_cast<Eigen::Index>(j)];
    auto values = mapping->values(u);
    for (std::size_t i = 0; i < stage.size(); ++i) stage[i].start = values[i];
    if (restart) continue;

    if (status == Eigen::LevenbergMarquardtSpace::Running) {
      result.reason = "iteration limit of " + std::to_string(options.max_iterations) + " reached";
      result.evaluations = evaluations;
      return result;
    }
    result.reason = status_text(status);
    if (!converged_status(status)) {
      result.evaluations = evaluations;
      return result;
    }

    // A held parameter goes free again where the error sum falls as it rises from zero, because
    // the minimum then lies above the bound. It starts again from that trial value.
    auto weighted_sum = [&](const std::vector<double>& trial) {
      ++evaluations;
      double sum = 0;
      for (std::size_t p = 0; p < points.size(); ++p) {
        double error = relative_error(model(trial, points[p]), points[p].id, options.current_floor);
        sum += weights[p] * error * error;
      }
      return sum;
    };
    bool release = false;
    for (std::size_t i = 0; i < stage.size(); ++i) {
      if (!held[i]) continue;
      auto trial = values;
      double at_zero = weighted_sum(trial);
      trial[i] = kReleaseStep * parameters[i].start;
      if (!(weighted_sum(trial) < at_zero)) continue;
      held[i] = false;
      freed[i] = true;
      stage[i].start = trial[i];
      ++result.releases;
      release = true;
    }
    if (!release) break;
  }
  result.evaluations = evaluations;

  auto values = mapping->values(u);
  for (std::size_t i = 0; i < parameters.size(); ++i) {
    const auto& p = parameters[i];
    if (p.log_scale && !p.fixed && (values[i] > p.start * kRunOffFactor || values[i] < p.start / kRunOffFactor)) {
      result.reason = "parameter " + p.name + " ran off to " + std::to_string(values[i]) + " from " +
                      std::to_string(p.start) + " (" + result.reason + ")";
      return result;
    }
  }
  // A column of zeros means the error does not see that parameter at all, as when the model's
  // current is so far off that a step changes it by less than rounding, and the fit then stops
  // where it started and reads as converged
  Eigen::MatrixXd jacobian(static_cast<Eigen::Index>(points.size()), static_cast<Eigen::Index>(mapping->free.size()));
  if (residuals->df(u, jacobian) < 0) {
    result.reason = "the model returned a non-finite current at the solution";
    return result;
  }
  for (Eigen::Index j = 0; j < jacobian.cols(); ++j)
    if (jacobian.col(j).cwiseAbs().maxCoeff() == 0) {
      result.reason = "parameter " + parameters[mapping->free[static_cast<std::size_t>(j)]].name +
                      " has no effect on the error at the solution (" + result.reason + ")";
      return result;
    }

  Eigen::VectorXd residual(points.size());
  if ((*residuals)(u, residual) < 0) {
    result.reason = "the model returned a non-finite current at the solution";
    return result;
  }
  for (std::size_t i = 0; i < points.size(); ++i) residual[static_cast<Eigen::Index>(i)] /= residuals->scales[i];
  result.converged = true;
  result.parameters = values;
  for (std::size_t i = 0; i < parameters.size(); ++i)
    if (held[i]) result.held.push_back(parameters[i].name);
  result.rms_error = std::sqrt(residual.squaredNorm() / static_cast<double>(points.size()));
  result.worst_error = residual.cwiseAbs().maxCoeff();
  return result;
}

std::string region_name(Region region) {
  switch (region) {
    case Region::subthreshold: return "subthreshold";
    case Region::moderate: return "moderate";
    case Region::strong: return "strong";
  }
  return "unknown";
}

Region classify_overdrive(double overdrive) {
  if (overdrive < kModerateFrom) return Region::subthreshold;
  if (overdrive <= kStrongAbove) return Region::moderate;
  return Region::strong;
}

std::array<RegionError, 3> region_errors(const std::vector<SweepPoint>& points, Channel channel,
                                         const std::vector<double>& model_currents, double current_floor) {
  if (model_currents.size() != points.size())
    throw std::invalid_argument(std::to_string(model_currents.size()) + " model currents for " +
                                std::to_string(points.size()) + " points");
  std::array<RegionError, 3> errors;
  std::array<double, 3> squares{};
  for (int r = 0; r < 3; ++r) errors[static_cast<std::size_t>(r)].region = static_cast<Region>(r);

  for (std::size_t i = 0; i < points.size(); ++i) {
    double error = std::fabs(relative_error(model_currents[i], points[i].id, current_floor));
    if (!std::isfinite(error)) throw std::invalid_argument("non-finite model current at point " + std::to_string(i));
    auto r = static_cast<std::size_t>(classify_overdrive(overdrive(points[i], channel)));
    auto& entry = errors[r];
    ++entry.points;
    squares[r] += error * error;
    if (entry.worst_point < 0 || error > entry.worst) {
      entry.worst = error;
      entry.worst_point = static_cast<int>(i);
    }
  }
  for (std::size_t r = 0; r < 3; ++r)
    if (errors[r].points > 0) errors[r].rms = std::sqrt(squares[r] / errors[r].points);
  return errors;
}

ExtrinsicFit fit_extrinsic(const std::vector<SweepPoint>& points, const CapacitanceModel& intrinsic) {
  if (points.empty()) throw std::invalid_argument("no points for the extrinsic capacitance fit");
  std::array<std::vector<double>, 4> remainders;
  for (const auto& point : points) {
    auto model = intrinsic(point);
    const auto& op = point.op;
    remainders[0].push_back(op.cgs + op.cgsol - model.cgs);
    remainders[1].push_back(op.cgd + op.cgdol - model.cgd);
    remainders[2].push_back(op.cbs + op.cjs - model.cbs);
    remainders[3].push_back(op.cbd + op.cjd - model.cbd);
  }

  // The least-squares constant of each remainder is its mean
  std::array<ExtrinsicTerm, 4> terms;
  for (std::size_t t = 0; t < 4; ++t) {
    double sum = 0;
    for (double r : remainders[t]) sum += r;
    auto& term = terms[t];
    term.points = static_cast<int>(remainders[t].size());
    term.value = sum / term.points;
    double squares = 0;
    for (double r : remainders[t]) {
      double off = r - term.value;
      if (!std::isfinite(off)) throw std::invalid_argument("non-finite capacitance in the extrinsic fit");
      squares += off * off;
      term.worst = std::max(term.worst, std::fabs(off));
    }
    term.rms = std::sqrt(squares / term.points);
  }
  return {terms[0], terms[1], terms[2], terms[3]};
}

}  // namespace circuitsettle::device
