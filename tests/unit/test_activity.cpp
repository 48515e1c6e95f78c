// VCD reader, netlist reader, SAIF and pin activity
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "activity/commands.hpp"
#include "activity/pins.hpp"
#include "activity/saif.hpp"
#include "activity/vcd.hpp"
#include "activity/verilog.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "liberty/header.hpp"
#include "liberty/tables.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using namespace husk::activity;
using husk_test::error_of;

namespace {

const std::string kCases = husk_test::source_dir() + "/tests/cases/vcd/";
const std::string kHdLib = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

VcdResult hand() { return read_vcd(kCases + "hand.vcd", {"top.dut", "rst_n"}); }

const Activity& net(const VcdResult& vcd, const std::string& name) {
  auto* found = vcd.find(name);
  if (!found) throw std::runtime_error("no net " + name);
  return found->activity;
}

std::string scratch(const std::string& name) {
  auto path = fs::temp_directory_path() / ("husk_activity_" + std::to_string(::getpid()) + "_" + name);
  fs::remove_all(path);
  fs::create_directories(path);
  return path.string();
}

VcdResult from_text(const std::string& text, const VcdOptions& options) {
  std::FILE* in = fmemopen(const_cast<char*>(text.data()), text.size(), "r");
  auto result = read_vcd(in, "text.vcd", options);
  std::fclose(in);
  return result;
}

}  // namespace

// The fault one_probability swaps the time at 0 for the time at 1; this net then reads 0.9
TEST(HandVcd, TenthNetIsAlphaPointOne) {
  auto vcd = hand();
  const auto& tenth = net(vcd, "tenth");
  EXPECT_EQ(tenth.t0, 100);
  EXPECT_EQ(tenth.known(), 1000);
  EXPECT_EQ(tenth.alpha(), 0.1) << "alpha of net tenth, at 0 for 100 of the 1000 ns window";
}

TEST(HandVcd, WindowAndNetsOfTheTopScopeOnly) {
  auto vcd = hand();
  EXPECT_EQ(vcd.start, 100);
  EXPECT_EQ(vcd.end, 1100);
  EXPECT_EQ(vcd.timescale, "1 ns");
  EXPECT_DOUBLE_EQ(vcd.tick_s, 1e-9);
  std::vector<std::string> names;
  for (auto& n : vcd.nets) names.push_back(n.name);
  EXPECT_EQ(names, (std::vector<std::string>{"rst_n", "tenth", "ntenth", "xz", "bus[2]", "bus[1]", "bus[0]", "esc[0]"}));
}

TEST(HandVcd, OtherNetsHaveHandValues) {
  auto vcd = hand();
  struct Expect {
    std::string name;
    std::int64_t t0, t1, tx, tz, toggles;
  };
  // The reset rises at the window's first instant, which is no toggle inside it
  std::vector<Expect> expected = {
      {"rst_n", 0, 1000, 0, 0, 0},   {"ntenth", 900, 100, 0, 0, 2}, {"xz", 400, 450, 100, 50, 0},
      {"bus[2]", 900, 100, 0, 0, 2}, {"bus[1]", 900, 100, 0, 0, 2}, {"bus[0]", 800, 100, 100, 0, 1},
      {"esc[0]", 0, 400, 0, 600, 0},
  };
  for (auto& e : expected) {
    const auto& a = net(vcd, e.name);
    EXPECT_EQ(a.t0, e.t0) << e.name;
    EXPECT_EQ(a.t1, e.t1) << e.name;
    EXPECT_EQ(a.tx, e.tx) << e.name;
    EXPECT_EQ(a.tz, e.tz) << e.name;
    EXPECT_EQ(a.toggles, e.toggles) << e.name;
  }
  EXPECT_DOUBLE_EQ(net(vcd, "xz").alpha(), 400.0 / 850.0);
  EXPECT_DOUBLE_EQ(net(vcd, "bus[0]").alpha(), 800.0 / 900.0);
  EXPECT_EQ(net(vcd, "esc[0]").alpha(), 0.0);
}

TEST(HandVcd, DumpoffSpanInTheWindowIsUnknown) {
  auto vcd = read_vcd(kCases + "dumpoff.vcd", {"top", "rst_n"});
  const auto& a = net(vcd, "a");
  EXPECT_EQ(vcd.start, 10);
  EXPECT_EQ(vcd.end, 110);
  EXPECT_EQ(a.t0, 60);
  EXPECT_EQ(a.t1, 20);
  EXPECT_EQ(a.tx, 20);
  EXPECT_EQ(a.toggles, 2);
  EXPECT_EQ(a.alpha(), 0.75);
  EXPECT_EQ(net(vcd, "rst_n").tx, 20);
}

TEST(VcdBadInput, EachFailsWithFileAndLine) {
  struct Case {
    std::string file, line, says;
  };
  std::vector<Case> cases = {
      {"truncated.vcd", ":14:", "mid-line"},
      {"truncated_header.vcd", ":4:", "no $end"},
      {"unknown_code.vcd", ":13:", "unknown identifier code ?"},
      {"backwards.vcd", ":12:", "time goes backwards from 20 to 10"},
      {"before_definitions.vcd", ":4:", "before $enddefinitions"},
      {"no_known_time.vcd", ":4:", "net a has no known time"},
      {"never_released.vcd", ":3:", "reset rst_n is never released"},
  };
  for (auto& c : cases) {
    std::string path = kCases + "bad/" + c.file;
    auto message = error_of([&] { read_vcd(path, {"top", "rst_n"}); });
    EXPECT_NE(message.find(path + c.line), std::string::npos) << message;
    EXPECT_NE(message.find(c.says), std::string::npos) << message;
  }
}

TEST(VcdBadInput, ScopeOrResetNotThere) {
  auto path = kCases + "hand.vcd";
  EXPECT_NE(error_of([&] { read_vcd(path, {"top.missing", "rst_n"}); }).find("scope top.missing is not in the file"), std::string::npos);
  EXPECT_NE(error_of([&] { read_vcd(path, {"top.dut.inner", "rst_n"}); }).find("reset rst_n is not a net of scope top.dut.inner"),
            std::string::npos);
  EXPECT_NE(error_of([&] { read_vcd(kCases + "absent.vcd", {"top", "rst_n"}); }).find("cannot open"), std::string::npos);
}

TEST(VcdBadInput, ReleasedAtTheLastTimeStamp) {
  std::string text = "$timescale 1 ns $end\n$scope module top $end\n$var wire 1 ! rst_n $end\n$upscope $end\n$enddefinitions $end\n#0\n0!\n#10\n1!\n";
  EXPECT_NE(error_of([&] { from_text(text, {"top", "rst_n"}); }).find("text.vcd:10: reset rst_n is released at the last time stamp"), std::string::npos);
}

TEST(VcdBadInput, GarbledOrMissingTimescale) {
  std::string body = "$scope module top $end\n$var wire 1 ! rst_n $end\n$upscope $end\n$enddefinitions $end\n#0\n0!\n#10\n1!\n#20\n";
  EXPECT_NE(error_of([&] { from_text(body, {"top", "rst_n"}); }).find("text.vcd: no $timescale"), std::string::npos);
  EXPECT_NE(error_of([&] { from_text("$timescale 3 ns $end\n" + body, {"top", "rst_n"}); }).find("text.vcd:1: timescale '3 ns' is not 1, 10 or 100"),
            std::string::npos);
  EXPECT_NE(error_of([&] { from_text("$timescale 1 ks $end\n" + body, {"top", "rst_n"}); }).find("timescale '1 ks'"), std::string::npos);
  EXPECT_DOUBLE_EQ(from_text("$timescale 100 fs $end\n" + body, {"top", "rst_n"}).tick_s, 1e-13);
}

TEST(Vcd, AscendingRangeAndShortVectorsPadAsTheStandardSays) {
  std::string text =
      "$timescale 10 ps $end\n$scope module top $end\n$var wire 1 ! rst_n $end\n$var wire 3 \" v [0:2] $end\n$upscope $end\n"
      "$enddefinitions $end\n#0\n0!\nbx \"\n#10\n1!\nb1 \"\n#20\nbz1 \"\n#30\n";
  auto vcd = from_text(text, {"top", "rst_n"});
  EXPECT_EQ(vcd.timescale, "10 ps");
  EXPECT_DOUBLE_EQ(vcd.tick_s, 1e-11);
  // v[0] is the most significant bit: b1 is 001, bz1 is zz1
  EXPECT_EQ(net(vcd, "v[0]").t0, 10);
  EXPECT_EQ(net(vcd, "v[0]").tz, 10);
  EXPECT_EQ(net(vcd, "v[2]").t1, 20);
}

TEST(Vcd, TokensAcrossTheReadBlockAndManyChanges) {
  // Enough changes that the 1 MiB read block ends inside tokens
  std::ostringstream text;
  text << "$timescale 1 ps $end\n$scope module top $end\n$var wire 1 ! rst_n $end\n$var wire 1 longcode a $end\n$upscope $end\n"
       << "$enddefinitions $end\n#0\n0!\n0longcode\n#1\n1!\n";
  const int cycles = 200000;
  for (int k = 0; k < cycles; ++k) text << "#" << 10 * k + 2 << "\n1longcode\n#" << 10 * k + 5 << "\n0longcode\n";
  text << "#" << 10 * cycles + 1 << "\n";
  auto vcd = from_text(text.str(), {"top", "rst_n"});
  const auto& a = net(vcd, "a");
  EXPECT_EQ(a.t1, 3LL * cycles);
  EXPECT_EQ(a.t0, 10LL * cycles - 3LL * cycles);
  EXPECT_EQ(a.toggles, 2LL * cycles);
  EXPECT_EQ(vcd.changes, 3 + 2LL * cycles);
}

TEST(Netlist, ReadsPortsWiresInstancesAndAssigns) {
  std::string text =
      "/* written by hand */\nmodule m(a, y, z);\n  input [1:0] a;\n  wire [1:0] a;\n  output y;\n  output z;\n  wire \\n[0] ;\n"
      "  sky130_fd_sc_hd__nand2_1 \\u[0]$x  (\n    .A(a[1]),\n    .B(1'b1),\n    .Y(\\n[0] )\n  );\n"
      "  sky130_fd_sc_hd__inv_1 u2 (.A(\\n[0] ), .Y(y));\n  assign z = a[0];\n  assign {y2, y3} = 2'b10;\nendmodule\n";
  auto message = error_of([&] { read_netlist(text, "m.v"); });
  EXPECT_NE(message.find("m.v:15: net y2 is not declared"), std::string::npos) << message;

  text.replace(text.find("  assign {y2"), std::string("  assign {y2, y3} = 2'b10;\n").size(), "");
  auto netlist = read_netlist(text, "m.v");
  EXPECT_EQ(netlist.module, "m");
  ASSERT_EQ(netlist.ports.size(), 4u);
  EXPECT_EQ(netlist.ports[0].name, "a[1]");
  EXPECT_EQ(netlist.ports[3].name, "z");
  EXPECT_EQ(netlist.ports[3].direction, "output");
  ASSERT_EQ(netlist.instances.size(), 2u);
  EXPECT_EQ(netlist.instances[0].name, "u[0]$x");
  EXPECT_EQ(netlist.instances[0].line, 8);
  EXPECT_EQ(netlist.instances[0].pins[1].net, "1'b1");
  EXPECT_EQ(netlist.instances[0].pins[2].net, "n[0]");
  ASSERT_EQ(netlist.assigns.size(), 1u);
  EXPECT_EQ(netlist.assigns[0].net, "z");
  EXPECT_EQ(netlist.assigns[0].from, "a[0]");
}

TEST(Netlist, GarbledInputFails) {
  EXPECT_NE(error_of([] { read_netlist("module m(a);\n input [1:0] a;\n inv u (.A(a), .Y());\nendmodule\n", "m.v"); }).find("m.v:3: pin u/A connects 2 bits"),
            std::string::npos);
  EXPECT_NE(error_of([] { read_netlist("module m(a);\n input a;\n inv u (.A(a)", "m.v"); }).find("truncated"), std::string::npos);
  EXPECT_NE(error_of([] { read_netlist("module m(a);\n input a;\n inv u (.A(b));\nendmodule\n", "m.v"); }).find("m.v:3: net b is not declared"),
            std::string::npos);
  EXPECT_NE(error_of([] { read_netlist("", "m.v"); }).find("no module"), std::string::npos);
  EXPECT_NE(error_of([] { read_netlist("module m(a);\n input a;\n always @(a) ;\nendmodule\n", "m.v"); }).find("m.v:3:"), std::string::npos);
}

TEST(PinActivity, HandCaseGivesTheInverterBothAlphas) {
  auto netlist = read_netlist(husk::read_file(kCases + "hand.v"), "hand.v");
  Directions dirs = {{"sky130_fd_sc_hd__inv_1", {{"A", "input"}, {"Y", "output"}}}};
  auto pins = pin_activity(netlist, dirs, hand(), "hand.v");
  ASSERT_EQ(pins.drivers.size(), 7u);  // six input port bits and u1/Y
  EXPECT_EQ(pins.drivers.back().sta_name(), "u1/Y");
  EXPECT_EQ(pins.drivers.back().activity.alpha(), 0.9);
  auto& a = pins.rows[pins.rows.size() - 2];
  EXPECT_EQ(a.instance + "/" + a.pin, "u1/A");
  EXPECT_EQ(a.activity.alpha(), 0.1);
}

TEST(PinActivity, MissingNetTwoDriversAndOpenInputFail) {
  auto vcd = hand();
  Directions dirs = {{"inv", {{"A", "input"}, {"Y", "output"}}}};
  auto build = [&](const std::string& body) {
    return read_netlist("module dut(tenth, ntenth);\n input tenth;\n output ntenth;\n wire other;\n" + body + "endmodule\n", "n.v");
  };
  EXPECT_NE(error_of([&] { pin_activity(build(" inv u (.A(other), .Y(ntenth));\n"), dirs, vcd, "n.v"); }).find("n.v:5: net other of u/A is not in the VCD"),
            std::string::npos);
  EXPECT_NE(error_of([&] { pin_activity(build(" inv u (.A(tenth), .Y(tenth));\n"), dirs, vcd, "n.v"); }).find("net tenth is driven by both port tenth and u/Y"),
            std::string::npos);
  EXPECT_NE(error_of([&] { pin_activity(build(" inv u (.Y(ntenth));\n"), dirs, vcd, "n.v"); }).find("input u/A is not connected"), std::string::npos);
  EXPECT_NE(error_of([&] { pin_activity(build(" inv u (.A(), .Y(ntenth));\n"), dirs, vcd, "n.v"); }).find("input u/A is left open"), std::string::npos);
  auto tied = pin_activity(build(" inv u (.A(1'b0), .Y(ntenth));\n"), dirs, vcd, "n.v");
  EXPECT_EQ(tied.rows[2].activity.t0, 1000);
  EXPECT_EQ(tied.rows[2].activity.alpha(), 1.0);
}

TEST(PinActivity, CsvRoundTripAndGarbledRows) {
  auto netlist = read_netlist(husk::read_file(kCases + "hand.v"), "hand.v");
  Directions dirs = {{"sky130_fd_sc_hd__inv_1", {{"A", "input"}, {"Y", "output"}}}};
  auto pins = pin_activity(netlist, dirs, hand(), "hand.v");
  auto text = pins_csv(pins);
  auto back = read_pins_csv(text, "pins.csv");
  EXPECT_EQ(back.duration, 1000);
  ASSERT_EQ(back.drivers.size(), pins.drivers.size());
  EXPECT_EQ(back.drivers.back().activity.t1, pins.drivers.back().activity.t1);

  auto garbled = text;
  garbled.replace(garbled.find(",900,"), 5, ",9x0,");
  EXPECT_NE(error_of([&] { read_pins_csv(garbled, "pins.csv"); }).find("pins.csv:"), std::string::npos);
  EXPECT_NE(error_of([&] { read_pins_csv("a,b\n", "pins.csv"); }).find("pins.csv:1: not a pin activity file"), std::string::npos);
  auto uneven = text;
  uneven.replace(uneven.rfind(",900,"), 5, ",901,");
  EXPECT_NE(error_of([&] { read_pins_csv(uneven, "pins.csv"); }).find("add up to 1001"), std::string::npos);
  auto huge = text;
  huge.replace(huge.rfind(",900,100,"), 9, ",9223372036854775807,100,");
  EXPECT_NE(error_of([&] { read_pins_csv(huge, "pins.csv"); }).find("more than 2^63"), std::string::npos);
}

TEST(AlphaSpread, PicksLeastAndGreatestInEitherOrder) {
  auto make = [](std::int64_t t0, const std::string& name) {
    VcdNet n;
    n.name = name;
    n.activity.t0 = t0;
    n.activity.t1 = 100 - t0;
    return n;
  };
  std::vector<VcdNet> up = {make(10, "a"), make(30, "b"), make(60, "c"), make(90, "d")};
  std::vector<VcdNet> down(up.rbegin(), up.rend());
  for (auto* nets : {&up, &down}) {
    auto s = alpha_spread(*nets, 0.2);
    EXPECT_EQ(s.least_net, "a");
    EXPECT_EQ(s.greatest_net, "d");
    EXPECT_DOUBLE_EQ(s.median, 0.45);
    EXPECT_EQ(s.below, 1);
  }
  // Just past the bound, and an odd count
  std::vector<VcdNet> odd = {make(20, "e"), make(19, "f"), make(50, "g")};
  auto s = alpha_spread(odd, 0.2);
  EXPECT_EQ(s.below, 1);
  EXPECT_DOUBLE_EQ(s.median, 0.2);
}

namespace {

std::vector<Driver> two_drivers() {
  Activity a, b;
  a.t0 = 600;
  a.t1 = 400;
  b.t0 = 250;
  b.t1 = 700;
  b.tx = 50;
  return {{"", "a", a}, {"u1", "Y", b}};
}

std::string sta_log(const std::string& u1) {
  return "Annotated 2 pin activities.\nactivity pin u1/A 1.0e+07 0.400 propagated\nactivity pin u1/Y " + u1 +
         "\nactivity port a 1.0e+07 0.400 saif\nreadback done\n";
}

}  // namespace

TEST(SaifText, DriversUnderTheirInstances) {
  auto text = saif_text({"dut", {"tb", "dut"}, "1 ns", 1000}, two_drivers());
  EXPECT_NE(text.find("(DURATION 1000)"), std::string::npos);
  EXPECT_NE(text.find("(TIMESCALE 1 ns)"), std::string::npos);
  EXPECT_NE(text.find("(INSTANCE tb\n  (INSTANCE dut\n    (NET\n      (a (T0 600) (T1 400) (TX 0) (TZ 0) (TC 0))\n    )\n    (INSTANCE u1\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("(Y (T0 250) (T1 700) (TX 50) (TZ 0) (TC 0))"), std::string::npos);
}

TEST(Readback, DutyWithinHalfTheLastDigit) {
  // The reader's duty of u1/Y is 0.7: 0.7004 passes and 0.7006 fails
  auto result = check_readback(sta_log("1.0e+07 0.7004 saif"), "sta.log", two_drivers(), 1000);
  EXPECT_EQ(result.annotated, 2);
  EXPECT_EQ(result.worst_pin, "u1/Y");
  EXPECT_NEAR(result.worst_duty_difference, 0.0004, 1e-12);
  EXPECT_NE(error_of([] { check_readback(sta_log("1.0e+07 0.7006 saif"), "sta.log", two_drivers(), 1000); }).find("sta.log:3: duty of u1/Y"),
            std::string::npos);
  // The swapped duty, T0 over DURATION, fails
  EXPECT_NE(error_of([] { check_readback(sta_log("1.0e+07 0.250 saif"), "sta.log", two_drivers(), 1000); }).find("duty of u1/Y"), std::string::npos);
}

TEST(Readback, WorstDifferenceInEitherOrder) {
  auto drivers = two_drivers();
  std::string log = "Annotated 2 pin activities.\nactivity pin u1/Y 1 0.7002 saif\nactivity port a 1 0.4001 saif\nreadback done\n";
  EXPECT_EQ(check_readback(log, "sta.log", drivers, 1000).worst_pin, "u1/Y");
  log = "Annotated 2 pin activities.\nactivity pin u1/Y 1 0.7001 saif\nactivity port a 1 0.4002 saif\nreadback done\n";
  EXPECT_EQ(check_readback(log, "sta.log", drivers, 1000).worst_pin, "a");
  std::reverse(drivers.begin(), drivers.end());
  EXPECT_EQ(check_readback(log, "sta.log", drivers, 1000).worst_pin, "a");
}

TEST(Readback, UnannotatedMissingWarningsAndGarbleFail) {
  auto drivers = two_drivers();
  auto fails_with = [&](const std::string& log, const std::string& says) {
    auto message = error_of([&] { check_readback(log, "sta.log", drivers, 1000); });
    EXPECT_NE(message.find(says), std::string::npos) << message;
  };
  fails_with(sta_log("1.0e+07 0.700 propagated"), "driven pin u1/Y is not annotated (propagated)");
  fails_with("Annotated 2 pin activities.\nactivity port a 1.0e+07 0.400 saif\nreadback done\n", "driven pin u1/Y is missing");
  fails_with("Warning: t.saif line 3, unknown instance\n" + sta_log("1.0e+07 0.700 saif"), "sta.log:1: OpenSTA: Warning");
  fails_with(sta_log("1.0e+07 0.700 saif") + "garbage here\n", "unparsed line 'garbage here'");
  fails_with("activity pin u1/Y 1 0.700 saif\nreadback done\n", "outside the read-back");
  fails_with("readback done\n", "read_saif did not run");
  fails_with("Annotated 2 pin activities.\nactivity port a 1.0e+07 0.400 saif\n", "did not finish");
  fails_with("Annotated 3 pin activities.\nactivity pin u1/Y 1 0.700 saif\nactivity port a 1 0.400 saif\nreadback done\n",
             "annotated 3 pins, the SAIF holds 2");
  fails_with("Annotated 2 pin activities.\nactivity pin u1/Y 1 0.7x saif\nreadback done\n", "sta.log:2:");
}

TEST(ActivityCommand, HandCaseWritesBothFilesAndBadInputWritesNone) {
  auto folder = scratch("hand");
  ActivityOptions options{kCases + "hand.vcd", "top.dut", "rst_n", kCases + "hand.v", husk_test::kit_path(kHdLib), folder + "/hand.saif",
                          folder + "/pins.csv", {}, {}};
  EXPECT_EQ(activity(options), 0);
  auto pins = read_pins_csv(husk::read_file(options.pins), options.pins);
  EXPECT_EQ(pins.drivers.size(), 7u);
  EXPECT_NE(husk::read_file(options.saif).find("(INSTANCE u1"), std::string::npos);

  // A bad VCD leaves neither file, not even the last run's
  options.vcd = kCases + "bad/truncated.vcd";
  options.scope = "top";
  EXPECT_NE(error_of([&] { activity(options); }).find("truncated.vcd:14"), std::string::npos);
  EXPECT_FALSE(fs::exists(options.saif));
  EXPECT_FALSE(fs::exists(options.pins));
}

namespace {

// A netlist of count flops on one clock buffer
std::string flops_on_one_buffer(int count, const std::string& extra = "") {
  std::ostringstream text;
  text << "module f(clk, rst_n, d);\n input clk;\n input rst_n;\n input d;\n wire ck;\n wire [" << count - 1 << ":0] q;\n"
       << " sky130_fd_sc_hd__clkbuf_8 b (.A(clk), .X(ck));\n" << extra;
  for (int k = 0; k < count; ++k)
    text << " sky130_fd_sc_hd__dfrtp_1 r" << k << " (.CLK(ck), .D(d), .RESET_B(rst_n), .Q(q[" << k << "]));\n";
  text << "endmodule\n";
  return text.str();
}

int mapped(const std::string& text, const std::string& folder) {
  std::string path = folder + "/f.v";
  husk::write_file_atomic(path, text);
  return mapped_check({path, husk_test::kit_path(kHdLib), "sky130_fd_sc_hd__", "inv_1 nand2_1 clkbuf_8 dfrtp_1", "clk", "clkbuf_8", ""});
}

}  // namespace

TEST(MappedCheck, ClockLoadJustUnderAndJustOverTheBuffersLimit) {
  auto folder = scratch("mapped");
  const auto& library = husk_test::kit_library(kHdLib);
  auto header = husk::liberty::read_header(library, "hd");
  double pin = std::max(husk::liberty::pin_capacitance(library, header, "sky130_fd_sc_hd__dfrtp_1", "CLK", "rise", "hd"),
                        husk::liberty::pin_capacitance(library, header, "sky130_fd_sc_hd__dfrtp_1", "CLK", "fall", "hd"));
  double limit = *husk::liberty::read_cell(library, "sky130_fd_sc_hd__clkbuf_8", "hd").pin("X").max_capacitance * header.cap_unit_f;
  int fits = static_cast<int>(std::floor(limit / pin));
  EXPECT_EQ(mapped(flops_on_one_buffer(fits), folder), 0);
  EXPECT_NE(error_of([&] { mapped(flops_on_one_buffer(fits + 1), folder); }).find("over its max_capacitance"), std::string::npos);
}

TEST(MappedCheck, OtherCellsAndAClockPortOnAFlopFail) {
  auto folder = scratch("mapped_cells");
  EXPECT_NE(error_of([&] { mapped(flops_on_one_buffer(2, " sky130_fd_sc_hd__xor2_1 x (.A(d), .B(d), .X());\n"), folder); })
                .find("x is a sky130_fd_sc_hd__xor2_1, not one of the allowed cells"),
            std::string::npos);
  EXPECT_NE(error_of([&] { mapped(flops_on_one_buffer(2, " \\$_AND_  g (.A(d), .B(d), .Y());\n"), folder); }).find("g is a $_AND_"), std::string::npos);
  EXPECT_NE(error_of([&] { mapped(flops_on_one_buffer(2, " sky130_fd_sc_hd__dfrtp_1 s (.CLK(clk), .D(d), .RESET_B(rst_n), .Q());\n"), folder); })
                .find("s/CLK takes the clock port"),
            std::string::npos);
}

namespace {

const std::string kSaifCases = husk_test::source_dir() + "/tests/cases/saif/";
const auto npos = std::string::npos;

Time window_time(const std::string& text) { return parse_time(text, "--window"); }

ActivityOptions hand_options(const std::string& folder) {
  return {kCases + "hand.vcd", "top.dut", "rst_n", kCases + "hand.v", husk_test::kit_path(kHdLib), folder + "/hand.saif", folder + "/pins.csv", {}, {}};
}

// The hand netlist without its wire esc[0], which the VCD scope still holds
std::string netlist_without_esc(const std::string& folder) {
  auto text = husk::read_file(kCases + "hand.v");
  const std::string wire = "  wire \\esc[0] ;\n";
  text.replace(text.find(wire), wire.size(), "");
  std::string path = folder + "/no_esc.v";
  husk::write_file_atomic(path, text);
  return path;
}

}  // namespace

TEST(VcdWindow, HandCutAtALineBoundaryFailsItsExpectedWindow) {
  // Read alone, the cut file passes and only its window shows the cut
  std::string path = kCases + "bad/cut_at_line.vcd";
  auto vcd = read_vcd(path, {"top.dut", "rst_n"});
  EXPECT_EQ(vcd.start, 100);
  EXPECT_EQ(vcd.end, 900);
  auto message = error_of([&] { check_window(vcd, path, window_time("100ns"), window_time("1100ns")); });
  EXPECT_NE(message.find(path + ": window read is 100 to 900 ticks of 1 ns, expected 100 to 1100 (100ns to 1100ns): the end differs"), npos) << message;
}

TEST(VcdWindow, OneTickShortOrLongFailsAndTheRightWindowPasses) {
  auto vcd = hand();
  std::string path = kCases + "hand.vcd";
  struct Case {
    std::string start, end, says;
  };
  std::vector<Case> cases = {
      {"100ns", "1099ns", "expected 100 to 1099 (100ns to 1099ns): the end differs"},
      {"100ns", "1101ns", "expected 100 to 1101 (100ns to 1101ns): the end differs"},
      {"99ns", "1100ns", "expected 99 to 1100 (99ns to 1100ns): the start differs"},
      {"101ns", "1100ns", "expected 101 to 1100 (101ns to 1100ns): the start differs"},
      {"101ns", "1099ns", "both ends differ"},
  };
  for (auto& c : cases) {
    auto message = error_of([&] { check_window(vcd, path, window_time(c.start), window_time(c.end)); });
    EXPECT_NE(message.find(path + ": window read is 100 to 1100 ticks of 1 ns"), npos) << message;
    EXPECT_NE(message.find(c.says), npos) << message;
  }

  // Pass the same window in other units
  EXPECT_NO_THROW(check_window(vcd, path, window_time("100ns"), window_time("1100ns")));
  EXPECT_NO_THROW(check_window(vcd, path, window_time("0.1us"), window_time("1.1 us")));
  EXPECT_NO_THROW(check_window(vcd, path, window_time("100000ps"), window_time("1100000ps")));
}

TEST(VcdWindow, TimeBetweenTicksFails) {
  VcdResult vcd;
  vcd.timescale = "10 ps";
  vcd.tick_multiple = 10;
  vcd.tick_power = -12;
  EXPECT_EQ(to_ticks(window_time("20ps"), vcd, "w"), 2);
  EXPECT_EQ(to_ticks(window_time("1.23ns"), vcd, "w"), 123);
  EXPECT_EQ(to_ticks(window_time("0ns"), vcd, "w"), 0);
  EXPECT_NE(error_of([&] { to_ticks(window_time("15ps"), vcd, "w"); }).find("w: time 15ps is not a whole number of ticks of 10 ps"), npos);
  EXPECT_NE(error_of([&] { to_ticks(window_time("1.234ns"), vcd, "w"); }).find("not a whole number of ticks"), npos);
  EXPECT_NE(error_of([&] { to_ticks(window_time("5fs"), vcd, "w"); }).find("not a whole number of ticks"), npos);
  EXPECT_NE(error_of([&] { to_ticks(window_time("999999999999999999s"), vcd, "w"); }).find("overflows"), npos);

  // Check the end on the hand VCD's 1 ns ticks
  auto hand_vcd = hand();
  EXPECT_NE(error_of([&] { check_window(hand_vcd, "hand.vcd", window_time("100ns"), window_time("1100.5ns")); })
                .find("hand.vcd, window end: time 1100.5ns is not a whole number of ticks of 1 ns"),
            npos);
}

TEST(VcdWindow, GarbledTimesFail) {
  for (std::string text : {"", "20", "ns", "20xs", "20 ks", "-20ns", "20.ns", ".5ns", "2e3ns", "20  ns", "20ns ", "1.2.3ns", "1234567890123456789ns"}) {
    auto message = error_of([&] { parse_time(text, "--window"); });
    EXPECT_EQ(message.rfind("--window: time '" + text + "'", 0), 0u) << message;
  }
  auto time = parse_time("1.5 us", "--window");
  EXPECT_EQ(time.digits, 15);
  EXPECT_EQ(time.power, -7);
}

TEST(ScopeNets, ExtraVcdNetFailsNamingItUnlessListed) {
  auto folder = scratch("scope_one");
  auto vcd = hand();
  auto netlist = read_netlist(husk::read_file(netlist_without_esc(folder)), "no_esc.v");
  auto message = error_of([&] { match_scope(netlist, vcd, {}, "no_esc.v", "hand.vcd", "top.dut"); });
  EXPECT_NE(message.find("hand.vcd:18: net esc[0] of scope top.dut is not in no_esc.v"), npos) << message;
  EXPECT_NO_THROW(match_scope(netlist, vcd, {"esc[0]"}, "no_esc.v", "hand.vcd", "top.dut"));
  EXPECT_NO_THROW(match_scope(read_netlist(husk::read_file(kCases + "hand.v"), "hand.v"), vcd, {}, "hand.v", "hand.vcd", "top.dut"));
}

TEST(ScopeNets, ManyExtraNetsNameTheFirstFewAndTheCount) {
  auto vcd = hand();
  auto netlist = read_netlist("module dut(rst_n);\n input rst_n;\nendmodule\n", "n.v");
  auto message = error_of([&] { match_scope(netlist, vcd, {}, "n.v", "hand.vcd", "top.dut"); });
  EXPECT_NE(message.find("hand.vcd:14: 7 nets of scope top.dut are not in n.v: tenth, ntenth, xz, bus[2], bus[1] and 2 more"), npos) << message;

  // Listing all but one leaves exactly that one
  message = error_of([&] { match_scope(netlist, vcd, {"tenth", "ntenth", "xz", "bus[2]", "bus[1]", "bus[0]"}, "n.v", "hand.vcd", "top.dut"); });
  EXPECT_NE(message.find("hand.vcd:18: net esc[0] of scope top.dut is not in n.v"), npos) << message;
}

TEST(ScopeNets, StaleListFails) {
  auto folder = scratch("scope_stale");
  auto vcd = hand();
  auto full = read_netlist(husk::read_file(kCases + "hand.v"), "hand.v");
  auto short_one = read_netlist(husk::read_file(netlist_without_esc(folder)), "no_esc.v");
  EXPECT_NE(error_of([&] { match_scope(short_one, vcd, {"esc[0]", "gone"}, "no_esc.v", "hand.vcd", "top.dut"); })
                .find("--not-in-netlist: net gone is not in scope top.dut of hand.vcd"),
            npos);
  EXPECT_NE(error_of([&] { match_scope(full, vcd, {"tenth"}, "hand.v", "hand.vcd", "top.dut"); }).find("--not-in-netlist: net tenth is declared in hand.v"),
            npos);
  EXPECT_NE(error_of([&] { match_scope(full, vcd, {"esc[0]"}, "hand.v", "hand.vcd", "top.dut"); }).find("net esc[0] is declared in hand.v"), npos);
}

TEST(ActivityCommand, WindowAndScopeFailuresWriteNothing) {
  auto folder = scratch("window");
  auto options = hand_options(folder);
  options.window = {"100ns", "1100ns"};
  ASSERT_EQ(activity(options), 0);

  // Each failing run removes the last run's files and writes none
  auto fails = [&](const ActivityOptions& bad, const std::string& says) {
    ASSERT_EQ(activity(options), 0);
    auto message = error_of([&] { activity(bad); });
    EXPECT_NE(message.find(says), npos) << message;
    EXPECT_FALSE(fs::exists(bad.saif)) << says;
    EXPECT_FALSE(fs::exists(bad.pins)) << says;
  };
  auto cut = options;
  cut.vcd = kCases + "bad/cut_at_line.vcd";
  fails(cut, "cut_at_line.vcd: window read is 100 to 900 ticks of 1 ns, expected 100 to 1100 (100ns to 1100ns): the end differs");
  auto late = options;
  late.window = {"100ns", "1101ns"};
  fails(late, "hand.vcd: window read is 100 to 1100 ticks of 1 ns, expected 100 to 1101 (100ns to 1101ns): the end differs");
  auto extra = options;
  extra.netlist = netlist_without_esc(folder);
  fails(extra, "hand.vcd:18: net esc[0] of scope top.dut is not in " + extra.netlist);
  auto stale = options;
  stale.not_in_netlist = {"gone"};
  fails(stale, "--not-in-netlist: net gone is not in scope top.dut");

  // Pass the extra net once it is listed
  extra.not_in_netlist = {"esc[0]"};
  EXPECT_EQ(activity(extra), 0);
  EXPECT_EQ(read_pins_csv(husk::read_file(extra.pins), extra.pins).drivers.size(), 7u);
}

TEST(ActivityCommand, WindowAndListFromTheCommandLine) {
  auto folder = scratch("command_line");
  auto options = hand_options(folder);
  std::string common = "--vcd " + options.vcd + " --scope top.dut --reset rst_n --netlist " + netlist_without_esc(folder) + " --lib " + options.lib +
                       " --saif " + options.saif + " --pins " + options.pins;
  auto run = [&](const std::string& more) {
    CLI::App app;
    auto command = add_activity(app);
    app.parse("activity " + common + more, false);
    return command.run();
  };
  EXPECT_EQ(run(" --window 100ns 1100ns --not-in-netlist esc[0]"), 0);
  EXPECT_NE(error_of([&] { run(" --window 100ns 1099ns --not-in-netlist esc[0]"); }).find("the end differs"), npos);
  EXPECT_NE(error_of([&] { run(" --window 100ns 1100ns"); }).find("net esc[0] of scope top.dut"), npos);
  EXPECT_THROW(run(" --window 100ns --not-in-netlist esc[0]"), CLI::ParseError);
}

TEST(ActivityCommand, OutputNamingAnInputIsRefusedAndTheInputKept) {
  auto folder = scratch("overlap");
  std::string kit_lib = husk_test::kit_path(kHdLib);
  fs::copy_file(kCases + "hand.vcd", folder + "/hand.vcd");
  fs::copy_file(kCases + "hand.v", folder + "/hand.v");
  fs::create_symlink(folder + "/hand.vcd", folder + "/link.vcd");
  fs::create_hard_link(folder + "/hand.v", folder + "/hard.v");

  // Links to the kit Liberty, so a failed refusal removes a link and never the kit's file
  fs::create_symlink(kit_lib, folder + "/cells.lib");
  fs::create_symlink(kit_lib, folder + "/other.lib");
  ActivityOptions base{folder + "/hand.vcd", "top.dut", "rst_n", folder + "/hand.v", folder + "/cells.lib", folder + "/out.saif", folder + "/out.csv", {}, {}};
  std::string vcd_text = husk::read_file(base.vcd), netlist_text = husk::read_file(base.netlist);
  std::string relative_saif = fs::relative(base.saif).string();
  ASSERT_NE(relative_saif[0], '/');

  struct Case {
    std::string vcd, saif, pins, says;
  };
  std::vector<Case> cases = {
      {base.vcd, base.vcd, base.pins, "--saif names the same file as --vcd"},
      {base.vcd, folder + "/./hand.v", base.pins, "--saif names the same file as --netlist"},
      {base.vcd, folder + "/other.lib", base.pins, "--saif names the same file as --lib"},
      {base.vcd, base.saif, folder + "/link.vcd", "--pins names the same file as --vcd"},
      {base.vcd, base.saif, folder + "/hard.v", "--pins names the same file as --netlist"},
      {base.vcd, base.saif, base.lib, "--pins names the same file as --lib"},
      {base.vcd, base.saif, relative_saif, "--pins names the same file as --saif"},
      {base.vcd, folder + "/new/out", folder + "/new/../new/out", "--pins names the same file as --saif"},
      {folder + "/absent.vcd", folder + "/absent.vcd", base.pins, "--saif names the same file as --vcd"},
  };
  for (auto& c : cases) {
    // Leave an earlier run's files, which must survive the refusal as well
    husk::write_file_atomic(base.saif, "earlier");
    husk::write_file_atomic(base.pins, "earlier");
    auto options = base;
    options.vcd = c.vcd;
    options.saif = c.saif;
    options.pins = c.pins;
    auto message = error_of([&] { activity(options); });
    EXPECT_NE(message.find(c.says), npos) << message;
    EXPECT_NE(message.find("refused and nothing is removed"), npos) << message;

    // Check every input and the earlier outputs
    EXPECT_EQ(husk::read_file(base.vcd), vcd_text) << c.says;
    EXPECT_EQ(husk::read_file(base.netlist), netlist_text) << c.says;
    EXPECT_EQ(husk::read_file(folder + "/hard.v"), netlist_text) << c.says;
    EXPECT_TRUE(fs::is_symlink(folder + "/link.vcd")) << c.says;
    EXPECT_TRUE(fs::is_symlink(base.lib)) << c.says;
    EXPECT_TRUE(fs::is_symlink(folder + "/other.lib")) << c.says;
    EXPECT_TRUE(fs::exists(kit_lib)) << c.says;
    EXPECT_TRUE(fs::exists(base.saif)) << c.says;
    EXPECT_TRUE(fs::exists(base.pins)) << c.says;
  }

  // Refuse a bare relative name against its absolute spelling from inside the folder, where
  // neither file exists yet and the relative name has no existing part to resolve
  struct Restore {
    fs::path folder = fs::current_path();
    ~Restore() { fs::current_path(folder); }
  } restore;
  fs::remove(base.saif);
  fs::remove(base.pins);
  fs::current_path(folder);
  auto relative = base;
  relative.saif = "fresh.saif";
  relative.pins = folder + "/fresh.saif";
  EXPECT_NE(error_of([&] { activity(relative); }).find("--pins names the same file as --saif fresh.saif"), npos);
  EXPECT_EQ(husk::read_file(base.vcd), vcd_text);

  // Run with the paths apart
  EXPECT_EQ(activity(base), 0);
}

TEST(Netlist, AnsiHeaderIsRefusedAtItsLine) {
  auto message = error_of([] { read_netlist("module m (input a, output y);\n inv u (.A(a), .Y(y));\nendmodule\n", "m.v"); });
  EXPECT_NE(message.find("m.v:1: module m declares its ports in the header (ANSI style, 'input'), which is not read"), npos) << message;
  message = error_of([] { read_netlist("module m (a,\n  output y);\n input a;\nendmodule\n", "m.v"); });
  EXPECT_NE(message.find("m.v:2: module m declares its ports in the header (ANSI style, 'output')"), npos) << message;
  message = error_of([] { read_netlist(husk::read_file(kCases + "ansi.v"), "ansi.v"); });
  EXPECT_NE(message.find("ansi.v:2: module dut declares its ports in the header"), npos) << message;

  // Take an escaped port named like a keyword as a name
  auto netlist = read_netlist("module m (\\input , y);\n input \\input ;\n output y;\nendmodule\n", "m.v");
  ASSERT_EQ(netlist.ports.size(), 2u);
  EXPECT_EQ(netlist.ports[0].name, "input");
}

TEST(ActivityCommand, AnsiNetlistFailsAtItsHeaderAndWritesNothing) {
  auto folder = scratch("ansi");
  auto options = hand_options(folder);
  options.netlist = kCases + "ansi.v";
  auto message = error_of([&] { activity(options); });
  EXPECT_NE(message.find(options.netlist + ":2: module dut declares its ports in the header (ANSI style"), npos) << message;
  EXPECT_FALSE(fs::exists(options.saif));
  EXPECT_FALSE(fs::exists(options.pins));
}

TEST(MappedCheck, AnsiNetlistFailsAtItsHeader) {
  auto folder = scratch("mapped_ansi");
  std::string report = folder + "/cells.md";
  auto message =
      error_of([&] { mapped_check({kCases + "ansi.v", husk_test::kit_path(kHdLib), "sky130_fd_sc_hd__", "inv_1", "clk", "clkbuf_8", report}); });
  EXPECT_NE(message.find(kCases + "ansi.v:2: module dut declares its ports in the header (ANSI style"), npos) << message;
  EXPECT_FALSE(fs::exists(report));
}

TEST(MappedCheck, ReportNamingTheNetlistIsRefused) {
  auto folder = scratch("mapped_report");
  std::string path = folder + "/f.v", text = flops_on_one_buffer(2);
  husk::write_file_atomic(path, text);
  auto message = error_of([&] {
    mapped_check({path, husk_test::kit_path(kHdLib), "sky130_fd_sc_hd__", "inv_1 nand2_1 clkbuf_8 dfrtp_1", "clk", "clkbuf_8", folder + "/./f.v"});
  });
  EXPECT_NE(message.find("--report names the same file as --netlist"), npos) << message;
  EXPECT_EQ(husk::read_file(path), text);
}

TEST(SaifFile, ReadsWhatSaifTextWrites) {
  auto drivers = two_drivers();
  auto saif = read_saif(saif_text({"dut", {"tb", "dut"}, "1 ns", 1000}, drivers), "t.saif", {"tb", "dut"});
  EXPECT_EQ(saif.design, "dut");
  EXPECT_EQ(saif.timescale, "1 ns");
  EXPECT_EQ(saif.duration, 1000);
  ASSERT_EQ(saif.drivers.size(), 2u);
  EXPECT_EQ(saif.drivers[0].sta_name(), "a");
  EXPECT_EQ(saif.drivers[1].sta_name(), "u1/Y");
  EXPECT_EQ(saif.drivers[1].activity.tx, 50);
  EXPECT_EQ(saif.lines, (std::vector<int>{11, 15}));
  EXPECT_NO_THROW(match_pins(saif, drivers, 1000, "t.saif", "pins.csv"));
}

TEST(SaifFile, GarbledTruncatedOrForeignFails) {
  auto text = saif_text({"dut", {"tb", "dut"}, "1 ns", 1000}, two_drivers());
  auto fails = [&](const std::string& bad, const std::vector<std::string>& scope, const std::string& says) {
    auto message = error_of([&] { read_saif(bad, "t.saif", scope); });
    EXPECT_NE(message.find(says), npos) << message;
  };
  auto edit = [&](const std::string& from, const std::string& to) {
    auto copy = text;
    copy.replace(copy.find(from), from.size(), to);
    return copy;
  };
  const std::string a = "      (a (T0 600) (T1 400) (TX 0) (TZ 0) (TC 0))\n";
  fails(text.substr(0, text.size() - 3), {"tb", "dut"}, "t.saif:1: list has no closing parenthesis (truncated)");
  fails(text, {"fir_tb", "dut"}, "t.saif:8: INSTANCE tb where the scope names fir_tb");
  fails(text, {"tb"}, "t.saif:9: INSTANCE dut must hold exactly one NET list");
  fails(edit(" (TC 0))\n", ")\n"), {"tb", "dut"}, "t.saif:11: a lacks one of T0, T1, TX, TZ and TC");
  fails(edit("(T0 600)", "(T0 601)"), {"tb", "dut"}, "t.saif:11: times of a add up to 1001, DURATION is 1000");
  fails(edit("(T1 400)", "(T1 4x0)"), {"tb", "dut"}, "t.saif:11: '4x0' is not a count");
  fails(edit("(TC 0))\n", "(TC 0) (IG 0))\n"), {"tb", "dut"}, "t.saif:11: unparsed field of a");
  fails(edit(a, a + a), {"tb", "dut"}, "t.saif:12: a is given twice");
  fails(edit("(T0 600) (T1 400)", "(T0 9223372036854775807) (T1 1)"), {"tb", "dut"}, "t.saif:11: times of a add up to more than 2^63");
  fails(edit("(DIVIDER / )", "(COLOR red)"), {"tb", "dut"}, "t.saif:5: unparsed item (COLOR)");
  fails(edit("(DURATION 1000)\n", ""), {"tb", "dut"}, "t.saif: no DURATION");
  fails(text + "x\n", {"tb", "dut"}, "t.saif:21: text after the closing parenthesis");
  fails("hello\n", {"tb", "dut"}, "t.saif:1: not a SAIF");
  fails("", {"tb", "dut"}, "t.saif:1: not a SAIF");
}

TEST(SaifFile, PinFileAndSaifMustHoldTheSamePins) {
  auto drivers = two_drivers();
  auto text = saif_text({"dut", {"tb", "dut"}, "1 ns", 1000}, drivers);
  auto full = read_saif(text, "t.saif", {"tb", "dut"});
  auto without_y = read_saif(text.replace(text.find("    (Y "), text.find("\n", text.find("    (Y ")) - text.find("    (Y ") + 1, ""), "t.saif", {"tb", "dut"});
  EXPECT_NE(error_of([&] { match_pins(without_y, drivers, 1000, "t.saif", "pins.csv"); })
                .find("t.saif: the SAIF holds 1 driven pin, pins.csv 2. Missing from the SAIF: u1/Y"),
            npos);
  EXPECT_NE(error_of([&] { match_pins(full, {drivers[0]}, 1000, "t.saif", "pins.csv"); })
                .find("t.saif: the SAIF holds 2 driven pins, pins.csv 1. Not in pins.csv: u1/Y"),
            npos);
  EXPECT_NE(error_of([&] { match_pins(full, drivers, 999, "t.saif", "pins.csv"); }).find("DURATION is 1000, the rows of pins.csv add up to 999"), npos);
  auto toggled = drivers;
  toggled[1].activity.toggles = 3;
  EXPECT_NE(error_of([&] { match_pins(full, toggled, 1000, "t.saif", "pins.csv"); }).find("t.saif:15: times of u1/Y differ from pins.csv"), npos);
}

TEST(Readback, CountMismatchNamesTheUnannotatedPins) {
  std::string log = "Annotated 1 pin activities.\nactivity pin u1/Y 1 0.700 propagated\nactivity port a 1 0.400 saif\nreadback done\n";
  auto message = error_of([&] { check_readback(log, "sta.log", two_drivers(), 1000); });
  EXPECT_NE(message.find("sta.log: OpenSTA annotated 1 pins, the SAIF holds 2. Not annotated: u1/Y"), npos) << message;
}

namespace {

// The hand case's SAIF and pins, and saif-check options on them
SaifCheckOptions hand_saif_check(const std::string& folder) {
  auto options = hand_options(folder);
  if (activity(options) != 0) throw std::runtime_error("activity failed on the hand case");
  return {options.netlist, options.lib, options.saif, options.scope, options.pins, husk_test::source_dir() + "/tcl/saif_readback.tcl",
          folder + "/readback"};
}

}  // namespace

TEST(SaifCheck, PinRemovedFromTheSaifIsNamedWithBothCounts) {
  auto folder = scratch("saif_missing");
  auto options = hand_saif_check(folder);
  auto text = husk::read_file(options.saif);
  size_t entry = text.find("(Y (T0 900)");
  ASSERT_NE(entry, npos) << text;
  size_t begin = text.rfind('\n', entry) + 1;
  text.erase(begin, text.find('\n', entry) + 1 - begin);
  options.saif = folder + "/missing.saif";
  husk::write_file_atomic(options.saif, text);

  auto message = error_of([&] { saif_check(options); });
  EXPECT_NE(message.find(options.saif + ": the SAIF holds 6 driven pins, " + options.pins + " 7. Missing from the SAIF: u1/Y"), npos) << message;
  EXPECT_FALSE(fs::exists(options.work + "/sta.log"));
}

TEST(SaifCheck, StandInsReportTheExitCodeOrSignal) {
  auto folder = scratch("saif_stand_in");
  auto options = hand_saif_check(folder);
  auto says = [&](const std::string& program, const std::string& text) {
    options.sta = program;
    auto message = error_of([&] { saif_check(options); });
    EXPECT_NE(message.find(options.work + "/sta.log: OpenSTA failed (" + text), npos) << message;
    EXPECT_EQ(message.find("256"), npos) << message;
  };
  says(kSaifCases + "sta_exits_1", "exit code 1): stand-in: failing on purpose");
  says(kSaifCases + "sta_killed", "");
  EXPECT_NE(error_of([&] { saif_check(options); }).find("signal 9"), npos);
  says(folder + "/no_such_sta", "exit code 127, the shell found no " + folder + "/no_such_sta");
}

TEST(SaifCheck, HandCaseReadsBackThroughOpenSta) {
  auto folder = scratch("saif_sta");
  auto options = hand_saif_check(folder);
  EXPECT_EQ(saif_check(options), 0);
  EXPECT_NE(husk::read_file(options.work + "/sta.log").find("Annotated 7 pin activities"), npos);
}
