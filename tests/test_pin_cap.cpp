#include "kit/kit.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"
#include "timing/pin_cap.h"

#include <gtest/gtest.h>

#include <filesystem>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

// The bench around the capacitor subcircuit, with no models to load
timing::CellBench known_bench() {
  timing::CellBench bench;
  bench.title = "pin capacitance of known capacitors";
  bench.stamp = "no models";
  bench.header = ".param vdd=1.2";
  bench.netlist = spice::read_text(kRoot / "tests/cases/known_capacitor.sp");
  bench.cell.cell = "known_cap";
  bench.cell.group = "ff";
  bench.cell.roles = {{"CLK", "clock"}, {"D", "data"}, {"Q", "output"}, {"VDD", "power"}, {"VSS", "ground"}};
  bench.ports = {"CLK", "D", "Q", "VDD", "VSS"};
  bench.corner.name = "tt";
  bench.corner.vdd = 1.2;
  return bench;
}

spice::DeckOutput run_deck(const std::string& deck, const std::string& name) {
  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = kRoot / "build/test_scratch" / name;
  fs::remove_all(dir);
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  return spice::parse_output(runner.run(deck, dir / "run").output, name);
}

}  // namespace

// By hand: D holds 2 + 0.5 + 1 = 3.5 fF and CLK 1 + 3 = 4 fF, each swing 1.2 V
TEST(PinCap, KnownCapacitorsMatchTheHandCalculation) {
  auto plan = timing::pin_cap_plan(known_bench());
  ASSERT_EQ(plan.pins, (std::vector<std::string>{"CLK", "D"}));
  auto deck = timing::render_pin_cap_deck(plan, spice::read_text(kRoot / "decks/pin_cap.sp"));
  auto capacitances = timing::read_pin_cap_deck(run_deck(deck, "pin_cap_known"), plan, "known");
  ASSERT_EQ(capacitances.size(), 2u);
  EXPECT_EQ(capacitances[0].pin, "CLK");
  EXPECT_NEAR(capacitances[0].rise, 4e-15, 0.01 * 4e-15);
  EXPECT_NEAR(capacitances[0].fall, 4e-15, 0.01 * 4e-15);
  EXPECT_NEAR(capacitances[1].rise, 3.5e-15, 0.01 * 3.5e-15);
  EXPECT_NEAR(capacitances[1].fall, 3.5e-15, 0.01 * 3.5e-15);
}

// A pin that idles high swings down first; the charge it returns is still the fall capacitance
TEST(PinCap, PinThatIdlesHighSwingsDownFirst) {
  auto plan = timing::pin_cap_plan(known_bench());
  plan.idle["D"] = 1;
  plan.pins = {"D"};
  auto deck = timing::render_pin_cap_deck(plan, spice::read_text(kRoot / "decks/pin_cap.sp"));
  EXPECT_NE(deck.find("vd d 0 pwl(0 {vdd}"), std::string::npos);
  auto capacitances = timing::read_pin_cap_deck(run_deck(deck, "pin_cap_high"), plan, "idle high");
  EXPECT_NEAR(capacitances[0].rise, 3.5e-15, 0.01 * 3.5e-15);
  EXPECT_NEAR(capacitances[0].fall, 3.5e-15, 0.01 * 3.5e-15);
}

TEST(PinCap, WrongSignMissingPointOrTruncatedOutputFails) {
  auto plan = timing::pin_cap_plan(known_bench());
  std::string good = "point = 0\nstop = 1\ncharge_first = 4.8e-15\ncharge_second = -4.8e-15\npoint_end = 0\n"
                     "point = 1\nstop = 1\ncharge_first = 4.2e-15\ncharge_second = -4.2e-15\npoint_end = 1\n";
  auto read = [&](const std::string& text) {
    return timing::read_pin_cap_deck(spice::parse_output(text, "made up"), plan, "made up");
  };
  auto capacitances = read(good + "deck_end = 2\n");
  EXPECT_DOUBLE_EQ(capacitances[1].fall, 3.5e-15);
  EXPECT_THROW(read(good), spice::OutputError);
  EXPECT_THROW(read("point = 0\nstop = 1\ncharge_first = 4.8e-15\ncharge_second = -4.8e-15\npoint_end = 0\n"
                    "deck_end = 1\n"),
               spice::OutputError);
  std::string swapped = "point = 0\nstop = 1\ncharge_first = -4.8e-15\ncharge_second = 4.8e-15\npoint_end = 0\n"
                        "point = 1\nstop = 1\ncharge_first = 4.2e-15\ncharge_second = -4.2e-15\npoint_end = 1\n";
  EXPECT_THROW(read(swapped + "deck_end = 2\n"), spice::OutputError);
  std::string stopped = "point = 0\nstop = 0\ncharge_first = 4.8e-15\ncharge_second = -4.8e-15\npoint_end = 0\n"
                        "point = 1\nstop = 1\ncharge_first = 4.2e-15\ncharge_second = -4.2e-15\npoint_end = 1\n";
  EXPECT_THROW(read(stopped + "deck_end = 2\n"), spice::OutputError);
}

TEST(PinCap, InputWithoutIdleLevelIsRefused) {
  auto plan = timing::pin_cap_plan(known_bench());
  plan.idle.erase("CLK");
  EXPECT_THROW(timing::render_pin_cap_deck(plan, spice::read_text(kRoot / "decks/pin_cap.sp")), timing::BenchError);
  plan = timing::pin_cap_plan(known_bench());
  plan.pins = {"Q"};
  EXPECT_THROW(timing::render_pin_cap_deck(plan, spice::read_text(kRoot / "decks/pin_cap.sp")), timing::BenchError);
}
