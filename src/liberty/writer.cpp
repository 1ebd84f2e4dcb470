#include "liberty/writer.h"

#include "kit/command.h"
#include "kit/lef.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace circuitsettle::liberty {

namespace {

bool is_output_role(const std::string& role) { return role == "output" || role == "output_inverted"; }
bool is_input_role(const std::string& role) { return !is_output_role(role) && role != "power" && role != "ground"; }
bool is_constrained_role(const std::string& role) {
  return role == "data" || role == "scan_data" || role == "scan_enable";
}

std::string edge_type(kit::Edge edge) { return edge == kit::Edge::rise ? "rising" : "falling"; }
kit::Edge opposite(kit::Edge edge) { return edge == kit::Edge::rise ? kit::Edge::fall : kit::Edge::rise; }

bool close_to(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

std::string arc_name(const timing::TimingArc& arc) {
  return arc.related_pin + " to " + arc.pin + " " + arc.timing_type;
}

// Inputs with the clock first, then outputs, each group in name order
std::vector<std::string> pin_order(const kit::CellDescription& cell) {
  std::vector<std::string> pins = {cell.clock_pin};
  for (const auto& [pin, role] : cell.roles)
    if (is_input_role(role) && pin != cell.clock_pin) pins.push_back(pin);
  for (const auto& [pin, role] : cell.roles)
    if (is_output_role(role)) pins.push_back(pin);
  return pins;
}

bool is_time_variable(const std::string& variable) { return variable != "total_output_net_capacitance"; }

struct TemplateKey {
  std::string variable_1, variable_2;
  std::size_t size_1, size_2;
  bool operator<(const TemplateKey& other) const {
    return std::tie(variable_1, variable_2, size_1, size_2) <
           std::tie(other.variable_1, other.variable_2, other.size_1, other.size_2);
  }
};

TemplateKey template_key(const timing::TimingArc& arc) {
  return {arc.variable_1, arc.variable_2, arc.index_1.size(), arc.index_2.size()};
}

class Writer {
 public:
  explicit Writer(const Library& library) : library_(library) {
    time_scale_ = library.header.seconds_per_time_unit;
    capacitance_scale_ = library.header.farads_per_capacitance_unit;
    if (!(time_scale_ > 0) || !(capacitance_scale_ > 0)) throw LibertyError("the header has no time or capacitance unit");
    name_templates();
  }

  std::string text() {
    opening_comment();
    header();
    for (const auto& [key, name] : template_names_) lookup_template(key, name);
    for (const auto& cell : library_.cells) cell_group(cell);
    out_ << "}\n";
    return out_.str();
  }

 private:
  void name_templates() {
    std::map<std::string, int> used;
    for (const auto& cell : library_.cells)
      for (const auto& file : cell.tables)
        for (const auto& arc : file.arcs) {
          auto key = template_key(arc);
          if (template_names_.count(key)) continue;
          std::string name = std::string(arc.is_constraint() ? "constraint" : "delay") + "_template_" +
                             std::to_string(key.size_1) + "x" + std::to_string(key.size_2);
          if (used[name]++) name += "_" + std::to_string(used[name]);
          template_names_[key] = name;
          template_arcs_[key] = &arc;
        }
  }

  std::string index_list(const std::vector<double>& index, const std::string& variable) const {
    double scale = is_time_variable(variable) ? time_scale_ : capacitance_scale_;
    std::string text;
    for (std::size_t i = 0; i < index.size(); ++i) text += (i ? ", " : "") + liberty_number(index[i] / scale);
    return "\"" + text + "\"";
  }

  void opening_comment() {
    out_ << "/* Written by circuitsettle liberty from these table files in " << library_.tables_folder << ":\n";
    for (const auto& file : library_.table_files) out_ << "   " << file << "\n";
    out_ << "   Header values from the kit library " << library_.header.library << ", cell areas from "
         << library_.lef << ".";
    if (library_.without_constraints) out_ << "\n   Setup and hold are left out of this library.";
    out_ << " */\n";
  }

  void header() {
    const auto& h = library_.header;
    out_ << "library (" << library_.name << ") {\n"
         << "  delay_model : " << h.delay_model << ";\n"
         << "  time_unit : \"" << h.time_unit << "\";\n"
         << "  voltage_unit : \"" << h.voltage_unit << "\";\n"
         << "  current_unit : \"" << h.current_unit << "\";\n"
         << "  pulling_resistance_unit : \"" << h.pulling_resistance_unit << "\";\n"
         << "  leakage_power_unit : \"" << h.leakage_power_unit << "\";\n"
         << "  capacitive_load_unit (" << liberty_number(h.capacitive_load_value) << ", " << h.capacitive_load_unit
         << ");\n";
    for (const auto& [name, value] : std::vector<std::pair<std::string, double>>{
             {"input_threshold_pct_rise", h.input_threshold_pct_rise},
             {"input_threshold_pct_fall", h.input_threshold_pct_fall},
             {"output_threshold_pct_rise", h.output_threshold_pct_rise},
             {"output_threshold_pct_fall", h.output_threshold_pct_fall},
             {"slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise},
             {"slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall},
             {"slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise},
             {"slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall},
             {"slew_derate_from_library", h.slew_derate_from_library},
             {"nom_process", h.nom_process},
             {"nom_temperature", h.nom_temperature},
             {"nom_voltage", h.nom_voltage}})
      out_ << "  " << name << " : " << liberty_number(value) << ";\n";
    out_ << "  operating_conditions (" << h.operating_conditions << ") {\n"
         << "    process : " << liberty_number(h.process) << ";\n"
         << "    temperature : " << liberty_number(h.temperature) << ";\n"
         << "    voltage : " << liberty_number(h.voltage) << ";\n"
         << "  }\n"
         << "  default_operating_conditions : " << h.default_operating_conditions << ";\n";
  }

  void lookup_template(const TemplateKey& key, const std::string& name) {
    const auto& arc = *template_arcs_.at(key);
    out_ << "  lu_table_template (" << name << ") {\n"
         << "    variable_1 : " << key.variable_1 << ";\n"
         << "    variable_2 : " << key.variable_2 << ";\n"
         << "    index_1 (" << index_list(arc.index_1, arc.variable_1) << ");\n"
         << "    index_2 (" << index_list(arc.index_2, arc.variable_2) << ");\n"
         << "  }\n";
  }

  void cell_group(const CellEntry& entry) {
    const auto& cell = entry.description;
    const auto& group = cell.liberty;
    out_ << "  cell (" << cell.cell << ") {\n"
         << "    area : " << liberty_number(entry.area) << ";\n"
         << "    " << cell.group << " (" << group.state << ", " << group.state_inverted << ") {\n";
    auto attribute = [&](const std::string& name, const std::string& value, bool quoted) {
      if (value.empty()) return;
      out_ << "      " << name << " : " << (quoted ? "\"" + value + "\"" : value) << ";\n";
    };
    attribute("next_state", group.next_state, true);
    attribute("clocked_on", group.clocked_on, true);
    attribute("data_in", group.data_in, true);
    attribute("enable", group.enable, true);
    attribute("clear", group.clear, true);
    attribute("preset", group.preset, true);
    attribute("clear_preset_var1", group.clear_preset_var1, false);
    attribute("clear_preset_var2", group.clear_preset_var2, false);
    out_ << "    }\n";

    for (const auto& pin : pin_order(cell)) pin_group(entry, pin);
    out_ << "  }\n";
  }

  void pin_group(const CellEntry& entry, const std::string& pin) {
    const auto& cell = entry.description;
    bool output = is_output_role(cell.roles.at(pin));
    out_ << "    pin (" << pin << ") {\n"
         << "      direction : " << (output ? "output" : "input") << ";\n";
    if (output) {
      out_ << "      function : \"" << cell.liberty.functions.at(pin) << "\";\n";
    } else {
      for (const auto& file : entry.tables)
        for (const auto& capacitance : file.capacitances)
          if (capacitance.pin == pin) {
            // The plain value is the larger one, for readers that ignore rise and fall
            out_ << "      capacitance : " << liberty_number(std::max(capacitance.rise, capacitance.fall) / capacitance_scale_)
                 << ";\n"
                 << "      rise_capacitance : " << liberty_number(capacitance.rise / capacitance_scale_) << ";\n"
                 << "      fall_capacitance : " << liberty_number(capacitance.fall / capacitance_scale_) << ";\n";
          }
      if (pin == cell.clock_pin) out_ << "      clock : true;\n";
    }
    for (const auto& file : entry.tables)
      for (const auto& arc : file.arcs)
        if (arc.pin == pin) timing_group(arc);
    out_ << "    }\n";
  }

  void timing_group(const timing::TimingArc& arc) {
    out_ << "      timing () {\n"
         << "        related_pin : \"" << arc.related_pin << "\";\n"
         << "        timing_type : " << arc.timing_type << ";\n";
    if (!arc.timing_sense.empty()) out_ << "        timing_sense : " << arc.timing_sense << ";\n";
    static const std::vector<std::string> order = {"cell_rise",       "rise_transition", "cell_fall",
                                                   "fall_transition", "rise_constraint", "fall_constraint"};
    const std::string& name = template_names_.at(template_key(arc));
    for (const auto& table : order) {
      auto found = arc.tables.find(table);
      if (found == arc.tables.end()) continue;
      out_ << "        " << table << " (" << name << ") {\n"
           << "          index_1 (" << index_list(arc.index_1, arc.variable_1) << ");\n"
           << "          index_2 (" << index_list(arc.index_2, arc.variable_2) << ");\n"
           << "          values (";
      const auto& rows = found->second;
      for (std::size_t i = 0; i < rows.size(); ++i) {
        std::string row;
        for (std::size_t j = 0; j < rows[i].size(); ++j) row += (j ? ", " : "") + liberty_number(rows[i][j] / time_scale_);
        out_ << (i ? ", \\\n            " : "") << "\"" << row << "\"";
      }
      out_ << ");\n"
           << "        }\n";
    }
    out_ << "      }\n";
  }

  const Library& library_;
  double time_scale_ = 0, capacitance_scale_ = 0;
  std::map<TemplateKey, std::string> template_names_;
  std::map<TemplateKey, const timing::TimingArc*> template_arcs_;
  std::ostringstream out_;
};

}  // namespace

std::vector<std::string> table_kinds(const kit::CellDescription& cell) {
  if (cell.is_latch()) return {"clock_to_q", "d_to_q", "constraint", "pin_capacitance"};
  return {"clock_to_q", "constraint", "pin_capacitance"};
}

void check_cell_tables(const CellEntry& entry, const std::string& corner, double vdd, double temperature,
                       bool without_constraints) {
  const auto& cell = entry.description;
  const std::string where = "cell " + cell.cell;
  if (!cell.liberty.present) throw LibertyError(where + ": cells/" + cell.cell + ".toml has no [liberty] table");
  if (!(entry.area > 0)) throw LibertyError(where + ": no area");

  std::set<std::tuple<std::string, std::string, std::string>> arcs;
  std::set<std::string> capacitances;
  for (const auto& file : entry.tables) {
    std::string at = where + ", " + file.kind + " tables";
    if (file.cell != cell.cell) throw LibertyError(at + ": the file is of cell " + file.cell);
    if (file.corner != corner) throw LibertyError(at + ": the file is of corner " + file.corner + ", not " + corner);
    if (!close_to(file.vdd, vdd) || !close_to(file.temperature, temperature))
      throw LibertyError(at + ": measured at another voltage or temperature than the library's");

    for (const auto& arc : file.arcs) {
      std::string arc_at = at + ": " + arc_name(arc);
      auto pin = cell.roles.find(arc.pin);
      auto related = cell.roles.find(arc.related_pin);
      if (pin == cell.roles.end() || related == cell.roles.end())
        throw LibertyError(arc_at + " names a pin the cell does not have");
      if (!is_input_role(related->second)) throw LibertyError(arc_at + ": the related pin is not an input");
      if (arc.is_constraint()) {
        if (without_constraints) throw LibertyError(arc_at + ": setup and hold are left out of this library");
        if (!is_input_role(pin->second) || arc.pin == cell.clock_pin)
          throw LibertyError(arc_at + ": a constraint must sit on a data input");
      } else if (!is_output_role(pin->second)) {
        throw LibertyError(arc_at + ": a delay must end on an output");
      }
      if (!arcs.insert({arc.pin, arc.related_pin, arc.timing_type}).second)
        throw LibertyError(arc_at + " is given twice");
    }
    for (const auto& capacitance : file.capacitances) {
      auto pin = cell.roles.find(capacitance.pin);
      if (pin == cell.roles.end() || !is_input_role(pin->second))
        throw LibertyError(at + ": capacitance of " + capacitance.pin + ", which is not an input pin");
      if (!capacitances.insert(capacitance.pin).second)
        throw LibertyError(at + ": capacitance of " + capacitance.pin + " is given twice");
    }
  }

  // A flip-flop's arc starts at its active edge, a latch's at the opening edge, and every
  // constraint refers to the active or closing edge
  kit::Edge delay_edge = cell.is_latch() ? opposite(cell.clock_edge) : cell.clock_edge;
  auto require = [&](const std::string& pin, const std::string& related, const std::string& type) {
    if (!arcs.count({pin, related, type}))
      throw LibertyError(where + ": no " + related + " to " + pin + " " + type + " arc in its table files");
  };
  for (const auto& [pin, role] : cell.roles) {
    if (is_output_role(role)) {
      require(pin, cell.clock_pin, edge_type(delay_edge) + "_edge");
      if (cell.is_latch()) require(pin, cell.data_pin, "combinational");
    }
    if (is_constrained_role(role) && !without_constraints) {
      require(pin, cell.clock_pin, "setup_" + edge_type(cell.clock_edge));
      require(pin, cell.clock_pin, "hold_" + edge_type(cell.clock_edge));
    }
    if (is_input_role(role) && !capacitances.count(pin))
      throw LibertyError(where + ": no capacitance of input " + pin + " in its table files");
  }
}

Library collect_library(const kit::Kit& kit, const kit::Corner& corner, const std::vector<std::string>& cells,
                        const std::filesystem::path& tables, bool without_constraints) {
  Library library;
  library.without_constraints = without_constraints;
  library.name = "circuitsettle_" + corner.name;
  library.header = kit::corner_header(kit, corner);
  library.tables_folder = tables.string();
  library.lef = kit.cell_lef().filename().string();
  for (const auto& name : cells) {
    CellEntry entry;
    entry.description = kit::open_cell(kit, name).cell;
    if (!entry.description.liberty.present)
      throw LibertyError("cell " + name + ": cells/" + name + ".toml has no [liberty] table");
    entry.area = kit::read_cell_size(kit, name).area();
    for (const auto& kind : table_kinds(entry.description)) {
      if (without_constraints && kind == "constraint") continue;
      auto file = tables / (name + "." + kind + ".toml");
      if (!std::filesystem::exists(file))
        throw LibertyError("cell " + name + ": no " + kind + " table file " + file.string());
      try {
        entry.tables.push_back(timing::read_table_file(file));
      } catch (const timing::TableError& error) {
        throw LibertyError("cell " + name + ": " + error.what());
      }
      library.table_files.push_back(file.filename().string());
    }
    check_cell_tables(entry, corner.name, library.header.nom_voltage, library.header.nom_temperature,
                      without_constraints);
    library.cells.push_back(entry);
  }
  return library;
}

std::string format_library(const Library& library) {
  if (library.cells.empty()) throw LibertyError("library " + library.name + " has no cells");
  std::string text = Writer(library).text();

  // Read back, so a writer fault never leaves a file that tools misread
  try {
    auto read = kit::read_library(text, library.name);
    std::size_t cells = std::count_if(read.children.begin(), read.children.end(),
                                      [](const kit::LibertyStatement& statement) { return statement.name == "cell"; });
    if (cells != library.cells.size()) throw LibertyError("library " + library.name + " reads back with another cell count");
  } catch (const kit::KitError& error) {
    throw LibertyError("library " + library.name + " does not read back: " + error.what());
  }
  return text;
}

std::string liberty_number(double value) {
  if (!std::isfinite(value)) throw LibertyError("a value to write is not a finite number");
  if (value == 0) return "0";
  int exponent = static_cast<int>(std::floor(std::log10(std::fabs(value))));
  int decimals = std::max(0, 6 - exponent);
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", decimals, value);
  std::string result = text;
  if (result.find('.') != std::string::npos) {
    result.erase(result.find_last_not_of('0') + 1);
    if (result.back() == '.') result.pop_back();
  }
  if (result == "-0") result = "0";
  return result;
}

}  // namespace circuitsettle::liberty
