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

// A transistor of a cell netlist
struct Instance {
  std::string cell;
  std::string name;  // as the kit writes it, XN8
};

// One transistor size of the described cells, with the cells and instances that use it
struct LoopDevice {
  std::string id;     // nmos_w420n_l130n, or nmos_w1480n_l130n_ng2 with two fingers
  std::string model;  // kit subcircuit, sg13_lv_nmos or sg13_lv_pmos
  Channel channel = Channel::n;
  double w = 0;       // m, drawn over every finger
  double l = 0;       // m
  int fingers = 1;    // ng
  // Instance parameters exactly as the kit's cell netlist writes them (w, l, ng, m, as, ad, ps, pd)
  std::map<std::string, std::string> parameters;
  std::vector<std::string> cells;
  std::vector<Instance> instances;

  // +1 for n-channel, -1 for p-channel
  int polarity() const { return channel == Channel::n ? 1 : -1; }
  std::string instance_line() const;
};

struct CellNetlist {
  kit::CellDescription description;
  spice::Subcircuit subcircuit;
};

// Distinct sizes of every transistor with a terminal on a kept net of its cell (every net but the
// supplies and input ports), sorted by id
std::vector<LoopDevice> collect_loop_devices(const std::vector<CellNetlist>& cells);

// Every cells/*.toml, each with its subcircuit read from the kit's cell library
std::vector<CellNetlist> read_cells(const kit::Kit& kit, const std::filesystem::path& cells_dir);

const LoopDevice& find_device(const std::vector<LoopDevice>& devices, const std::string& id);

// SPICE number with an optional scale suffix (420.00n, 1.12u, 1.428e-13)
double spice_number(const std::string& text, const std::string& where);

// ng > 1 gets a suffix of its own, nmos_w1480n_l130n_ng2
std::string device_id(Channel channel, double w, double l, int fingers = 1);

// ng of an instance, a whole number of at least 1
int finger_count(const std::map<std::string, std::string>& parameters, const std::string& where);

// Size id of a transistor from its model and instance parameters as the kit writes them, as for
// a transistor of a balance file
std::string size_id(const std::string& model, const std::map<std::string, std::string>& parameters,
                    const std::string& where);

}  // namespace circuitsettle::device
