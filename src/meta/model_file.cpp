#include "meta/model_file.h"

#include "spice/deck_template.h"
#include "spice/hash.h"

#include <toml++/toml.hpp>

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace circuitsettle::meta {

using spice::exact;

const EdgeRecord& ModelFile::edge(Edge which) const {
  for (const auto& record : edges)
    if (record.edge == which) return record;
  throw std::runtime_error("model of " + cell + " at " + corner + " has no " + kit::edge_name(which) + " edge");
}

EdgeRecord record_from_fit(const EdgeModel& model, const std::string& deck_sha256, double observe) {
  EdgeRecord record;
  record.observe = observe;
  record.edge = model.edge;
  record.deck_sha256 = deck_sha256;
  record.delta0 = model.delta0;
  record.bracket = model.bracket;
  record.t_ref = model.t_ref;
  record.tcq_nominal = model.tcq_nominal;
  record.tw = model.tw;
  record.transients = model.transients;
  for (const auto& fitted : model.sides) {
    SideModel side;
    side.side = fitted.side;
    side.tau = fitted.band.tau;
    side.a = fitted.band.a;
    side.tau_deep = fitted.band.tau_deep;
    side.delta_min = fitted.band.delta_min;
    side.tcq_min = fitted.band.tcq_min;
    side.t0 = fitted.t0;
    side.band_first = fitted.band.band_first;
    side.band_last = fitted.band.band_last;
    side.points = fitted.band.points;
    side.rms = fitted.band.rms;
    record.sides.push_back(side);
  }
  return record;
}

std::string format_model(const ModelFile& model) {
  std::ostringstream out;
  out << "# Written by circuitsettle fit from the offset sweeps whose deck hashes are given below.\n"
      << "# Times in seconds, tau in seconds per natural-log unit of offset.\n"
      << "cell = \"" << model.cell << "\"\n"
      << "corner = \"" << model.corner << "\"\n"
      << "group = \"" << model.group << "\"\n"
      << "vdd = " << exact(model.vdd) << "\n"
      << "temperature = " << exact(model.temperature) << "\n"
      << "slew = " << exact(model.slew) << "\n"
      << "load = " << exact(model.load) << "\n";
  for (const auto& edge : model.edges) {
    std::string name = kit::edge_name(edge.edge);
    out << "\n[" << name << "]\n"
        << "deck_sha256 = \"" << edge.deck_sha256 << "\"\n"
        << "delta0 = " << exact(edge.delta0) << "\n"
        << "bracket = " << exact(edge.bracket) << "\n"
        << "t_ref = " << exact(edge.t_ref) << "\n"
        << "tcq_nom = " << exact(edge.tcq_nominal) << "\n"
        << "Tw = " << exact(edge.tw) << "\n"
        << "observe = " << exact(edge.observe) << "\n"
        << "transients = " << edge.transients << "\n";
    for (const auto& side : edge.sides) {
      out << "\n[" << name << "." << side_name(side.side) << "]\n"
          << "tau = " << exact(side.tau) << "\n"
          << "a = " << exact(side.a) << "\n"
          << "tau_deep = " << exact(side.tau_deep) << "\n"
          << "Delta_min = " << exact(side.delta_min) << "\n"
          << "tcq_min = " << exact(side.tcq_min) << "\n"
          << "T0 = " << exact(side.t0) << "\n"
          << "band_first = " << exact(side.band_first) << "\n"
          << "band_last = " << exact(side.band_last) << "\n"
          << "points = " << side.points << "\n"
          << "rms_residual = " << exact(side.rms) << "\n";
    }
  }
  return out.str();
}

namespace {

double number(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<double>();
  if (!value || !std::isfinite(*value)) throw std::runtime_error(where + ": " + key + " is missing or not a number");
  return *value;
}

std::string text(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value || value->empty()) throw std::runtime_error(where + ": " + key + " is missing");
  return *value;
}

}  // namespace

ModelFile parse_model(const std::string& source, const std::string& source_name) {
  toml::table table;
  try {
    table = toml::parse(source, source_name);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(source_name + ": " + std::string(error.description()));
  }
  ModelFile model;
  model.cell = text(table, "cell", source_name);
  model.corner = text(table, "corner", source_name);
  model.group = text(table, "group", source_name);
  model.vdd = number(table, "vdd", source_name);
  model.temperature = number(table, "temperature", source_name);
  model.slew = number(table, "slew", source_name);
  model.load = number(table, "load", source_name);

  for (Edge which : {Edge::rise, Edge::fall}) {
    std::string name = kit::edge_name(which);
    auto* edge_table = table[name].as_table();
    if (!edge_table) throw std::runtime_error(source_name + ": no [" + name + "] table");
    std::string where = source_name + " [" + name + "]";
    EdgeRecord edge;
    edge.edge = which;
    edge.deck_sha256 = text(*edge_table, "deck_sha256", where);
    edge.delta0 = number(*edge_table, "delta0", where);
    edge.bracket = number(*edge_table, "bracket", where);
    edge.t_ref = number(*edge_table, "t_ref", where);
    edge.tcq_nominal = number(*edge_table, "tcq_nom", where);
    edge.tw = number(*edge_table, "Tw", where);
    edge.observe = number(*edge_table, "observe", where);
    if (!(edge.observe > 0)) throw std::runtime_error(where + ": observe must be positive");
    edge.transients = static_cast<int>(number(*edge_table, "transients", where));
    for (Side which_side : {Side::capture, Side::miss}) {
      std::string side_key = side_name(which_side);
      auto* side_table = (*edge_table)[side_key].as_table();
      std::string at = source_name + " [" + name + "." + side_key + "]";
      if (!side_table) throw std::runtime_error(at + " is missing");
      SideModel side;
      side.side = which_side;
      side.tau = number(*side_table, "tau", at);
      side.a = number(*side_table, "a", at);
      side.tau_deep = number(*side_table, "tau_deep", at);
      side.delta_min = number(*side_table, "Delta_min", at);
      side.tcq_min = number(*side_table, "tcq_min", at);
      side.t0 = number(*side_table, "T0", at);
      side.band_first = number(*side_table, "band_first", at);
      side.band_last = number(*side_table, "band_last", at);
      side.points = static_cast<int>(number(*side_table, "points", at));
      side.rms = number(*side_table, "rms_residual", at);
      if (!(side.tau > 0)) throw std::runtime_error(at + ": tau must be positive");
      if (!(side.band_first > side.band_last && side.band_last > 0))
        throw std::runtime_error(at + ": the band must run from a larger to a smaller positive offset");
      // the extrapolation starts from the deepest point of the band, never from one below it
      if (side.delta_min != side.band_last)
        throw std::runtime_error(at + ": Delta_min lies outside the fitted band");
      if (!(side.rms >= 0)) throw std::runtime_error(at + ": rms_residual must not be negative");
      double off_line = std::fabs(side.tcq_min - (side.a - side.tau * std::log(side.delta_min)));
      double bound = kDeepPointResiduals * side.rms + kDeepPointFloor;
      if (!(off_line <= bound))
        throw std::runtime_error(at + ": tcq_min " + exact(side.tcq_min) + " s lies " + exact(off_line) +
                                 " s off its own line, more than 4 RMS residuals plus 1 ps (" + exact(bound) + " s)");
      edge.sides.push_back(side);
    }
    if (edge.sides.size() != 2) throw std::runtime_error(where + ": both sides must be fitted");
    model.edges.push_back(edge);
  }
  return model;
}

ModelFile read_model(const std::filesystem::path& file) {
  if (!std::filesystem::exists(file)) throw std::runtime_error("no model file " + file.string());
  return parse_model(spice::read_text(file), file.string());
}

}  // namespace circuitsettle::meta
