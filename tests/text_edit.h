#pragma once

#include <gtest/gtest.h>

#include <string>

namespace circuitsettle::testing {

// Fails the test when the text to edit is not there, so a case never passes by editing nothing
inline std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) {
    ADD_FAILURE() << "text to replace not found: " << from;
    return text;
  }
  return text.substr(0, at) + to + text.substr(at + from.size());
}

}  // namespace circuitsettle::testing
