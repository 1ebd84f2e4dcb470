#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::liberty {

struct ReportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One line of a path, in the report's own units. A column the line leaves blank is absent.
struct ReportRow {
  std::map<std::string, double> columns;  // Fanout, Cap, Slew, Delay, Time
  char edge = 0;                          // '^' rising, 'v' falling, 0 for none
  std::string description;
  int line = 0;

  bool has(const std::string& column) const { return columns.count(column) != 0; }
  double at(const std::string& column) const;
};

struct ReportPath {
  std::string startpoint, endpoint, path_group, path_type;
  std::vector<ReportRow> arrival_rows;   // up to the data arrival time
  std::vector<ReportRow> required_rows;  // up to the data required time
  double data_arrival = 0, data_required = 0, slack = 0;
  bool met = false;
  int line = 0;
};

// What report_units and report_checks -fields {slew cap input_pins fanout} print, as
// tcl/time_sync.tcl writes it
struct StaReport {
  double time_unit = 0;         // seconds per report time unit
  double capacitance_unit = 0;  // farads per report capacitance unit
  std::vector<ReportPath> paths;
};

// Every line must be one the parser knows. A missing unit, a path without its arrival, required
// time or slack, a summary that disagrees with its sections and an empty report all throw.
StaReport parse_sta_report(const std::string& text, const std::string& source_name);
StaReport read_sta_report(const std::string& path);

}  // namespace circuitsettle::liberty
