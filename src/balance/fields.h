#pragma once

#include "balance/balance.h"

#include <toml++/toml.hpp>

#include <cmath>
#include <string>

// Fields of the stage's own TOML files, read strictly and written back the same way
namespace circuitsettle::balance::fields {

inline toml::table parse(const std::string& text, const std::string& source_name) {
  try {
    return toml::parse(text, source_name);
  } catch (const toml::parse_error& error) {
    throw BalanceError(source_name + ": " + std::string(error.description()));
  }
}

inline std::string quoted(const std::string& text) {
  std::string escaped;
  for (char c : text) {
    if (c == '"' || c == '\\') escaped += '\\';
    escaped += c == '\n' ? ' ' : c;
  }
  return "\"" + escaped + "\"";
}

inline double number(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<double>();
  if (!value || !std::isfinite(*value)) throw BalanceError(where + " is missing or not a finite number");
  return *value;
}

inline std::string text(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<std::string>();
  if (!value || value->empty()) throw BalanceError(where + " is missing or not a string");
  return *value;
}

}  // namespace circuitsettle::balance::fields
