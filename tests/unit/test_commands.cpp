// Subcommand failures and session steps
#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>

#include "common/text.hpp"
#include "model/step.hpp"
#include "spice/commands.hpp"
#include "spice/session.hpp"
#include "support.hpp"

namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string& name) {
  auto path = fs::temp_directory_path() / ("husk_commands_" + std::to_string(::getpid()) + "_" + name);
  fs::remove_all(path);
  return path.string();
}

// cells.toml with one kit file of sky130hd moved to a path that does not exist.
std::string cells_without(const std::string& key, const std::string& folder) {
  std::string text = husk::read_file("cells/cells.toml");
  std::regex line("\\n" + key + " = \"[^\"]*sky130_fd_sc_hd[^\"]*\"");
  std::string missing = folder + "/missing_" + key;
  text = std::regex_replace(text, line, "\n" + key + " = \"" + missing + "\"", std::regex_constants::format_first_only);
  fs::create_directories(folder);
  std::string path = folder + "/cells.toml";
  std::ofstream(path) << text;
  return path;
}

// Put a stand-in ngspice first on PATH for the life of the object.
struct FakeNgspice {
  std::string folder, old_path;
  explicit FakeNgspice(const std::string& script) : folder(scratch("fake_ngspice")) {
    fs::create_directories(folder);
    std::ofstream(folder + "/ngspice") << "#!/bin/sh\n" << script;
    fs::permissions(folder + "/ngspice", fs::perms::owner_all);
    old_path = std::getenv("PATH");
    setenv("PATH", (folder + ":" + old_path).c_str(), 1);
  }
  ~FakeNgspice() {
    setenv("PATH", old_path.c_str(), 1);
    fs::remove_all(folder);
  }
};

}  // namespace

TEST(Netlist, MissingKitLibertyFailsNamingFileAndCell) {
  std::string folder = scratch("netlist_liberty");
  husk::spice::NetlistOptions options;
  options.cells = cells_without("liberty", folder);
  options.kit = "sky130hd";
  options.cell = "inv_1";
  options.magic = folder + "/inv_1.magic.spice";
  options.out_dir = folder + "/out";
  auto message = husk_test::error_of([&] { husk::spice::netlist(options); });
  EXPECT_NE(message.find(folder + "/missing_liberty"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(options.out_dir));
  fs::remove_all(folder);
}

TEST(Netlist, CellThatTheKitLacksFails) {
  std::string folder = scratch("netlist_cell");
  husk::spice::NetlistOptions options;
  options.kit = "sky130hd";
  options.cell = "nocell_1";
  options.magic = folder + "/nocell_1.magic.spice";
  options.out_dir = folder + "/out";
  auto message = husk_test::error_of([&] { husk::spice::netlist(options); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__tt_025C_1v80.lib"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__nocell_1"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder));
}

TEST(Extract, CellThatTheKitLacksLeavesNothing) {
  std::string folder = scratch("extract_cell");
  husk::spice::ExtractOptions options;
  options.kit = "sky130hd";
  options.cell = "nocell_1";
  options.tcl = "tcl/extract.tcl";
  options.out = folder + "/cells/sky130hd";
  auto message = husk_test::error_of([&] { husk::spice::extract(options); });
  EXPECT_NE(message.find("sky130_fd_sc_hd__tt_025C_1v80.lib"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__nocell_1"), std::string::npos) << message;
  EXPECT_EQ(message.find("extract.tcl"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder));
}

TEST(Extract, MissingGdsFailsNamingFileAndCell) {
  std::string folder = scratch("extract_gds");
  husk::spice::ExtractOptions options;
  options.cells = cells_without("gds", folder);
  options.kit = "sky130hd";
  options.cell = "inv_1";
  options.tcl = "tcl/extract.tcl";
  options.out = folder + "/cells/sky130hd";
  auto message = husk_test::error_of([&] { husk::spice::extract(options); });
  EXPECT_NE(message.find(folder + "/missing_gds"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder + "/cells"));
  fs::remove_all(folder);
}

// Magic runs on a GDS that lacks the cell (hdll's GDS for an hd cell): every folder made for
// the run goes, and the message names the GDS and the cell.
TEST(Extract, FailedMagicRunLeavesNothing) {
  std::string folder = scratch("extract_magic");
  fs::create_directories(folder);
  std::string text = husk::read_file("cells/cells.toml");
  text = std::regex_replace(text, std::regex("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
                            "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds");
  std::ofstream(folder + "/cells.toml") << text;
  husk::spice::ExtractOptions options;
  options.cells = folder + "/cells.toml";
  options.kit = "sky130hd";
  options.cell = "inv_1";
  options.tcl = "tcl/extract.tcl";
  options.out = folder + "/cells/sky130hd";
  auto message = husk_test::error_of([&] { husk::spice::extract(options); });
  EXPECT_NE(message.find("sky130_fd_sc_hdll.gds"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(folder + "/cells"));
  fs::remove_all(folder);
}

TEST(Session, CountsOnlyWholeResultLines) {
  std::string log = "Circuit: x\nPOINT a=1\nCAP b=2\nnote POINT c\nPOI";
  size_t offset = 0;
  EXPECT_EQ(husk::spice::count_result_lines(log, offset), 2u);
  EXPECT_EQ(offset, log.size() - 3);
  log += "NT d=4\n";
  EXPECT_EQ(husk::spice::count_result_lines(log, offset), 1u);
  EXPECT_EQ(offset, log.size());
}

TEST(Step, ProgressLineGivesPointsDoneOfTotal) {
  EXPECT_EQ(husk::model::progress_line("sky130_fd_sc_hd__o21ai_2", "session", 120, 1200),
            "sky130_fd_sc_hd__o21ai_2: session, 120 of 1200 points");
}

// ngspice killed after 250 of 300 points: the step reports its tenths as it goes, then fails
// with the count and the resume, without the log's dump, and is not marked done.
TEST(Step, KilledNgspiceSaysPointsDoneAndResume) {
  FakeNgspice fake("i=0\nwhile [ $i -lt 250 ]; do echo \"POINT i=$i\"; i=$((i+1)); done\n"
                   "echo 'vxdut.vx1_nbti#branch = 1e-9'\nkill -TERM $$\n");
  std::string folder = scratch("step_killed");
  fs::create_directories(folder);
  std::string deck = "* One session: 300 POINT lines, 0 CAP lines\n.end\n";
  testing::internal::CaptureStdout();
  auto message = husk_test::error_of(
      [&] { husk::model::run_step(folder, "session", deck, "sky130hd", "inv_1", "sky130_fd_sc_hd__inv_1"); });
  std::string progress = testing::internal::GetCapturedStdout();
  EXPECT_NE(message.find("after 250 of 300 points"), std::string::npos) << message;
  EXPECT_NE(message.find("signal 15"), std::string::npos) << message;
  EXPECT_NE(message.find("re-run resumes inv_1"), std::string::npos) << message;
  EXPECT_EQ(message.find("#branch"), std::string::npos) << message;
  EXPECT_NE(progress.find("sky130_fd_sc_hd__inv_1: session, "), std::string::npos) << progress;
  EXPECT_NE(progress.find(" of 300 points"), std::string::npos) << progress;
  EXPECT_FALSE(fs::exists(folder + "/session.done"));
  fs::remove_all(folder);
}
