#include "liberty/lookup.h"

#include "kit/liberty.h"
#include "timing/interpolate.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>
#include <vector>

namespace circuitsettle::liberty {

namespace {

using Statement = kit::LibertyStatement;
using Kind = kit::LibertyStatement::Kind;

std::string text(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

std::vector<std::string> words(const std::string& list) {
  std::istringstream in(list);
  std::vector<std::string> result;
  std::string word;
  while (in >> word) result.push_back(word);
  return result;
}

bool has_argument(const Statement& statement, const std::string& argument) {
  return std::find(statement.arguments.begin(), statement.arguments.end(), argument) != statement.arguments.end();
}

// The one statement of that name and kind; a repeated one throws and a missing one gives null
const Statement* only(const Statement& group, const std::string& name, Kind kind, const std::string& where) {
  const Statement* found = nullptr;
  for (const auto& statement : group.children)
    if (statement.name == name && statement.kind == kind) {
      if (found)
        throw LookupError(where + ": " + name + " is given twice (lines " + std::to_string(found->line) + " and " +
                        std::to_string(statement.line) + ")");
      found = &statement;
    }
  return found;
}

std::string attribute(const Statement& group, const std::string& name, const std::string& where) {
  const Statement* found = only(group, name, Kind::simple, where);
  return found ? found->value : "";
}

// The one group of that name whose arguments hold the label
const Statement& labelled_group(const Statement& parent, const std::string& name, const std::string& label,
                                const std::string& where) {
  const Statement* found = nullptr;
  for (const auto& statement : parent.children)
    if (statement.kind == Kind::group && statement.name == name && has_argument(statement, label)) {
      if (found) throw LookupError(where + ": " + name + " " + label + " is given twice");
      found = &statement;
    }
  if (!found) throw LookupError(where + ": no " + name + " " + label);
  return *found;
}

// Power of ten of the library's time unit, such as -9 for "1ns" and -10 for "100ps"
int time_exponent(const Statement& library, const std::string& where) {
  static const std::map<std::string, int> prefixes = {{"", 0},   {"m", -3},  {"u", -6},
                                                      {"n", -9}, {"p", -12}, {"f", -15}};
  static const std::regex form(R"(^\s*(1|10|100)\s*([munpf]?)s\s*$)");
  std::string unit = attribute(library, "time_unit", where);
  std::smatch match;
  if (!std::regex_match(unit, match, form))
    throw LookupError(where + ": time_unit '" + unit + "' is not 1, 10 or 100 of s, ms, us, ns, ps or fs");
  return prefixes.at(match[2].str()) + static_cast<int>(match[1].str().size()) - 1;
}

// A Liberty number in seconds. The exponent is shifted in the text, so 0.0186 in ns reads exactly as
// the literal 0.0186e-9 would and a slew given at a grid point lands on it.
double seconds(const std::string& number, int exponent, const std::string& where) {
  static const std::regex form(R"(^\s*([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+))?\s*$)");
  std::smatch match;
  if (!std::regex_match(number, match, form)) throw LookupError(where + ": '" + number + "' is not a number");
  int shifted = exponent + (match[2].matched ? std::stoi(match[2].str()) : 0);
  double value = std::stod(match[1].str() + "e" + std::to_string(shifted));
  if (!std::isfinite(value)) throw LookupError(where + ": '" + number + "' is out of range");
  return value;
}

std::vector<double> number_list(const std::string& list, int exponent, const std::string& where) {
  std::vector<double> values;
  std::stringstream in(list);
  std::string item;
  while (std::getline(in, item, ',')) values.push_back(seconds(item, exponent, where));
  if (values.empty()) throw LookupError(where + ": the list is empty");
  return values;
}

// index_1 or index_2 of the table, or else of its template
std::vector<double> table_index(const Statement& table, const Statement& templ, const std::string& name,
                                int exponent, const std::string& where) {
  const Statement* index = only(table, name, Kind::complex, where);
  if (!index) index = only(templ, name, Kind::complex, where);
  if (!index) throw LookupError(where + ": neither the table nor its template gives " + name);
  if (index->arguments.size() != 1) throw LookupError(where + ": " + name + " must be one quoted list");
  auto values = number_list(index->arguments[0], exponent, where + " " + name);
  for (std::size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) throw LookupError(where + ": " + name + " does not rise strictly");
  return values;
}

}  // namespace

double constraint_lookup(const std::string& liberty_text, const std::string& source_name,
                         const ConstraintTableName& name, double constrained_transition, double related_transition) {
  const std::string& timing_type = name.timing_type;
  const std::string& table_name = name.table;
  std::string where = source_name + ": " + name.cell;
  if (!(std::isfinite(constrained_transition) && constrained_transition > 0 && std::isfinite(related_transition) &&
        related_transition > 0))
    throw LookupError(where + ": slews must be positive and finite, not " + text(constrained_transition) + " and " +
                      text(related_transition) + " s");

  auto library = kit::read_library(liberty_text, source_name);
  int exponent = time_exponent(library, source_name);

  // Cell, pin and timing group
  const Statement& cell_group = labelled_group(library, "cell", name.cell, source_name);
  const Statement& pin = labelled_group(cell_group, "pin", name.pin, where);
  where += " pin " + name.pin;
  const Statement* timing = nullptr;
  for (const auto& group : pin.children) {
    if (group.kind != Kind::group || group.name != "timing") continue;
    auto related = words(attribute(group, "related_pin", where));
    bool to_clock = std::find(related.begin(), related.end(), name.related_pin) != related.end();
    if (!to_clock || attribute(group, "timing_type", where) != timing_type) continue;
    if (timing) throw LookupError(where + ": two " + timing_type + " groups against " + name.related_pin);
    timing = &group;
  }
  if (!timing) throw LookupError(where + ": no " + timing_type + " timing group against " + name.related_pin);
  where += " " + timing_type;
  // Table and its template
  const Statement* table = only(*timing, table_name, Kind::group, where);
  if (!table) throw LookupError(where + ": no " + table_name);
  where += " " + table_name;
  if (table->arguments.size() != 1) throw LookupError(where + ": the table must name one template");
  const Statement& templ = labelled_group(library, "lu_table_template", table->arguments[0], where);
  std::string variable_1 = attribute(templ, "variable_1", where), variable_2 = attribute(templ, "variable_2", where);
  bool data_first = variable_1 == "constrained_pin_transition" && variable_2 == "related_pin_transition";
  bool clock_first = variable_1 == "related_pin_transition" && variable_2 == "constrained_pin_transition";
  if (!data_first && !clock_first)
    throw LookupError(where + ": template " + table->arguments[0] + " has variables '" + variable_1 + "' and '" +
                    variable_2 + "', not the two pin transitions");

  timing::Table grid;
  grid.index_1 = table_index(*table, templ, "index_1", exponent, where);
  grid.index_2 = table_index(*table, templ, "index_2", exponent, where);
  const Statement* values = only(*table, "values", Kind::complex, where);
  if (!values) throw LookupError(where + ": no values");
  for (const auto& row : values->arguments) grid.values.push_back(number_list(row, exponent, where + " values"));

  // Lookup
  double x1 = data_first ? constrained_transition : related_transition;
  double x2 = data_first ? related_transition : constrained_transition;
  auto outside = [&](double x, const std::vector<double>& index) { return x < index.front() || x > index.back(); };
  if (outside(x1, grid.index_1) || outside(x2, grid.index_2))
    throw LookupError(where + ": the constrained pin transition " + text(constrained_transition) +
                      " s and related pin transition " + text(related_transition) + " s lie outside the table, which spans " + text(grid.index_1.front()) + " to " +
                      text(grid.index_1.back()) + " s by " + text(grid.index_2.front()) + " to " +
                      text(grid.index_2.back()) + " s (" + variable_1 + " by " + variable_2 + ")");
  try {
    return timing::interpolate(grid, x1, x2);
  } catch (const timing::TableError& error) {
    throw LookupError(where + ": " + error.what());
  }
}

}  // namespace circuitsettle::liberty
