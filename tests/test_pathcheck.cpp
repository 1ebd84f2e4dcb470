#include "kit/kit.h"
#include "liberty/pathcheck.h"
#include "spice/deck_template.h"
#include "spice/hash.h"
#include "spice/runner.h"

#include "text_edit.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>

using namespace circuitsettle;
using namespace circuitsettle::liberty;
using circuitsettle::testing::replaced;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = SOURCE_ROOT;


std::string case_text(const std::string& name) { return spice::read_text(kRoot / "tests/cases/paths" / name); }

// A flip-flop of ideal parts with a known clock-to-Q: switches at the 50 % clock level, a 100 ps
// line and a 20 ps RC, so the output crosses 50 % 100 ps + 20 ps ln 2 after the clock does
const std::string kToyCell = R"(.subckt toy_ff Q CLK D RESET_B VDD VSS
s1 D m VSS CLK toy_low
c1 m VSS 1f
e1 mb VSS m VSS 1
s2 mb s CLK VSS toy_high
c2 s VSS 1f
e2 drive VSS s VSS 2
r1 drive line 50
t1 line VSS far VSS z0=50 td=100p
r2 far VSS 50
r3 far rc 20k
c3 rc VSS 1f
e3 Q VSS rc VSS 1
.ends
)";
const double kToyArrival = 100e-12 + 20e-12 * std::log(2.0);


// The netlist reader takes transistors only, so the toy's subcircuit is put together here
spice::Subcircuit toy_subcircuit(const std::vector<std::string>& ports, const std::string& text) {
  spice::Subcircuit subcircuit;
  subcircuit.name = "toy_ff";
  subcircuit.ports = ports;
  subcircuit.text = text;
  return subcircuit;
}

kit::CellDescription toy_description() {
  kit::CellDescription cell;
  cell.cell = "toy_ff";
  cell.group = "ff";
  cell.clock_pin = "CLK";
  cell.data_pin = "D";
  cell.output_pin = "Q";
  cell.roles = {{"CLK", "clock"}, {"D", "data"}, {"RESET_B", "reset"}, {"Q", "output"}, {"VDD", "power"}, {"VSS", "ground"}};
  cell.side_inputs = {{"RESET_B", 1}};
  return cell;
}

// The case netlist with toy cells in place of the kit's
std::string toy_netlist() {
  std::string text = replaced(case_text("sync2_mapped.v"), "sg13g2_dfrbpq_2 _0_", "toy_ff _0_");
  return replaced(text, "sg13g2_dfrbpq_2 _1_", "toy_ff _1_");
}

PathBench toy_bench(const std::string& netlist_text = toy_netlist()) {
  PathBench bench;
  bench.title = "circuitsettle path check toy";
  bench.stamp = "toy";
  bench.header = ".temp 25\n.param vdd=1.2\n.model toy_low sw vt=-0.6 vh=0 ron=1 roff=1e12\n"
                 ".model toy_high sw vt=0.6 vh=0 ron=1 roff=1e12";
  bench.vdd = 1.2;
  bench.clock_slew = 0.0966e-9;
  bench.netlist = parse_netlist(netlist_text, "toy netlist");
  bench.subcircuits["toy_ff"] = toy_subcircuit({"Q", "CLK", "D", "RESET_B", "VDD", "VSS"}, kToyCell);
  bench.cells["toy_ff"] = toy_description();
  bench.launch = "_0_";
  bench.launch_output_pin = "Q";
  bench.net = "meta";
  return bench;
}

std::string template_text() { return spice::read_text(kRoot / "decks/path_check.sp"); }

// ngspice output of the four windows: clock and output of the rising, then of the falling edge
std::string path_output(double rise_arrival, double fall_arrival, const std::string& extra_in_third = "") {
  auto block = [](int point, double crossing, double open, double close, const std::string& extra) {
    return "point = " + std::to_string(point) + "\ncrossings = 1\nreverse = 0\nopen_level = " + spice::exact(open) +
           "\nclose_level = " + spice::exact(close) + "\ncrossing = " + spice::exact(crossing) + "\n" + extra +
           "point_end = " + std::to_string(point) + "\n";
  };
  return "t_end = 4.6e-09\n" + block(0, 2e-9, 0, 1.2, "") + block(1, 2e-9 + rise_arrival, 0, 1.2, "") +
         block(2, 3.6e-9, 0, 1.2, "") + block(3, 3.6e-9 + fall_arrival, 1.2, 0, extra_in_third) + "measurements = 4\n";
}

}  // namespace

TEST(PathCheck, CaseReportGivesBothEdgesOfTheLaunchToCapturePath) {
  auto netlist = parse_netlist(case_text("sync2_mapped.v"), "case netlist");
  auto paths = reported_paths(parse_sta_report(case_text("sync2.rpt"), "case report"), netlist);
  ASSERT_EQ(paths.size(), 2u);
  EXPECT_EQ(paths[0].edge, kit::Edge::rise);
  EXPECT_EQ(paths[1].edge, kit::Edge::fall);
  EXPECT_EQ(paths[0].launch, "_0_");
  EXPECT_EQ(paths[0].launch_clock_pin, "CLK");
  EXPECT_EQ(paths[0].launch_output_pin, "Q");
  EXPECT_EQ(paths[0].capture, "_1_");
  EXPECT_EQ(paths[0].capture_pin, "D");
  EXPECT_EQ(paths[0].net, "meta");
  EXPECT_NEAR(paths[0].clock_slew, 0.0966e-9, 1e-18);
  EXPECT_NEAR(paths[0].arrival, 0.18125e-9, 1e-18);
  EXPECT_NEAR(paths[1].arrival, 0.176071e-9, 1e-18);
  EXPECT_NEAR(paths[0].setup, 0.079192e-9, 1e-18);
}

TEST(PathCheck, ReportThatDisagreesWithTheNetlistIsRefused) {
  std::string report = case_text("sync2.rpt");
  std::string netlist = case_text("sync2_mapped.v");
  auto check = [](const std::string& report_text, const std::string& netlist_text) {
    return reported_paths(parse_sta_report(report_text, "report"), parse_netlist(netlist_text, "netlist"));
  };
  EXPECT_NO_THROW(check(report, netlist));
  EXPECT_THROW(check(report, replaced(netlist, ".D(meta)", ".D(d)")), PathError);
  EXPECT_THROW(check(report, replaced(netlist, "sg13g2_dfrbpq_2 _1_", "sg13g2_dfrbp_1 _1_")), PathError);
  EXPECT_THROW(check(report.substr(0, report.find("Startpoint", 10 + report.find("slack (MET)"))), netlist), PathError);
  EXPECT_THROW(check(replaced(report, "Path Type: max", "Path Type: min"), netlist), PathError);
  std::string violated = report;
  for (int copy = 0; copy < 2; ++copy)
    violated = replaced(violated, "9.920809   data required time", "0.100000   data required time");
  violated = replaced(violated, "    9.739559   slack (MET)", "   -0.081250   slack (VIOLATED)");
  ASSERT_FALSE(parse_sta_report(violated, "violated").paths[0].met);
  EXPECT_THROW(check(violated, netlist), PathError);
  EXPECT_THROW(check(replaced(report, "0.000000    0.000000   clock network delay (ideal)",
                              "0.010000    0.010000   clock network delay (ideal)"),
                     netlist),
               PathError);
}

TEST(PathCheck, LoadMustBeThePinCapacitanceOfTheNet) {
  auto netlist = parse_netlist(case_text("sync2_mapped.v"), "case netlist");
  auto paths = reported_paths(parse_sta_report(case_text("sync2.rpt"), "case report"), netlist);
  std::string text = case_text("made_up.lib");
  auto library = read_cell_library(kit::read_library(text, "made up"), "made up");
  for (const auto& path : paths) EXPECT_NO_THROW(check_path_load(path, netlist, library));

  // the capture D pin of sg13g2_dfrbpq_2, as if a wire load had been added or the pin were another
  std::string dfrbpq = text.substr(text.find("cell (sg13g2_dfrbpq_2)"));
  std::string heavier = text.substr(0, text.find("cell (sg13g2_dfrbpq_2)")) +
                        replaced(dfrbpq, "capacitance : 0.0018;", "capacitance : 0.0018;\n      rise_capacitance : 0.0019;");
  auto heavy = read_cell_library(kit::read_library(heavier, "heavier"), "heavier");
  EXPECT_THROW(check_path_load(paths[0], netlist, heavy), PathError);
  EXPECT_NO_THROW(check_path_load(paths[1], netlist, heavy));
  std::string bare = text.substr(0, text.find("cell (sg13g2_dfrbpq_2)")) + replaced(dfrbpq, "capacitance : 0.0018;", "");
  EXPECT_THROW(check_path_load(paths[0], netlist, read_cell_library(kit::read_library(bare, "bare"), "bare")), PathError);
}

TEST(PathCheck, ErrorAtOnePointByHand) {
  // OpenSTA 181.25 ps against ngspice 187.90 ps: (181.25 - 187.90) / 187.90 = -6.65 / 187.90
  EXPECT_NEAR(relative_error(181.25e-12, 187.90e-12), -0.0353912, 1e-7);
  EXPECT_NEAR(relative_error(220e-12, 200e-12), 0.1, 1e-12);
  EXPECT_THROW(relative_error(1e-10, 0), PathError);
}

TEST(PathCheck, LimitJustInsideAndJustPastTenPercent) {
  double spice_arrival = 200e-12;
  EXPECT_TRUE(within_path_limit(relative_error(1.0999 * spice_arrival, spice_arrival)));
  EXPECT_FALSE(within_path_limit(relative_error(1.1001 * spice_arrival, spice_arrival)));
  EXPECT_TRUE(within_path_limit(relative_error(0.9001 * spice_arrival, spice_arrival)));
  EXPECT_FALSE(within_path_limit(relative_error(0.8999 * spice_arrival, spice_arrival)));
}

TEST(PathCheck, OutputIsReadPerEdge) {
  auto bench = toy_bench();
  auto arrivals = read_path_output(spice::parse_output(path_output(150e-12, 170e-12), "good"), bench, "good");
  EXPECT_NEAR(arrivals.at(kit::Edge::rise), 150e-12, 1e-18);
  EXPECT_NEAR(arrivals.at(kit::Edge::fall), 170e-12, 1e-18);
}

TEST(PathCheck, BadRunsAreRefused) {
  auto bench = toy_bench();
  auto read = [&](const std::string& text) { return read_path_output(spice::parse_output(text, "bad"), bench, "bad"); };
  std::string good = path_output(150e-12, 170e-12);
  EXPECT_THROW(read(replaced(good, "point = 3\ncrossings = 1", "point = 3\ncrossings = 0")), PathError);
  EXPECT_THROW(read(replaced(good, "point = 1\ncrossings = 1", "point = 1\ncrossings = 2")), PathError);
  EXPECT_THROW(read(replaced(good, "point = 1\ncrossings = 1\nreverse = 0", "point = 1\ncrossings = 1\nreverse = 1")),
               PathError);
  EXPECT_THROW(read(replaced(good, "open_level = 1.2", "open_level = 0.6")), PathError);
  EXPECT_THROW(read(replaced(good, "measurements = 4", "measurements = 3")), PathError);
  EXPECT_THROW(read(replaced(good, "t_end = 4.6e-09", "t_end = 4.5e-09")), PathError);
  EXPECT_THROW(read(path_output(150e-12, 170e-12, "Error: timestep too small\n")), PathError);
  EXPECT_THROW(read(path_output(-1e-12, 170e-12)), PathError);
}

TEST(PathCheck, DataIsSettledLongBeforeEachMeasuredEdge) {
  auto timeline = path_timeline(toy_bench());
  EXPECT_NEAR(timeline.ramp, 0.0966e-9 / 0.6, 1e-21);
  ASSERT_EQ(timeline.measured_edges.size(), 2u);
  ASSERT_EQ(timeline.data_levels.size(), 3u);
  EXPECT_EQ(timeline.data_levels[1].second, 1);
  EXPECT_EQ(timeline.data_levels[2].second, 0);
  for (int m = 0; m < 2; ++m)
    EXPECT_GE(timeline.measured_edges[m] - timeline.data_levels[m + 1].first, 1e-9);

  // an inverted output launches a rise from falling data
  auto bench = toy_bench(replaced(toy_netlist(), ".Q(meta)", ".Q_N(meta)"));
  bench.subcircuits["toy_ff"] = toy_subcircuit({"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}, kToyCell);
  bench.cells["toy_ff"].roles["Q_N"] = "output_inverted";
  bench.launch_output_pin = "Q_N";
  auto inverted = path_timeline(bench);
  EXPECT_EQ(inverted.data_levels[1].second, 0);
  EXPECT_EQ(inverted.data_levels[2].second, 1);
}

TEST(PathCheck, DeckHoldsSideInputsAndRefusesOpenInputs) {
  std::string deck = render_path_deck(toy_bench(), template_text());
  EXPECT_NE(deck.find("vhold_rst_n n_rst_n 0 {vdd}\n"), std::string::npos);
  EXPECT_NE(deck.find("x__0_ n_meta n_clk n_d n_rst_n vdd vss toy_ff\n"), std::string::npos);
  EXPECT_NE(deck.find("let wave = v(n_meta)"), std::string::npos);

  auto tied = toy_bench(replaced(toy_netlist(), ".RESET_B(rst_n)\n  );\n  toy_ff _1_", ".RESET_B(1'b1)\n  );\n  toy_ff _1_"));
  EXPECT_NE(render_path_deck(tied, template_text()).find("x__0_ n_meta n_clk n_d vdd vdd vss toy_ff\n"), std::string::npos);

  EXPECT_THROW(render_path_deck(toy_bench(replaced(toy_netlist(), ".RESET_B(rst_n)\n  );\n  toy_ff _1_", ".RESET_B()\n  );\n  toy_ff _1_")),
                                template_text()),
               PathError);
  auto unheld = toy_bench();
  unheld.cells["toy_ff"].side_inputs.clear();
  EXPECT_THROW(render_path_deck(unheld, template_text()), PathError);
  auto falling = toy_bench();
  falling.clock_edge = kit::Edge::fall;
  EXPECT_THROW(render_path_deck(falling, template_text()), PathError);
  auto steep = toy_bench();
  steep.clock_slew = 1.263e-9;
  EXPECT_THROW(render_path_deck(steep, template_text()), PathError);
}

// A second calculation of the measured arrival: the toy cell's delay is known in closed form
TEST(PathCheck, ToyCellArrivalMatchesItsKnownDelay) {
  auto kit = kit::open_kit("ihp-sg13g2");
  fs::path dir = kRoot / "build/test_scratch/path_toy";
  fs::remove_all(dir);
  spice::Runner runner(kit.simulator(), dir / "cache", false);
  auto bench = toy_bench();
  auto result = runner.run(render_path_deck(bench, template_text()), dir / "run");
  auto arrivals = read_path_output(spice::parse_output(result.output, "toy"), bench, "toy");
  EXPECT_NEAR(arrivals.at(kit::Edge::rise), kToyArrival, 0.2e-12);
  EXPECT_NEAR(arrivals.at(kit::Edge::fall), kToyArrival, 0.2e-12);
}
