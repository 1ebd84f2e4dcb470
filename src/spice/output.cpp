#include "spice/output.h"

#include "spice/netlist.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <regex>

namespace circuitsettle::spice {

double OutputPoint::at(const std::string& name) const {
  auto found = values.find(name);
  if (found == values.end())
    throw OutputError("point " + std::to_string(index) + " has no value " + name);
  return found->second;
}

double DeckOutput::at(const std::string& name) const {
  auto found = values.find(name);
  if (found == values.end()) throw OutputError("output has no value " + name);
  return found->second;
}

bool is_error_line(const std::string& line) {
  std::string text = lower(line);
  return text.find("error") != std::string::npos || text.find("timestep too small") != std::string::npos ||
         text.find("aborted") != std::string::npos || text.find("fatal") != std::string::npos;
}

namespace {

bool parse_number(const std::string& text, double& value) {
  std::size_t end = text.find_last_not_of(" \t");
  if (end == std::string::npos) return false;
  std::string trimmed = text.substr(0, end + 1);
  errno = 0;
  char* stop = nullptr;
  value = std::strtod(trimmed.c_str(), &stop);
  return errno == 0 && stop == trimmed.c_str() + trimmed.size() && std::isfinite(value);
}

}  // namespace

DeckOutput parse_output(const std::string& text, const std::string& source_name) {
  static const std::regex value_line(R"(^([A-Za-z_][A-Za-z0-9_]*) = (.*)$)");
  DeckOutput output;
  OutputPoint* open = nullptr;
  long line_number = 0;
  std::size_t position = 0;

  while (position <= text.size()) {
    std::size_t end = text.find_first_of("\r\n", position);
    if (end == std::string::npos) end = text.size();
    std::string line = text.substr(position, end - position);
    position = end + 1;
    if (!line.empty() || end < text.size()) ++line_number;
    std::string where = source_name + ":" + std::to_string(line_number);

    std::smatch match;
    if (std::regex_match(line, match, value_line)) {
      std::string name = match[1];
      double value = 0;
      if (!parse_number(match[2], value))
        throw OutputError(where + ": value of " + name + " is not a number: " + std::string(match[2]));

      if (name == "point") {
        if (open) throw OutputError(where + ": point " + std::string(match[2]) + " opens inside point " +
                                    std::to_string(open->index));
        long expected = static_cast<long>(output.points.size());
        if (value != static_cast<double>(expected))
          throw OutputError(where + ": point " + std::string(match[2]) + " out of order, expected " +
                            std::to_string(expected));
        output.points.push_back(OutputPoint{});
        open = &output.points.back();
        open->index = expected;
        continue;
      }
      if (name == "point_end") {
        if (!open || value != static_cast<double>(open->index))
          throw OutputError(where + ": point_end " + std::string(match[2]) + " closes no open point");
        open = nullptr;
        continue;
      }
      auto& scope = open ? open->values : output.values;
      if (scope.count(name)) throw OutputError(where + ": value " + name + " repeated");
      scope[name] = value;
      continue;
    }

    // ngspice echoes the deck's title after "Circuit:", and a title is no error
    if (line.rfind("Circuit: ", 0) != 0 && is_error_line(line)) {
      if (open)
        open->errors.push_back(line);
      else
        throw OutputError(where + ": error outside any point voids the deck: " + line);
    }
    if (end == text.size()) break;
  }
  if (open) throw OutputError(source_name + ": output ends inside point " + std::to_string(open->index));
  return output;
}

}  // namespace circuitsettle::spice
