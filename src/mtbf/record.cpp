#include "mtbf/record.h"

#include "meta/model_file.h"
#include "spice/deck_template.h"
#include "spice/hash.h"

#include <toml++/toml.hpp>

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace circuitsettle::mtbf {

using spice::exact;

const EdgeHandoffs& MtbfRecord::edge(kit::Edge which) const {
  for (const auto& record : edges)
    if (record.edge == which) return record;
  throw std::runtime_error(cell + " at " + corner + " has no handoff of the " + kit::edge_name(which) + " data edge");
}

std::filesystem::path record_file(const std::string& corner, const std::string& cell) {
  return std::filesystem::path("models") / corner / (cell + ".mtbf.toml");
}

std::string format_record(const MtbfRecord& record) {
  std::ostringstream out;
  bool flip_flop = record.tau_ss_slave > 0;
  if (flip_flop)
    out << "# Written by circuitsettle handoff-fit from the handoff sweeps whose deck hashes are given below,\n"
        << "# and the kit's small-signal tau of each loop from circuitsettle smallsig.\n";
  else
    out << "# Written by circuitsettle handoff-fit: the kit's small-signal tau of the latch's loop from\n"
        << "# circuitsettle smallsig.\n";
  out << "# Times in seconds, tau in seconds per natural-log unit of offset.\n"
      << "cell = \"" << record.cell << "\"\n"
      << "corner = \"" << record.corner << "\"\n"
      << "model_sha256 = \"" << record.model_sha256 << "\"\n"
      << "\n[small_signal]\n";
  if (flip_flop)
    out << "master = " << exact(record.tau_ss_master) << "\nslave = " << exact(record.tau_ss_slave) << "\n";
  else
    out << "latch = " << exact(record.tau_ss_master) << "\n";
  if (!record.edges.empty()) out << "\n[playback]\nhandoff = " << exact(record.playback_handoff) << "\n";
  for (const auto& edge : record.edges) {
    std::string name = kit::edge_name(edge.edge);
    for (std::size_t i = 0; i < edge.handoffs.size(); ++i) {
      const auto& handoff = edge.handoffs[i];
      std::string key = name + ".handoff" + std::to_string(i + 1);
      out << "\n[" << key << "]\n"
          << "handoff = " << exact(handoff.handoff) << "\n"
          << "deck_sha256 = \"" << handoff.deck_sha256 << "\"\n"
          << "delta0 = " << exact(handoff.delta0) << "\n"
          << "bracket = " << exact(handoff.bracket) << "\n"
          << "observe = " << exact(handoff.observe) << "\n"
          << "transients = " << handoff.transients << "\n";
      for (const auto& side : handoff.sides)
        out << "\n[" << key << "." << meta::side_name(side.side) << "]\n"
            << "knee = " << exact(side.knee) << "\n"
            << "tau = " << exact(side.tau) << "\n"
            << "a = " << exact(side.a) << "\n"
            << "tau_deep = " << exact(side.tau_deep) << "\n"
            << "Delta_min = " << exact(side.delta_min) << "\n"
            << "tcq_min = " << exact(side.tcq_min) << "\n"
            << "band_first = " << exact(side.band_first) << "\n"
            << "band_last = " << exact(side.band_last) << "\n"
            << "points = " << side.points << "\n"
            << "rms_residual = " << exact(side.rms) << "\n";
    }
    out << "\n[" << name << ".chain]\nq_lag = " << exact(edge.q_lag) << "\n";
    for (const auto& shift : edge.shifts)
      out << "\n[" << name << ".shift." << meta::side_name(shift.side) << "]\n"
          << "offset = " << exact(shift.offset) << "\n"
          << "measured = " << exact(shift.measured) << "\n"
          << "predicted = " << exact(shift.predicted) << "\n"
          << "master_tau = " << exact(shift.master_tau) << "\n";
  }
  return out.str();
}

namespace {

const toml::table& table_at(const toml::table& parent, const std::string& key, const std::string& where) {
  auto* table = parent[key].as_table();
  if (!table) throw std::runtime_error(where + ": no [" + key + "] table");
  return *table;
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<double>();
  if (!value || !std::isfinite(*value)) throw std::runtime_error(where + ": " + key + " is missing or not a number");
  return *value;
}

double positive(const toml::table& table, const std::string& key, const std::string& where) {
  double value = number(table, key, where);
  if (!(value > 0)) throw std::runtime_error(where + ": " + key + " must be positive");
  return value;
}

std::string text(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value || value->empty()) throw std::runtime_error(where + ": " + key + " is missing");
  return *value;
}

HandoffSide read_side(const toml::table& table, meta::Side which, const std::string& where) {
  HandoffSide side;
  side.side = which;
  side.knee = positive(table, "knee", where);
  side.tau = positive(table, "tau", where);
  side.a = number(table, "a", where);
  side.tau_deep = positive(table, "tau_deep", where);
  side.delta_min = positive(table, "Delta_min", where);
  side.tcq_min = number(table, "tcq_min", where);
  side.band_first = positive(table, "band_first", where);
  side.band_last = positive(table, "band_last", where);
  side.points = static_cast<int>(number(table, "points", where));
  side.rms = number(table, "rms_residual", where);
  if (!(side.band_first > side.band_last)) throw std::runtime_error(where + ": the band must run from a larger to a smaller offset");
  if (!(side.band_first < side.knee)) throw std::runtime_error(where + ": the band does not lie below the master's knee");
  if (side.delta_min != side.band_last) throw std::runtime_error(where + ": Delta_min lies outside the fitted band");
  if (!(side.rms >= 0)) throw std::runtime_error(where + ": rms_residual must not be negative");
  double off_line = std::fabs(side.tcq_min - (side.a - side.tau * std::log(side.delta_min)));
  double bound = meta::kDeepPointResiduals * side.rms + meta::kDeepPointFloor;
  if (!(off_line <= bound))
    throw std::runtime_error(where + ": tcq_min " + exact(side.tcq_min) + " s lies " + exact(off_line) +
                             " s off its own line, more than 4 RMS residuals plus 1 ps (" + exact(bound) + " s)");
  return side;
}

}  // namespace

MtbfRecord parse_record(const std::string& source, const std::string& source_name) {
  toml::table table;
  try {
    table = toml::parse(source, source_name);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(source_name + ": " + std::string(error.description()));
  }
  MtbfRecord record;
  record.cell = text(table, "cell", source_name);
  record.corner = text(table, "corner", source_name);
  record.model_sha256 = text(table, "model_sha256", source_name);
  const auto& small = table_at(table, "small_signal", source_name);
  // a flip-flop carries both loops and both edges, a latch its one loop alone
  bool flip_flop = !small.contains("latch");
  if (flip_flop) {
    record.tau_ss_master = positive(small, "master", source_name + " [small_signal]");
    record.tau_ss_slave = positive(small, "slave", source_name + " [small_signal]");
  } else {
    if (small.contains("master") || small.contains("slave"))
      throw std::runtime_error(source_name + ": [small_signal] holds a latch and a flip-flop's loops");
    record.tau_ss_master = positive(small, "latch", source_name + " [small_signal]");
  }
  if (!flip_flop) {
    if (table.contains("rise") || table.contains("fall") || table.contains("playback"))
      throw std::runtime_error(source_name + ": handoff tables without a slave loop");
    return record;
  }
  record.playback_handoff = positive(table_at(table, "playback", source_name), "handoff", source_name + " [playback]");
  for (kit::Edge which : {kit::Edge::rise, kit::Edge::fall}) {
    std::string name = kit::edge_name(which);
    const auto& edge_table = table_at(table, name, source_name);
    EdgeHandoffs edge;
    edge.edge = which;
    for (int i = 1; i <= 2; ++i) {
      std::string key = "handoff" + std::to_string(i);
      std::string where = source_name + " [" + name + "." + key + "]";
      const auto& handoff_table = table_at(edge_table, key, source_name + " [" + name + "]");
      HandoffRecord handoff;
      handoff.handoff = positive(handoff_table, "handoff", where);
      handoff.deck_sha256 = text(handoff_table, "deck_sha256", where);
      handoff.delta0 = number(handoff_table, "delta0", where);
      handoff.bracket = number(handoff_table, "bracket", where);
      handoff.observe = positive(handoff_table, "observe", where);
      handoff.transients = static_cast<int>(number(handoff_table, "transients", where));
      for (meta::Side side : {meta::Side::capture, meta::Side::miss})
        handoff.sides.push_back(read_side(table_at(handoff_table, meta::side_name(side), where), side,
                                          where + "." + meta::side_name(side)));
      edge.handoffs.push_back(handoff);
    }
    if (!(edge.handoffs[0].handoff < edge.handoffs[1].handoff))
      throw std::runtime_error(source_name + " [" + name + "]: the handoff times must rise");
    if (!(record.playback_handoff > edge.handoffs[0].handoff && record.playback_handoff < edge.handoffs[1].handoff))
      throw std::runtime_error(source_name + ": the playback handoff must lie between the fitted ones");
    edge.q_lag = number(table_at(edge_table, "chain", source_name + " [" + name + "]"), "q_lag",
                        source_name + " [" + name + ".chain]");
    if (edge.q_lag < 0) throw std::runtime_error(source_name + " [" + name + ".chain]: q_lag must not be negative");
    const auto& shift_table = table_at(edge_table, "shift", source_name + " [" + name + "]");
    for (meta::Side side : {meta::Side::capture, meta::Side::miss}) {
      std::string where = source_name + " [" + name + ".shift." + meta::side_name(side) + "]";
      const auto& one = table_at(shift_table, meta::side_name(side), where);
      SideShift shift;
      shift.side = side;
      shift.offset = positive(one, "offset", where);
      shift.measured = number(one, "measured", where);
      shift.predicted = number(one, "predicted", where);
      shift.master_tau = positive(one, "master_tau", where);
      edge.shifts.push_back(shift);
    }
    record.edges.push_back(edge);
  }
  return record;
}

MtbfRecord read_record(const std::filesystem::path& file) {
  if (!std::filesystem::exists(file)) throw std::runtime_error("no MTBF record " + file.string());
  return parse_record(spice::read_text(file), file.string());
}

}  // namespace circuitsettle::mtbf
