#pragma once

#include "meta/fit.h"

#include <map>
#include <string>
#include <vector>

namespace circuitsettle::meta {

// Where one side's line ends, read from the sweep and its band
struct SideEnd {
  Side side = Side::capture;
  BandFit band;
  int asked = 0;           // offsets the plan asked for on this side
  int inside_bracket = 0;  // not run, too close to delta0
  int below_band = 0;      // run deeper than the band's deepest point
  int below_usable = 0;
  double worst_departure = 0;  // largest |tcq - line| of a usable point below the band
  std::map<std::string, int> unusable;  // status, count
};

SideEnd side_end(const SweepResult& sweep, Side side);

struct Ranked {
  std::string name;
  double value = 0;
};

// Index of the largest value; a tie goes to the earlier entry
std::size_t largest(const std::vector<Ranked>& values);
// Index of the smallest value; a tie goes to the earlier entry
std::size_t smallest(const std::vector<Ranked>& values);

// A reStructuredText simple table; an empty cell is written as a backslash
std::string rst_table(const std::vector<std::string>& header, const std::vector<std::vector<std::string>>& rows);

// One cell, corner and data edge as the report shows it
struct ReportEdge {
  std::string cell, corner;
  Edge edge = Edge::rise;
  bool swept = false, fitted = false;
  std::string problem;  // why there is no sweep or no fit
  SweepResult sweep;
  EdgeModel model;
  std::vector<SideEnd> ends;  // capture, then miss
  double observe = 0, cpu_seconds = 0;
  int passes = 0;
};

// reStructuredText tables of every edge, in the order given, and the tau range of each cell
std::string format_report(const std::vector<ReportEdge>& edges, const std::vector<std::string>& corner_order);

}  // namespace circuitsettle::meta
