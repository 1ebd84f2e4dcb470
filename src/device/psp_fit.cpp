#include "device/psp_fit.h"

#include "spice/hash.h"
#include "spice/output.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <ctime>
#include <iomanip>
#include <limits>
#include <sstream>
#include <tuple>

namespace circuitsettle::device {

namespace {

constexpr double kZeroCelsius = 273.15;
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

DeviceFit fit_device(const DeviceSweep& sweep, const FitOptions& options) {
  std::clock_t started = std::clock();
  DeviceFit fit;
  fit.id = sweep.device.id;
  fit.channel = sweep.device.channel;
  fit.w = sweep.device.w;
  fit.l = sweep.device.l;
  std::tie(fit.weff, fit.leff) = effective_geometry(sweep);
  fit.iv_key = sweep.iv_key;
  fit.cv_key = sweep.cv_key;
  psp::Parameters base = base_parameters(sweep);
  fit.temperature = base.temperature;
  fit.tox = base.tox;

  auto parameters = fit_parameters(sweep.device.channel);
  auto points = fit_points(sweep);
  std::vector<SweepPoint> strong;
  for (const auto& point : points)
    if (classify_overdrive(overdrive(point, sweep.device.channel)) == Region::strong) strong.push_back(point);
  if (strong.size() < 2 * parameters.size()) throw DeviceError(sweep.device.id + ": too few points in strong inversion");
  for (auto* path_fit : {&fit.linearised, &fit.charge_sheet}) {
    psp::CurrentPath path = path_fit == &fit.linearised ? psp::CurrentPath::linearised : psp::CurrentPath::charge_sheet;
    path_fit->path = path;
    std::vector<std::string> names;
    for (const auto& p : parameters) names.push_back(p.name);

    // A bias the model refuses is a non-finite current, which ends the fit as failed
    CurrentModel model = [&](const std::vector<double>& values, const SweepPoint& point) {
      try {
        return model_current(apply(base, names, values), point, path);
      } catch (const psp::ModelError&) {
        return std::numeric_limits<double>::quiet_NaN();
      }
    };
    path_fit->result = fit_currents(strong, parameters, model, options);
    if (!path_fit->result.converged) continue;

    path_fit->parameters = apply(base, names, path_fit->result.parameters);
    std::vector<double> currents;
    for (const auto& point : points) currents.push_back(model_current(path_fit->parameters, point, path));
    path_fit->regions = region_errors(points, sweep.device.channel, currents, kCurrentFloor);
  }

  // Charge length and constants from the linearised fit, then each path's remainder with both
  if (fit.linearised.result.converged) {
    fit.charge_length = charge_length(sweep, fit.linearised.parameters);
    auto charge_model = [&](psp::Parameters p) {
      p.length = fit.charge_length;
      return p;
    };
    auto linearised = charge_model(fit.linearised.parameters);
    fit.extrinsic = fit_extrinsic(sweep.points, [&](const SweepPoint& point) { return model_capacitance(linearised, point); });
    for (auto* path_fit : {&fit.linearised, &fit.charge_sheet})
      if (path_fit->result.converged)
        path_fit->capacitance = remainder_with(sweep.points, fit.extrinsic, charge_model(path_fit->parameters));
  }
  fit.fit_cpu_seconds = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
  return fit;
}

std::string format_device_fits(const std::string& corner, const std::vector<DeviceFit>& fits) {
  std::ostringstream out;
  out << "# Generated by circuitsettle devices --corner " << corner << " from the kit's IV and CV sweeps.\n"
      << "# The fit weighs (I_model - I_kit) / max(|I_kit|, fit_current_floor) over the strong-inversion\n"
      << "# points. The region errors are (I_model - I_kit) / max(|I_kit|, current_floor) over every point\n"
      << "# with |Vds| >= 1 mV, and rms_error and worst_error are those of the fitted points.\n"
      << "corner = \"" << corner << "\"\n"
      << "fit_current_floor = " << number(kFitCurrentFloor) << "\n"
      << "current_floor = " << number(kCurrentFloor) << "\n"
      << "region_bounds = \"overdrive Vgs - Vth with the kit's vth: subthreshold below " << kModerateFrom
      << " V, moderate up to " << kStrongAbove << " V, strong above\"\n";

  for (const auto& fit : fits) {
    out << "\n[[device]]\n"
        << "id = \"" << fit.id << "\"\n"
        << "channel = \"" << channel_name(fit.channel) << "\"\n"
        << "w = " << number(fit.w) << "\n"
        << "l = " << number(fit.l) << "\n"
        << "weff = " << number(fit.weff) << "\n"
        << "leff = " << number(fit.leff) << "\n"
        << "leff_cv = " << number(fit.charge_length) << "\n"
        << "temperature = " << number(fit.temperature) << "\n"
        << "tox = " << number(fit.tox) << "\n"
        << "iv_deck_sha256 = \"" << fit.iv_key << "\"\n"
        << "cv_deck_sha256 = \"" << fit.cv_key << "\"\n";
    if (fit.linearised.result.converged) write_terms(out, "device.extrinsic", fit.extrinsic, true);

    for (const auto* path_fit : {&fit.linearised, &fit.charge_sheet}) {
      const auto& result = path_fit->result;
      std::string table = "device." + path_name(path_fit->path);
      out << "\n[" << table << "]\n";
      if (!result.converged) {
        out << "failed = \"" << result.reason << "\"\n";
        continue;
      }
      out << "iterations = " << result.iterations << "\n";
      for (std::size_t i = 0; i < result.names.size(); ++i)
        out << result.names[i] << " = " << number(result.parameters[i]) << "\n";
      out << "rms_error = " << number(result.rms_error) << "\n"
          << "worst_error = " << number(result.worst_error) << "\n";
      for (const auto& region : path_fit->regions)
        out << region_name(region.region) << " = { points = " << region.points << ", rms = " << number(region.rms)
            << ", worst = " << number(region.worst) << " }\n";
      write_terms(out, table + ".capacitance_remainder", path_fit->capacitance, false);
    }
  }
  return out.str();
}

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
    toml::node_view<const toml::node> device{table};
    StoredDevice entry;
    auto id = device["id"].value<std::string>();
    if (!id) throw DeviceError(file.string() + ": a device has no id");
    entry.id = *id;
    std::string where = file.string() + ": " + entry.id;

    auto channel = device["channel"].value<std::string>();
    if (!channel || (*channel != "n" && *channel != "p")) throw DeviceError(where + ": channel must be n or p");
    entry.base.channel = *channel == "n" ? psp::Channel::n : psp::Channel::p;
    entry.base.width = finite_number(device["weff"], where + " weff");
    entry.base.length = finite_number(device["leff"], where + " leff");
    entry.base.temperature = finite_number(device["temperature"], where + " temperature");
    entry.base.tox = finite_number(device["tox"], where + " tox");
    hold_unfitted(entry.base);
    if (device["leff_cv"]) entry.charge_length = finite_number(device["leff_cv"], where + " leff_cv");

    std::vector<std::string> names;
    for (const auto& p : fit_parameters(*channel == "n" ? Channel::n : Channel::p))
      names.push_back(p.name);
    for (auto [path, out] : {std::pair{psp::CurrentPath::linearised, &entry.linearised},
                             std::pair{psp::CurrentPath::charge_sheet, &entry.charge_sheet}}) {
      auto section = device[path_name(path)];
      std::string path_where = where + " " + path_name(path);
      if (!section.is_table()) throw DeviceError(path_where + " is missing");
      if (auto failed = section["failed"].value<std::string>()) {
        out->reason = *failed;
        continue;
      }
      std::vector<double> values;
      for (const auto& name : names) values.push_back(finite_number(section[name], path_where + " " + name));
      auto iterations = section["iterations"].value<int64_t>();
      if (!iterations) throw DeviceError(path_where + " iterations is missing");
      out->iterations = static_cast<int>(*iterations);
      out->rms_error = finite_number(section["rms_error"], path_where + " rms_error");
      out->worst_error = finite_number(section["worst_error"], path_where + " worst_error");
      out->parameters = apply(entry.base, names, values);
      for (auto region : {Region::subthreshold, Region::moderate, Region::strong}) {
        auto stats = section[region_name(region)];
        std::string region_where = path_where + " " + region_name(region);
        auto& stored_region = out->regions[static_cast<std::size_t>(region)];
        stored_region.region = region;
        auto points = stats["points"].value<int64_t>();
        if (!points) throw DeviceError(region_where + " points is missing");
        stored_region.points = static_cast<int>(*points);
        stored_region.rms = finite_number(stats["rms"], region_where + " rms");
        stored_region.worst = finite_number(stats["worst"], region_where + " worst");
      }
      out->converged = true;
    }

    if (entry.linearised.converged) {
      const char* terms[] = {"cgs", "cgd", "cbs", "cbd"};
      for (std::size_t t = 0; t < 4; ++t)
        entry.extrinsic[t] = finite_number(device["extrinsic"][terms[t]]["value"], where + " extrinsic " + terms[t]);
    }
    stored.push_back(entry);
  }
  return stored;
}

std::string format_fit_table(const DeviceSweep& sweep, const DeviceFit& fit) {
  std::ostringstream out;
  out << std::setprecision(9) << "curve,kind,body,held,vg,vd,vs,vb,id_kit,id_linearised,id_charge_sheet\n";
  for (const auto& point : sweep.points) {
    const auto& curve = sweep.curves.at(static_cast<std::size_t>(point.curve));
    out << point.curve << "," << (curve.kind == CurveKind::transfer ? "transfer" : "output") << "," << curve.body
        << "," << curve.held << "," << point.vg << "," << point.vd << "," << point.vs << "," << point.vb << ","
        << point.id;
    for (const auto* path_fit : {&fit.linearised, &fit.charge_sheet}) {
      out << ",";
      if (path_fit->result.converged) out << model_current(path_fit->parameters, point, path_fit->path);
      else out << "nan";
    }
    out << "\n";
  }
  return out.str();
}

namespace {

std::string percent(double value) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(value < 0.1 ? 2 : 1) << 100 * value;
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

std::string format_device_results(const std::vector<CornerFits>& corners) {
  std::ostringstream out;
  const auto strong = static_cast<std::size_t>(Region::strong);
  const auto moderate = static_cast<std::size_t>(Region::moderate);
  const auto sub = static_cast<std::size_t>(Region::subthreshold);

  // Summary by corner, the worst device of each region by its worst error
  std::vector<std::vector<std::string>> summary = {{"Corner", "Fits", "Strong RMS (%)", "Strong worst (%), device",
                                                    "Moderate RMS (%)", "Subthreshold RMS (%)", "Paths apart (%)"}};
  for (const auto& corner : corners) {
    int fits = 0, failed = 0;
    double strong_low = 1e300, strong_high = 0, moderate_low = 1e300, moderate_high = 0, sub_low = 1e300, sub_high = 0;
    double worst = -1, apart = 0;
    std::string worst_device;
    for (const auto& device : corner.devices) {
      for (const auto* path : {&device.linearised, &device.charge_sheet}) {
        if (!path->converged) {
          ++failed;
          continue;
        }
        ++fits;
        strong_low = std::min(strong_low, path->regions[strong].rms);
        strong_high = std::max(strong_high, path->regions[strong].rms);
        moderate_low = std::min(moderate_low, path->regions[moderate].rms);
        moderate_high = std::max(moderate_high, path->regions[moderate].rms);
        sub_low = std::min(sub_low, path->regions[sub].rms);
        sub_high = std::max(sub_high, path->regions[sub].rms);
        if (path->regions[strong].worst > worst) {
          worst = path->regions[strong].worst;
          worst_device = device.id + (path == &device.linearised ? " (linearised)" : " (charge sheet)");
        }
      }
      if (device.linearised.converged && device.charge_sheet.converged)
        for (std::size_t r = 0; r < 3; ++r)
          apart = std::max(apart, std::fabs(device.linearised.regions[r].rms - device.charge_sheet.regions[r].rms));
    }
    if (fits == 0) {
      summary.push_back({corner.corner, "0 of " + std::to_string(failed), "", "", "", "", ""});
      continue;
    }
    summary.push_back({corner.corner, std::to_string(fits) + " of " + std::to_string(fits + failed),
                       percent(strong_low) + " to " + percent(strong_high), percent(worst) + ", " + worst_device,
                       percent(moderate_low) + " to " + percent(moderate_high), percent(sub_low) + " to " + percent(sub_high),
                       percent(apart)});
  }
  out << "Errors by corner\n~~~~~~~~~~~~~~~~\n\n"
      << "RMS and worst relative current error over both paths of every device. \"Paths apart\" is the\n"
      << "largest difference between the linearised and the charge-sheet RMS of one device in any region.\n\n"
      << simple_table(summary) << "\n";

  // Every device and path
  std::vector<std::vector<std::string>> rows = {{"Corner", "Device", "Path", "Steps", "Strong RMS/worst (%)",
                                                 "Moderate RMS/worst (%)", "Subthreshold RMS/worst (%)", "L_cv/L_eff"}};
  for (const auto& corner : corners)
    for (const auto& device : corner.devices)
      for (const auto* path : {&device.linearised, &device.charge_sheet}) {
        std::string name = path == &device.linearised ? "linearised" : "charge sheet";
        if (!path->converged) {
          rows.push_back({corner.corner, device.id, name, "failed", path->reason, "", "", ""});
          continue;
        }
        auto pair = [&](std::size_t r) { return percent(path->regions[r].rms) + " / " + percent(path->regions[r].worst); };
        std::ostringstream ratio;
        ratio << std::fixed << std::setprecision(3) << device.charge_length / device.base.length;
        rows.push_back({corner.corner, device.id, name, std::to_string(path->iterations), pair(strong), pair(moderate),
                        pair(sub), path == &device.linearised ? ratio.str() : ""});
      }
  out << "Every fit\n~~~~~~~~~\n\n" << simple_table(rows);
  return out.str();
}

}  // namespace circuitsettle::device
