// Subcommand failures and session steps
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>

#include "common/text.hpp"
#include "model/step.hpp"
#include "model/store.hpp"
#include "spice/commands.hpp"
#include "spice/deck.hpp"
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

// A stand-in ngspice that prints the POINT and CAP lines of the deck it is given, in the deck's
// order and with made-up values, and stops after limit of them (never when limit is negative).
// The shell lines in then run after it.
std::string expanding_ngspice(int limit, const std::string& then = "") {
  const char* program = R"(
function emit(text) {
  if (limit >= 0 && printed >= limit) exit
  print text
  printed++
}
function unquote(text) {
  sub(/^[ \t]*echo "/, "", text)
  sub(/"[ \t]*$/, "", text)
  return text
}
$1 == "foreach" && $2 == "slew" { slew_count = NF - 2; for (i = 3; i <= NF; i++) slews[i - 2] = $i }
$1 == "foreach" && $2 == "load" { load_count = NF - 2; for (i = 3; i <= NF; i++) loads[i - 2] = $i }
/echo "POINT / {
  text = unquote($0)
  for (s = 1; s <= slew_count; s++)
    for (l = 1; l <= load_count; l++) {
      line = text
      sub(/\$slew/, slews[s], line)
      sub(/\$load/, loads[l], line)
      sub(/\$&tries/, "0", line)
      sub(/\$&delay/, sprintf("%.6g", 1e-11 + slews[s] / 2 + loads[l] * 1e3), line)
      sub(/\$&oslew/, sprintf("%.6g", 2e-11 + slews[s]), line)
      emit(line)
    }
}
/echo "CAP / {
  line = unquote($0)
  sub(/\$&cpin/, "1.5e-15", line)
  emit(line)
}
)";
  return "awk -v limit=" + std::to_string(limit) + " '" + program + "' \"$2\"\n" + then;
}

// Two arcs, a fresh and an aged stress point, each on a 3 x 2 grid and a 2 x 1 block of centres,
// and two pin capacitances: 32 points and 2 CAP lines.
husk::model::StepDeck step_deck() {
  husk::spice::DeckPlan plan;
  plan.cell = "sky130_fd_sc_hd__inv_1";
  plan.kit = "sky130hd";
  plan.corner = "tt_025C_1v80";
  plan.models = "models.lib.spice";
  plan.process = "tt";
  plan.netlist = "inv_1.stressed.spice";
  plan.driver = "a straight ramp";
  plan.temp = 25;
  plan.vdd = 1.8;
  plan.derate = 1;
  plan.vin_pct_rise = plan.vin_pct_fall = plan.vout_pct_rise = plan.vout_pct_fall = 50;
  plan.slew_lo_pct_rise = plan.slew_lo_pct_fall = 20;
  plan.slew_hi_pct_rise = plan.slew_hi_pct_fall = 80;
  plan.ramp_per_slew_rise = plan.ramp_per_slew_fall = 1.25;
  plan.nodes = {"A", "0", "0", "vpwr", "vpwr", "Y"};
  plan.inputs = {"A"};
  plan.output = "Y";
  plan.nbti_sources = {"VX1_nbti"};
  plan.source_group = {{"VX1_nbti", "A"}};
  plan.window_base_s = 80e-12;
  plan.window_per_farad = 1e3;
  husk::spice::DeckArc rise{"A->Y", "A", "Y", "rise", "fall", "negative_unate", "-", {}, {}};
  husk::spice::DeckArc fall{"A->Y", "A", "Y", "fall", "rise", "negative_unate", "-", {}, {}};
  plan.arcs = {rise, fall};
  std::vector<husk::spice::DeckBlock> blocks = {{{1e-11, 3e-11, 5e-11}, {1e-15, 3e-15}}, {{2e-11, 4e-11}, {2e-15}}};
  plan.stress = {{0, 0, 0, 0, blocks, "all", {}}, {1, 315576000, 1, 0.5, blocks, "all", {}}};
  plan.caps = {{"A", "rise", "-", {}}, {"A", "fall", "-", {}}};
  plan.cap_slew_s = 1e-10;
  plan.cap_load_f = 1e-15;
  return {plan, husk::read_file(husk_test::source_dir() + "/decks/arc.sp"), "decks/arc.sp"};
}

husk::model::Step run_session_step(const std::string& folder, const husk::model::StepDeck& deck) {
  return husk::model::run_step(folder, "session", deck, "sky130hd", "inv_1", "sky130_fd_sc_hd__inv_1");
}

// Run the step under a stand-in ngspice that kills itself after limit lines, and return the
// message.
std::string kill_after(const std::string& folder, const husk::model::StepDeck& deck, int limit) {
  FakeNgspice fake(expanding_ngspice(limit, "kill -TERM $$\n"));
  testing::internal::CaptureStdout();
  auto message = husk_test::error_of([&] { run_session_step(folder, deck); });
  testing::internal::GetCapturedStdout();
  return message;
}

// Lines of a file that start with prefix
size_t count_lines(const std::string& text, const std::string& prefix) {
  size_t count = 0;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) count += husk::starts_with(line, prefix);
  return count;
}

bool has(const std::string& text, const std::string& what) { return text.find(what) != std::string::npos; }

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
  auto deck = step_deck();
  std::vector<double> slews, loads;
  for (int index = 1; index <= 15; ++index) slews.push_back(index * 1e-11);
  for (int index = 1; index <= 20; ++index) loads.push_back(index * 1e-15);
  deck.plan.arcs.resize(1);
  deck.plan.stress = {{0, 0, 0, 0, {{slews, loads}}, "all", {}}};
  deck.plan.caps.clear();
  FakeNgspice fake(expanding_ngspice(250, "echo 'vxdut.vx1_nbti#branch = 1e-9'\nkill -TERM $$\n"));
  std::string folder = scratch("step_killed");
  testing::internal::CaptureStdout();
  auto message = husk_test::error_of([&] { run_session_step(folder, deck); });
  std::string progress = testing::internal::GetCapturedStdout();
  EXPECT_TRUE(has(message, "after 250 of 300 points")) << message;
  EXPECT_TRUE(has(message, "signal 15")) << message;
  EXPECT_TRUE(has(message, "re-run resumes inv_1 at step session from point 251 of 300")) << message;
  EXPECT_TRUE(has(message, folder + "/session.partial.csv")) << message;
  EXPECT_FALSE(has(message, "#branch")) << message;
  EXPECT_TRUE(has(progress, "sky130_fd_sc_hd__inv_1: session, ")) << progress;
  EXPECT_TRUE(has(progress, " of 300 points")) << progress;
  EXPECT_FALSE(fs::exists(folder + "/session.done"));
  EXPECT_EQ(husk::model::read_points_csv(folder + "/session.partial.csv", "sky130hd", "inv_1").size(), 250u);
  fs::remove_all(folder);
}

// Killed after 3 of 34: the 3 points are kept, and the re-run's deck holds the other 29 points
// and both pin capacitances, and none of the 3.
TEST(Step, KilledStepKeepsItsPointsAndRerunsOnlyTheRest) {
  auto deck = step_deck();
  std::string folder = scratch("step_rest");
  auto message = kill_after(folder, deck, 3);
  EXPECT_TRUE(has(message, "after 3 of 34 points")) << message;
  EXPECT_TRUE(has(message, "from point 4 of 34")) << message;
  EXPECT_EQ(husk::model::read_points_csv(folder + "/session.partial.csv", "sky130hd", "inv_1").size(), 3u);
  EXPECT_TRUE(fs::exists(folder + "/session.partial.json"));

  // Run the rest
  FakeNgspice fake(expanding_ngspice(-1));
  testing::internal::CaptureStdout();
  auto step = run_session_step(folder, deck);
  std::string progress = testing::internal::GetCapturedStdout();
  EXPECT_TRUE(has(progress, "session, 3 of 34 points kept from a killed run")) << progress;
  EXPECT_EQ(step.points.size(), 32u);
  EXPECT_EQ(step.caps.size(), 2u);
  EXPECT_EQ(step.resumed_from, 3u);

  // Check the rest deck's points, as the stand-in printed them
  std::string rest = husk::read_file(folder + "/session.rest.log");
  EXPECT_EQ(count_lines(rest, "POINT "), 29u) << rest;
  EXPECT_EQ(count_lines(rest, "CAP "), 2u) << rest;
  EXPECT_FALSE(has(rest, "POINT A->Y rise negative_unate - all 0 0 3e-11 1e-15 ")) << rest;
  EXPECT_TRUE(has(rest, "POINT A->Y rise negative_unate - all 0 0 3e-11 3e-15 ")) << rest;
  EXPECT_TRUE(has(husk::read_file(folder + "/session.rest.sp"), "One session: 29 POINT lines, 2 CAP lines."));

  // Check the step is finished and the kept files are gone
  EXPECT_TRUE(fs::exists(folder + "/session.done"));
  EXPECT_FALSE(fs::exists(folder + "/session.partial.json"));
  EXPECT_FALSE(fs::exists(folder + "/session.partial.csv"));
  fs::remove_all(folder);
}

// A step killed twice, the second time in its rest deck, ends with the same files as a run that
// was never killed: every point in the deck's order.
TEST(Step, ResumedStepMatchesAnUninterruptedRun) {
  auto deck = step_deck();
  std::string whole = scratch("step_whole"), resumed = scratch("step_resumed");
  {
    FakeNgspice fake(expanding_ngspice(-1));
    testing::internal::CaptureStdout();
    run_session_step(whole, deck);
    testing::internal::GetCapturedStdout();
  }

  // Kill it after 3, then after 10 more
  kill_after(resumed, deck, 3);
  auto message = kill_after(resumed, deck, 10);
  EXPECT_TRUE(has(message, "after 13 of 34 points")) << message;
  EXPECT_TRUE(has(message, "from point 14 of 34")) << message;
  EXPECT_EQ(husk::model::read_points_csv(resumed + "/session.partial.csv", "sky130hd", "inv_1").size(), 13u);

  // Finish it and compare
  {
    FakeNgspice fake(expanding_ngspice(-1));
    testing::internal::CaptureStdout();
    run_session_step(resumed, deck);
    testing::internal::GetCapturedStdout();
  }
  EXPECT_EQ(husk::read_file(resumed + "/session.points.csv"), husk::read_file(whole + "/session.points.csv"));
  EXPECT_EQ(husk::read_file(resumed + "/session.caps.csv"), husk::read_file(whole + "/session.caps.csv"));
  EXPECT_TRUE(has(husk::read_file(resumed + "/session.done"), "\"runs\":3")) << husk::read_file(resumed + "/session.done");
  fs::remove_all(whole);
  fs::remove_all(resumed);
}

// Just past each end: a kill before the first line keeps nothing, and a kill after the last
// line keeps everything, so the re-run merges without ngspice.
TEST(Step, KillBeforeTheFirstAndAfterTheLastLine) {
  auto deck = step_deck();
  std::string folder = scratch("step_ends");
  auto message = kill_after(folder, deck, 0);
  EXPECT_TRUE(has(message, "after 0 of 34 points; no point was done")) << message;
  EXPECT_TRUE(has(message, "from point 1 of 34")) << message;
  EXPECT_FALSE(fs::exists(folder + "/session.partial.json"));

  message = kill_after(folder, deck, 34);
  EXPECT_TRUE(has(message, "after 34 of 34 points")) << message;
  EXPECT_TRUE(has(message, folder + "/session.partial.caps.csv")) << message;
  FakeNgspice fake("echo 'ngspice was started'\nexit 3\n");
  testing::internal::CaptureStdout();
  auto step = run_session_step(folder, deck);
  testing::internal::GetCapturedStdout();
  EXPECT_EQ(step.points.size(), 32u);
  EXPECT_EQ(step.caps.size(), 2u);
  EXPECT_FALSE(fs::exists(folder + "/session.rest.sp"));
  fs::remove_all(folder);
}

// Points kept for another deck (another dvth) are discarded with a line, and the whole deck runs.
TEST(Step, KeptPointsOfAnotherDeckAreDiscarded) {
  auto deck = step_deck();
  std::string folder = scratch("step_other_deck");
  kill_after(folder, deck, 5);
  deck.plan.stress[1].dvth = 0.25;
  FakeNgspice fake(expanding_ngspice(-1));
  testing::internal::CaptureStdout();
  auto step = run_session_step(folder, deck);
  std::string progress = testing::internal::GetCapturedStdout();
  EXPECT_TRUE(has(progress, "session, 5 points kept from a run of another deck")) << progress;
  EXPECT_TRUE(has(progress, "are discarded")) << progress;
  EXPECT_EQ(step.resumed_from, 0u);
  EXPECT_EQ(count_lines(husk::read_file(folder + "/session.log"), "POINT "), 32u);
  EXPECT_FALSE(fs::exists(folder + "/session.rest.sp"));
  fs::remove_all(folder);
}

// A garbled kept file fails naming the file (and the line where there is one), runs nothing and
// is left in place.
TEST(Step, GarbledKeptFileFails) {
  auto deck = step_deck();
  std::string folder = scratch("step_garbled");
  kill_after(folder, deck, 3);
  std::string rows = husk::read_file(folder + "/session.partial.csv");
  std::string record = husk::read_file(folder + "/session.partial.json");
  auto lines_of = [](const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
  };
  auto join = [](const std::vector<std::string>& lines) {
    std::string text;
    for (auto& line : lines) text += line + "\n";
    return text;
  };
  auto row_lines = lines_of(rows);
  ASSERT_EQ(row_lines.size(), 4u);

  // A bad number on line 3
  auto bad_number = row_lines;
  bad_number[2] = std::regex_replace(bad_number[2], std::regex(",0,([^,]*),([^,]*)$"), ",0,1.2.3,$2");
  // A row short of the record
  auto short_rows = row_lines;
  short_rows.pop_back();
  // A point the deck lacks on line 2
  auto foreign = row_lines;
  foreign[1] = std::regex_replace(foreign[1], std::regex(",1e-15,0,"), ",9e-15,0,");
  // A doubled point
  auto doubled = row_lines;
  doubled[3] = doubled[2];

  struct Garble {
    std::string file, text, expect;
  };
  std::vector<Garble> garbles = {
      {"session.partial.csv", join(bad_number), "session.partial.csv:3"},
      {"session.partial.csv", join(short_rows), "2 rows, but"},
      {"session.partial.csv", join(foreign), "session.partial.csv:2: the kept point"},
      {"session.partial.csv", join(doubled), "session.partial.csv:4: the point"},
      {"session.partial.json", record.substr(0, record.size() / 2), "line"},
      {"session.partial.json", std::regex_replace(record, std::regex("\"points\": 3"), "\"points\": \"3\""), "points is not"},
      {"session.partial.json", std::regex_replace(record, std::regex("\"deck_fnv1a\"[^,]*,"), ""), "no deck_fnv1a"},
  };
  FakeNgspice fake("echo 'ngspice was started'\nexit 3\n");
  for (auto& garble : garbles) {
    husk::write_file_atomic(folder + "/session.partial.csv", rows);
    husk::write_file_atomic(folder + "/session.partial.json", record);
    husk::write_file_atomic(folder + "/" + garble.file, garble.text);
    testing::internal::CaptureStdout();
    auto message = husk_test::error_of([&] { run_session_step(folder, deck); });
    testing::internal::GetCapturedStdout();
    EXPECT_TRUE(has(message, garble.expect)) << garble.text << "\n" << message;
    EXPECT_TRUE(has(message, garble.file)) << message;
    EXPECT_FALSE(has(message, "ngspice")) << message;
    EXPECT_TRUE(fs::exists(folder + "/" + garble.file));
  }
  fs::remove_all(folder);
}

// The merge takes each point from wherever it was run and lists them in the deck's order.
TEST(Step, MergePutsResultsInDeckOrder) {
  auto plan = step_deck().plan;
  auto planned = husk::spice::planned_points(plan);
  auto caps = husk::spice::planned_caps(plan);
  husk::spice::Session kept, rest;
  for (size_t index = 0; index < planned.size(); ++index) {
    planned[index].delay_s = static_cast<double>(index);
    (index % 3 ? rest : kept).points.push_back(planned[index]);
  }
  std::reverse(rest.points.begin(), rest.points.end());
  caps[0].cap_f = 1;
  caps[1].cap_f = 2;
  rest.caps = {caps[1]};
  kept.caps = {caps[0]};
  auto merged = husk::model::merge_in_deck_order(plan, kept, rest, "session.sp");
  ASSERT_EQ(merged.points.size(), planned.size());
  for (size_t index = 0; index < planned.size(); ++index) {
    EXPECT_EQ(merged.points[index].key(), planned[index].key());
    EXPECT_EQ(merged.points[index].delay_s, static_cast<double>(index));
  }
  ASSERT_EQ(merged.caps.size(), 2u);
  EXPECT_EQ(merged.caps[0].cap_f, 1);
  EXPECT_EQ(merged.caps[1].cap_f, 2);
}

// A point missing, doubled (across the two parts, either way round, or within one) or foreign to
// the deck fails naming the point; so does a missing pin capacitance.
TEST(Step, MergeWithAPointMissingOrDoubledFails) {
  auto plan = step_deck().plan;
  auto planned = husk::spice::planned_points(plan);
  auto caps = husk::spice::planned_caps(plan);
  husk::spice::Session all;
  all.points = planned;
  all.caps = caps;
  husk::spice::Session none;
  std::string key = planned[7].key();

  auto missing = all;
  missing.points.erase(missing.points.begin() + 7);
  auto message = husk_test::error_of([&] { husk::model::merge_in_deck_order(plan, missing, none, "session.sp"); });
  EXPECT_TRUE(has(message, "session.sp: the point '" + key + "' is missing")) << message;

  husk::spice::Session one;
  one.points = {planned[7]};
  for (auto order : {0, 1}) {
    message = husk_test::error_of(
        [&] { husk::model::merge_in_deck_order(plan, order ? one : all, order ? all : one, "session.sp"); });
    EXPECT_TRUE(has(message, "the point '" + key + "' was run twice")) << message;
  }
  auto doubled = all;
  doubled.points.push_back(planned[7]);
  message = husk_test::error_of([&] { husk::model::merge_in_deck_order(plan, none, doubled, "session.sp"); });
  EXPECT_TRUE(has(message, "the point '" + key + "' was run twice")) << message;

  auto foreign = all;
  foreign.points[7].load_f = 9e-15;
  message = husk_test::error_of([&] { husk::model::merge_in_deck_order(plan, none, foreign, "session.sp"); });
  EXPECT_TRUE(has(message, "is missing") || has(message, "is not in the deck")) << message;
  foreign.points.push_back(planned[7]);
  message = husk_test::error_of([&] { husk::model::merge_in_deck_order(plan, none, foreign, "session.sp"); });
  EXPECT_TRUE(has(message, "the point '" + foreign.points[7].key() + "' is not in the deck")) << message;

  auto no_cap = all;
  no_cap.caps.pop_back();
  message = husk_test::error_of([&] { husk::model::merge_in_deck_order(plan, no_cap, none, "session.sp"); });
  EXPECT_TRUE(has(message, "the pin capacitance 'A fall -' is missing")) << message;
}

// SIGTERM or SIGINT to husk itself while ngspice runs: ngspice gets the signal, the lines it
// printed are kept, and the step throws Stopped for an exit of 128 + signal.
TEST(Step, StopSignalToHuskKeepsThePointsAndStops) {
  auto deck = step_deck();
  for (auto [number, name] : {std::pair<int, std::string>{SIGTERM, "TERM"}, {SIGINT, "INT"}}) {
    std::cout << "stopping husk with SIG" << name << std::endl;
    struct sigaction before, plain;
    std::memset(&plain, 0, sizeof plain);
    plain.sa_handler = SIG_DFL;
    sigaction(number, &plain, &before);
    std::string folder = scratch("step_stopped_" + name);

    // Have the stand-in signal its parent, then wait to be ended
    FakeNgspice fake(expanding_ngspice(5, "kill -" + name + " $PPID\nexec sleep 20\n"));
    auto start = std::chrono::steady_clock::now();
    std::string message;
    int exit_code = 0;
    testing::internal::CaptureStdout();
    try {
      run_session_step(folder, deck);
      ADD_FAILURE() << "the step ran to its end";
    } catch (const husk::spice::Stopped& stopped) {
      message = stopped.what();
      exit_code = stopped.exit_code();
    }
    testing::internal::GetCapturedStdout();
    double waited = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    EXPECT_EQ(exit_code, 128 + number);
    EXPECT_LT(waited, 10) << "ngspice was not ended by the signal";
    EXPECT_TRUE(has(message, "husk was stopped (signal " + std::to_string(number) + ") in step session after 5 of 34 points"))
        << message;
    EXPECT_TRUE(has(message, "from point 6 of 34")) << message;
    EXPECT_EQ(husk::model::read_points_csv(folder + "/session.partial.csv", "sky130hd", "inv_1").size(), 5u);

    // Check the handler is gone
    struct sigaction after;
    sigaction(number, nullptr, &after);
    EXPECT_EQ(after.sa_handler, SIG_DFL);
    sigaction(number, &before, nullptr);
    fs::remove_all(folder);
  }
}
