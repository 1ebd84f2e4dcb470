#include "kit/cells.h"
#include "kit/corners.h"
#include "kit/kit.h"
#include "meta/bench_setup.h"
#include "meta/sweep.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/netlist.h"
#include "spice/output.h"
#include "spice/runner.h"

#include "scratch.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <stdexcept>
#include <regex>
#include <sstream>

using namespace circuitsettle;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;

using circuitsettle::testing::scratch;

fs::path prepared(const kit::Kit& kit, const std::string& cell) { return circuitsettle::testing::prepared_netlist(kit, cell); }

meta::BenchPlan plan_for(const kit::Kit& kit, const std::string& cell_name, kit::Edge edge) {
  auto cell = kit::load_cell(kRoot / "cells", cell_name);
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
  return meta::sweep_plan(kit, cell, corner, edge, 0.0966e-9, 5e-15, prepared(kit, cell_name));
}

std::string sweep_template() { return spice::read_text(kRoot / "decks/meta_sweep.sp"); }

// Times of the corners of a pwl() list, with {vdd} and 0 as the levels
std::vector<double> pwl_times(const std::string& deck, const std::string& source) {
  std::regex line("\\n" + source + " \\S+ 0 pwl\\(([^)]*)\\)");
  std::smatch match;
  if (!std::regex_search(deck, match, line)) return {};
  std::istringstream words(match[1].str());
  std::vector<double> times;
  std::string time, level;
  while (words >> time >> level) times.push_back(std::stod(time));
  return times;
}

}  // namespace

TEST(SweepDeck, RendersEveryCellAndEdge) {
  auto kit = kit::open_kit("ihp-sg13g2");
  for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
    for (auto edge : {kit::Edge::rise, kit::Edge::fall}) {
      auto deck = meta::render_bench(plan_for(kit, cell, edge), sweep_template());
      EXPECT_EQ(deck.find("{{"), std::string::npos);
      EXPECT_NE(deck.find("set num_threads=1"), std::string::npos);
      EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_tt"), std::string::npos);
      EXPECT_NE(deck.find(".option seed=1"), std::string::npos);
      EXPECT_NE(deck.find("psp103.osdi="), std::string::npos);
    }
}

// Review finding 2: no edge of the clock starts before time zero, and the only clock edge after
// initialisation is the reference edge
TEST(SweepDeck, ClockEdgesKeepClearOfInitialisation) {
  auto kit = kit::open_kit("ihp-sg13g2");
  for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"}) {
    auto plan = plan_for(kit, cell, kit::Edge::fall);
    auto timeline = meta::make_timeline(plan.cell, plan.thresholds, plan.slew);
    auto times = pwl_times(meta::render_bench(plan, sweep_template()), "vclock");
    ASSERT_GE(times.size(), 5u);
    EXPECT_EQ(times[0], 0.0);
    for (std::size_t i = 1; i < times.size(); ++i) {
      EXPECT_GT(times[i], 0.0);
      bool loads = times[i] <= timeline.init_end + 1e-15;
      bool reference = std::fabs(times[i] - timeline.t_ref) < timeline.ramp;
      EXPECT_TRUE(loads || reference) << cell << " clock corner at " << times[i];
    }
  }
}

// Review finding 2: the earliest data edge the deck can ask for starts at least 0.5 ns after
// initialisation; a plan just past that is refused and one just inside is accepted
TEST(SweepDeck, RefusesDataEdgeTooCloseToInitialisation) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dfrbp_1", kit::Edge::rise);
  auto timeline = meta::make_timeline(plan.cell, plan.thresholds, plan.slew);
  double reach = plan.scan_step * (plan.scan_limit - 1);
  double lead = meta::lead_time(kit::Edge::rise, plan.thresholds, timeline.ramp);
  double limit = timeline.t_ref - reach - lead - (timeline.init_end + meta::kEdgeClearance);

  plan.relaxed = limit - 1e-13;
  EXPECT_NO_THROW(meta::render_bench(plan, sweep_template()));
  plan.relaxed = limit + 1e-13;
  EXPECT_THROW(meta::render_bench(plan, sweep_template()), kit::KitError);
}

TEST(SweepDeck, WindowSetsTheStopTime) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dfrbp_1", kit::Edge::rise);
  auto timeline = meta::make_timeline(plan.cell, plan.thresholds, plan.slew);
  plan.observe = 5.5e-9;
  auto deck = meta::render_bench(plan, sweep_template());
  EXPECT_NE(deck.find("let t_stop = " + spice::exact(timeline.t_ref + 5.5e-9) + "\n"), std::string::npos);
  plan.observe = 0;
  EXPECT_THROW(meta::render_bench(plan, sweep_template()), kit::KitError);
}

// The relaxed offset's data edge must also end before the transient does
TEST(SweepDeck, RefusesDataEdgeAfterTheStop) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dlhq_1", kit::Edge::rise);
  plan.scan_start = 3.5e-9;
  EXPECT_THROW(meta::render_bench(plan, sweep_template()), kit::KitError);
  plan.observe = 5.5e-9;
  EXPECT_NO_THROW(meta::render_bench(plan, sweep_template()));
}

TEST(SweepDeck, RefusesPlanWithNothingToTime) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dlhq_1", kit::Edge::rise);
  plan.capture_deltas.clear();
  plan.miss_deltas.clear();
  EXPECT_THROW(meta::render_bench(plan, sweep_template()), kit::KitError);
}

// A balance deck leaves the search loop where a sweep goes on to its timed points
TEST(SweepDeck, BalanceDeckEndsWithTheBisection) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dlhq_1", kit::Edge::rise);
  const std::string step = "let cap_dir = 1 - 2*(cap_off lt miss_off)\n      let phase = ";
  EXPECT_NE(meta::render_bench(plan, sweep_template()).find(step + "2\n"), std::string::npos);

  plan.time_points = false;
  EXPECT_THROW(meta::render_bench(plan, sweep_template()), kit::KitError);
  plan.time_nominal = false;
  auto deck = meta::render_bench(plan, sweep_template());
  EXPECT_NE(deck.find(step + "4\n"), std::string::npos);
  EXPECT_EQ(deck.find(step + "2\n"), std::string::npos);
}

// Review finding 1: offsets 1e-19 s apart, sent through the sweep deck's own splitting lines,
// reach the circuit distinct and exact
TEST(SweepDeck, OffsetsReachTheDeckExactly) {
  std::string text = sweep_template();
  std::size_t from = text.find("    let off_sign = ");
  std::size_t to = text.find("    reset\n", from);
  std::size_t param = text.find(".param offset=");
  ASSERT_NE(from, std::string::npos);
  ASSERT_NE(to, std::string::npos);
  ASSERT_NE(param, std::string::npos);
  std::string split = text.substr(from, to + 10 - from);
  std::string offset_param = text.substr(param, text.find('\n', param) - param);

  std::ostringstream deck;
  deck << "* offset probe\n.param off_sign=1 off_ps=0 off_as=0 off_ys=0\n"
       << offset_param << "\n"
       << ".param base=-1.0123456789012345e-10 far=-1.1012345678901234e-09\n"
       << "vnear near 0 {(offset - base)*1e19}\nrnear near 0 1\n"
       << "vfar far 0 {(offset - far)*1e19}\nrfar far 0 1\n"
       << ".control\nset num_threads=1\n"
       << "let point = 0\n"
       << "while point lt 6\n"
       << "  let base_value = -1.0123456789012345e-10\n"
       << "  if point ge 3\n    let base_value = -1.1012345678901234e-09\n  end\n"
       << "  let off = base_value + (point - 3*(point ge 3))*1e-19\n"
       << split << "  op\n"
       << "  let shift = v(near)\n  if point ge 3\n    let shift = v(far)\n  end\n"
       << "  echo \"point = $&point\"\n  echo \"shift = $&shift\"\n  echo \"point_end = $&point\"\n"
       << "  setplot const\n  let point = point + 1\n  destroy all\nend\nquit 0\n.endc\n.end\n";

  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = scratch("offset_probe");
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  auto output = spice::parse_output(runner.run(deck.str(), dir / "run").output, "offset probe");
  ASSERT_EQ(output.points.size(), 6u);
  for (std::size_t i = 0; i < 6; ++i)
    EXPECT_NEAR(output.points[i].at("shift"), static_cast<double>(i % 3), 0.01) << "point " << i;
}

// Review finding 9: one changed byte of psp103.osdi, then of .spiceinit, changes the cache key
TEST(SweepDeck, KeyFollowsOsdiAndSpiceinit) {
  auto installed = kit::open_kit("ihp-sg13g2");
  fs::path copy_root = scratch("kit_copy");
  fs::path tech = copy_root / "ihp-sg13g2/libs.tech/ngspice";
  fs::create_directories(tech);
  fs::copy(installed.root() / "libs.tech/ngspice", tech, fs::copy_options::recursive);
  fs::create_directories(copy_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell");
  fs::copy(installed.root() / "libs.ref/sg13g2_stdcell/lib", copy_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib",
           fs::copy_options::recursive);
  auto kit = kit::open_kit("ihp-sg13g2", copy_root.string());

  auto key = [&]() {
    auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dfrbp_1");
    auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "tt");
    auto plan = meta::sweep_plan(kit, cell, corner, kit::Edge::rise, 0.0966e-9, 5e-15,
                                 prepared(installed, "sg13g2_dfrbp_1"));
    return spice::Runner::key_of(meta::render_bench(plan, sweep_template()));
  };
  auto flip_byte = [](const fs::path& file, std::size_t at) {
    std::string bytes = spice::read_text(file);
    ASSERT_GT(bytes.size(), at);
    bytes[at] = static_cast<char>(bytes[at] ^ 1);
    std::ofstream(file, std::ios::binary) << bytes;
  };

  std::string original = key();
  EXPECT_EQ(key(), original);
  flip_byte(tech / "osdi/psp103.osdi", 4096);
  std::string after_osdi = key();
  EXPECT_NE(after_osdi, original);
  flip_byte(tech / ".spiceinit", 10);
  EXPECT_NE(key(), after_osdi);
}

// The deck's own measuring lines on waveforms whose crossings are known by hand. Each case moves
// the last settling to another wave, so the latest of the three is picked in every order.
TEST(SweepDeck, SettlingTimeMatchesHandCalculation) {
  std::string text = sweep_template();
  std::size_t from = text.find("    * stop time and the levels");
  std::size_t to = text.find("    let resolved = ");
  ASSERT_NE(from, std::string::npos);
  ASSERT_NE(to, std::string::npos);
  std::string block = text.substr(from, to - from);
  for (const auto& [field, value] : std::vector<std::pair<std::string, std::string>>{
           {"{{output_node}}", "q"}, {"{{loop_a}}", "na"}, {"{{loop_b}}", "nb"}}) {
    std::size_t at;
    while ((at = block.find(field)) != std::string::npos) block.replace(at, field.size(), value);
  }
  ASSERT_EQ(block.find("{{"), std::string::npos);

  // Q crosses 0.6 V at 4.15 ns and last enters [1.08, 1.2] V at 4.34 ns plus its shift. na last
  // enters [0, 0.12] V at 4.58 ns plus its shift, nb enters [1.08, 1.2] V at 4.596 ns plus its shift.
  std::ostringstream deck;
  deck << "* settling probe\n.param qs=0 as=0 bs=0 bend=1.2\n"
       << ".subckt probe q\n"
       << "vq q 0 pwl(0 0 4.1n 0 4.2n 1.2 {4.2n+qs} 1.2 {4.3n+qs} 1.0 {4.4n+qs} 1.2)\n"
       << "va na 0 pwl(0 1.2 4.0n 1.2 4.05n 0.6 {4.5n+as} 0.6 {4.6n+as} 0)\n"
       << "vb nb 0 pwl(0 0 4.0n 0 4.05n 0.6 {4.5n+bs} 0.6 {4.62n+bs} {bend})\n"
       << ".ends\nxdut q probe\nrq q 0 1meg\n"
       << ".control\nset num_threads=1\n"
       << "let t_stop = 6e-9\nlet t_from = 1e-9\nlet t_ref = 4e-9\nlet vth = 0.6\n"
       << "let resolve_band = 0.48\nlet settle_band = 0.12\nlet vdd_level = 1.2\n"
       << "let point = 0\n"
       << "while point lt 5\n"
       << "  alterparam qs = 0\n  alterparam as = 0\n  alterparam bs = 0\n  alterparam bend = 1.2\n"
       << "  if point eq 1\n    alterparam qs = 0.4n\n  end\n"
       << "  if point eq 2\n    alterparam as = 0.3n\n  end\n"
       << "  if point eq 3\n    alterparam bend = 1.07\n  end\n"
       << "  if point eq 4\n    alterparam bend = 1.09\n  end\n"
       << "  reset\n  tran 1p 6n 0 2p\n"
       << block
       << "  echo \"point = $&point\"\n  echo \"q_init = $&q_init\"\n  echo \"tcq50 = $&tcq50\"\n"
       << "  echo \"tcq = $&settle_time\"\n  echo \"settle_wave = $&settle_last\"\n"
       << "  echo \"loop_mid = $&loop_mid\"\n"
       << "  echo \"point_end = $&point\"\n"
       << "  setplot const\n  let point = point + 1\n  destroy all\nend\nquit 0\n.endc\n.end\n";

  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = scratch("settling_probe");
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  auto output = spice::parse_output(runner.run(deck.str(), dir / "run").output, "settling probe");
  ASSERT_EQ(output.points.size(), 5u);

  // In the last two cases nb ends 0.47 V and then 0.49 V above mid-rail, just inside and just
  // outside the 0.48 V band that marks a loop net as unresolved. Ending at 1.07 V it never enters
  // the 10 % band, so na settles last.
  const double expected_time[5] = {0.596e-9, 0.74e-9, 0.88e-9, 0.58e-9, 0.5e-9 + 0.12e-9 * 0.48 / 0.49};
  const double expected_wave[5] = {3, 1, 2, 2, 3};
  const double expected_mid[5] = {0, 0, 0, 1, 0};
  for (std::size_t i = 0; i < 5; ++i) {
    const auto& point = output.points[i];
    EXPECT_NEAR(point.at("q_init"), 0.0, 1e-9) << i;
    EXPECT_NEAR(point.at("tcq50"), 0.15e-9, 1e-14) << i;
    EXPECT_NEAR(point.at("tcq"), expected_time[i], 1e-14) << i;
    EXPECT_EQ(point.at("settle_wave"), expected_wave[i]) << i;
    EXPECT_EQ(point.at("loop_mid"), expected_mid[i]) << i;
  }
}

namespace {

std::string fixture(kit::Edge edge) {
  return spice::read_text(kRoot / "tests/fixtures" / ("sweep_tt_sg13g2_dfrbp_1_" + kit::edge_name(edge) + ".out"));
}

meta::SweepResult read_fixture(const std::string& text, kit::Edge edge) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dfrbp_1", edge);
  return meta::read_sweep(spice::parse_output(text, "fixture"), plan, "fixture");
}

// Throws when the fixture lacks the text, so that no case passes on an unchanged fixture
std::string replace_first(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("fixture lacks '" + from + "'");
  text.replace(at, from.size(), to);
  return text;
}

struct HandLine {
  double tau, t0, delta0;
};

// Two points of the capture side, k = 12 and k = 36, and the balance from the echoed bracket ends
HandLine hand_line(const std::string& text) {
  auto output = spice::parse_output(text, "fixture");
  std::optional<double> tcq_shallow, tcq_deep, tcq_nominal;
  for (const auto& point : output.points) {
    if (point.at("phase") == 3) tcq_nominal = point.at("tcq");
    if (point.at("phase") != 2 || point.at("side") != 1) continue;
    if (point.at("delta_index") == 12) tcq_shallow = point.at("tcq");
    if (point.at("delta_index") == 36) tcq_deep = point.at("tcq");
  }
  if (!tcq_shallow || !tcq_deep || !tcq_nominal) throw std::logic_error("fixture lacks a point of the hand line");
  double shallow = std::pow(10.0, -11.0 - 12 / 4.0), deep = std::pow(10.0, -11.0 - 36 / 4.0);
  HandLine line;
  line.tau = (*tcq_deep - *tcq_shallow) / std::log(shallow / deep);
  double a = *tcq_shallow + line.tau * std::log(shallow);
  line.t0 = std::exp((a - *tcq_nominal) / line.tau);
  auto end = [&](const std::string& name) {
    return output.at(name + "_sign") *
           (output.at(name + "_ps") * 1e-12 + output.at(name + "_as") * 1e-18 + output.at(name + "_ys") * 1e-24);
  };
  line.delta0 = 0.5 * (end("cap") + end("miss"));
  return line;
}

}  // namespace

// Review finding 14: with falling data, Q holds 1 when initialisation ends, at every point
TEST(SweepFixture, FallingSweepStartsFromQHigh) {
  std::string text = fixture(kit::Edge::fall);
  auto output = spice::parse_output(text, "fixture");
  int ran = 0;
  for (const auto& point : output.points)
    if (point.has("q_init")) {
      EXPECT_GT(point.at("q_init"), 0.9 * 1.2) << "point " << point.index;
      ++ran;
    }
  EXPECT_GT(ran, 100);
  auto sweep = read_fixture(text, kit::Edge::fall);
  EXPECT_TRUE(sweep.has_nominal);
  EXPECT_EQ(sweep.timed.size(), 82u);
}

TEST(SweepFixture, RefusesSearchPointWithoutOldState) {
  std::string text = replace_first(fixture(kit::Edge::fall), "q_init = 1.2", "q_init = 0.3");
  EXPECT_THROW(read_fixture(text, kit::Edge::fall), spice::OutputError);
  // the old level must hold within 10 % of VDD, 0.12 V
  text = replace_first(fixture(kit::Edge::fall), "q_init = 1.2", "q_init = 1.0805");
  EXPECT_NO_THROW(read_fixture(text, kit::Edge::fall));
  text = replace_first(fixture(kit::Edge::fall), "q_init = 1.2", "q_init = 1.0795");
  EXPECT_THROW(read_fixture(text, kit::Edge::fall), spice::OutputError);
}

TEST(SweepFixture, TruncatedOrGarbledOutputFails) {
  std::string text = fixture(kit::Edge::rise);
  EXPECT_NO_THROW(read_fixture(text, kit::Edge::rise));
  EXPECT_THROW(read_fixture(text.substr(0, text.size() * 6 / 10), kit::Edge::rise), spice::OutputError);
  EXPECT_THROW(read_fixture(replace_first(text, "sweep_end = ", "sweep_stop = "), kit::Edge::rise),
               spice::OutputError);
  EXPECT_THROW(read_fixture(replace_first(text, "failed = 0", "failed = 1"), kit::Edge::rise), spice::OutputError);
  std::size_t tcq = text.find("\ntcq = ");
  ASSERT_NE(tcq, std::string::npos);
  EXPECT_THROW(read_fixture(text.substr(0, tcq) + "\ntcq = fast" + text.substr(text.find('\n', tcq + 1)),
                            kit::Edge::rise),
               spice::OutputError);
  EXPECT_THROW(read_fixture(replace_first(text, "cap_ps = ", "cap_pz = "), kit::Edge::rise), spice::OutputError);
  // the rise plan against the fall output: Q holds the wrong level when initialisation ends
  EXPECT_THROW(read_fixture(fixture(kit::Edge::fall), kit::Edge::rise), spice::OutputError);
}

namespace {

// The fixture as a balance deck would print it: the scan and bisection points, then the ends
std::string search_only(const std::string& text) {
  std::istringstream lines(text);
  std::ostringstream kept;
  std::string line, block;
  bool in_block = false, search = false;
  int count = 0;
  while (std::getline(lines, line)) {
    if (line.rfind("point = ", 0) == 0) {
      in_block = true;
      block.clear();
    }
    if (!in_block) {
      kept << (line.rfind("sweep_end = ", 0) == 0 ? "sweep_end = " + std::to_string(count) : line) << "\n";
      continue;
    }
    block += line + "\n";
    if (line.rfind("phase = ", 0) == 0) search = line == "phase = 0" || line == "phase = 1";
    if (line.rfind("point_end = ", 0) == 0) {
      in_block = false;
      if (search) kept << block, ++count;
    }
  }
  return kept.str();
}

meta::SweepResult read_balance(const std::string& text, bool time_points) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dfrbp_1", kit::Edge::rise);
  plan.time_points = time_points;
  plan.time_nominal = time_points;
  return meta::read_sweep(spice::parse_output(text, "fixture"), plan, "fixture");
}

}  // namespace

TEST(SweepFixture, BalanceDeckGivesTheSweepsBalanceAlone) {
  std::string text = fixture(kit::Edge::rise);
  auto full = read_fixture(text, kit::Edge::rise);
  std::string balance = search_only(text);
  auto searched = read_balance(balance, false);
  EXPECT_EQ(searched.delta0, full.delta0);
  EXPECT_EQ(searched.bracket, full.bracket);
  EXPECT_EQ(searched.halvings, full.halvings);
  EXPECT_TRUE(searched.timed.empty());
  EXPECT_FALSE(searched.has_nominal);
  // the fixture scanned four offsets
  EXPECT_EQ(searched.transients, 4 + full.halvings);

  // a timing plan misses its points in a balance output, and a balance plan refuses a timed point
  EXPECT_THROW(read_balance(balance, true), spice::OutputError);
  EXPECT_THROW(read_balance(text, false), spice::OutputError);
  EXPECT_THROW(read_balance(replace_first(balance, "miss_ys = ", "miss_yz = "), false), spice::OutputError);
  EXPECT_THROW(read_balance(balance.substr(0, balance.size() / 2), false), spice::OutputError);
}

// tau, T0 and delta0 of the fitter against two points of the same sweep, tightly enough to catch
// log base 10 (tau 2.3 times larger) or the other data edge's sweep
TEST(SweepFixture, FitMatchesHandCalculation) {
  std::map<kit::Edge, HandLine> hand;
  std::map<kit::Edge, meta::EdgeModel> fitted;
  for (auto edge : {kit::Edge::rise, kit::Edge::fall}) {
    std::string text = fixture(edge);
    hand[edge] = hand_line(text);
    fitted[edge] = meta::fit_edge(read_fixture(text, edge), edge, false);
    const auto& capture = fitted[edge].sides.at(0);
    ASSERT_EQ(capture.side, meta::Side::capture);
    EXPECT_NEAR(capture.band.tau / hand[edge].tau, 1.0, 0.01) << kit::edge_name(edge);
    EXPECT_NEAR(capture.t0 / hand[edge].t0, 1.0, 0.10) << kit::edge_name(edge);
    EXPECT_NEAR(fitted[edge].delta0, hand[edge].delta0, 1e-21) << kit::edge_name(edge);
  }
  // the two edges differ by more than those tolerances, so a swap would show
  const auto& rise = fitted[kit::Edge::rise];
  const auto& fall_hand = hand[kit::Edge::fall];
  EXPECT_GT(std::fabs(rise.sides.at(0).t0 / fall_hand.t0 - 1.0), 0.10);
  EXPECT_GT(std::fabs(rise.delta0 - fall_hand.delta0), 1e-12);
}

// The first playback bracket holds the model's delta0 at two thirds of its width, so no bisection
// midpoint (a dyadic fraction of the bracket) can land on it
TEST(PlaybackDeck, FirstBracketHoldsTheModelOffsetOffItsMiddle) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto cell = kit::load_cell(kRoot / "cells", "sg13g2_dfrbpq_2");
  auto corner = kit::find_corner(kit::read_corners(kRoot / "corners.toml"), "ss");
  meta::ModelFile model;
  model.slew = 0.0966e-9;
  model.load = 5e-15;
  meta::EdgeRecord edge;
  edge.delta0 = -1.5976135311354949e-10;
  edge.observe = 4.5e-9;
  meta::SideModel side;
  side.band_first = 1e-12;
  side.band_last = 1e-20;
  edge.sides = {side, side};
  edge.sides[1].side = meta::Side::miss;
  auto plan = meta::playback_plan(kit, cell, corner, model, edge, corner.vdd, "header.lib",
                                  prepared(kit, "sg13g2_dfrbpq_2"));
  double low = plan.scan_start, high = plan.scan_start + plan.scan_step;
  EXPECT_NEAR(edge.delta0 - low, 2e-12, 1e-24);
  EXPECT_NEAR(high - edge.delta0, 1e-12, 1e-24);
  EXPECT_GT(std::fabs(0.5 * (low + high) - edge.delta0), 0.4e-12);
  EXPECT_EQ(plan.observe, 4.5e-9);
  EXPECT_NO_THROW(meta::render_bench(plan, sweep_template()));

  // seeds at the capture band's end and half the miss band's end: delta0 sits at two thirds of the
  // seeded bracket, which no midpoint reaches
  ASSERT_EQ(plan.seeds.size(), 2u);
  EXPECT_NEAR(edge.delta0 - plan.seeds[0], 1e-20, 1e-25);
  EXPECT_NEAR(plan.seeds[1] - edge.delta0, 0.5e-20, 1e-25);
  EXPECT_GT(std::fabs(0.5 * (plan.seeds[0] + plan.seeds[1]) - edge.delta0), 2e-21);
}

// The bisection field renders to the old midpoint line for a sweep, so the committed models'
// decks keep their keys
TEST(SweepDeck, SweepDeckMatchesTheCommittedModel) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto model = meta::read_model(kRoot / "models/tt/sg13g2_dfrbp_1.toml");
  for (auto edge : {kit::Edge::rise, kit::Edge::fall}) {
    auto plan = plan_for(kit, "sg13g2_dfrbp_1", edge);
    plan.observe = model.edge(edge).observe;
    auto deck = meta::render_bench(plan, sweep_template());
    EXPECT_NE(deck.find("    let off = 0.5*(cap_off + miss_off)\n  end\n"), std::string::npos);
    EXPECT_EQ(spice::Runner::key_of(deck), model.edge(edge).deck_sha256) << kit::edge_name(edge);
  }
}

// The playback's seeded bisection lines, run on a balance placed by hand: seeds inside the bracket
// are taken in turn, a seed outside it gives way to the midpoint, and a moved balance falls back to
// halving
TEST(PlaybackDeck, SeedsBracketTheBalanceOrGiveWayToHalving) {
  auto kit = kit::open_kit("ihp-sg13g2");
  auto plan = plan_for(kit, "sg13g2_dlhq_1", kit::Edge::rise);
  const double balance = -1.0604e-10;
  plan.seeds = {balance - 1e-21, balance + 3e-21, balance + 5e-12};
  auto deck = meta::render_bench(plan, sweep_template());
  std::size_t from = deck.find("  if phase eq 1\n");
  std::size_t to = deck.find("\n  end\n", from);
  ASSERT_NE(from, std::string::npos);
  std::string step = deck.substr(from, to + 7 - from);

  auto run = [&](double true_balance) {
    std::ostringstream probe;
    probe << "* seeded bisection probe\n.control\nset num_threads=1\n"
          << "let phase = 1\nlet halvings = 0\nlet off = 0\n"
          << "let cap_off = " << spice::exact(balance - 2e-12) << "\nlet miss_off = " << spice::exact(balance + 1e-12)
          << "\nlet truth = " << spice::exact(true_balance) << "\n"
          << "while halvings lt 5\n" << step
          << "  echo \"point = $&halvings\"\n  let gap = off - truth\n  echo \"gap = $&gap\"\n"
          << "  echo \"point_end = $&halvings\"\n"
          << "  if off lt truth\n    let cap_off = off\n  else\n    let miss_off = off\n  end\n"
          << "  let halvings = halvings + 1\nend\nquit 0\n.endc\n.end\n";
    fs::path dir = scratch("seed_probe");
    spice::Runner runner(kit.simulator(), dir / "cache", false);
    return spice::parse_output(runner.run(probe.str(), dir / "run").output, "seed probe");
  };

  // balance unmoved: both seeds land on either side of it, the third lies outside the new bracket
  auto still = run(balance);
  ASSERT_EQ(still.points.size(), 5u);
  // echo prints six digits
  EXPECT_NEAR(still.points[0].at("gap"), -1e-21, 1e-25);
  EXPECT_NEAR(still.points[1].at("gap"), 3e-21, 1e-25);
  EXPECT_NEAR(still.points[2].at("gap"), 1e-21, 1e-25);
  EXPECT_NEAR(still.points[3].at("gap"), 0, 1e-25);

  // balance moved by 0.5 ps: the seeds are ordinary points and halving takes over
  auto moved = run(balance + 0.5e-12);
  ASSERT_EQ(moved.points.size(), 5u);
  EXPECT_NEAR(moved.points[0].at("gap"), -0.5e-12 - 1e-21, 1e-20);
  EXPECT_NEAR(moved.points[2].at("gap"), 0.5 * (3e-21 + 1e-12) - 0.5e-12, 1e-20);
}
