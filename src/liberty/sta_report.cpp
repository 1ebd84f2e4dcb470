#include "liberty/sta_report.h"

#include "spice/hash.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <regex>
#include <sstream>

namespace circuitsettle::liberty {

namespace {

const std::vector<std::string> kColumns = {"Fanout", "Cap", "Slew", "Delay", "Time"};

double unit_scale(const std::string& prefix, const std::string& where) {
  static const std::map<std::string, double> scales = {{"", 1},     {"m", 1e-3},  {"u", 1e-6},
                                                       {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  auto found = scales.find(prefix);
  if (found == scales.end()) throw ReportError(where + ": unknown unit prefix '" + prefix + "'");
  return found->second;
}

bool parse_number(const std::string& text, double& value) {
  static const std::regex number(R"(-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)");
  if (!std::regex_match(text, number)) return false;
  value = std::stod(text);
  return true;
}

// Report values carry six decimals, so two figures that should agree may differ by a rounding
bool agrees(double a, double b) { return std::fabs(a - b) <= 2.5e-6 * std::max(1.0, std::fabs(a) + std::fabs(b)); }

}  // namespace

double ReportRow::at(const std::string& column) const {
  auto found = columns.find(column);
  if (found == columns.end())
    throw ReportError("report line " + std::to_string(line) + " (" + description + ") has no " + column);
  return found->second;
}

StaReport parse_sta_report(const std::string& text, const std::string& source_name) {
  StaReport report;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  auto fail = [&](const std::string& what) {
    throw ReportError(source_name + ":" + std::to_string(number) + ": " + what);
  };

  static const std::regex unit_line(R"(^\s*(time|capacitance|resistance|voltage|current|power|distance)\s+1([a-zA-Z]*?)(s|F|f|ohm|v|V|A|W|m)\s*$)");
  static const std::regex dashes(R"(^-{20,}\s*$)");
  static const std::regex keyed(R"(^(Startpoint|Endpoint|Path Group|Path Type): (.+)$)");

  std::map<std::string, std::size_t> column_end;
  std::size_t description_start = 0;
  ReportPath* path = nullptr;
  // 0 arrival rows, 1 required rows, 2 summary, 3 done
  int section = 0;
  std::vector<ReportRow> summary;

  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::smatch match;
    if (line.find_first_not_of(" \t") == std::string::npos) continue;

    if (std::regex_match(line, match, unit_line)) {
      if (!report.paths.empty()) fail("unit line after the first path");
      std::string quantity = match[1];
      std::string base = match[3];
      if (quantity == "time" && base == "s") report.time_unit = unit_scale(match[2], source_name);
      if (quantity == "capacitance") {
        if (base != "F" && base != "f") fail("capacitance unit is not in farads");
        report.capacitance_unit = unit_scale(match[2], source_name);
      }
      continue;
    }

    if (std::regex_match(line, match, keyed)) {
      std::string key = match[1];
      if (key == "Startpoint") {
        if (path && section != 3) fail("a new path begins before the last one has its slack");
        report.paths.emplace_back();
        path = &report.paths.back();
        path->line = number;
        path->startpoint = match[2];
        section = 0;
        summary.clear();
        column_end.clear();
        continue;
      }
      if (!path || !column_end.empty()) fail(key + " outside a path heading");
      if (key == "Endpoint") path->endpoint = match[2];
      if (key == "Path Group") path->path_group = match[2];
      if (key == "Path Type") path->path_type = match[2];
      continue;
    }

    if (line.rfind("Fanout", 0) == 0 || line.rfind("Cap", 0) == 0 || line.rfind("Slew", 0) == 0 ||
        line.rfind("Delay", 0) == 0 || line.rfind("Time", 0) == 0) {
      if (!path || !column_end.empty()) fail("column heading outside a path heading");
      std::istringstream words(line);
      std::string word;
      std::size_t searched = 0;
      while (words >> word) {
        std::size_t at = line.find(word, searched);
        searched = at + word.size();
        if (word == "Description") {
          description_start = at;
          continue;
        }
        if (std::find(kColumns.begin(), kColumns.end(), word) == kColumns.end()) fail("unknown column " + word);
        column_end[word] = at + word.size();
      }
      if (!column_end.count("Time") || !column_end.count("Delay") || !column_end.count("Slew") || description_start == 0)
        fail("the heading lacks Slew, Delay, Time or Description");
      continue;
    }

    if (std::regex_match(line, dashes)) {
      if (!path || column_end.empty()) fail("rule outside a path");
      continue;
    }

    if (!path || column_end.empty() || section == 3) fail("unparsed line: " + line);

    // a path row: numbers right-aligned to their columns, then an edge mark and the description
    ReportRow row;
    row.line = number;
    std::size_t pos = 0;
    while (pos < line.size()) {
      std::size_t start = line.find_first_not_of(' ', pos);
      if (start == std::string::npos) break;
      std::size_t end = line.find(' ', start);
      if (end == std::string::npos) end = line.size();
      double value = 0;
      if (!parse_number(line.substr(start, end - start), value)) {
        pos = start;
        break;
      }
      std::string column;
      for (const auto& [name, column_stop] : column_end)
        if (column_stop == end) column = name;
      if (column.empty() || row.has(column)) fail("a number stands under no column: " + line);
      row.columns[column] = value;
      pos = end;
    }
    if (row.columns.empty()) fail("unparsed line: " + line);
    std::string rest = line.substr(pos);
    if (rest.size() >= 2 && (rest[0] == '^' || rest[0] == 'v') && rest[1] == ' ') {
      row.edge = rest[0];
      rest = rest.substr(2);
    }
    auto first = rest.find_first_not_of(' ');
    if (first == std::string::npos) fail("a path row without a description");
    row.description = rest.substr(first);
    for (const auto& [column, value] : row.columns)
      if (value < 0 && column != "Time" && column != "Delay") fail("negative " + column);

    if (section == 0) {
      path->arrival_rows.push_back(row);
      if (row.description == "data arrival time") {
        path->data_arrival = row.at("Time");
        section = 1;
      }
    } else if (section == 1) {
      path->required_rows.push_back(row);
      if (row.description == "data required time") {
        path->data_required = row.at("Time");
        section = 2;
      }
    } else {
      summary.push_back(row);
      if (row.description.rfind("slack", 0) == 0) {
        if (row.description != "slack (MET)" && row.description != "slack (VIOLATED)") fail("unknown slack line");
        path->slack = row.at("Time");
        path->met = row.description == "slack (MET)";
        if (summary.size() != 3 || summary[0].description != "data required time" ||
            summary[1].description != "data arrival time")
          fail("the summary is not required time, arrival time and slack");
        if (!agrees(summary[0].at("Time"), path->data_required) || !agrees(-summary[1].at("Time"), path->data_arrival) ||
            !agrees(path->slack, path->data_required - path->data_arrival))
          fail("the summary disagrees with the path");
        section = 3;
      }
    }
  }

  if (report.time_unit == 0 || report.capacitance_unit == 0)
    throw ReportError(source_name + ": no time or capacitance unit (report_units)");
  if (report.paths.empty()) throw ReportError(source_name + ": no path");
  for (const auto& each : report.paths) {
    std::string where = source_name + ":" + std::to_string(each.line);
    if (each.endpoint.empty() || each.path_type.empty()) throw ReportError(where + ": path without endpoint or type");
    if (each.arrival_rows.empty() || each.required_rows.empty()) throw ReportError(where + ": path without its rows");
  }
  if (section != 3) throw ReportError(source_name + ": the last path ends before its slack");
  return report;
}

StaReport read_sta_report(const std::string& path) {
  if (!std::filesystem::is_regular_file(path)) throw ReportError("no OpenSTA report " + path);
  return parse_sta_report(spice::read_text(path), path);
}

}  // namespace circuitsettle::liberty
