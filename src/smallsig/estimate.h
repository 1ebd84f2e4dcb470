#pragma once

#include "balance/balance.h"

#include <array>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace circuitsettle::smallsig {

// The kit's own operating point, then our intrinsic model by current path and fit region
enum class Method { kit, linearised_strong, charge_sheet_strong, linearised_balance, charge_sheet_balance };
constexpr std::size_t kMethods = 5;

std::string method_name(Method method);
Method parse_method(const std::string& text, const std::string& where);
const std::array<Method, kMethods>& methods();

struct MethodEstimate {
  Method method = Method::kit;
  std::optional<double> tau;    // s; empty where the method could not give one
  std::string missing;          // why, where tau is empty
  double next_rate = 0;         // real part of the largest other eigenvalue, 1/s
  // Sum of gm over the transistors gated by a loop net, against the kit's sum. Zero for the kit.
  double loop_gm_error = 0;
};

struct LoopEstimate {
  balance::Loop loop = balance::Loop::latch;
  double balance = 0;   // storage-node voltage, V
  int nets = 0;         // kept nets
  int devices = 0;
  std::string balance_sha256;
  std::array<MethodEstimate, kMethods> methods;

  const MethodEstimate& method(Method which) const;
};

struct CellEstimate {
  std::string cell, corner;
  double load = 0;              // on the output, F
  std::string devices_sha256;   // of models/CORNER/devices.toml
  std::vector<LoopEstimate> loops;

  const LoopEstimate* loop(balance::Loop which) const;
};

std::string format_estimate(const CellEstimate& estimate);
CellEstimate parse_estimate(const std::string& text, const std::string& source_name);
CellEstimate read_estimate(const std::filesystem::path& file);

// build/study/CORNER/CELL.toml
std::filesystem::path estimate_file(const std::string& corner, const std::string& cell);

}  // namespace circuitsettle::smallsig
