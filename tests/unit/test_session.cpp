// ngspice session tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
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
