#include "spice/hash.h"

#include "include_order.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

// A copy of src/ under the scratch folder, so a patch can be planted in it
fs::path copy_of_sources(const std::string& name) {
  fs::path copy = kRoot / "build/test_scratch" / name;
  fs::remove_all(copy);
  fs::create_directories(copy);
  fs::copy(kRoot / "src", copy / "src", fs::copy_options::recursive);
  return copy;
}

}  // namespace

TEST(IncludeOrder, TreeKeepsTheStageOrder) {
  auto faults = include_order_faults(kRoot / "src");
  EXPECT_TRUE(faults.empty()) << joined(faults);
}

TEST(IncludeOrder, PlantedBackwardIncludeFails) {
  fs::path copy = copy_of_sources("include_order_backward");
  std::string command = "patch -s -p1 -d " + copy.string() + " < " + (kRoot / "tests/faults/backward_include.patch").string();
  ASSERT_EQ(std::system(command.c_str()), 0) << command;
  auto faults = include_order_faults(copy / "src");
  ASSERT_EQ(faults.size(), 1u) << joined(faults);
  EXPECT_NE(faults[0].find("src/meta/fit.h:"), std::string::npos) << faults[0];
  EXPECT_NE(faults[0].find("includes smallsig/, which comes after meta/"), std::string::npos) << faults[0];
}

TEST(IncludeOrder, FolderOutsideTheOrderFails) {
  fs::path copy = copy_of_sources("include_order_unknown");
  fs::create_directories(copy / "src/nokit");
  circuitsettle::spice::write_text_atomic(copy / "src/nokit/extra.h", "#pragma once\n");
  circuitsettle::spice::write_text_atomic(copy / "src/meta/extra.h", "#pragma once\n\n#include \"nokit/extra.h\"\n");
  auto faults = include_order_faults(copy / "src");
  ASSERT_EQ(faults.size(), 2u) << joined(faults);
  EXPECT_NE(joined(faults).find("src/meta/extra.h:3: includes nokit/, which the stage order does not name"),
            std::string::npos);
  EXPECT_NE(joined(faults).find("src/nokit/extra.h: folder nokit is not in the stage order"), std::string::npos);
}

TEST(IncludeOrder, MissingTreeThrows) {
  EXPECT_THROW(include_order_faults(kRoot / "build/test_scratch/no_such_tree"), std::runtime_error);
}
