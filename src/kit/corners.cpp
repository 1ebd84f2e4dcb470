#include "kit/corners.h"

#include "kit/kit.h"

#include <toml++/toml.hpp>

#include <set>

namespace circuitsettle::kit {

std::vector<Corner> read_corners(const std::filesystem::path& file) {
  const std::string where = file.string();
  toml::table table;
  try {
    table = toml::parse_file(where);
  } catch (const toml::parse_error& error) {
    throw KitError(where + ": " + std::string(error.description()));
  }
  auto* list = table["corner"].as_array();
  if (!list || list->empty()) throw KitError(where + ": no [[corner]] entries");
  std::vector<Corner> corners;
  std::set<std::string> names;
  for (const auto& node : *list) {
    auto* entry = node.as_table();
    if (!entry) throw KitError(where + ": a [[corner]] entry is not a table");
    Corner corner;
    auto text = [&](const char* key, bool required) {
      auto value = (*entry)[key].value<std::string>();
      if (required && (!value || value->empty())) throw KitError(where + ": corner lacks " + key);
      return value.value_or("");
    };
    auto number = [&](const char* key) {
      auto value = (*entry)[key].value<double>();
      if (!value) throw KitError(where + ": corner lacks a numeric " + key);
      return *value;
    };
    corner.name = text("name", true);
    corner.section = text("section", true);
    corner.vdd = number("vdd");
    corner.temperature = number("temperature");
    corner.header_liberty = text("header_liberty", true);
    corner.reference_liberty = text("reference_liberty", false);
    if (corner.vdd <= 0) throw KitError(where + ": corner " + corner.name + " has no positive vdd");
    if (!names.insert(corner.name).second) throw KitError(where + ": corner " + corner.name + " repeated");
    corners.push_back(corner);
  }
  return corners;
}

Corner find_corner(const std::vector<Corner>& corners, const std::string& name) {
  for (const auto& corner : corners)
    if (corner.name == name) return corner;
  throw KitError("unknown corner " + name);
}

}  // namespace circuitsettle::kit
