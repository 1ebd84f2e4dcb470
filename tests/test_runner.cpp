#include "kit/kit.h"
#include "spice/hash.h"
#include "spice/output.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
  fs::path dir = fs::path(SOURCE_ROOT) / "build/test_scratch" / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return dir;
}

std::string case_text(const std::string& name) { return spice::read_text(fs::path(SOURCE_ROOT) / "tests/cases" / name); }

}  // namespace

// Review finding 6 and 15: the failing transient may come first or second
TEST(Runner, FailingTransientSpoilsOnlyItsOwnPoint) {
  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = scratch("two_transients");
  spice::Runner runner(kit.simulator(), dir / "cache");
  for (int failing : {0, 1}) {
    std::string name = failing == 0 ? "two_transients_fail_first.sp" : "two_transients_fail_second.sp";
    auto result = runner.run(case_text(name), dir / name);
    auto output = spice::parse_output(result.output, name);
    ASSERT_EQ(output.points.size(), 2u) << name;
    for (int point = 0; point < 2; ++point) {
      const auto& p = output.points[static_cast<std::size_t>(point)];
      EXPECT_EQ(p.usable(), point != failing) << name << " point " << point;
      EXPECT_EQ(p.at("stop"), point != failing ? 1 : 0) << name << " point " << point;
    }
  }
}

TEST(Runner, CacheReturnsTheSameOutputAndSkipsFailedRuns) {
  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = scratch("cache");
  spice::Runner runner(kit.simulator(), dir / "cache");
  std::string deck = "* cache probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet i = -v1#branch\necho \"current = $&i\"\nquit 0\n.endc\n.end\n";
  auto fresh = runner.run(deck, dir / "first");
  EXPECT_FALSE(fresh.from_cache);
  auto cached = runner.run(deck, dir / "second");
  EXPECT_TRUE(cached.from_cache);
  EXPECT_EQ(cached.output, fresh.output);
  EXPECT_EQ(spice::parse_output(cached.output, "cached").at("current"), 1e-3);
  // a hit reports the CPU time of the run that made it
  EXPECT_EQ(cached.cpu_seconds, fresh.cpu_seconds);
  spice::write_text_atomic(runner.cpu_file(fresh.key), "quick\n");
  EXPECT_THROW(runner.run(deck, dir / "third"), spice::RunError);
  fs::remove(runner.cpu_file(fresh.key));
  EXPECT_EQ(runner.run(deck, dir / "fourth").cpu_seconds, 0);

  std::string broken = "* broken probe\nv1 a 0 1\n.lib nokit.lib nothing\n.end\n";
  EXPECT_THROW(runner.run(broken, dir / "broken"), spice::RunError);
  EXPECT_FALSE(fs::exists(runner.cache_file(spice::Runner::key_of(broken))));
}

TEST(Runner, RunsNgspiceWithOneThreadAndItsOwnFolder) {
  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = scratch("folder");
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  std::string deck = "* folder probe\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nquit 0\n.endc\n.end\n";
  runner.run(deck, dir / "run");
  EXPECT_TRUE(fs::exists(dir / "run/.spiceinit"));
  EXPECT_EQ(spice::read_text(dir / "run/.spiceinit"), spice::read_text(kit.spiceinit()));
  EXPECT_EQ(spice::read_text(dir / "run/deck.sp"), deck);
}
