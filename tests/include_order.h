#pragma once

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

// The folders under src/ in data-flow order. A folder includes only itself and folders before it;
// main.cpp, directly under src/, dispatches to all of them.
inline const std::vector<std::string>& stage_order() {
  static const std::vector<std::string> order = {"spice",  "psp",    "kit",     "meta",  "balance", "device",
                                                 "smallsig", "timing", "liberty", "mtbf", "study"};
  return order;
}

// Every #include "FOLDER/..." under source_root that names a later folder or one the order lacks,
// as "src/FOLDER/FILE:LINE: ..." lines. A source folder the order lacks is named too, and a
// missing or unreadable root throws.
inline std::vector<std::string> include_order_faults(const std::filesystem::path& source_root) {
  namespace fs = std::filesystem;
  if (!fs::is_directory(source_root)) throw std::runtime_error(source_root.string() + " is not a folder");
  const auto& order = stage_order();
  auto rank = [&](const std::string& folder) {
    auto found = std::find(order.begin(), order.end(), folder);
    return found == order.end() ? -1 : static_cast<int>(found - order.begin());
  };

  std::vector<fs::path> files;
  for (const auto& entry : fs::recursive_directory_iterator(source_root)) {
    auto extension = entry.path().extension();
    if (entry.is_regular_file() && (extension == ".h" || extension == ".cpp")) files.push_back(entry.path());
  }
  std::sort(files.begin(), files.end());

  static const std::regex include_line(R"re(^\s*#\s*include\s*"([^"/]+)/[^"]*")re");
  std::vector<std::string> faults;
  for (const auto& file : files) {
    auto relative = file.lexically_relative(source_root);
    std::string name = "src/" + relative.generic_string();
    bool top_level = std::distance(relative.begin(), relative.end()) == 1;
    std::string own = top_level ? "" : relative.begin()->string();
    if (!top_level && rank(own) < 0) {
      faults.push_back(name + ": folder " + own + " is not in the stage order");
      continue;
    }
    std::ifstream in(file);
    if (!in) throw std::runtime_error("cannot read " + file.string());
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
      ++number;
      std::smatch match;
      if (!std::regex_search(line, match, include_line)) continue;
      std::string included = match[1];
      std::string where = name + ":" + std::to_string(number) + ": ";
      if (rank(included) < 0)
        faults.push_back(where + "includes " + included + "/, which the stage order does not name");
      else if (!top_level && rank(included) > rank(own))
        faults.push_back(where + "includes " + included + "/, which comes after " + own + "/");
    }
  }
  return faults;
}
