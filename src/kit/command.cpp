#include "kit/command.h"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace circuitsettle::kit {

std::string Options::get(const std::string& key, const std::string& fallback) const {
  auto found = values.find(key);
  if (found != values.end()) return found->second;
  if (fallback.empty()) throw std::runtime_error("missing option --" + key);
  return fallback;
}

std::string Options::optional(const std::string& key) const {
  auto found = values.find(key);
  return found == values.end() ? "" : found->second;
}

double Options::number(const std::string& key, const std::string& fallback) const {
  return parse_number(get(key, fallback), "--" + key);
}

double parse_number(const std::string& text, const std::string& what) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !std::isfinite(value))
    throw KitError(what + " is not a number: '" + text + "'");
  return value;
}

Kit open_kit(const Options& options) { return open_kit(options.get("kit", "ihp-sg13g2"), options.optional("pdk-root")); }

CellContext open_cell(const Kit& kit, const std::string& cell) {
  CellContext context{kit, {}, {}};
  context.cell = load_cell("cells", cell);
  context.subcircuit = spice::read_subcircuit(context.kit.cell_library(), context.cell.cell);
  check_against_netlist(context.cell, context.subcircuit);
  return context;
}

CellContext open_cell(const Options& options) { return open_cell(open_kit(options), options.get("cell")); }

namespace {

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
  return value;
}

}  // namespace

SignoffBench signoff_bench() {
  SignoffBench bench;
  bench.corner = environment("SIGNOFF_CORNER");
  bench.header = environment("SIGNOFF_HEADER");
  bench.netlist = environment("SIGNOFF_NETLIST");
  bench.work = environment("SIGNOFF_DIR");
  bench.vdd = parse_number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD");
  bench.temperature = parse_number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP");
  return bench;
}

}  // namespace circuitsettle::kit
