#include "kit/kit.h"

#include "spice/hash.h"
#include "spice/netlist.h"

#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace circuitsettle::kit {

namespace {

const char* kKitName = "ihp-sg13g2";

std::string expand_kit_variables(std::string text, const Kit& kit) {
  for (const auto& [variable, value] :
       {std::pair<std::string, std::string>{"$PDK_ROOT", kit.pdk_root.string()}, {"$PDK", kit.name}}) {
    std::size_t at;
    while ((at = text.find(variable)) != std::string::npos) text.replace(at, variable.size(), value);
  }
  return text;
}

}  // namespace

Kit open_kit(const std::string& name, const std::string& pdk_root) {
  if (name != kKitName)
    throw KitError("kit " + name + " is not supported: circuitsettle characterises " + kKitName + " only");
  Kit kit;
  kit.name = name;
  if (!pdk_root.empty())
    kit.pdk_root = pdk_root;
  else if (const char* from_environment = std::getenv("PDK_ROOT"); from_environment && *from_environment)
    kit.pdk_root = from_environment;
  else
    kit.pdk_root = "/opt/pdk";
  if (!fs::is_directory(kit.root())) throw KitError("kit " + name + " is not installed under " + kit.pdk_root.string());
  for (const auto& required : {kit.spiceinit(), kit.models_dir()})
    if (!fs::exists(required)) throw KitError("kit " + name + " lacks " + required.string());
  return kit;
}

fs::path Kit::cell_library() const { return root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
fs::path Kit::spiceinit() const { return root() / "libs.tech/ngspice/.spiceinit"; }
fs::path Kit::models_dir() const { return root() / "libs.tech/ngspice/models"; }
fs::path Kit::liberty(const std::string& library_name) const {
  return root() / "libs.ref/sg13g2_stdcell/lib" / (library_name + ".lib");
}

fs::path Kit::cell_lef() const { return root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }

std::vector<fs::path> Kit::osdi_files() const {
  std::istringstream in(spice::read_text(spiceinit()));
  std::vector<fs::path> files;
  std::string line;
  static const std::regex osdi_line(R"(^\s*osdi\s+'?([^'\s]+)'?\s*$)");
  while (std::getline(in, line)) {
    std::smatch match;
    if (std::regex_match(line, match, osdi_line)) files.emplace_back(expand_kit_variables(match[1], *this));
  }
  if (files.empty()) throw KitError(spiceinit().string() + " loads no OSDI file");
  for (const auto& file : files)
    if (!fs::exists(file)) throw KitError(spiceinit().string() + " loads " + file.string() + ", which is missing");
  return files;
}

std::vector<fs::path> Kit::model_files(const std::string& library_file) const {
  static const std::regex include_line(R"(^\s*\.(include|inc|lib)\s+['"]?([^'"\s]+)['"]?.*$)", std::regex::icase);
  std::vector<fs::path> ordered;
  std::set<fs::path> seen;
  std::vector<fs::path> pending{models_dir() / library_file};
  while (!pending.empty()) {
    fs::path file = pending.back();
    pending.pop_back();
    file = file.lexically_normal();
    if (seen.count(file)) continue;
    if (!fs::exists(file)) throw KitError("model file " + file.string() + " is missing");
    seen.insert(file);
    ordered.push_back(file);
    std::istringstream in(spice::read_text(file));
    std::string line;
    while (std::getline(in, line)) {
      std::smatch match;
      // a bare ".lib name" opens a section; only ".lib file section" names a file
      if (!std::regex_match(line, match, include_line)) continue;
      std::string keyword = spice::lower(match[1]);
      std::string target = match[2];
      if (keyword == "lib") {
        std::istringstream words(line);
        std::string first, second, third;
        words >> first >> second >> third;
        if (third.empty()) continue;
      }
      pending.push_back(file.parent_path() / target);
    }
  }
  return ordered;
}

std::map<std::string, std::string> Kit::environment() const {
  return {{"PDK_ROOT", pdk_root.string()}, {"PDK", name}};
}

spice::SimulatorSetup Kit::simulator() const { return {spiceinit(), environment(), osdi_files()}; }

}  // namespace circuitsettle::kit
