// Switch-level run of a netlist from its VCD
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>

#include "activity/verilog.hpp"
#include "common/text.hpp"
#include "spice/subckt.hpp"
#include "support.hpp"
#include "switch/commands.hpp"
#include "switch/drive.hpp"

namespace fs = std::filesystem;
using namespace husk::switch_level;
using husk_test::error_of;

namespace {

const char* kCells = R"(
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt pull A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt ring EN VGND VNB VPB VPWR Y
X0 a EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 a Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a EN m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 m Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Y b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Y b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
)";

// Cell models of the text above, by name, each combinational
struct Kinds {
  std::map<std::string, husk::spice::Subckt> subckts = husk::spice::read_subckts(kCells, "cells.spice");
  std::vector<std::unique_ptr<Cell>> cells;
  std::map<std::string, CellKind> kinds;

  Kinds() {
    for (auto& [name, subckt] : subckts) {
      cells.push_back(std::make_unique<Cell>(subckt));
      kinds[name] = {cells.back().get(), false};
    }
  }
};

std::string write(const std::string& name, const std::string& text) {
  fs::path path = fs::path(testing::TempDir()) / "switch_drive" / name;
  fs::create_directories(path.parent_path());
  std::ofstream(path) << text;
  return path.string();
}

// A VCD of scope top: a header of one-bit wires, then the body as given
std::string vcd(const std::vector<std::string>& nets, const std::string& body) {
  std::string text = "$timescale 1ns $end\n$scope module top $end\n";
  char code = '!';
  for (auto& net : nets) text += std::string("$var wire 1 ") + code++ + " " + net + " $end\n";
  return text + "$upscope $end\n$enddefinitions $end\n" + body;
}

husk::activity::Netlist netlist(const std::string& text) { return husk::activity::read_netlist(text, "top.v"); }

DriveOptions whole_file() {
  DriveOptions options;
  options.scope = "top";
  return options;
}

}  // namespace

// An inverter: the pMOS gate net is the input pin, and the self-check holds Y to the VCD
TEST(SwitchDrive, InverterAlphaAndSelfCheck) {
  Kinds kinds;
  auto top = netlist("module top(a, y);\n input a;\n output y;\n inv u0 (.A(a), .Y(y));\nendmodule\n");
  // a at 0 for 10 of 40 ns
  std::string path = write("inv.vcd", vcd({"a", "y"}, "#0\n$dumpvars\n1!\n0\"\n$end\n#10\n0!\n1\"\n#20\n1!\n0\"\n#40\n"));
  auto result = drive(top, "top.v", kinds.kinds, path, whole_file());
  ASSERT_EQ(result.groups.size(), 1u);
  EXPECT_EQ(result.groups[0].group, "A");
  EXPECT_EQ(result.groups[0].t0, 10);
  EXPECT_EQ(result.groups[0].t1, 30);
  EXPECT_DOUBLE_EQ(result.groups[0].alpha(), 0.25);
  EXPECT_EQ(result.instance_events, 3);
  check_input_groups(result, path);
  std::printf("inverter: alpha of A %.4f over %lld ns, %lld outputs compared\n", result.groups[0].alpha(),
              static_cast<long long>(result.vcd.duration()), static_cast<long long>(result.outputs_checked));
}

// Two inputs that change in one time stamp form one event, so the nand2 output never glitches
TEST(SwitchDrive, OneEventPerTimeStamp) {
  Kinds kinds;
  auto top = netlist("module top(a, b, y);\n input a;\n input b;\n output y;\n nand2 u0 (.A(a), .B(b), .Y(y));\nendmodule\n");
  std::string path = write("nand2.vcd", vcd({"a", "b", "y"}, "#0\n0!\n1\"\n1#\n#10\n1!\n0\"\n#20\n"));
  auto result = drive(top, "top.v", kinds.kinds, path, whole_file());
  EXPECT_EQ(result.instance_events, 2);
  std::printf("nand2: %lld events for two stamps, Y held at 1\n", static_cast<long long>(result.instance_events));
}

// A wrong output in the VCD fails, naming the instance, the pin and the time
TEST(SwitchDrive, SelfCheckMismatchFails) {
  Kinds kinds;
  auto top = netlist("module top(a, y);\n input a;\n output y;\n inv u0 (.A(a), .Y(y));\nendmodule\n");
  std::string path = write("inv_wrong.vcd", vcd({"a", "y"}, "#0\n1!\n0\"\n#10\n0!\n#20\n1\"\n#30\n"));
  std::string message = error_of([&] { drive(top, "top.v", kinds.kinds, path, whole_file()); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("self-check: inv u0 pin Y at 10"), std::string::npos);
  EXPECT_NE(message.find("switch level 1"), std::string::npos);
}

// An instance pin whose net the VCD lacks fails, naming the net and the pin
TEST(SwitchDrive, PinAbsentFromVcdFails) {
  Kinds kinds;
  auto top = netlist("module top(a, y);\n input a;\n output y;\n wire n;\n inv u0 (.A(n), .Y(y));\nendmodule\n");
  std::string path = write("inv_missing.vcd", vcd({"a", "y"}, "#0\n1!\n0\"\n#10\n"));
  std::string message = error_of([&] { drive(top, "top.v", kinds.kinds, path, whole_file()); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("net n of u0/A is not in the VCD scope"), std::string::npos);
}

// A fight at the settled point fails, naming the cell, instance, time and node
TEST(SwitchDrive, FightFails) {
  Kinds kinds;
  auto top = netlist("module top(a, b, y);\n input a;\n input b;\n output y;\n pull u0 (.A(a), .B(b), .Y(y));\nendmodule\n");
  std::string path = write("pull.vcd", vcd({"a", "b", "y"}, "#0\n1!\n1\"\n0#\n#10\n0!\n#20\n"));
  std::string message = error_of([&] { drive(top, "top.v", kinds.kinds, path, whole_file()); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("pull u0 at 10"), std::string::npos);
  EXPECT_NE(message.find("a fight: node Y"), std::string::npos);
}

// An event that does not settle within the passes fails, naming the cell, instance and time
TEST(SwitchDrive, UnsettledEventFails) {
  Kinds kinds;
  auto top = netlist("module top(en, y);\n input en;\n output y;\n ring u0 (.EN(en), .Y(y));\nendmodule\n");
  std::string path = write("ring.vcd", vcd({"en", "y"}, "#0\n0!\n1\"\n#10\n1!\n#20\n"));
  auto options = whole_file();
  options.passes = 5;
  std::string message = error_of([&] { drive(top, "top.v", kinds.kinds, path, options); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("ring u0 at 10"), std::string::npos);
  EXPECT_NE(message.find("no settled point within 5 passes"), std::string::npos);
}

// A cell with no switch model fails, naming it and the instance
TEST(SwitchDrive, CellWithoutModelFails) {
  Kinds kinds;
  auto top = netlist("module top(a, y);\n input a;\n output y;\n buf u0 (.A(a), .Y(y));\nendmodule\n");
  std::string path = write("buf.vcd", vcd({"a", "y"}, "#0\n1!\n1\"\n#10\n"));
  std::string message = error_of([&] { drive(top, "top.v", kinds.kinds, path, whole_file()); });
  EXPECT_NE(message.find("no switch model of cell buf (u0)"), std::string::npos);
}

// dfrtp_1's Q is compared one unit delay after the clock edge: the kit model's timing passes and
// a Q that changes at the edge itself fails
TEST(SwitchDrive, RegisterQAfterTheUnitDelay) {
  for (std::string kit : {"sky130hd", "sky130hdll"}) {
    std::string name = "sky130_fd_sc_" + kit.substr(6) + "__dfrtp_1";
    std::string source = husk_test::source_dir() + "/tests/fixtures/cells/" + kit + "/dfrtp_1.extracted.spice";
    auto subckts = husk::spice::read_subckts(husk::read_file(source), source);
    Cell cell(husk::spice::find_subckt(subckts, name, source), {"CLK", "D", "RESET_B"});
    std::map<std::string, CellKind> kinds{{name, {&cell, true}}};
    auto top = netlist("module top(clk, d, rst_n, q);\n input clk;\n input d;\n input rst_n;\n output q;\n " + name +
                       " u0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));\nendmodule\n");
    auto options = whole_file();
    options.unit_delay = "1ns";

    // Reset, then D = 1 taken at the edge at 10 ns; Q leaves x 1 ns after reset and rises at 11 ns
    std::string body = "#0\n0!\n0\"\n0#\nx$\n#1\n0$\n#5\n1#\n#7\n1\"\n#10\n1!\n#11\n1$\n#15\n0!\n#20\n";
    std::string good = write(kit + "_dff.vcd", vcd({"clk", "d", "rst_n", "q"}, body));
    auto result = drive(top, "top.v", kinds, good, options);
    check_input_groups(result, good);
    EXPECT_EQ(result.groups.size(), 9u);

    // Q moved to the edge
    std::string early = write(kit + "_dff_early.vcd", vcd({"clk", "d", "rst_n", "q"}, "#0\n0!\n0\"\n0#\nx$\n#1\n0$\n#5\n1#\n#7\n1\"\n#10\n1!\n1$\n#15\n0!\n#20\n"));
    std::string message = error_of([&] { drive(top, "top.v", kinds, early, options); });
    std::printf("%s: %s\n", kit.c_str(), message.c_str());
    EXPECT_NE(message.find("pin Q at 10"), std::string::npos);
    EXPECT_NE(message.find("one unit delay before"), std::string::npos);

    // No unit delay given
    options.unit_delay.clear();
    EXPECT_NE(error_of([&] { drive(top, "top.v", kinds, good, options); }).find("no unit delay"), std::string::npos);
  }
}

// A group on an input pin that disagrees with the VCD reader fails, naming the instance and pin
TEST(SwitchDrive, InputGroupAgainstTheReader) {
  Kinds kinds;
  auto top = netlist("module top(a, y);\n input a;\n output y;\n inv u0 (.A(a), .Y(y));\nendmodule\n");
  std::string path = write("inv_reader.vcd", vcd({"a", "y"}, "#0\n1!\n0\"\n#10\n0!\n1\"\n#40\n"));
  auto result = drive(top, "top.v", kinds.kinds, path, whole_file());
  check_input_groups(result, path);
  result.groups[0].t0 += 1;
  std::string message = error_of([&] { check_input_groups(result, path); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("u0 (inv) pin A"), std::string::npos);
}

// The run's command fails on a missing cell netlist, naming the file
TEST(SwitchDrive, MissingCellNetlistFails) {
  std::string empty = (fs::path(testing::TempDir()) / "switch_drive" / "no_netlists").string();
  fs::remove_all(empty);
  fs::create_directories(empty);
  PmosAlphaOptions options;
  options.cells = husk_test::source_dir() + "/cells/cells.toml";
  options.kit = "sky130hd";
  options.netlist = write("one_inv.v", "module top(a, y);\n input a;\n output y;\n sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(y));\nendmodule\n");
  options.lib = write("one_inv.lib",
                      "library (tiny) {\n cell (sky130_fd_sc_hd__inv_1) {\n  pin (A) { direction : input; }\n  pin (Y) { direction : output; }\n }\n}\n");
  options.netlists = empty;
  options.vcd = write("one_inv.vcd", vcd({"a", "y"}, "#0\n1!\n0\"\n#10\n"));
  options.scope = "top";
  options.reset = "a";
  options.unit_delay = "1ns";
  options.alpha = empty + "/alpha.csv";
  options.summary = empty + "/alpha.json";
  std::string message = error_of([&] { pmos_alpha(options); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("no_netlists/inv_1.extracted.spice"), std::string::npos);
  EXPECT_NE(message.find("is missing"), std::string::npos);
  EXPECT_FALSE(fs::exists(options.alpha));

  // A garbled card in the netlist fails naming its line
  write("no_netlists/inv_1.extracted.spice", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A\n.ends\n");
  message = error_of([&] { pmos_alpha(options); });
  std::printf("%s\n", message.c_str());
  EXPECT_NE(message.find("inv_1.extracted.spice:2"), std::string::npos);
}
