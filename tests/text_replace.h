#pragma once

#include <gtest/gtest.h>

#include <string>

// The text with the first occurrence of from replaced; a missing one fails the test
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}
