#include "spice/netlist.h"

#include "spice/hash.h"

#include <algorithm>
#include <cctype>
#include <sstream>
#include <stdexcept>

namespace circuitsettle::spice {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

namespace {

std::vector<std::string> split_words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

}  // namespace

std::set<std::string> Subcircuit::nets() const {
  std::set<std::string> all(ports.begin(), ports.end());
  for (const auto& d : devices) all.insert(d.nodes.begin(), d.nodes.end());
  return all;
}

bool Subcircuit::has_port(const std::string& port) const {
  return std::find(ports.begin(), ports.end(), port) != ports.end();
}

const Device* Subcircuit::device(const std::string& device_name) const {
  for (const auto& d : devices)
    if (lower(d.name) == lower(device_name)) return &d;
  return nullptr;
}

Subcircuit parse_subcircuit(const std::string& library_text, const std::string& cell, const std::string& source_name) {
  std::istringstream in(library_text);
  std::string line;
  Subcircuit result;
  bool inside = false;
  std::ostringstream text;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    auto words = split_words(line);
    if (!inside) {
      if (words.size() >= 2 && lower(words[0]) == ".subckt" && lower(words[1]) == lower(cell)) {
        inside = true;
        result.name = words[1];
        result.ports.assign(words.begin() + 2, words.end());
        text << line << '\n';
      }
      continue;
    }
    text << line << '\n';
    if (words.empty() || words[0][0] == '*') continue;
    if (words[0][0] == '+') throw std::runtime_error(source_name + ": continuation lines in " + cell + " are not read");
    if (lower(words[0]) == ".ends") {
      result.text = text.str();
      return result;
    }
    if (words[0][0] == '.') throw std::runtime_error(source_name + ": unexpected " + words[0] + " inside " + cell);
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
    if (kind != 'x' && kind != 'm')
      throw std::runtime_error(source_name + ": device " + words[0] + " in " + cell + " is not a transistor");
    Device device;
    device.name = words[0];
    std::size_t first_parameter = words.size();
    for (std::size_t i = 1; i < words.size(); ++i)
      if (words[i].find('=') != std::string::npos) {
        first_parameter = i;
        break;
      }
    if (first_parameter < 3) throw std::runtime_error(source_name + ": device " + words[0] + " has no model name");
    device.nodes.assign(words.begin() + 1, words.begin() + static_cast<long>(first_parameter) - 1);
    if (device.nodes.size() != 4)
      throw std::runtime_error(source_name + ": device " + words[0] + " in " + cell + " is not a four-terminal transistor");
    device.model = words[first_parameter - 1];
    for (std::size_t i = first_parameter; i < words.size(); ++i) {
      auto equals = words[i].find('=');
      if (equals == std::string::npos)
        throw std::runtime_error(source_name + ": device " + words[0] + " has a bare word after its parameters");
      device.parameters[lower(words[i].substr(0, equals))] = words[i].substr(equals + 1);
    }
    result.devices.push_back(device);
  }
  if (inside) throw std::runtime_error(source_name + ": subcircuit " + cell + " has no .ends");
  throw std::runtime_error(source_name + ": no subcircuit named " + cell);
}

Subcircuit read_subcircuit(const std::filesystem::path& library, const std::string& cell) {
  return parse_subcircuit(read_text(library), cell, library.string());
}

}  // namespace circuitsettle::spice
