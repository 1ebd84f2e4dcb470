#include "device/psp_fit.h"

#include "psp/difference.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/output.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <ctime>
#include <functional>
#include <iomanip>
#include <limits>
#include <sstream>
#include <tuple>

namespace circuitsettle::device {

namespace {

constexpr double kZeroCelsius = 273.15;

// The fits of a corner run on several threads, so each counts its own thread's time
double thread_cpu_seconds() {
  timespec now{};
  clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
  return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

// Voltage step of the numerical capacitances, V
constexpr double kChargeStep = 1e-4;

// Local parameters that no fit moves
void hold_unfitted(psp::Parameters& parameters) {
  parameters.themu = 1.5;
  parameters.ax = 10;
  parameters.vp = 0.1;
}

const char* channel_name(Channel channel) { return channel == Channel::n ? "n" : "p"; }

psp::Channel psp_channel(Channel channel) { return channel == Channel::n ? psp::Channel::n : psp::Channel::p; }

std::string number(double value) {
  std::ostringstream out;
  out << std::setprecision(6) << value;
  std::string text = out.str();
  // TOML wants a digit before an exponent and a float to look like one
  if (text.find_first_of(".eEn") == std::string::npos) text += ".0";
  return text;
}

// Spread of the kit's totals about the shared constants plus this path's intrinsic part
ExtrinsicFit remainder_with(const std::vector<SweepPoint>& points, const ExtrinsicFit& constants,
                            const psp::Parameters& parameters) {
  ExtrinsicFit remainder;
  ExtrinsicTerm* terms[] = {&remainder.gate_source, &remainder.gate_drain, &remainder.source_junction,
                            &remainder.drain_junction};
  const double values[] = {constants.gate_source.value, constants.gate_drain.value, constants.source_junction.value,
                           constants.drain_junction.value};
  std::array<double, 4> squares{};
  for (const auto& point : points) {
    auto model = model_capacitance(parameters, point);
    const auto& op = point.op;
    const double off[] = {op.cgs + op.cgsol - model.cgs - values[0], op.cgd + op.cgdol - model.cgd - values[1],
                          op.cbs + op.cjs - model.cbs - values[2], op.cbd + op.cjd - model.cbd - values[3]};
    for (std::size_t t = 0; t < 4; ++t) {
      if (!std::isfinite(off[t])) throw DeviceError("non-finite capacitance remainder");
      squares[t] += off[t] * off[t];
      terms[t]->worst = std::max(terms[t]->worst, std::fabs(off[t]));
    }
  }
  for (std::size_t t = 0; t < 4; ++t) {
    terms[t]->points = static_cast<int>(points.size());
    terms[t]->value = values[t];
    terms[t]->rms = std::sqrt(squares[t] / static_cast<double>(points.size()));
  }
  return remainder;
}

void write_terms(std::ostringstream& out, const std::string& table, const ExtrinsicFit& fit, bool values) {
  out << "\n[" << table << "]\n";
  const std::pair<const char*, const ExtrinsicTerm*> terms[] = {
      {"cgs", &fit.gate_source}, {"cgd", &fit.gate_drain}, {"cbs", &fit.source_junction}, {"cbd", &fit.drain_junction}};
  for (const auto& [name, term] : terms) {
    out << name << " = { ";
    if (values) out << "value = " << number(term->value) << ", ";
    out << "rms = " << number(term->rms) << ", worst = " << number(term->worst) << " }\n";
  }
}

double finite_number(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<double>();
  if (!value || !std::isfinite(*value)) throw DeviceError(where + " is missing or not a finite number");
  return *value;
}

}  // namespace

std::vector<SweepPoint> fit_points(const DeviceSweep& sweep) {
  std::vector<SweepPoint> points;
  for (const auto& point : sweep.points)
    if (std::fabs(point.vd - point.vs) >= kLeastDrainVoltage) points.push_back(point);
  return points;
}

FitOptions device_fit_options() {
  FitOptions options;
  options.current_floor = kFitCurrentFloor;
  return options;
}

FitOptions balance_fit_options() {
  FitOptions options = device_fit_options();
  options.max_iterations = 1000;
  options.max_evaluations = 50000;
  options.hold_interval = kBalanceHoldInterval;
  return options;
}

std::string path_name(psp::CurrentPath path) {
  return path == psp::CurrentPath::linearised ? "linearised" : "charge_sheet";
}

// The kit's effective width and length, the same at every point
std::pair<double, double> effective_geometry(const DeviceSweep& sweep) {
  if (sweep.points.empty()) throw DeviceError(sweep.device.id + ": no points");
  double weff = sweep.points.front().op.weff, leff = sweep.points.front().op.leff;
  if (!(weff > 0) || !(leff > 0)) throw DeviceError(sweep.device.id + ": kit weff or leff is not positive");
  for (const auto& point : sweep.points)
    if (std::fabs(point.op.weff - weff) > 1e-9 * weff || std::fabs(point.op.leff - leff) > 1e-9 * leff)
      throw DeviceError(sweep.device.id + ": kit weff or leff changes with bias");
  return {weff, leff};
}

// The kit's own local TOX, the same at every point
double oxide_thickness(const DeviceSweep& sweep) {
  double tox = sweep.points.at(0).op.lp_tox;
  if (!(tox > 0)) throw DeviceError(sweep.device.id + ": kit lp_tox is not positive");
  for (const auto& point : sweep.points)
    if (std::fabs(point.op.lp_tox - tox) > 1e-9 * tox) throw DeviceError(sweep.device.id + ": kit lp_tox changes with bias");
  return tox;
}

// Length that gives the kit's intrinsic cgg at |Vgs| = VDD, |Vds| = 0.05 V and Vsb = 0 with the
// model's own charges, which scale with it exactly. PSP takes its charges over a geometry of its
// own, which for the pmos is about a quarter of weff leff.
double charge_length(const DeviceSweep& sweep, const psp::Parameters& fitted) {
  const SweepPoint* strongest = nullptr;
  for (const auto& point : sweep.points)
    if (point.curve == kCapacitanceCurve && (!strongest || std::fabs(point.vg) > std::fabs(strongest->vg))) strongest = &point;
  if (!strongest || std::fabs(std::fabs(strongest->vg) - sweep.vdd) > 1e-6)
    throw DeviceError(sweep.device.id + ": the first transfer curve does not reach |Vgs| = VDD");
  if (!(strongest->op.cgg > 0)) throw DeviceError(sweep.device.id + ": kit cgg at |Vgs| = VDD is not positive");

  const SweepPoint& point = *strongest;
  auto up = psp::terminal_charges(fitted, {point.vg + kChargeStep, point.vd, point.vs, point.vb});
  auto down = psp::terminal_charges(fitted, {point.vg - kChargeStep, point.vd, point.vs, point.vb});
  double cgg = (up.qg - down.qg) / (2 * kChargeStep);
  if (!(cgg > 0)) throw DeviceError(sweep.device.id + ": model cgg at |Vgs| = VDD is not positive");
  return fitted.length * point.op.cgg / cgg;
}

psp::Parameters base_parameters(const DeviceSweep& sweep) {
  psp::Parameters base;
  base.channel = psp_channel(sweep.device.channel);
  base.temperature = sweep.temperature + kZeroCelsius;
  std::tie(base.width, base.length) = effective_geometry(sweep);
  base.width *= sweep.device.fingers;
  base.tox = oxide_thickness(sweep);
  hold_unfitted(base);
  return base;
}

// vfb is in the n-equivalent frame for both polarities, so one start serves both
std::vector<FitParameter> fit_parameters(Channel channel) {
  double mobility = channel == Channel::n ? 0.03 : 0.01;
  return {
      {"vfb", -0.9, false, false},
      {"nsub", 3e23, true, false},
      {"mu0", mobility, true, false},
      {"mue", 1e-8, false, false, true},
      {"thesat", 0.5, false, false, true},
      {"alp", 0.01, false, false, true},
      {"cf", 0.05, false, false, true},
      {"af", 0.1, false, false, true},
  };
}

psp::Parameters apply(const psp::Parameters& base, const std::vector<std::string>& names,
                      const std::vector<double>& values) {
  if (names.size() != values.size()) throw DeviceError("parameter names and values differ in number");
  psp::Parameters p = base;
  for (std::size_t i = 0; i < names.size(); ++i) {
    const auto& name = names[i];
    double value = values[i];
    if (name == "vfb") p.vfb = value;
    else if (name == "nsub") p.nsub = value;
    else if (name == "tox") p.tox = value;
    else if (name == "mu0") p.mu0 = value;
    else if (name == "mue") p.mue = value;
    else if (name == "themu") p.themu = value;
    else if (name == "cs") p.cs = value;
    else if (name == "rs") p.rs = value;
    else if (name == "thesat") p.thesat = value;
    else if (name == "ax") p.ax = value;
    else if (name == "alp") p.alp = value;
    else if (name == "vp") p.vp = value;
    else if (name == "af") p.af = value;
    else if (name == "cf") p.cf = value;
    else throw DeviceError("unknown local parameter " + name);
  }
  return p;
}

double model_current(const psp::Parameters& parameters, const SweepPoint& point, psp::CurrentPath path) {
  return psp::drain_current(parameters, {point.vg, point.vd, point.vs, point.vb}, path);
}

IntrinsicCapacitance model_capacitance(const psp::Parameters& parameters, const SweepPoint& point) {
  auto charges = [&](double source_shift, double drain_shift) {
    return psp::terminal_charges(parameters, {point.vg, point.vd + drain_shift, point.vs + source_shift, point.vb});
  };
  auto source_up = charges(kChargeStep, 0), source_down = charges(-kChargeStep, 0);
  auto drain_up = charges(0, kChargeStep), drain_down = charges(0, -kChargeStep);
  IntrinsicCapacitance c;
  c.cgs = -(source_up.qg - source_down.qg) / (2 * kChargeStep);
  c.cgd = -(drain_up.qg - drain_down.qg) / (2 * kChargeStep);
  c.cbs = -(source_up.qb - source_down.qb) / (2 * kChargeStep);
  c.cbd = -(drain_up.qb - drain_down.qb) / (2 * kChargeStep);
  return c;
}

std::string fit_region_name(FitRegion region) { return region == FitRegion::strong ? "strong" : "balance"; }

FitRegion parse_fit_region(const std::string& text, const std::string& where) {
  for (auto region : kFitRegions)
    if (text == fit_region_name(region)) return region;
  throw DeviceError(where + ": fit region must be strong or balance, not '" + text + "'");
}

namespace {

void fit_region(RegionFit& region, const DeviceSweep& sweep, const psp::Parameters& base,
                const std::vector<SweepPoint>& points, const std::vector<SweepPoint>& fitted,
                const std::vector<double>& weights, const FitOptions& options, const RegionFit* warm = nullptr) {
  auto parameters = fit_parameters(sweep.device.channel);
  std::string where = sweep.device.id + " " + fit_region_name(region.region);
  region.points = static_cast<int>(fitted.size());
  if (fitted.size() < 2 * parameters.size()) throw DeviceError(where + ": too few points to fit");
  std::vector<std::string> names;
  for (const auto& p : parameters) names.push_back(p.name);

  for (auto path : kCurrentPaths) {
    auto& path_fit = region.path(path);
    path_fit.path = path;

    // A bias the model refuses is a non-finite current, which ends the fit as failed
    CurrentModel model = [&](const std::vector<double>& values, const SweepPoint& point) {
      try {
        return model_current(apply(base, names, values), point, path);
      } catch (const psp::ModelError&) {
        return std::numeric_limits<double>::quiet_NaN();
      }
    };
    // From the fixed start the balance fits crawl along parameters pinned near zero and need
    // several hundred steps, so each starts from its own path's strong fit where there is one. A
    // square-root parameter that the strong fit left below its fixed start keeps that start,
    // because the square root of a value near zero has no slope and the first step then runs
    // along it without bound.
    auto start = parameters;
    path_fit.warm_start = warm && warm->path(path).result.converged;
    if (path_fit.warm_start)
      for (std::size_t i = 0; i < start.size(); ++i) {
        double strong = warm->path(path).result.parameters[i];
        if (!start[i].square || strong > start[i].start) start[i].start = strong;
      }
    path_fit.result = fit_currents(fitted, weights, start, model, options);
    if (!path_fit.result.converged) continue;

    path_fit.parameters = apply(base, names, path_fit.result.parameters);
    std::vector<double> currents;
    for (const auto& point : points) currents.push_back(model_current(path_fit.parameters, point, path));
    path_fit.regions = region_errors(points, sweep.device.channel, currents, kCurrentFloor);
  }

  // Charge length and constants from the linearised fit, then each path's remainder with both
  if (!region.linearised.result.converged) return;
  region.charge_length = charge_length(sweep, region.linearised.parameters);
  auto charge_model = [&](psp::Parameters p) {
    p.length = region.charge_length;
    return p;
  };
  auto linearised = charge_model(region.linearised.parameters);
  region.extrinsic =
      fit_extrinsic(sweep.points, [&](const SweepPoint& point) { return model_capacitance(linearised, point); });
  for (auto path : kCurrentPaths) {
    auto& path_fit = region.path(path);
    if (path_fit.result.converged)
      path_fit.capacitance = remainder_with(sweep.points, region.extrinsic, charge_model(path_fit.parameters));
  }
}

}  // namespace

BiasError bias_error(const psp::Parameters& parameters, psp::CurrentPath path, const BalanceBias& bias) {
  std::string where = bias.cell + " " + bias.loop + " " + bias.name;
  auto current = [&](double vg, double vd) { return psp::drain_current(parameters, {vg, vd, bias.vs, bias.vb}, path); };
  double id = 0, gm = 0, gds = 0;
  try {
    id = current(bias.vg, bias.vd);
    gm = psp::central_difference([&](double vg) { return current(vg, bias.vd); }, bias.vg);
    gds = psp::central_difference([&](double vd) { return current(bias.vg, vd); }, bias.vd);
  } catch (const psp::ModelError& error) {
    throw DeviceError(where + ": the model refuses the balance bias: " + error.what());
  } catch (const psp::DifferenceError& error) {
    throw DeviceError(where + ": no derivative at the balance bias: " + error.what());
  }
  auto relative = [&](double model, double kit, const char* name) {
    if (kit == 0 || !std::isfinite(kit))
      throw DeviceError(where + ": the kit's " + name + " is " + spice::exact(kit) + ", so it has no relative error");
    double error = (model - kit) / std::fabs(kit);
    if (!std::isfinite(error)) throw DeviceError(where + ": the model's " + name + " is not a finite number");
    return error;
  };
  return {relative(id, bias.id, "id"), relative(gm, bias.gm, "gm"), relative(gds, bias.gds, "gds")};
}

DeviceFit fit_device(const DeviceSweep& sweep, const std::vector<BalanceBias>& biases, const FitOptions& strong_options,
                     const FitOptions& balance_options) {
  double started = thread_cpu_seconds();
  if (biases.empty()) throw DeviceError(sweep.device.id + ": no transistor of this size at a balance point");
  DeviceFit fit;
  fit.id = sweep.device.id;
  fit.channel = sweep.device.channel;
  fit.w = sweep.device.w;
  fit.l = sweep.device.l;
  fit.fingers = sweep.device.fingers;
  std::tie(fit.weff, fit.leff) = effective_geometry(sweep);
  fit.iv_key = sweep.iv_key;
  fit.cv_key = sweep.cv_key;
  psp::Parameters base = base_parameters(sweep);
  fit.temperature = base.temperature;
  fit.tox = base.tox;
  for (const auto& curve : sweep.curves)
    if (std::find(fit.body_levels.begin(), fit.body_levels.end(), curve.body) == fit.body_levels.end())
      fit.body_levels.push_back(curve.body);

  auto points = fit_points(sweep);
  std::vector<SweepPoint> strong;
  for (const auto& point : points)
    if (classify_overdrive(overdrive(point, sweep.device.channel)) == Region::strong) strong.push_back(point);
  auto window = balance_fit_points(points, sweep.device.channel, biases);
  fit.window_transistors = static_cast<int>(biases.size());
  fit.window_points = window.window;
  if (window.window == 0) throw DeviceError(sweep.device.id + ": no sweep point lies in the balance window");

  fit.strong.region = FitRegion::strong;
  fit.balance.region = FitRegion::balance;
  fit_region(fit.strong, sweep, base, points, strong, std::vector<double>(strong.size(), 1.0), strong_options);
  fit_region(fit.balance, sweep, base, points, window.points, window.weights, balance_options, &fit.strong);

  for (const auto& bias : biases) {
    if (bias.channel != sweep.device.channel)
      throw DeviceError(sweep.device.id + ": " + bias.cell + " " + bias.name + " has the other polarity");
    BiasCheck check;
    check.bias = bias;
    for (std::size_t r = 0; r < kFitRegions.size(); ++r)
      for (std::size_t k = 0; k < kCurrentPaths.size(); ++k) {
        const auto& path_fit = fit.region(kFitRegions[r]).path(kCurrentPaths[k]);
        if (path_fit.result.converged) check.errors[r][k] = bias_error(path_fit.parameters, kCurrentPaths[k], bias);
      }
    fit.biases.push_back(check);
  }
  fit.fit_cpu_seconds = thread_cpu_seconds() - started;
  return fit;
}

namespace {

void write_region(std::ostringstream& out, const RegionFit& region) {
  std::string table = "device." + fit_region_name(region.region);
  out << "\n[" << table << "]\n"
      << "points = " << region.points << "\n";
  if (region.linearised.result.converged) {
    out << "leff_cv = " << number(region.charge_length) << "\n";
    write_terms(out, table + ".extrinsic", region.extrinsic, true);
  }

  for (auto path : kCurrentPaths) {
    const auto& path_fit = region.path(path);
    const auto& result = path_fit.result;
    std::string path_table = table + "." + path_name(path);
    out << "\n[" << path_table << "]\n";
    if (!result.converged) {
      out << "failed = \"" << result.reason << "\"\n";
      continue;
    }
    out << "start = \"" << (path_fit.warm_start ? "strong" : "fixed") << "\"\n"
        << "iterations = " << result.iterations << "\n";
    for (std::size_t i = 0; i < result.names.size(); ++i)
      out << result.names[i] << " = " << number(result.parameters[i]) << "\n";
    out << "rms_error = " << number(result.rms_error) << "\n"
        << "worst_error = " << number(result.worst_error) << "\n";
    for (const auto& error : path_fit.regions)
      out << region_name(error.region) << " = { points = " << error.points << ", rms = " << number(error.rms)
          << ", worst = " << number(error.worst) << " }\n";
    write_terms(out, path_table + ".capacitance_remainder", path_fit.capacitance, false);
  }
}

std::string error_table(const BiasError& error) {
  return "{ id = " + number(error.id) + ", gm = " + number(error.gm) + ", gds = " + number(error.gds) + " }";
}

}  // namespace

std::string format_device_fits(const std::string& corner, const std::vector<DeviceFit>& fits) {
  std::ostringstream out;
  out << "# Generated by circuitsettle devices --corner " << corner << " from the kit's IV and CV sweeps and the\n"
      << "# balance points of every cell and loop. Each size is fitted over two sets of points, each with both\n"
      << "# current paths. The strong fit takes the strong-inversion points. The balance fit adds every point\n"
      << "# within window_half_width of the balance |Vgs| and |Vsb| of one of the size's transistors, weighs\n"
      << "# those window_weight to 1 in the squared sum, and starts from the strong fit of its path (start).\n"
      << "# A square-root parameter that the balance fit holds at its bound is written as exactly 0.\n"
      << "# Both weigh (I_model - I_kit) / max(|I_kit|, fit_current_floor). A body level is added at a\n"
      << "# balance |Vsb| with no level within window_half_width, rounded to the sweep's step of VDD/48. The\n"
      << "# region errors are (I_model - I_kit) / max(|I_kit|, current_floor) over every point with\n"
      << "# |Vds| >= 1 mV, and rms_error and worst_error are the unweighted errors of the fitted points.\n"
      << "# Every [[device.bias]] is one transistor at its loop's balance: whether its gate is on a loop net,\n"
      << "# vgs, vds and vsb with the polarity applied and the source at the conducting end, the kit's\n"
      << "# current into the drain and its derivatives by vg and vd, and (model - kit) / |kit| of each\n"
      << "# fit, the model's derivatives taken over +-1 mV.\n"
      << "corner = \"" << corner << "\"\n"
      << "fit_current_floor = " << number(kFitCurrentFloor) << "\n"
      << "current_floor = " << number(kCurrentFloor) << "\n"
      << "window_half_width = " << number(kWindowHalfWidth) << "\n"
      << "window_weight = " << number(kWindowWeight) << "\n"
      << "region_bounds = \"overdrive Vgs - Vth with the kit's vth: subthreshold below " << kModerateFrom
      << " V, moderate up to " << kStrongAbove << " V, strong above\"\n";

  for (const auto& fit : fits) {
    out << "\n[[device]]\n"
        << "id = \"" << fit.id << "\"\n"
        << "channel = \"" << channel_name(fit.channel) << "\"\n"
        << "w = " << number(fit.w) << "\n"
        << "l = " << number(fit.l) << "\n"
        << "ng = " << fit.fingers << "\n"
        << "weff = " << number(fit.weff) << "\n"
        << "leff = " << number(fit.leff) << "\n"
        << "temperature = " << number(fit.temperature) << "\n"
        << "tox = " << number(fit.tox) << "\n"
        << "body_levels = [";
    for (std::size_t i = 0; i < fit.body_levels.size(); ++i) out << (i ? ", " : "") << number(fit.body_levels[i]);
    out << "]\n"
        << "iv_deck_sha256 = \"" << fit.iv_key << "\"\n"
        << "cv_deck_sha256 = \"" << fit.cv_key << "\"\n"
        << "\n[device.window]\n"
        << "transistors = " << fit.window_transistors << "\n"
        << "points = " << fit.window_points << "\n";
    write_region(out, fit.strong);
    write_region(out, fit.balance);

    for (const auto& check : fit.biases) {
      const auto& bias = check.bias;
      out << "\n[[device.bias]]\n"
          << "cell = \"" << bias.cell << "\"\n"
          << "loop = \"" << bias.loop << "\"\n"
          << "name = \"" << bias.name << "\"\n"
          << "loop_gate = " << (bias.loop_gate ? "true" : "false") << "\n"
          << "vgs = " << number(bias.magnitudes.vgs) << "\n"
          << "vds = " << number(bias.magnitudes.vds) << "\n"
          << "vsb = " << number(bias.magnitudes.vsb) << "\n"
          << "kit = { id = " << number(bias.id) << ", gm = " << number(bias.gm) << ", gds = " << number(bias.gds)
          << " }\n";
      for (std::size_t r = 0; r < kFitRegions.size(); ++r) {
        std::string paths;
        for (std::size_t k = 0; k < kCurrentPaths.size(); ++k)
          if (check.errors[r][k])
            paths += (paths.empty() ? "" : ", ") + path_name(kCurrentPaths[k]) + " = " + error_table(*check.errors[r][k]);
        out << fit_region_name(kFitRegions[r]) << " = { " << paths << (paths.empty() ? "}" : " }") << "\n";
      }
    }
  }
  return out.str();
}

namespace {

using NodeView = toml::node_view<const toml::node>;

int whole_number(const NodeView& node, const std::string& where) {
  auto value = node.value<int64_t>();
  if (!value) throw DeviceError(where + " is missing or not a whole number");
  return static_cast<int>(*value);
}

std::string string_value(const NodeView& node, const std::string& where) {
  auto value = node.value<std::string>();
  if (!value || value->empty()) throw DeviceError(where + " is missing or not a string");
  return *value;
}

StoredPath read_path(const NodeView& section, const std::string& where, const psp::Parameters& base,
                     const std::vector<std::string>& names) {
  StoredPath out;
  if (!section.is_table()) throw DeviceError(where + " is missing");
  if (auto failed = section["failed"].value<std::string>()) {
    out.reason = *failed;
    return out;
  }
  std::vector<double> values;
  for (const auto& name : names) values.push_back(finite_number(section[name], where + " " + name));
  out.iterations = whole_number(section["iterations"], where + " iterations");
  out.rms_error = finite_number(section["rms_error"], where + " rms_error");
  out.worst_error = finite_number(section["worst_error"], where + " worst_error");
  out.parameters = apply(base, names, values);
  for (auto region : {Region::subthreshold, Region::moderate, Region::strong}) {
    auto stats = section[region_name(region)];
    std::string region_where = where + " " + region_name(region);
    auto& stored = out.regions[static_cast<std::size_t>(region)];
    stored.region = region;
    stored.points = whole_number(stats["points"], region_where + " points");
    stored.rms = finite_number(stats["rms"], region_where + " rms");
    stored.worst = finite_number(stats["worst"], region_where + " worst");
  }
  out.converged = true;
  return out;
}

StoredRegion read_region(const NodeView& device, FitRegion region, const std::string& where,
                         const psp::Parameters& base, const std::vector<std::string>& names) {
  StoredRegion out;
  out.region = region;
  std::string region_where = where + " " + fit_region_name(region);
  auto section = device[fit_region_name(region)];
  if (!section.is_table()) throw DeviceError(region_where + " is missing");
  out.points = whole_number(section["points"], region_where + " points");
  out.linearised = read_path(section[path_name(psp::CurrentPath::linearised)],
                             region_where + " " + path_name(psp::CurrentPath::linearised), base, names);
  out.charge_sheet = read_path(section[path_name(psp::CurrentPath::charge_sheet)],
                               region_where + " " + path_name(psp::CurrentPath::charge_sheet), base, names);
  if (out.linearised.converged) {
    out.charge_length = finite_number(section["leff_cv"], region_where + " leff_cv");
    const char* terms[] = {"cgs", "cgd", "cbs", "cbd"};
    for (std::size_t t = 0; t < 4; ++t)
      out.extrinsic[t] = finite_number(section["extrinsic"][terms[t]]["value"], region_where + " extrinsic " + terms[t]);
  }
  return out;
}

}  // namespace

std::vector<StoredDevice> read_device_fits(const std::filesystem::path& file) {
  std::string text = spice::read_text(file);
  toml::table root;
  try {
    root = toml::parse(text, file.string());
  } catch (const toml::parse_error& error) {
    throw DeviceError(file.string() + ": " + std::string(error.description()));
  }
  auto* devices = root["device"].as_array();
  if (!devices || devices->empty()) throw DeviceError(file.string() + ": no [[device]] table");

  std::vector<StoredDevice> stored;
  for (const auto& node : *devices) {
    const auto* table = node.as_table();
    if (!table) throw DeviceError(file.string() + ": a [[device]] entry is not a table");
    NodeView device{table};
    StoredDevice entry;
    entry.id = string_value(device["id"], file.string() + ": a device id");
    std::string where = file.string() + ": " + entry.id;

    auto channel = device["channel"].value<std::string>();
    if (!channel || (*channel != "n" && *channel != "p")) throw DeviceError(where + ": channel must be n or p");
    entry.base.channel = *channel == "n" ? psp::Channel::n : psp::Channel::p;
    entry.fingers = whole_number(device["ng"], where + " ng");
    if (entry.fingers < 1) throw DeviceError(where + ": ng must be at least 1");
    entry.base.width = entry.fingers * finite_number(device["weff"], where + " weff");
    entry.base.length = finite_number(device["leff"], where + " leff");
    entry.base.temperature = finite_number(device["temperature"], where + " temperature");
    entry.base.tox = finite_number(device["tox"], where + " tox");
    hold_unfitted(entry.base);
    auto* levels = device["body_levels"].as_array();
    if (!levels || levels->empty()) throw DeviceError(where + " body_levels is missing");
    for (const auto& level : *levels) {
      auto value = level.value<double>();
      if (!value || !std::isfinite(*value)) throw DeviceError(where + ": body_levels holds a non-number");
      entry.body_levels.push_back(*value);
    }
    entry.window_transistors = whole_number(device["window"]["transistors"], where + " window transistors");
    entry.window_points = whole_number(device["window"]["points"], where + " window points");

    std::vector<std::string> names;
    for (const auto& p : fit_parameters(*channel == "n" ? Channel::n : Channel::p)) names.push_back(p.name);
    entry.strong = read_region(device, FitRegion::strong, where, entry.base, names);
    entry.balance = read_region(device, FitRegion::balance, where, entry.base, names);

    auto* biases = device["bias"].as_array();
    if (!biases || biases->empty()) throw DeviceError(where + ": no [[device.bias]] table");
    for (const auto& bias_node : *biases) {
      const auto* bias_table = bias_node.as_table();
      if (!bias_table) throw DeviceError(where + ": a [[device.bias]] entry is not a table");
      NodeView bias{bias_table};
      StoredBias check;
      check.cell = string_value(bias["cell"], where + " bias cell");
      check.loop = string_value(bias["loop"], where + " bias loop");
      check.name = string_value(bias["name"], where + " bias name");
      std::string at = where + " bias " + check.cell + " " + check.loop + " " + check.name;
      const auto* loop_gate = bias["loop_gate"].as_boolean();
      if (!loop_gate) throw DeviceError(at + " loop_gate is missing or not true or false");
      check.loop_gate = loop_gate->get();
      check.magnitudes.vgs = finite_number(bias["vgs"], at + " vgs");
      check.magnitudes.vds = finite_number(bias["vds"], at + " vds");
      check.magnitudes.vsb = finite_number(bias["vsb"], at + " vsb");
      check.id = finite_number(bias["kit"]["id"], at + " kit id");
      check.gm = finite_number(bias["kit"]["gm"], at + " kit gm");
      check.gds = finite_number(bias["kit"]["gds"], at + " kit gds");
      for (std::size_t r = 0; r < kFitRegions.size(); ++r) {
        std::string region = fit_region_name(kFitRegions[r]);
        if (!bias[region].is_table()) throw DeviceError(at + " " + region + " is missing");
        for (std::size_t k = 0; k < kCurrentPaths.size(); ++k) {
          if (!entry.region(kFitRegions[r]).path(kCurrentPaths[k]).converged) continue;
          std::string path = path_name(kCurrentPaths[k]);
          auto errors = bias[region][path];
          std::string error_at = at + " " + region + " " + path;
          check.errors[r][k] = BiasError{finite_number(errors["id"], error_at + " id"),
                                         finite_number(errors["gm"], error_at + " gm"),
                                         finite_number(errors["gds"], error_at + " gds")};
        }
      }
      entry.biases.push_back(check);
    }
    if (static_cast<int>(entry.biases.size()) != entry.window_transistors)
      throw DeviceError(where + ": " + std::to_string(entry.biases.size()) + " biases where the window has " +
                        std::to_string(entry.window_transistors) + " transistors");
    stored.push_back(entry);
  }
  return stored;
}

FittedDevice fitted_device(const std::vector<StoredDevice>& devices, const std::string& id, FitRegion region,
                                     psp::CurrentPath path) {
  auto found = std::find_if(devices.begin(), devices.end(), [&](const StoredDevice& d) { return d.id == id; });
  if (found == devices.end()) throw DeviceError("no device fit of size " + id);
  std::string where = id + " " + fit_region_name(region) + " " + path_name(path);
  const auto& stored_region = found->region(region);
  const auto& stored_path = stored_region.path(path);
  if (!stored_path.converged) throw DeviceError(where + ": the fit failed (" + stored_path.reason + ")");
  if (!(stored_region.charge_length > 0)) throw DeviceError(where + ": no charge length, the linearised fit failed");

  FittedDevice fitted;
  fitted.path = path;
  fitted.current = stored_path.parameters;
  fitted.charge = stored_path.parameters;
  fitted.charge.length = stored_region.charge_length;
  fitted.gate_source = stored_region.extrinsic[0];
  fitted.gate_drain = stored_region.extrinsic[1];
  fitted.source_bulk = stored_region.extrinsic[2];
  fitted.drain_bulk = stored_region.extrinsic[3];
  return fitted;
}

std::string format_fit_table(const DeviceSweep& sweep, const DeviceFit& fit, FitRegion region) {
  std::ostringstream out;
  out << std::setprecision(9) << "curve,kind,body,held,vg,vd,vs,vb,id_kit,id_linearised,id_charge_sheet\n";
  for (const auto& point : sweep.points) {
    const auto& curve = sweep.curves.at(static_cast<std::size_t>(point.curve));
    out << point.curve << "," << (curve.kind == CurveKind::transfer ? "transfer" : "output") << "," << curve.body
        << "," << curve.held << "," << point.vg << "," << point.vd << "," << point.vs << "," << point.vb << ","
        << point.id;
    for (auto path : kCurrentPaths) {
      const auto& path_fit = fit.region(region).path(path);
      out << ",";
      if (path_fit.result.converged) out << model_current(path_fit.parameters, point, path);
      else out << "nan";
    }
    out << "\n";
  }
  return out.str();
}

namespace {

std::string percent(double value) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(std::fabs(value) < 0.1 ? 2 : 1) << 100 * value;
  return out.str();
}

std::string padded(const std::string& text, std::size_t width) {
  return text.size() >= width ? text : text + std::string(width - text.size(), ' ');
}

// RST simple table; the first row is the header
std::string simple_table(const std::vector<std::vector<std::string>>& rows) {
  std::vector<std::size_t> widths(rows.at(0).size(), 0);
  for (const auto& row : rows)
    for (std::size_t c = 0; c < row.size(); ++c) widths[c] = std::max(widths[c], row[c].size());
  std::string rule;
  for (std::size_t c = 0; c < widths.size(); ++c) rule += (c ? "  " : "") + std::string(widths[c], '=');
  auto line = [&](const std::vector<std::string>& row) {
    std::string text;
    for (std::size_t c = 0; c < row.size(); ++c) text += (c ? "  " : "") + padded(row[c], widths[c]);
    while (!text.empty() && text.back() == ' ') text.pop_back();
    return text + "\n";
  };
  std::string out = rule + "\n" + line(rows[0]) + rule + "\n";
  for (std::size_t r = 1; r < rows.size(); ++r) out += line(rows[r]);
  return out + rule + "\n";
}

}  // namespace

namespace {

std::string transistor_label(const StoredBias& bias) { return bias.cell + " " + bias.loop + " " + bias.name; }

struct WorstBias {
  double error = 0;
  const StoredBias* at = nullptr;
};

// Largest |error| of one quantity over a size's transistors (or those with the gate on a loop
// net) and both paths of a region
WorstBias worst_bias(const StoredDevice& device, FitRegion region, double BiasError::*quantity, bool loop_gate_only) {
  WorstBias worst;
  auto r = static_cast<std::size_t>(region);
  for (const auto& bias : device.biases) {
    if (loop_gate_only && !bias.loop_gate) continue;
    for (const auto& error : bias.errors[r])
      if (error && (!worst.at || std::fabs((*error).*quantity) > std::fabs(worst.error))) {
        worst.error = (*error).*quantity;
        worst.at = &bias;
      }
  }
  return worst;
}

std::string siemens(double value) {
  std::ostringstream out;
  out << std::setprecision(3) << value;
  return out.str();
}

}  // namespace

std::string format_device_results(const std::vector<CornerFits>& corners) {
  std::ostringstream out;
  const auto strong = static_cast<std::size_t>(Region::strong);
  const auto moderate = static_cast<std::size_t>(Region::moderate);
  const auto sub = static_cast<std::size_t>(Region::subthreshold);

  // Summary by corner and fit, the worst device of each by its worst strong-inversion error
  std::vector<std::vector<std::string>> summary = {{"Corner", "Fit", "Fits", "Strong RMS (%)", "Strong worst (%), device",
                                                    "Moderate RMS (%)", "Subthreshold RMS (%)", "Paths apart (%)"}};
  for (const auto& corner : corners)
    for (auto region : kFitRegions) {
      int fits = 0, failed = 0;
      double strong_low = 1e300, strong_high = 0, moderate_low = 1e300, moderate_high = 0, sub_low = 1e300, sub_high = 0;
      double worst = -1, apart = 0;
      std::string worst_device;
      for (const auto& device : corner.devices) {
        const auto& fit = device.region(region);
        for (auto path : kCurrentPaths) {
          const auto& stored = fit.path(path);
          if (!stored.converged) {
            ++failed;
            continue;
          }
          ++fits;
          strong_low = std::min(strong_low, stored.regions[strong].rms);
          strong_high = std::max(strong_high, stored.regions[strong].rms);
          moderate_low = std::min(moderate_low, stored.regions[moderate].rms);
          moderate_high = std::max(moderate_high, stored.regions[moderate].rms);
          sub_low = std::min(sub_low, stored.regions[sub].rms);
          sub_high = std::max(sub_high, stored.regions[sub].rms);
          if (stored.regions[strong].worst > worst) {
            worst = stored.regions[strong].worst;
            worst_device = device.id + (path == psp::CurrentPath::linearised ? " (linearised)" : " (charge sheet)");
          }
        }
        if (fit.linearised.converged && fit.charge_sheet.converged)
          for (std::size_t r = 0; r < 3; ++r)
            apart = std::max(apart, std::fabs(fit.linearised.regions[r].rms - fit.charge_sheet.regions[r].rms));
      }
      if (fits == 0) {
        summary.push_back({corner.corner, fit_region_name(region), "0 of " + std::to_string(failed), "", "", "", "", ""});
        continue;
      }
      summary.push_back({corner.corner, fit_region_name(region), std::to_string(fits) + " of " + std::to_string(fits + failed),
                         percent(strong_low) + " to " + percent(strong_high), percent(worst) + ", " + worst_device,
                         percent(moderate_low) + " to " + percent(moderate_high),
                         percent(sub_low) + " to " + percent(sub_high), percent(apart)});
    }
  out << "Errors by corner\n~~~~~~~~~~~~~~~~\n\n"
      << "RMS and worst relative current error over both paths of every device, for each set of fitted\n"
      << "points. \"Paths apart\" is the largest difference between the linearised and the charge-sheet RMS\n"
      << "of one device in any region.\n\n"
      << simple_table(summary) << "\n";

  // Balance bias, worst transistor of every size, then of those with the gate on a loop net
  std::vector<std::vector<std::string>> bias_rows = {{"Corner", "Device", "Window", "Fit", "Id (%)", "Transistor",
                                                      "gm (%)", "Kit gm (S)", "Transistor", "gds (%)", "Transistor"}};
  std::vector<std::vector<std::string>> gate_rows = {{"Corner", "Device", "Fit", "Transistors", "Id (%)", "Transistor",
                                                      "gm (%)", "Transistor", "gds (%)", "Transistor"}};
  std::vector<std::pair<std::string, std::string>> gm_misses, gate_misses;
  for (const auto& corner : corners)
    for (const auto& device : corner.devices) {
      int loop_gates = 0;
      for (const auto& bias : device.biases) loop_gates += bias.loop_gate ? 1 : 0;
      for (auto region : kFitRegions) {
        bool first = region == FitRegion::strong;
        std::vector<std::string> row = {
            corner.corner, first ? device.id : "",
            first ? std::to_string(device.window_transistors) + " / " + std::to_string(device.window_points) : "",
            fit_region_name(region)};
        std::vector<std::string> gate_row = {corner.corner, first ? device.id : "", fit_region_name(region),
                                             first ? std::to_string(loop_gates) : ""};
        for (auto quantity : {&BiasError::id, &BiasError::gm, &BiasError::gds}) {
          auto worst = worst_bias(device, region, quantity, false);
          row.push_back(worst.at ? percent(worst.error) : "failed");
          if (quantity == &BiasError::gm) row.push_back(worst.at ? siemens(worst.at->gm) : "");
          row.push_back(worst.at ? transistor_label(*worst.at) : "");
          auto gate = worst_bias(device, region, quantity, true);
          gate_row.push_back(gate.at ? percent(gate.error) : loop_gates ? "failed" : "");
          gate_row.push_back(gate.at ? transistor_label(*gate.at) : "");

          if (quantity != &BiasError::gm || region != FitRegion::balance) continue;
          if (worst.at && std::fabs(worst.error) > kGmMiss)
            gm_misses.push_back({corner.corner, device.id + " (" + percent(worst.error) + " %, " +
                                                    transistor_label(*worst.at) + ")"});
          if (gate.at && std::fabs(gate.error) > kGmMiss)
            gate_misses.push_back({corner.corner, device.id + " (" + percent(gate.error) + " %, " +
                                                      transistor_label(*gate.at) + ")"});
        }
        bias_rows.push_back(row);
        gate_rows.push_back(gate_row);
      }
    }
  auto miss_list = [&](const std::vector<std::pair<std::string, std::string>>& misses) {
    std::string text;
    if (misses.empty()) text += "* none\n";
    for (const auto& corner : corners) {
      std::string list;
      for (const auto& [name, miss] : misses)
        if (name == corner.corner) list += (list.empty() ? "" : ", ") + miss;
      if (!list.empty()) text += "* " + corner.corner + ": " + list + "\n";
    }
    return text;
  };
  out << "Errors at the balance bias\n~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
      << "Largest relative error (model - kit) / |kit| of the drain current, gm and gds over every\n"
      << "transistor of a size at its own loop's balance and over both paths, with its sign and the\n"
      << "transistor (cell, loop, instance). \"Window\" gives the transistors of the size and the sweep\n"
      << "points in its balance window, and \"Kit gm\" the kit's gm of the transistor with the worst gm.\n\n"
      << simple_table(bias_rows) << "\n"
      << "Sizes whose balance fit misses gm by more than " << std::lround(100 * kGmMiss)
      << " % at some transistor:\n\n"
      << miss_list(gm_misses) << "\n"
      << "The same over the transistors with the gate on one of the loop's two nets, whose gm takes\n"
      << "part in the loop gain. \"Transistors\" counts them over every cell and loop.\n\n"
      << simple_table(gate_rows) << "\n"
      << "Sizes whose balance fit misses gm by more than " << std::lround(100 * kGmMiss)
      << " % at a transistor with the gate on a loop net:\n\n"
      << miss_list(gate_misses) << "\n";

  // Every device, fit and path
  std::vector<std::vector<std::string>> rows = {{"Corner", "Device", "Fit", "Path", "Steps", "Strong RMS/worst (%)",
                                                 "Moderate RMS/worst (%)", "Subthreshold RMS/worst (%)", "L_cv/L_eff"}};
  for (const auto& corner : corners)
    for (const auto& device : corner.devices)
      for (auto region : kFitRegions)
        for (auto path : kCurrentPaths) {
          const auto& fit = device.region(region);
          const auto& stored = fit.path(path);
          std::string name = path == psp::CurrentPath::linearised ? "linearised" : "charge sheet";
          if (!stored.converged) {
            rows.push_back({corner.corner, device.id, fit_region_name(region), name, "failed", stored.reason, "", "", ""});
            continue;
          }
          auto pair = [&](std::size_t r) { return percent(stored.regions[r].rms) + " / " + percent(stored.regions[r].worst); };
          std::ostringstream ratio;
          ratio << std::fixed << std::setprecision(3) << fit.charge_length / device.base.length;
          rows.push_back({corner.corner, device.id, fit_region_name(region), name, std::to_string(stored.iterations),
                          pair(strong), pair(moderate), pair(sub),
                          path == psp::CurrentPath::linearised ? ratio.str() : ""});
        }
  out << "Every fit\n~~~~~~~~~\n\n" << simple_table(rows);
  return out.str();
}

}  // namespace circuitsettle::device
