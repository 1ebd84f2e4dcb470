#include "device/devices.h"

#include "balance/balance.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <set>

namespace circuitsettle::device {

namespace {

const std::set<std::string> kInstanceParameters = {"w", "l", "ng", "m", "as", "ad", "ps", "pd"};

long nanometres(double metres, const std::string& where) {
  double scaled = metres * 1e9;
  long rounded = std::lround(scaled);
  if (rounded <= 0 || std::fabs(scaled - static_cast<double>(rounded)) > 1e-6)
    throw DeviceError(where + ": size " + std::to_string(metres) + " m is not a whole number of nanometres");
  return rounded;
}

}  // namespace

double spice_number(const std::string& text, const std::string& where) {
  errno = 0;
  char* stop = nullptr;
  double value = std::strtod(text.c_str(), &stop);
  if (stop == text.c_str() || errno != 0 || !std::isfinite(value))
    throw DeviceError(where + ": '" + text + "' is not a number");
  std::string suffix = spice::lower(std::string(stop));
  static const std::vector<std::pair<std::string, double>> scales = {
      {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}, {"g", 1e9}, {"t", 1e12}};
  if (suffix.empty()) return value;
  for (const auto& [name, scale] : scales)
    if (suffix == name) return value * scale;
  throw DeviceError(where + ": '" + text + "' has an unknown suffix");
}

std::string device_id(Channel channel, double w, double l, int fingers) {
  std::string prefix = channel == Channel::n ? "nmos" : "pmos";
  if (fingers < 1) throw DeviceError(prefix + ": ng = " + std::to_string(fingers) + " is below 1");
  std::string id = prefix + "_w" + std::to_string(nanometres(w, prefix)) + "n_l" + std::to_string(nanometres(l, prefix)) + "n";
  return fingers == 1 ? id : id + "_ng" + std::to_string(fingers);
}

int finger_count(const std::map<std::string, std::string>& parameters, const std::string& where) {
  auto found = parameters.find("ng");
  if (found == parameters.end()) throw DeviceError(where + ": no ng given");
  double fingers = spice_number(found->second, where);
  if (fingers < 1 || fingers != std::floor(fingers) || fingers > 1000)
    throw DeviceError(where + ": ng = " + found->second + " is not a whole number of fingers");
  return static_cast<int>(fingers);
}

std::string size_id(const std::string& model, const std::map<std::string, std::string>& parameters,
                    const std::string& where) {
  std::string lowered = spice::lower(model);
  if (lowered != "sg13_lv_nmos" && lowered != "sg13_lv_pmos")
    throw DeviceError(where + ": model " + model + " is not sg13_lv_nmos or sg13_lv_pmos");
  for (const char* name : {"w", "l"})
    if (!parameters.count(name)) throw DeviceError(where + ": no " + name + " given");
  return device_id(lowered == "sg13_lv_nmos" ? Channel::n : Channel::p, spice_number(parameters.at("w"), where),
                   spice_number(parameters.at("l"), where), finger_count(parameters, where));
}

std::string LoopDevice::instance_line() const {
  std::string line;
  for (const auto& [name, value] : parameters) line += (line.empty() ? "" : " ") + name + "=" + value;
  return line;
}

std::vector<LoopDevice> collect_loop_devices(const std::vector<CellNetlist>& cells) {
  std::map<std::string, LoopDevice> found;
  for (const auto& cell : cells) {
    std::set<std::string> kept;
    for (const auto& net : balance::kept_nets(cell.description, cell.subcircuit)) kept.insert(spice::lower(net));
    if (kept.empty()) throw DeviceError(cell.description.cell + ": no kept nets");
    int listed = 0;

    for (const auto& transistor : cell.subcircuit.devices) {
      bool touches = false;
      for (const auto& node : transistor.nodes) touches = touches || kept.count(spice::lower(node));
      if (!touches) continue;
      ++listed;

      std::string where = cell.description.cell + " " + transistor.name;
      for (const auto& [name, value] : transistor.parameters)
        if (!kInstanceParameters.count(name)) throw DeviceError(where + ": unexpected instance parameter " + name);
      for (const auto& name : kInstanceParameters)
        if (!transistor.parameters.count(name)) throw DeviceError(where + ": no " + name + " given");
      if (spice_number(transistor.parameters.at("m"), where) != 1)
        throw DeviceError(where + ": m = " + transistor.parameters.at("m") + ", only 1 is fitted");

      LoopDevice device;
      device.id = size_id(transistor.model, transistor.parameters, where);
      device.model = spice::lower(transistor.model);
      device.channel = device.model == "sg13_lv_nmos" ? Channel::n : Channel::p;
      device.w = spice_number(transistor.parameters.at("w"), where);
      device.l = spice_number(transistor.parameters.at("l"), where);
      device.fingers = finger_count(transistor.parameters, where);
      device.parameters = transistor.parameters;

      auto [entry, fresh] = found.emplace(device.id, device);
      // The sweep keeps one set of diffusion areas and perimeters for each size, so every
      // instance of a size must carry the same ones.
      if (!fresh) {
        for (const auto& [name, value] : device.parameters)
          if (spice_number(value, where) != spice_number(entry->second.parameters.at(name), entry->first))
            throw DeviceError(where + ": " + name + " = " + value + " differs from another " + device.id + " (" +
                              entry->second.parameters.at(name) + ")");
      }
      auto& users = entry->second.cells;
      if (std::find(users.begin(), users.end(), cell.description.cell) == users.end())
        users.push_back(cell.description.cell);
      entry->second.instances.push_back({cell.description.cell, transistor.name});
    }
    if (listed == 0) throw DeviceError(cell.description.cell + ": no transistor touches a kept net");
  }

  std::vector<LoopDevice> devices;
  for (auto& [id, device] : found) {
    std::sort(device.cells.begin(), device.cells.end());
    devices.push_back(device);
  }
  return devices;
}

std::vector<CellNetlist> read_cells(const kit::Kit& kit, const std::filesystem::path& cells_dir) {
  std::vector<std::filesystem::path> files;
  for (const auto& entry : std::filesystem::directory_iterator(cells_dir))
    if (entry.path().extension() == ".toml") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw DeviceError("no cell descriptions in " + cells_dir.string());

  std::vector<CellNetlist> cells;
  for (const auto& file : files) {
    CellNetlist cell;
    cell.description = kit::read_cell_description(file);
    cell.subcircuit = spice::read_subcircuit(kit.cell_library(), cell.description.cell);
    kit::check_against_netlist(cell.description, cell.subcircuit);
    cells.push_back(cell);
  }
  return cells;
}

const LoopDevice& find_device(const std::vector<LoopDevice>& devices, const std::string& id) {
  for (const auto& device : devices)
    if (device.id == id) return device;
  throw DeviceError("no loop device " + id);
}

}  // namespace circuitsettle::device
