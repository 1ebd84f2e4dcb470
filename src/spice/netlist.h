#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace circuitsettle::spice {

struct Device {
  std::string name;
  std::vector<std::string> nodes;
  std::string model;
  std::map<std::string, std::string> parameters;
};

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::string text;  // from .subckt to .ends, exactly as in the file

  std::set<std::string> nets() const;
  bool has_port(const std::string& port) const;
  const Device* device(const std::string& device_name) const;
};

// Reads one subcircuit from a SPICE library. Names compare without case, as in SPICE.
Subcircuit read_subcircuit(const std::filesystem::path& library, const std::string& cell);
Subcircuit parse_subcircuit(const std::string& library_text, const std::string& cell, const std::string& source_name);

std::string lower(std::string text);

}  // namespace circuitsettle::spice
