#include "smallsig/estimate.h"

#include "balance/fields.h"
#include "spice/deck_template.h"
#include "spice/hash.h"

#include <toml++/toml.hpp>

#include <cmath>
#include <sstream>

namespace circuitsettle::smallsig {

namespace fs = std::filesystem;

std::string method_name(Method method) {
  switch (method) {
    case Method::kit: return "kit";
    case Method::linearised_strong: return "linearised_strong";
    case Method::charge_sheet_strong: return "charge_sheet_strong";
    case Method::linearised_balance: return "linearised_balance";
    case Method::charge_sheet_balance: return "charge_sheet_balance";
  }
  return "";
}

const std::array<Method, kMethods>& methods() {
  static const std::array<Method, kMethods> all = {Method::kit, Method::linearised_strong, Method::charge_sheet_strong,
                                                   Method::linearised_balance, Method::charge_sheet_balance};
  return all;
}

Method parse_method(const std::string& text, const std::string& where) {
  for (Method method : methods())
    if (method_name(method) == text) return method;
  throw balance::BalanceError(where + ": unknown method '" + text + "'");
}

const MethodEstimate& LoopEstimate::method(Method which) const {
  return methods[static_cast<std::size_t>(which)];
}

const LoopEstimate* CellEstimate::loop(balance::Loop which) const {
  for (const auto& entry : loops)
    if (entry.loop == which) return &entry;
  return nullptr;
}

fs::path estimate_file(const std::string& corner, const std::string& cell) {
  return fs::path("build/study") / corner / (cell + ".toml");
}

namespace {

int whole(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<int64_t>();
  if (!value || *value <= 0) throw balance::BalanceError(where + " is missing or not a positive whole number");
  return static_cast<int>(*value);
}

}  // namespace

std::string format_estimate(const CellEstimate& estimate) {
  std::ostringstream out;
  out << "# Written by circuitsettle smallsig from the balance points and the device fits\n"
      << "cell = " << balance::fields::quoted(estimate.cell) << "\n"
      << "corner = " << balance::fields::quoted(estimate.corner) << "\n"
      << "load = " << spice::exact(estimate.load) << "\n"
      << "devices_sha256 = " << balance::fields::quoted(estimate.devices_sha256) << "\n";
  for (const auto& loop : estimate.loops) {
    out << "\n[[loop]]\n"
        << "loop = " << balance::fields::quoted(balance::loop_name(loop.loop)) << "\n"
        << "balance = " << spice::exact(loop.balance) << "\n"
        << "nets = " << loop.nets << "\n"
        << "devices = " << loop.devices << "\n"
        << "balance_sha256 = " << balance::fields::quoted(loop.balance_sha256) << "\n";
    for (const auto& method : loop.methods) {
      out << "[loop." << method_name(method.method) << "]\n";
      if (!method.tau) {
        out << "missing = " << balance::fields::quoted(method.missing) << "\n";
        continue;
      }
      out << "tau = " << spice::exact(*method.tau) << "\n"
          << "next_rate = " << spice::exact(method.next_rate) << "\n";
      if (method.method != Method::kit) out << "loop_gm_error = " << spice::exact(method.loop_gm_error) << "\n";
    }
  }
  return out.str();
}

CellEstimate parse_estimate(const std::string& file_text, const std::string& source_name) {
  toml::table root = balance::fields::parse(file_text, source_name);
  toml::node_view<const toml::node> table{root};
  const std::string& where = source_name;

  CellEstimate estimate;
  estimate.cell = balance::fields::text(table["cell"], where + " cell");
  estimate.corner = balance::fields::text(table["corner"], where + " corner");
  estimate.load = balance::fields::number(table["load"], where + " load");
  estimate.devices_sha256 = balance::fields::text(table["devices_sha256"], where + " devices_sha256");

  auto* loops = table["loop"].as_array();
  if (!loops || loops->empty()) throw balance::BalanceError(where + ": no [[loop]] tables");
  for (const auto& node : *loops) {
    auto* loop_table = node.as_table();
    if (!loop_table) throw balance::BalanceError(where + ": a [[loop]] entry is not a table");
    toml::node_view<const toml::node> entry{loop_table};
    LoopEstimate loop;
    loop.loop = balance::parse_loop(balance::fields::text(entry["loop"], where + " loop"), where);
    std::string at = where + " " + balance::loop_name(loop.loop);
    if (estimate.loop(loop.loop)) throw balance::BalanceError(at + " is listed twice");
    loop.balance = balance::fields::number(entry["balance"], at + " balance");
    loop.nets = whole(entry["nets"], at + " nets");
    loop.devices = whole(entry["devices"], at + " devices");
    loop.balance_sha256 = balance::fields::text(entry["balance_sha256"], at + " balance_sha256");
    for (Method method : methods()) {
      auto& result = loop.methods[static_cast<std::size_t>(method)];
      result.method = method;
      auto section = entry[method_name(method)];
      std::string method_where = at + " " + method_name(method);
      if (!section.is_table()) throw balance::BalanceError(method_where + " is missing");
      if (auto missing = section["missing"].value<std::string>()) {
        if (section["tau"]) throw balance::BalanceError(method_where + " has both a tau and a reason it is missing");
        result.missing = *missing;
        continue;
      }
      result.tau = balance::fields::number(section["tau"], method_where + " tau");
      if (!(*result.tau > 0)) throw balance::BalanceError(method_where + " tau is not positive");
      result.next_rate = balance::fields::number(section["next_rate"], method_where + " next_rate");
      if (method != Method::kit) result.loop_gm_error = balance::fields::number(section["loop_gm_error"], method_where + " loop_gm_error");
    }
    estimate.loops.push_back(loop);
  }
  return estimate;
}

CellEstimate read_estimate(const fs::path& file) {
  if (!fs::exists(file)) throw balance::BalanceError("no small-signal estimate " + file.string() + ": run circuitsettle smallsig first");
  return parse_estimate(spice::read_text(file), file.string());
}

}  // namespace circuitsettle::smallsig
