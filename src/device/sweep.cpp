#include "device/sweep.h"

#include "spice/deck_template.h"
#include "spice/stamp.h"

#include <toml++/toml.hpp>

#include <cmath>
#include <set>
#include <sstream>

namespace circuitsettle::device {

namespace {

// Voltages read back must sit on the plan's grid. ngspice's own sweep accumulates about 1e-16 V.
constexpr double kGridTolerance = 1e-9;

std::string level_list(const std::vector<double>& levels, double sign) {
  std::string text;
  // adding zero turns -0 into 0
  for (double level : levels) text += (text.empty() ? "" : " ") + spice::exact(sign * level + 0.0);
  return text;
}

void expect_near(double value, double expected, const std::string& what, const std::string& where) {
  if (std::fabs(value - expected) > kGridTolerance)
    throw spice::OutputError(where + ": " + what + " = " + spice::exact(value) + ", the plan has " + spice::exact(expected));
}

std::set<std::string> point_names(DeckKind kind) {
  std::set<std::string> names = {"curve", "vg", "vd", "vs", "vb"};
  if (kind == DeckKind::iv) {
    names.insert("id");
  } else {
    for (const auto& value : balance::operating_values()) names.insert(value.name);
  }
  return names;
}

// Checks the deck's closing lines and every point's names and grid position
void check_deck(const SweepPlan& plan, DeckKind kind, const spice::DeckOutput& output, const std::string& where) {
  auto curves = plan.curves();
  if (!output.has("sweep_end"))
    throw spice::OutputError(where + ": no sweep_end line, the output is truncated or the deck stopped early");
  for (const auto& [name, expected] : {std::pair<std::string, std::size_t>{"points", static_cast<std::size_t>(plan.points())},
                                       {"curves", curves.size()}})
    if (output.at(name) != static_cast<double>(expected))
      throw spice::OutputError(where + ": " + name + " = " + spice::exact(output.at(name)) + ", the plan has " +
                               std::to_string(expected));
  if (output.points.size() != static_cast<std::size_t>(plan.points()))
    throw spice::OutputError(where + ": " + std::to_string(output.points.size()) + " points, the plan has " +
                             std::to_string(plan.points()));

  auto names = point_names(kind);
  double sign = plan.device.polarity();
  double step = plan.corner.vdd / plan.steps;
  for (std::size_t i = 0; i < output.points.size(); ++i) {
    const auto& point = output.points[i];
    std::string at = where + " point " + std::to_string(i);
    if (!point.usable()) throw spice::OutputError(at + ": " + point.errors.front());
    for (const auto& name : names)
      if (!point.has(name)) throw spice::OutputError(at + ": no value " + name);
    for (const auto& [name, value] : point.values)
      if (!names.count(name)) throw spice::OutputError(at + ": unexpected value " + name);

    std::size_t curve_index = i / static_cast<std::size_t>(plan.steps + 1);
    double swept = sign * step * static_cast<double>(i % static_cast<std::size_t>(plan.steps + 1));
    const auto& curve = curves[curve_index];
    if (point.at("curve") != static_cast<double>(curve_index))
      throw spice::OutputError(at + ": curve " + spice::exact(point.at("curve")) + " where the plan has " +
                               std::to_string(curve_index));
    bool transfer = curve.kind == CurveKind::transfer;
    expect_near(point.at("vg"), transfer ? swept : sign * curve.held, "vg", at);
    expect_near(point.at("vd"), transfer ? sign * curve.held : swept, "vd", at);
    expect_near(point.at("vs"), 0, "vs", at);
    expect_near(point.at("vb"), -sign * curve.body, "vb", at);
  }
}

}  // namespace

std::vector<Curve> SweepPlan::curves() const {
  std::vector<Curve> list;
  for (double body : body_levels) {
    for (double drain : drain_levels) list.push_back({CurveKind::transfer, body, drain});
    for (double gate : gate_levels) list.push_back({CurveKind::output, body, gate});
  }
  return list;
}

SweepPlan sweep_plan(const LoopDevice& device, const kit::Corner& corner, const std::string& stamp) {
  SweepPlan plan;
  plan.device = device;
  plan.corner = corner;
  plan.stamp = stamp;
  plan.header = ".lib cornerMOSlv.lib " + corner.section + "\n.temp " + spice::exact(corner.temperature) +
                "\n.option seed=1";
  plan.body_levels = {0, kBodyBias};
  plan.drain_levels = {0.05, corner.vdd / 2, corner.vdd};
  for (int k = 2; k <= 6; ++k) plan.gate_levels.push_back(corner.vdd * k / 6);
  return plan;
}

SweepPlan sweep_plan(const kit::Kit& kit, const LoopDevice& device, const kit::Corner& corner) {
  return sweep_plan(device, corner, spice::deck_stamp(kit.simulator(), kit.model_files("cornerMOSlv.lib")));
}

std::string deck_kind_name(DeckKind kind) { return kind == DeckKind::iv ? "iv" : "cv"; }

std::string render_device_deck(const SweepPlan& plan, DeckKind kind, const std::string& template_text) {
  double sign = plan.device.polarity();
  double step = plan.corner.vdd / plan.steps;
  std::map<std::string, std::string> fields = {
      {"title", "circuitsettle device " + deck_kind_name(kind) + " " + plan.device.id + " " + plan.corner.name},
      {"stamp", plan.stamp},
      {"header", plan.header},
      {"model", plan.device.model},
      {"instance", plan.device.instance_line()},
      {"body_levels", level_list(plan.body_levels, -sign)},
      {"drain_levels", level_list(plan.drain_levels, sign)},
      {"gate_levels", level_list(plan.gate_levels, sign)},
      {"transfer_curves", std::to_string(plan.drain_levels.size())},
      {"gate_stop", spice::exact(sign * plan.corner.vdd)},
      {"gate_step", spice::exact(sign * step)},
      {"drain_stop", spice::exact(sign * plan.corner.vdd)},
      {"drain_step", spice::exact(sign * step)},
  };
  // The PSP instance sits inside the kit's wrapper subcircuit as N<model>
  if (kind == DeckKind::cv) fields["device"] = "n.x1.n" + plan.device.model;
  return spice::expand_template(template_text, fields, "device_" + deck_kind_name(kind) + ".sp");
}

DeviceSweep read_device_sweep(const SweepPlan& plan, const spice::DeckOutput& iv, const spice::DeckOutput& cv,
                              const std::string& iv_source, const std::string& cv_source) {
  check_deck(plan, DeckKind::iv, iv, iv_source);
  check_deck(plan, DeckKind::cv, cv, cv_source);

  DeviceSweep sweep;
  sweep.device = plan.device;
  sweep.corner = plan.corner.name;
  sweep.vdd = plan.corner.vdd;
  sweep.temperature = plan.corner.temperature;
  sweep.curves = plan.curves();
  for (std::size_t i = 0; i < iv.points.size(); ++i) {
    const auto& current = iv.points[i];
    const auto& charge = cv.points[i];
    SweepPoint point;
    point.curve = static_cast<int>(current.at("curve"));
    point.vg = current.at("vg");
    point.vd = current.at("vd");
    point.vs = current.at("vs");
    point.vb = current.at("vb");
    point.id = current.at("id");
    for (const auto& value : balance::operating_values()) point.op.*value.member = charge.at(value.name);
    sweep.points.push_back(point);
  }
  return sweep;
}

double overdrive(const SweepPoint& point, Channel channel) {
  double sign = channel == Channel::n ? 1 : -1;
  return sign * (point.vg - point.vs) - point.op.vth;
}

std::string format_device_sweep(const DeviceSweep& sweep) {
  std::ostringstream out;
  auto quoted = [](const std::string& text) { return "\"" + text + "\""; };
  out << "# Written by circuitsettle devices from the kit's own PSP device\n"
      << "device = " << quoted(sweep.device.id) << "\n"
      << "model = " << quoted(sweep.device.model) << "\n"
      << "w = " << spice::exact(sweep.device.w) << "\n"
      << "l = " << spice::exact(sweep.device.l) << "\n"
      << "cells = [";
  for (std::size_t i = 0; i < sweep.device.cells.size(); ++i) out << (i ? ", " : "") << quoted(sweep.device.cells[i]);
  out << "]\n"
      << "corner = " << quoted(sweep.corner) << "\n"
      << "vdd = " << spice::exact(sweep.vdd) << "\n"
      << "temperature = " << spice::exact(sweep.temperature) << "\n"
      << "body_bias = " << spice::exact(sweep.body_bias) << "\n"
      << "iv_deck_sha256 = " << quoted(sweep.iv_key) << "\n"
      << "cv_deck_sha256 = " << quoted(sweep.cv_key) << "\n"
      << "iv_cpu_seconds = " << spice::exact(sweep.iv_cpu_seconds) << "\n"
      << "cv_cpu_seconds = " << spice::exact(sweep.cv_cpu_seconds) << "\n";

  out << "\n[instance]\n";
  for (const auto& [name, value] : sweep.device.parameters) out << name << " = " << quoted(value) << "\n";

  for (const auto& curve : sweep.curves)
    out << "\n[[curve]]\nkind = " << quoted(curve.kind == CurveKind::transfer ? "transfer" : "output")
        << "\nbody = " << spice::exact(curve.body) << "\nheld = " << spice::exact(curve.held) << "\n";

  auto column = [&](const std::string& name, auto value) {
    out << name << " = [";
    for (std::size_t i = 0; i < sweep.points.size(); ++i) out << (i ? ", " : "") << spice::exact(value(sweep.points[i]));
    out << "]\n";
  };
  out << "\n[points]\n";
  column("curve", [](const SweepPoint& p) { return static_cast<double>(p.curve); });
  column("vg", [](const SweepPoint& p) { return p.vg; });
  column("vd", [](const SweepPoint& p) { return p.vd; });
  column("vs", [](const SweepPoint& p) { return p.vs; });
  column("vb", [](const SweepPoint& p) { return p.vb; });
  column("id", [](const SweepPoint& p) { return p.id; });
  for (const auto& value : balance::operating_values())
    column(value.name, [&](const SweepPoint& p) { return p.op.*value.member; });
  return out.str();
}

DeviceSweep parse_device_sweep(const std::string& text, const std::string& source_name) {
  toml::table table;
  try {
    table = toml::parse(text, source_name);
  } catch (const toml::parse_error& error) {
    throw DeviceError(source_name + ": " + std::string(error.description()));
  }
  auto number = [&](const toml::table& from, const std::string& name) {
    auto value = from[name].value<double>();
    if (!value) throw DeviceError(source_name + ": missing or non-numeric " + name);
    return *value;
  };
  auto string = [&](const std::string& name) {
    auto value = table[name].value<std::string>();
    if (!value) throw DeviceError(source_name + ": missing " + name);
    return *value;
  };

  DeviceSweep sweep;
  sweep.device.id = string("device");
  sweep.device.model = string("model");
  if (sweep.device.model != "sg13_lv_nmos" && sweep.device.model != "sg13_lv_pmos")
    throw DeviceError(source_name + ": unknown model " + sweep.device.model);
  sweep.device.channel = sweep.device.model == "sg13_lv_nmos" ? Channel::n : Channel::p;
  sweep.device.w = number(table, "w");
  sweep.device.l = number(table, "l");
  if (auto* cells = table["cells"].as_array())
    for (const auto& cell : *cells) {
      auto name = cell.value<std::string>();
      if (!name) throw DeviceError(source_name + ": cells holds a non-string");
      sweep.device.cells.push_back(*name);
    }
  if (auto* instance = table["instance"].as_table())
    for (const auto& [name, value] : *instance) {
      auto text_value = value.value<std::string>();
      if (!text_value) throw DeviceError(source_name + ": instance parameter " + std::string(name.str()) + " is not a string");
      sweep.device.parameters[std::string(name.str())] = *text_value;
    }
  sweep.device.fingers = finger_count(sweep.device.parameters, source_name);
  if (device_id(sweep.device.channel, sweep.device.w, sweep.device.l, sweep.device.fingers) != sweep.device.id)
    throw DeviceError(source_name + ": device " + sweep.device.id + " does not match its model and size");
  sweep.corner = string("corner");
  sweep.vdd = number(table, "vdd");
  sweep.temperature = number(table, "temperature");
  sweep.body_bias = number(table, "body_bias");
  sweep.iv_key = string("iv_deck_sha256");
  sweep.cv_key = string("cv_deck_sha256");
  sweep.iv_cpu_seconds = number(table, "iv_cpu_seconds");
  sweep.cv_cpu_seconds = number(table, "cv_cpu_seconds");

  auto* curves = table["curve"].as_array();
  if (!curves || curves->empty()) throw DeviceError(source_name + ": no [[curve]] tables");
  for (const auto& node : *curves) {
    auto* curve_table = node.as_table();
    if (!curve_table) throw DeviceError(source_name + ": a curve is not a table");
    Curve curve;
    auto kind = (*curve_table)["kind"].value<std::string>();
    if (!kind || (*kind != "transfer" && *kind != "output"))
      throw DeviceError(source_name + ": curve kind must be transfer or output");
    curve.kind = *kind == "transfer" ? CurveKind::transfer : CurveKind::output;
    curve.body = number(*curve_table, "body");
    curve.held = number(*curve_table, "held");
    sweep.curves.push_back(curve);
  }

  auto* points = table["points"].as_table();
  if (!points) throw DeviceError(source_name + ": no [points] table");
  std::map<std::string, std::vector<double>> columns;
  std::vector<std::string> names = {"curve", "vg", "vd", "vs", "vb", "id"};
  for (const auto& value : balance::operating_values()) names.push_back(value.name);
  std::size_t count = 0;
  for (const auto& name : names) {
    auto* array = (*points)[name].as_array();
    if (!array) throw DeviceError(source_name + ": no points column " + name);
    for (const auto& element : *array) {
      auto value = element.value<double>();
      if (!value || !std::isfinite(*value)) throw DeviceError(source_name + ": column " + name + " holds a non-number");
      columns[name].push_back(*value);
    }
    if (name == names.front()) count = columns[name].size();
    if (columns[name].size() != count || count == 0)
      throw DeviceError(source_name + ": column " + name + " has " + std::to_string(columns[name].size()) +
                        " values where curve has " + std::to_string(count));
  }
  for (std::size_t i = 0; i < count; ++i) {
    SweepPoint point;
    double curve = columns["curve"][i];
    if (curve < 0 || curve >= static_cast<double>(sweep.curves.size()) || curve != std::floor(curve))
      throw DeviceError(source_name + ": point " + std::to_string(i) + " names no curve");
    point.curve = static_cast<int>(curve);
    point.vg = columns["vg"][i];
    point.vd = columns["vd"][i];
    point.vs = columns["vs"][i];
    point.vb = columns["vb"][i];
    point.id = columns["id"][i];
    for (const auto& value : balance::operating_values()) point.op.*value.member = columns[value.name][i];
    sweep.points.push_back(point);
  }
  return sweep;
}

}  // namespace circuitsettle::device
