#include "meta/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace circuitsettle::meta {

SideEnd side_end(const SweepResult& sweep, Side side) {
  SideEnd end;
  end.side = side;
  auto points = side_points(sweep, side);
  if (!points.empty()) end.band = fit_band(points);
  for (const auto& timed : sweep.timed) {
    if (timed.side != side) continue;
    ++end.asked;
    if (!timed.ran) {
      ++end.inside_bracket;
      continue;
    }
    if (!timed.usable) {
      std::string status = timed.status.rfind("error", 0) == 0 ? "error line" : timed.status;
      ++end.unusable[status];
    }
    if (!end.band.ok || !(timed.delta < end.band.band_last)) continue;
    ++end.below_band;
    if (!timed.usable) continue;
    ++end.below_usable;
    double line = end.band.a - end.band.tau * std::log(timed.delta);
    end.worst_departure = std::max(end.worst_departure, std::fabs(timed.tcq - line));
  }
  return end;
}

std::size_t largest(const std::vector<Ranked>& values) {
  if (values.empty()) throw std::invalid_argument("largest: no values");
  std::size_t best = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i].value > values[best].value) best = i;
  return best;
}

std::size_t smallest(const std::vector<Ranked>& values) {
  if (values.empty()) throw std::invalid_argument("smallest: no values");
  std::size_t best = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i].value < values[best].value) best = i;
  return best;
}

std::string rst_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows) {
  std::vector<std::size_t> widths;
  for (const auto& title : header) widths.push_back(title.size());
  for (const auto& row : rows)
    for (std::size_t i = 0; i < row.size(); ++i) widths[i] = std::max(widths[i], std::max<std::size_t>(row[i].size(), 1));
  auto line = [&](const std::vector<std::string>& cells) {
    std::string text;
    for (std::size_t i = 0; i < cells.size(); ++i) {
      std::string cell = cells[i].empty() ? "\\" : cells[i];
      text += (i ? " " : "") + cell + (i + 1 < cells.size() ? std::string(widths[i] - cell.size(), ' ') : "");
    }
    return text + "\n";
  };
  std::string rule;
  for (std::size_t i = 0; i < widths.size(); ++i) rule += (i ? " " : "") + std::string(widths[i], '=');
  rule += "\n";
  std::string text = rule + line(header) + rule;
  for (const auto& row : rows) text += line(row);
  return text + rule;
}

namespace {

std::string format(const char* pattern, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, pattern, value);
  return buffer;
}

std::string ps(double seconds, int decimals = 2) {
  return format(("%." + std::to_string(decimals) + "f").c_str(), seconds * 1e12);
}

std::string short_seconds(double seconds) { return format("%.2g", seconds); }

std::string stop_reason(const SweepResult& sweep) {
  if (sweep.unresolved_stop) return "unresolved point";
  if (sweep.bracket < 1e-23) return "bracket below 1e-23 s";
  return "halving limit";
}

}  // namespace

std::string format_report(const std::vector<ReportEdge>& edges, const std::vector<std::string>& corner_order) {
  std::ostringstream out;

  // balance, tau and window
  std::vector<std::vector<std::string>> rows;
  std::vector<std::string> missing;
  for (const auto& edge : edges) {
    std::string name = kit::edge_name(edge.edge);
    if (!edge.fitted) {
      missing.push_back(edge.cell + " at " + edge.corner + ", " + name + " data: " + edge.problem);
      continue;
    }
    bool first = true;
    for (const auto& side : edge.model.sides) {
      rows.push_back({first ? edge.cell : "", first ? edge.corner : "", first ? name : "",
                      first ? ps(edge.model.delta0, 3) : "", side_name(side.side), ps(side.band.tau),
                      ps(side.band.tau_deep), short_seconds(side.band.band_first) + " to " + short_seconds(side.band.band_last),
                      std::to_string(side.band.points), ps(side.band.rms), format("%.3g", side.t0),
                      first ? format("%.3g", edge.model.tw) : ""});
      first = false;
    }
  }
  out << "Balance offset, tau and window\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
      << rst_table({"Cell", "Corner", "Edge", "delta0 (ps)", "Side", "tau (ps)", "tau_deep (ps)", "Band (s)", "Points",
                "RMS (ps)", "T0 (s)", "Tw (s)"},
               rows);
  if (!missing.empty()) {
    out << "\nEdges without a model:\n\n";
    for (const auto& line : missing) out << "* " << line << "\n";
  }

  // line ends
  rows.clear();
  for (const auto& edge : edges) {
    if (!edge.swept) continue;
    bool first = true;
    for (const auto& end : edge.ends) {
      std::string unusable;
      for (const auto& [status, count] : end.unusable)
        unusable += (unusable.empty() ? "" : ", ") + std::to_string(count) + " " + status;
      rows.push_back({first ? edge.cell : "", first ? edge.corner : "", first ? kit::edge_name(edge.edge) : "",
                      first ? short_seconds(edge.sweep.bracket) : "", side_name(end.side),
                      end.band.ok ? short_seconds(end.band.delta_min) : "no band",
                      std::to_string(end.below_band), std::to_string(end.below_usable),
                      end.below_usable ? ps(end.worst_departure) : "", std::to_string(end.inside_bracket),
                      unusable.empty() ? "none" : unusable});
      first = false;
    }
  }
  out << "\nWhere each line ends\n~~~~~~~~~~~~~~~~~~~~\n\n"
      << rst_table({"Cell", "Corner", "Edge", "Bracket (s)", "Side", "Deepest on line (s)", "Run below", "Usable below",
                "Off line (ps)", "In bracket", "Unusable points"},
               rows);

  // cost
  rows.clear();
  for (const auto& edge : edges) {
    if (!edge.swept) continue;
    rows.push_back({edge.cell, edge.corner, kit::edge_name(edge.edge), format("%.1f", edge.observe * 1e9),
                    std::to_string(edge.passes), std::to_string(edge.sweep.transients),
                    format("%.0f", edge.cpu_seconds), std::to_string(edge.sweep.halvings), stop_reason(edge.sweep)});
  }
  out << "\nSweep cost\n~~~~~~~~~~\n\n"
      << "Transients and halvings are those of the last pass, and CPU is the sum over all passes.\n\n"
      << rst_table({"Cell", "Corner", "Edge", "Window (ns)", "Passes", "Transients", "CPU (s)", "Halvings", "Bisection end"},
               rows);

  std::vector<std::string> cells;
  for (const auto& edge : edges)
    if (std::find(cells.begin(), cells.end(), edge.cell) == cells.end()) cells.push_back(edge.cell);
  auto find = [&](const std::string& cell, const std::string& corner, Edge which) -> const ReportEdge* {
    for (const auto& edge : edges)
      if (edge.cell == cell && edge.corner == corner && edge.edge == which && edge.fitted) return &edge;
    return nullptr;
  };

  // rise against fall balance offsets
  rows.clear();
  std::vector<std::string> header = {"Cell"};
  for (const auto& corner : corner_order) header.push_back(corner + " (ps)");
  std::vector<std::vector<Ranked>> by_corner(corner_order.size());
  for (const auto& cell : cells) {
    std::vector<std::string> row = {cell};
    for (std::size_t c = 0; c < corner_order.size(); ++c) {
      auto* rise = find(cell, corner_order[c], Edge::rise);
      auto* fall = find(cell, corner_order[c], Edge::fall);
      if (!rise || !fall) {
        row.push_back("");
        continue;
      }
      double gap = std::fabs(rise->model.delta0 - fall->model.delta0);
      row.push_back(ps(gap, 1));
      by_corner[c].push_back({cell, gap});
    }
    rows.push_back(row);
  }
  out << "\nRise against fall balance offset\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
      << "\\|delta0(rise) - delta0(fall)\\| of each cell and corner.\n\n" << rst_table(header, rows) << "\n";
  for (std::size_t c = 0; c < corner_order.size(); ++c)
    if (!by_corner[c].empty()) {
      const auto& most = by_corner[c][largest(by_corner[c])];
      out << "* " << corner_order[c] << ": " << most.name << " differs most, by " << ps(most.value, 1) << " ps\n";
    }

  // tau range per cell, each cell and corner taken at the largest tau of its four sides
  rows.clear();
  std::vector<Ranked> everything;
  for (const auto& cell : cells) {
    std::vector<Ranked> taus;
    for (const auto& corner : corner_order) {
      auto* rise = find(cell, corner, Edge::rise);
      auto* fall = find(cell, corner, Edge::fall);
      if (!rise || !fall) continue;
      double tau = 0;
      for (const auto* edge : {rise, fall})
        for (const auto& side : edge->model.sides) tau = std::max(tau, side.band.tau);
      taus.push_back({corner, tau});
      everything.push_back({cell + " at " + corner, tau});
    }
    if (taus.empty()) continue;
    auto high = taus[largest(taus)], low = taus[smallest(taus)];
    rows.push_back({cell, ps(high.value), high.name, ps(low.value), low.name, format("%.2f", high.value / low.value)});
  }
  out << "\nTau by cell\n~~~~~~~~~~~\n\n"
      << "Each cell and corner is taken at the largest tau of its four sides (two data edges, capture and miss).\n\n"
      << rst_table({"Cell", "Largest tau (ps)", "Corner", "Smallest tau (ps)", "Corner", "Ratio"}, rows);
  if (!everything.empty()) {
    const auto& high = everything[largest(everything)];
    const auto& low = everything[smallest(everything)];
    out << "\nOver all " << everything.size() << " cell-corners the largest tau is " << ps(high.value) << " ps ("
        << high.name << ") and the smallest " << ps(low.value) << " ps (" << low.name << "), a ratio of "
        << format("%.2f", high.value / low.value) << ".\n";
  }
  return out.str();
}

}  // namespace circuitsettle::meta
