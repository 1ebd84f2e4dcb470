#pragma once

#include "kit/cells.h"
#include "kit/kit.h"
#include "spice/netlist.h"

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace circuitsettle::device {

struct DeviceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Channel { n, p };

// One transistor size that sits on a storage loop, with the cells that use it
struct LoopDevice {
  std::string id;     // nmos_w420n_l130n
  std::string model;  // kit subcircuit, sg13_lv_nmos or sg13_lv_pmos
  Channel channel = Channel::n;
  double w = 0;       // m
  double l = 0;       // m
  // Instance parameters exactly as the kit's cell netlist writes them (w, l, ng, m, as, ad, ps, pd)
  std::map<std::string, std::string> parameters;
  std::vector<std::string> cells;

  // +1 for n-channel, -1 for p-channel
  int polarity() const { return channel == Channel::n ? 1 : -1; }
  std::string instance_line() const;
};

struct CellNetlist {
  kit::CellDescription description;
  spice::Subcircuit subcircuit;
};

// Distinct sizes of every transistor with a terminal on one of its cell's loop nets, sorted by id
std::vector<LoopDevice> collect_loop_devices(const std::vector<CellNetlist>& cells);

// Every cells/*.toml, each with its subcircuit read from the kit's cell library
std::vector<CellNetlist> read_cells(const kit::Kit& kit, const std::filesystem::path& cells_dir);

const LoopDevice& find_device(const std::vector<LoopDevice>& devices, const std::string& id);

// SPICE number with an optional scale suffix (420.00n, 1.12u, 1.428e-13)
double spice_number(const std::string& text, const std::string& where);

std::string device_id(Channel channel, double w, double l);

}  // namespace circuitsettle::device
