#include "study/pending.h"

#include <sstream>
#include <stdexcept>

namespace circuitsettle::study {

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source_name) {
  std::vector<PendingRow> rows;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] == '#') continue;
    std::size_t key_end = line.find_first_of(" \t", start);
    std::size_t reason = key_end == std::string::npos ? std::string::npos : line.find_first_not_of(" \t", key_end);
    if (reason == std::string::npos)
      throw std::runtime_error(source_name + ":" + std::to_string(number) + ": row has no reason");
    PendingRow row;
    row.key = line.substr(start, key_end - start);
    row.reason = line.substr(reason);
    row.line = number;
    if (row.key.find(':') == std::string::npos)
      throw std::runtime_error(source_name + ":" + std::to_string(number) + ": key " + row.key + " has no check part");
    rows.push_back(row);
  }
  return rows;
}

bool is_accuracy_gate(const std::string& key) {
  std::vector<std::string> parts;
  std::stringstream in(key);
  std::string part;
  while (std::getline(in, part, ':')) parts.push_back(part);
  if (parts.size() < 2) return false;
  const std::string& check = parts[1];
  if (check == "arcs" || check == "reference" || check == "paths") return true;
  if (check != "spec") return false;
  if (parts.size() < 3 || parts[2].find('*') != std::string::npos) return true;
  // playback of the models and of the handoff models at points no fit saw, the small-signal tau
  // against its kick and linear-netlist runs, setup and hold against direct searches, and the
  // calculator's windows against direct runs
  for (const char* prefix : {"tau_playback_", "balance_", "playback_points_", "kick_", "linear_kick_", "gate_capacitance_",
                             "handoff_playback_", "handoff_points_", "constraint_", "window_check_", "chain_check_"})
    if (parts[2].rfind(prefix, 0) == 0) return true;
  return false;
}

}  // namespace circuitsettle::study
