// Subcommand options and relative paths
#include <gtest/gtest.h>
#include <unistd.h>

#include <CLI/CLI.hpp>
#include <filesystem>
#include <string>
#include <vector>

#include "model/characterise.hpp"
#include "model/commands.hpp"
#include "spice/commands.hpp"
#include "support.hpp"

namespace fs = std::filesystem;

namespace {

// Parse a husk session command line with one option changed; true when CLI11 accepts it.
bool session_accepts(const std::string& option, const std::string& value) {
  CLI::App husk;
  husk.require_subcommand(1);
  husk::model::add_session(husk);
  std::vector<std::string> words = {"session", "--kit", "sky130hd", "--cell", "inv_1", "--deck", "d.sp",
                                    "--spec", "s.toml", "--netlist", "n.spice", option, value};
  std::vector<const char*> argv = {"husk"};
  for (auto& word : words) argv.push_back(word.c_str());
  try {
    husk.parse(static_cast<int>(argv.size()), argv.data());
  } catch (const CLI::ParseError&) {
    return false;
  }
  return true;
}

// Run f in an empty folder outside the project, then come back.
template <typename F>
std::string error_outside_project(const std::string& name, F f) {
  auto home = fs::current_path();
  auto folder = fs::temp_directory_path() / ("husk_options_" + std::to_string(::getpid()) + "_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::current_path(folder);
  std::string message = husk_test::error_of(f);
  fs::current_path(home);
  EXPECT_TRUE(fs::is_empty(folder)) << folder;
  fs::remove_all(folder);
  return message + "\nfolder " + folder.string();
}

}  // namespace

// A session of no centre checks once recorded a worst-before of 0, never judged.
TEST(SessionOptions, PassesBelowOneAreRefused) {
  EXPECT_FALSE(session_accepts("--passes", "0"));
  EXPECT_FALSE(session_accepts("--passes", "-1"));
  EXPECT_TRUE(session_accepts("--passes", "1"));
}

TEST(SessionOptions, LinesBelowZeroAreRefused) {
  EXPECT_FALSE(session_accepts("--lines", "-1"));
  EXPECT_TRUE(session_accepts("--lines", "0"));
}

TEST(SessionOptions, SplitFractionOutsideTheBoundIsRefused) {
  EXPECT_FALSE(session_accepts("--split-fraction", "0"));
  EXPECT_FALSE(session_accepts("--split-fraction", "1.01"));
  EXPECT_FALSE(session_accepts("--split-fraction", "half"));
  EXPECT_TRUE(session_accepts("--split-fraction", "1"));
  EXPECT_TRUE(session_accepts("--split-fraction", "0.01"));
}

TEST(RelativePaths, MissingCellListNamesTheFolderAndTheOption) {
  auto message = husk_test::error_of([] { husk::model::read_cells_config("nowhere/cells.toml"); });
  EXPECT_NE(message.find("nowhere/cells.toml"), std::string::npos) << message;
  EXPECT_NE(message.find(fs::current_path().string()), std::string::npos) << message;
  EXPECT_NE(message.find("--cells"), std::string::npos) << message;
}

// husk deck with its defaults, run outside the project root, says why it stops and writes nothing.
TEST(RelativePaths, DeckOutsideTheProjectSaysWhy) {
  auto message = error_outside_project("deck", [] {
    husk::model::DeckOptions options;
    options.kit = "sky130hd";
    options.cell = "inv_1";
    options.spec = "config/ci-stress.toml";
    options.netlist = "inv_1.stressed.spice";
    options.out = "session.sp";
    husk::model::deck(options);
  });
  EXPECT_NE(message.find("cells/cells.toml: cannot open: no such file under "), std::string::npos) << message;
  EXPECT_NE(message.find("run husk from the project root or give --cells"), std::string::npos) << message;
}

TEST(RelativePaths, ExtractWithoutItsScriptSaysWhy) {
  auto cells = fs::absolute("cells/cells.toml").string();
  auto message = error_outside_project("extract", [&] {
    husk::spice::ExtractOptions options;
    options.cells = cells;
    options.kit = "sky130hd";
    options.cell = "inv_1";
    options.tcl = "tcl/extract.tcl";
    options.out = "cells/sky130hd";
    husk::spice::extract(options);
  });
  EXPECT_NE(message.find("tcl/extract.tcl: cannot open: no such file under "), std::string::npos) << message;
  EXPECT_NE(message.find("give --tcl"), std::string::npos) << message;
}
