#include "timing/table_file.h"

#include "spice/deck_template.h"
#include "spice/hash.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace circuitsettle::timing {

namespace fs = std::filesystem;

namespace {

const std::set<std::string> kDelayTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::set<std::string> kConstraintTables = {"rise_constraint", "fall_constraint"};
const std::set<std::string> kDelayTypes = {"rising_edge", "falling_edge", "combinational"};
const std::set<std::string> kConstraintTypes = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"};
const std::set<std::string> kSenses = {"positive_unate", "negative_unate", "non_unate"};
const std::set<std::string> kDelayVariables = {"input_net_transition", "total_output_net_capacitance"};
const std::set<std::string> kConstraintVariables = {"constrained_pin_transition", "related_pin_transition"};

std::string quoted(const std::string& text) {
  std::string escaped;
  for (char c : text) {
    if (c == '"' || c == '\\') escaped += '\\';
    escaped += c == '\n' ? ' ' : c;
  }
  return "\"" + escaped + "\"";
}

std::string number_list(const std::vector<double>& values) {
  std::string text = "[";
  for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + spice::exact(values[i]);
  return text + "]";
}

// Every key of a table must be one of those allowed, so a misspelt key is refused, not passed over
void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& where) {
  for (const auto& [key, value] : table)
    if (!allowed.count(std::string(key.str())))
      throw TableError(where + ": unknown key " + std::string(key.str()));
}

std::string text(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value) throw TableError(where + ": " + key + " is missing or not a string");
  return *value;
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<double>();
  if (!value || !std::isfinite(*value)) throw TableError(where + ": " + key + " is missing or not a finite number");
  return *value;
}

int count(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<int64_t>();
  if (!value || *value < 0) throw TableError(where + ": " + key + " is missing or not a whole number");
  return static_cast<int>(*value);
}

std::vector<double> numbers(const toml::node* node, const std::string& where) {
  auto* array = node ? node->as_array() : nullptr;
  if (!array) throw TableError(where + " is missing or not a list");
  std::vector<double> values;
  for (const auto& item : *array) {
    auto value = item.value<double>();
    if (!value || !std::isfinite(*value)) throw TableError(where + " holds a value that is not a finite number");
    values.push_back(*value);
  }
  return values;
}

std::vector<double> index(const toml::table& table, const std::string& key, const std::string& where) {
  auto values = numbers(table.get(key), where + " " + key);
  if (values.empty()) throw TableError(where + ": " + key + " is empty");
  for (std::size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) throw TableError(where + ": " + key + " does not rise strictly");
  return values;
}

// Added index points, the other output's load and the side states, each optional
void read_arc_notes(const toml::table& table, TimingArc& arc, const std::string& at) {
  for (int axis : {1, 2}) {
    std::string key = "added_index_" + std::to_string(axis);
    if (!table.get(key)) continue;
    auto added = numbers(table.get(key), at + " " + key);
    const auto& index = axis == 1 ? arc.index_1 : arc.index_2;
    for (double value : added)
      if (std::find(index.begin(), index.end(), value) == index.end())
        throw TableError(at + ": " + key + " holds " + spice::exact(value) + ", which is not in the index");
    (axis == 1 ? arc.added_index_1 : arc.added_index_2) = added;
  }
  if (table.get("other_pin") || table.get("other_pin_load")) {
    arc.other_pin = text(table, "other_pin", at);
    arc.other_pin_load = number(table, "other_pin_load", at);
    if (!(arc.other_pin_load > 0)) throw TableError(at + ": other_pin_load must be positive");
  }
  if (table.get("side_states") || table.get("side_state_slowdown")) {
    auto* states = table["side_states"].as_array();
    if (!states || states->empty()) throw TableError(at + ": side_states is missing or empty");
    for (const auto& state : *states) {
      auto value = state.value<std::string>();
      if (!value) throw TableError(at + ": side_states holds something that is not a string");
      arc.side_states.push_back(*value);
    }
    arc.side_state_slowdown = number(table, "side_state_slowdown", at);
  }
}

}  // namespace

bool TimingArc::is_constraint() const { return kConstraintTypes.count(timing_type) != 0; }

Table TimingArc::table(const std::string& name) const {
  auto found = tables.find(name);
  if (found == tables.end()) throw TableError(related_pin + " to " + pin + " " + timing_type + " has no " + name);
  return {index_1, index_2, found->second};
}

std::string format_table_file(const TableFile& file) {
  std::ostringstream out;
  out << "# Written by circuitsettle tables\n"
      << "cell = " << quoted(file.cell) << "\n"
      << "corner = " << quoted(file.corner) << "\n"
      << "kind = " << quoted(file.kind) << "\n"
      << "vdd = " << spice::exact(file.vdd) << "\n"
      << "temperature = " << spice::exact(file.temperature) << "\n"
      << "deck_sha256 = [";
  for (std::size_t i = 0; i < file.deck_sha256.size(); ++i) out << (i ? ", " : "") << quoted(file.deck_sha256[i]);
  out << "]\n"
      << "transients = " << file.transients << "\n"
      << "cpu_seconds = " << spice::exact(file.cpu_seconds) << "\n";
  for (const auto& arc : file.arcs) {
    out << "\n[[arc]]\n"
        << "pin = " << quoted(arc.pin) << "\n"
        << "related_pin = " << quoted(arc.related_pin) << "\n"
        << "timing_type = " << quoted(arc.timing_type) << "\n";
    if (!arc.timing_sense.empty()) out << "timing_sense = " << quoted(arc.timing_sense) << "\n";
    out << "variable_1 = " << quoted(arc.variable_1) << "\n"
        << "variable_2 = " << quoted(arc.variable_2) << "\n"
        << "index_1 = " << number_list(arc.index_1) << "\n"
        << "index_2 = " << number_list(arc.index_2) << "\n"
        << "transients = " << arc.transients << "\n";
    if (!arc.added_index_1.empty()) out << "added_index_1 = " << number_list(arc.added_index_1) << "\n";
    if (!arc.added_index_2.empty()) out << "added_index_2 = " << number_list(arc.added_index_2) << "\n";
    if (!arc.other_pin.empty())
      out << "other_pin = " << quoted(arc.other_pin) << "\nother_pin_load = " << spice::exact(arc.other_pin_load) << "\n";
    if (!arc.side_states.empty()) {
      out << "side_states = [";
      for (std::size_t i = 0; i < arc.side_states.size(); ++i) out << (i ? ", " : "") << quoted(arc.side_states[i]);
      out << "]\nside_state_slowdown = " << spice::exact(arc.side_state_slowdown) << "\n";
    }
    for (const auto& [name, rows] : arc.tables) {
      out << name << " = [\n";
      for (const auto& row : rows) out << "  " << number_list(row) << ",\n";
      out << "]\n";
      auto counts = arc.point_transients.find(name);
      if (counts == arc.point_transients.end()) continue;
      out << name << "_transients = [\n";
      for (const auto& row : counts->second) {
        out << "  [";
        for (std::size_t i = 0; i < row.size(); ++i) out << (i ? ", " : "") << row[i];
        out << "],\n";
      }
      out << "]\n";
    }
  }
  for (const auto& capacitance : file.capacitances)
    out << "\n[[capacitance]]\n"
        << "pin = " << quoted(capacitance.pin) << "\n"
        << "rise = " << spice::exact(capacitance.rise) << "\n"
        << "fall = " << spice::exact(capacitance.fall) << "\n";
  return out.str();
}

TableFile parse_table_file(const std::string& file_text, const std::string& source_name) {
  toml::table root;
  try {
    root = toml::parse(file_text, source_name);
  } catch (const toml::parse_error& error) {
    throw TableError(source_name + ": " + std::string(error.description()));
  }
  const std::string& where = source_name;
  only_keys(root, {"cell", "corner", "kind", "vdd", "temperature", "deck_sha256", "transients", "cpu_seconds", "arc",
                   "capacitance"},
            where);

  TableFile file;
  file.cell = text(root, "cell", where);
  file.corner = text(root, "corner", where);
  file.kind = text(root, "kind", where);
  file.vdd = number(root, "vdd", where);
  file.temperature = number(root, "temperature", where);
  file.transients = count(root, "transients", where);
  file.cpu_seconds = number(root, "cpu_seconds", where);
  auto* keys = root["deck_sha256"].as_array();
  if (!keys) throw TableError(where + ": deck_sha256 is missing or not a list");
  for (const auto& key : *keys) {
    auto value = key.value<std::string>();
    if (!value || value->size() != 64) throw TableError(where + ": deck_sha256 holds something that is not a SHA-256");
    file.deck_sha256.push_back(*value);
  }

  if (auto* arcs = root.get("arc")) {
    auto* array = arcs->as_array();
    if (!array) throw TableError(where + ": arc is not a list of tables");
    for (const auto& node : *array) {
      auto* table = node.as_table();
      if (!table) throw TableError(where + ": an [[arc]] entry is not a table");
      TimingArc arc;
      arc.pin = text(*table, "pin", where + " arc");
      arc.related_pin = text(*table, "related_pin", where + " arc");
      arc.timing_type = text(*table, "timing_type", where + " arc");
      std::string at = where + " " + arc.related_pin + " to " + arc.pin + " " + arc.timing_type;
      bool constraint = kConstraintTypes.count(arc.timing_type) != 0;
      if (!constraint && !kDelayTypes.count(arc.timing_type)) throw TableError(at + ": unknown timing type");
      const auto& table_names = constraint ? kConstraintTables : kDelayTables;

      std::set<std::string> allowed = {"pin", "related_pin", "timing_type", "variable_1", "variable_2", "index_1",
                                       "index_2", "transients"};
      if (!constraint) allowed.insert("timing_sense");
      allowed.insert({"added_index_1", "added_index_2", "other_pin", "other_pin_load", "side_states",
                      "side_state_slowdown"});
      allowed.insert(table_names.begin(), table_names.end());
      for (const auto& name : table_names) allowed.insert(name + "_transients");
      only_keys(*table, allowed, at);

      if (!constraint) {
        arc.timing_sense = text(*table, "timing_sense", at);
        if (!kSenses.count(arc.timing_sense)) throw TableError(at + ": unknown timing sense " + arc.timing_sense);
      }
      arc.variable_1 = text(*table, "variable_1", at);
      arc.variable_2 = text(*table, "variable_2", at);
      const auto& variables = constraint ? kConstraintVariables : kDelayVariables;
      if (!variables.count(arc.variable_1) || !variables.count(arc.variable_2) || arc.variable_1 == arc.variable_2)
        throw TableError(at + ": index variables " + arc.variable_1 + " and " + arc.variable_2 +
                         " do not suit the timing type");
      arc.index_1 = index(*table, "index_1", at);
      arc.index_2 = index(*table, "index_2", at);
      arc.transients = count(*table, "transients", at);

      for (const auto& name : table_names) {
        auto* rows = table->get(name);
        if (!rows) continue;
        auto* array_of_rows = rows->as_array();
        if (!array_of_rows || array_of_rows->size() != arc.index_1.size())
          throw TableError(at + ": " + name + " does not have one row per index_1 entry");
        std::vector<std::vector<double>> values;
        for (const auto& row : *array_of_rows) {
          auto entries = numbers(&row, at + " " + name);
          if (entries.size() != arc.index_2.size())
            throw TableError(at + ": a row of " + name + " does not have one entry per index_2 entry");
          values.push_back(entries);
        }
        arc.tables[name] = values;
      }
      if (arc.tables.empty()) throw TableError(at + ": no tables");
      for (const auto& name : table_names) {
        auto* rows = table->get(name + "_transients");
        if (!rows) continue;
        std::string what = at + ": " + name + "_transients";
        if (!arc.tables.count(name)) throw TableError(what + " stands without its table");
        auto* array_of_rows = rows->as_array();
        if (!array_of_rows || array_of_rows->size() != arc.index_1.size())
          throw TableError(what + " does not have one row per index_1 entry");
        std::vector<std::vector<int>> counts;
        for (const auto& row : *array_of_rows) {
          auto* entries = row.as_array();
          if (!entries || entries->size() != arc.index_2.size())
            throw TableError(what + ": a row does not have one entry per index_2 entry");
          std::vector<int> row_counts;
          for (const auto& entry : *entries) {
            auto value = entry.value<int64_t>();
            if (!entry.is_integer() || !value || *value < 1) throw TableError(what + " holds a count that is not a whole number above 0");
            row_counts.push_back(static_cast<int>(*value));
          }
          counts.push_back(row_counts);
        }
        arc.point_transients[name] = counts;
      }
      read_arc_notes(*table, arc, at);
      for (const auto& other : file.arcs)
        if (other.pin == arc.pin && other.related_pin == arc.related_pin && other.timing_type == arc.timing_type)
          throw TableError(at + ": listed twice");
      file.arcs.push_back(arc);
    }
  }

  if (auto* capacitances = root.get("capacitance")) {
    auto* array = capacitances->as_array();
    if (!array) throw TableError(where + ": capacitance is not a list of tables");
    for (const auto& node : *array) {
      auto* table = node.as_table();
      if (!table) throw TableError(where + ": a [[capacitance]] entry is not a table");
      PinCapacitance capacitance;
      capacitance.pin = text(*table, "pin", where + " capacitance");
      std::string at = where + " capacitance of " + capacitance.pin;
      only_keys(*table, {"pin", "rise", "fall"}, at);
      capacitance.rise = number(*table, "rise", at);
      capacitance.fall = number(*table, "fall", at);
      if (!(capacitance.rise > 0) || !(capacitance.fall > 0)) throw TableError(at + ": must be positive");
      for (const auto& other : file.capacitances)
        if (other.pin == capacitance.pin) throw TableError(at + ": listed twice");
      file.capacitances.push_back(capacitance);
    }
  }
  if (file.arcs.empty() && file.capacitances.empty()) throw TableError(where + ": no arcs and no capacitances");
  return file;
}

TableFile read_table_file(const fs::path& file) {
  if (!fs::exists(file)) throw TableError("no table file " + file.string() + ": run circuitsettle tables first");
  return parse_table_file(spice::read_text(file), file.string());
}

fs::path table_file_path(const std::string& corner, const std::string& cell, const std::string& kind) {
  return fs::path("build/tables") / corner / (cell + "." + kind + ".toml");
}

}  // namespace circuitsettle::timing
