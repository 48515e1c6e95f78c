// ngspice session tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

#include "common/text.hpp"
#include "spice/session.hpp"

using husk::spice::proc_cpu_s;
using husk::spice::stat_cpu_s;

namespace {

// A stat line whose command name holds a space and a parenthesis (utime 650, stime 12)
const std::string good_stat =
    "4242 (ngspice) x) S 1 4242 4242 0 -1 4194560 1000 0 0 0 650 12 0 0 20 0 1 0 100 1000000 500\n";

std::string temp_path(const std::string& name) {
  return (std::filesystem::temp_directory_path() / ("husk_test_" + std::to_string(::getpid()) + "_" + name)).string();
}

// Put a stand-in ngspice first on PATH in folder for the life of the object.
struct StandIn {
  std::string folder, old_path;
  StandIn(const std::string& name, const std::string& script) : folder(temp_path(name)) {
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    std::ofstream(folder + "/ngspice") << "#!/bin/sh\n" << script;
    std::filesystem::permissions(folder + "/ngspice", std::filesystem::perms::owner_all);
    std::ofstream(folder + "/deck.sp") << "* stand-in deck\n.end\n";
    old_path = std::getenv("PATH");
    setenv("PATH", (folder + ":" + old_path).c_str(), 1);
  }
  ~StandIn() {
    setenv("PATH", old_path.c_str(), 1);
    std::filesystem::remove_all(folder);
  }
};

// Set a signal's action for the life of the object
struct SignalAction {
  int number;
  struct sigaction before;
  SignalAction(int signal_number, void (*handler)(int)) : number(signal_number) {
    struct sigaction action;
    std::memset(&action, 0, sizeof action);
    action.sa_handler = handler;
    sigaction(number, &action, &before);
  }
  ~SignalAction() { sigaction(number, &before, nullptr); }
};

}  // namespace

TEST(Session, StatLineGivesUserPlusSystemCpu) {
  auto cpu = stat_cpu_s(good_stat, 100);
  ASSERT_TRUE(cpu.has_value());
  EXPECT_DOUBLE_EQ(*cpu, 6.62);
}

TEST(Session, GarbledStatIsNotMeasured) {
  std::string bad_number = good_stat;
  bad_number.replace(bad_number.find(" 650 "), 5, " 6x0 ");
  for (const std::string& text : {bad_number, std::string("4242 (ngspice) S 1 4242 4242 0 -1 4194560\n"),
                                  std::string("4242 ngspice S 1 4242 4242 0 -1 4194560 1000 0 0 0 650 12 0 0\n"),
                                  std::string()}) {
    auto cpu = stat_cpu_s(text, 100);
    EXPECT_FALSE(cpu.has_value()) << "read " << *cpu << " s from: " << text;
  }
}

TEST(Session, MissingStatFileIsNotMeasured) {
  auto cpu = proc_cpu_s(temp_path("nokit_missing/stat"));
  EXPECT_FALSE(cpu.has_value()) << "read " << *cpu << " s from a missing file";
}

TEST(Session, StatFileIsRead) {
  std::string path = temp_path("stat");
  husk::write_file_atomic(path, good_stat);
  auto cpu = proc_cpu_s(path);
  std::filesystem::remove(path);
  ASSERT_TRUE(cpu.has_value());
  EXPECT_DOUBLE_EQ(*cpu, 662.0 / static_cast<double>(sysconf(_SC_CLK_TCK)));
}

TEST(Session, LastLinesOfALog) {
  EXPECT_EQ(husk::last_lines("a\nb\nc\n", 2), "b\nc\n");
  EXPECT_EQ(husk::last_lines("a\nb\n", 5), "a\nb\n");
  EXPECT_EQ(husk::last_lines("a\nb\nc", 2), "b\nc");
  EXPECT_EQ(husk::last_lines("", 3), "");
  EXPECT_EQ(husk::last_lines("a\n", 0), "");
}

// SIGTERM to husk is passed on to ngspice, which ends at once, and the run throws Stopped with
// the two lines printed before it.
TEST(Session, StopSignalIsPassedOnToNgspice) {
  SignalAction plain(SIGTERM, SIG_DFL);
  StandIn fake("stop_passed_on", "echo 'POINT a'\necho 'CAP b'\nkill -TERM $PPID\nexec sleep 20\n");
  auto start = std::chrono::steady_clock::now();
  try {
    husk::spice::run_ngspice(fake.folder + "/deck.sp", fake.folder, fake.folder + "/deck.log");
    ADD_FAILURE() << "the run was not stopped";
  } catch (const husk::spice::Stopped& stopped) {
    EXPECT_EQ(stopped.signal, SIGTERM);
    EXPECT_EQ(stopped.exit_code(), 143);
    EXPECT_EQ(stopped.lines, 2u);
    EXPECT_EQ(stopped.run.log, "POINT a\nCAP b\n");
    EXPECT_NE(std::string(stopped.what()).find("husk was stopped by signal 15"), std::string::npos) << stopped.what();
  }
  double waited = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_LT(waited, 10) << "ngspice was not ended by the signal";
  EXPECT_EQ(husk::read_file(fake.folder + "/deck.log"), "POINT a\nCAP b\n");
}

// ngspice killed by a signal of its own throws Killed, not Stopped, and keeps its output.
TEST(Session, KilledNgspiceKeepsItsOutput) {
  StandIn fake("killed_alone", "echo 'POINT a'\nkill -KILL $$\n");
  try {
    husk::spice::run_ngspice(fake.folder + "/deck.sp", fake.folder, fake.folder + "/deck.log");
    ADD_FAILURE() << "a killed run passed";
  } catch (const husk::spice::Stopped& stopped) {
    ADD_FAILURE() << "husk took the kill for its own stop: " << stopped.what();
  } catch (const husk::spice::Killed& killed) {
    EXPECT_EQ(killed.signal, SIGKILL);
    EXPECT_EQ(killed.lines, 1u);
    EXPECT_EQ(killed.run.log, "POINT a\n");
  }
}

// A husk started with SIGINT ignored (a background job of a script) leaves it ignored, for
// itself and for ngspice, which runs to its end.
TEST(Session, IgnoredStopSignalStaysIgnored) {
  SignalAction ignored(SIGINT, SIG_IGN);
  StandIn fake("stop_ignored", "kill -INT $PPID\nkill -INT $$\necho 'POINT a'\n");
  auto run = husk::spice::run_ngspice(fake.folder + "/deck.sp", fake.folder, fake.folder + "/deck.log");
  EXPECT_EQ(run.log, "POINT a\n");
  struct sigaction after;
  sigaction(SIGINT, nullptr, &after);
  EXPECT_EQ(after.sa_handler, SIG_IGN);
}
