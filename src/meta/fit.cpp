#include "meta/fit.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace circuitsettle::meta {

double local_slope(const LogPoint& shallow, const LogPoint& deep) {
  return (deep.tcq - shallow.tcq) / (std::log(shallow.delta) - std::log(deep.delta));
}

namespace {

struct Line {
  double intercept = 0, slope = 0, rms = 0;
};

// y = intercept + slope x by least squares
Line least_squares(const std::vector<double>& x, const std::vector<double>& y) {
  double n = static_cast<double>(x.size());
  double mean_x = 0, mean_y = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    mean_x += x[i] / n;
    mean_y += y[i] / n;
  }
  double sxx = 0, sxy = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    sxx += (x[i] - mean_x) * (x[i] - mean_x);
    sxy += (x[i] - mean_x) * (y[i] - mean_y);
  }
  Line line;
  line.slope = sxy / sxx;
  line.intercept = mean_y - line.slope * mean_x;
  double sum = 0;
  for (std::size_t i = 0; i < x.size(); ++i) {
    double residual = y[i] - (line.intercept + line.slope * x[i]);
    sum += residual * residual;
  }
  line.rms = std::sqrt(sum / n);
  return line;
}

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  std::size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

bool steady(const std::vector<double>& slopes, std::size_t from, std::size_t to) {
  std::vector<double> run(slopes.begin() + static_cast<long>(from), slopes.begin() + static_cast<long>(to));
  double middle = median(run);
  if (!(middle > 0)) return false;
  for (double s : run)
    if (std::fabs(s - middle) > kSlopeTolerance * middle) return false;
  return true;
}

}  // namespace

BandFit fit_band(const std::vector<LogPoint>& points) {
  BandFit fit;
  for (std::size_t i = 1; i < points.size(); ++i)
    if (!(points[i].delta < points[i - 1].delta))
      throw std::invalid_argument("fit_band: offsets must shrink from one point to the next");

  // slopes[i] joins points i and i+1, and is missing where either is unusable
  std::size_t n = points.size();
  std::vector<double> slopes(n > 0 ? n - 1 : 0, 0.0);
  std::vector<bool> joined(slopes.size(), false);
  for (std::size_t i = 0; i + 1 < n; ++i)
    if (points[i].usable && points[i + 1].usable) {
      slopes[i] = local_slope(points[i], points[i + 1]);
      joined[i] = true;
    }

  std::size_t best_first = 0, best_last = 0;
  int best_points = 0;
  for (std::size_t first = 0; first < n; ++first) {
    if (!points[first].usable) continue;
    for (std::size_t last = first + 1; last < n && joined[last - 1]; ++last) {
      int count = static_cast<int>(last - first + 1);
      if (count < best_points) continue;
      if (steady(slopes, first, last)) {
        best_first = first;
        best_last = last;
        best_points = count;
      }
    }
  }

  if (best_points < kMinBandPoints) {
    fit.reason = "the longest run of steady slope has " + std::to_string(best_points) + " points, " +
                 std::to_string(kMinBandPoints) + " are needed";
    return fit;
  }
  double decades = std::log10(points[best_first].delta / points[best_last].delta);
  if (decades < kMinBandDecades - 1e-9) {
    fit.reason = "the band spans " + std::to_string(decades) + " decades, " + std::to_string(kMinBandDecades) +
                 " are needed";
    return fit;
  }

  std::vector<double> x, y, deep_x, deep_y;
  for (std::size_t i = best_first; i <= best_last; ++i) {
    x.push_back(std::log(points[i].delta));
    y.push_back(points[i].tcq);
    if (points[i].delta <= 10 * points[best_last].delta * (1 + 1e-12)) {
      deep_x.push_back(x.back());
      deep_y.push_back(y.back());
    }
  }
  Line line = least_squares(x, y);
  Line deep = least_squares(deep_x, deep_y);

  fit.ok = true;
  fit.first = best_first;
  fit.last = best_last;
  fit.points = best_points;
  fit.band_first = points[best_first].delta;
  fit.band_last = points[best_last].delta;
  fit.a = line.intercept;
  fit.tau = -line.slope;
  fit.tau_deep = -deep.slope;
  fit.rms = line.rms;
  fit.delta_min = points[best_last].delta;
  fit.tcq_min = points[best_last].tcq;
  return fit;
}

std::vector<LogPoint> side_points(const SweepResult& sweep, Side side) {
  std::vector<LogPoint> points;
  for (const auto& timed : sweep.timed)
    if (timed.side == side) points.push_back(LogPoint{timed.delta, timed.tcq, timed.usable});
  std::stable_sort(points.begin(), points.end(),
                   [](const LogPoint& left, const LogPoint& right) { return left.delta > right.delta; });
  return points;
}

double window_needed(const SweepResult& sweep, const BenchPlan& plan) {
  double window = plan.observe;
  auto widen = [&](double settle) {
    if (settle + kSettleSpare > window) window = std::ceil((settle + kSettleSpare) / kObserveStep - 1e-9) * kObserveStep;
  };
  for (const auto& timed : sweep.timed)
    if (timed.usable) widen(timed.tcq);

  // Each side's line through its deepest usable point and the one nearest a decade above it,
  // carried down to the deepest offset asked
  for (Side side : {Side::capture, Side::miss}) {
    const auto& asked = side == Side::capture ? plan.capture_deltas : plan.miss_deltas;
    std::vector<LogPoint> usable;
    for (const auto& point : side_points(sweep, side))
      if (point.usable) usable.push_back(point);
    if (asked.empty() || usable.size() < 2) continue;
    const LogPoint& deep = usable.back();
    const LogPoint* shallow = &usable[usable.size() - 2];
    for (const auto& point : usable)
      if (point.delta > deep.delta &&
          std::fabs(std::log(point.delta / deep.delta) - std::log(10.0)) <
              std::fabs(std::log(shallow->delta / deep.delta) - std::log(10.0)))
        shallow = &point;
    double slope = local_slope(*shallow, deep);
    double deepest = *std::min_element(asked.begin(), asked.end());
    if (slope > 0 && deepest < deep.delta) widen(deep.tcq + slope * std::log(deep.delta / deepest));
  }
  return window;
}

EdgeModel fit_edge(const SweepResult& sweep, Edge edge, bool latch) {
  EdgeModel model;
  model.edge = edge;
  model.delta0 = sweep.delta0;
  model.bracket = sweep.bracket;
  model.transients = sweep.transients;
  if (!sweep.has_nominal) throw std::runtime_error("fit: the sweep has no nominal clock-to-Q");
  model.tcq_nominal = sweep.tcq_nominal;
  // a latch's settling counts from its closing edge, a flip-flop's from its normal clock-to-Q
  model.t_ref = latch ? 0.0 : sweep.tcq_nominal;

  // The settling time resolves the loop on both sides of the balance, so each side gets its own
  // line and window, and the edge is refused when either side has none
  std::string missing;
  for (Side side : {Side::capture, Side::miss}) {
    auto points = side_points(sweep, side);
    BandFit band = points.empty() ? BandFit{} : fit_band(points);
    if (points.empty()) band.reason = "no points were timed on this side";
    if (band.ok && !(band.tau > 0)) {
      band.ok = false;
      band.reason = "the fitted tau is not positive";
    }
    if (!band.ok) {
      missing += " " + side_name(side) + " side: " + band.reason + ";";
      continue;
    }
    SideFit fitted;
    fitted.side = side;
    fitted.band = band;
    fitted.t0 = std::exp((band.a - model.t_ref) / band.tau);
    model.sides.push_back(fitted);
  }
  if (!missing.empty())
    throw std::runtime_error("fit: the " + kit::edge_name(edge) + " data edge has no band on" + missing);
  model.tw = model.sides[0].t0 + model.sides[1].t0;
  return model;
}

}  // namespace circuitsettle::meta
