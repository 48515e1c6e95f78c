// pMOS stress report tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <unistd.h>

#include <filesystem>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "switch/report.hpp"
#include "switch/report_command.hpp"

namespace fs = std::filesystem;
using namespace husk::switch_level;
using husk_test::error_of;

namespace {

const std::string kCases = husk_test::source_dir() + "/tests/cases/stress-report/";
const std::string kHead = "instance,cell,group,devices,alpha,t0,t1,tx\n";

bool has(const std::string& text, const std::string& what) { return text.find(what) != std::string::npos; }

// Rows of nokit cells over a window of 1000 ticks
std::vector<AlphaRow> rows(const std::string& body) { return parse_alpha_csv(kHead + body, "t.csv"); }

std::string run_json(const std::string& replace_key = "", const std::string& value = "") {
  std::vector<std::pair<std::string, std::string>> keys = {
      {"kit", "\"nokit\""},  {"vcd", "\"fir.vcd\""},   {"timescale", "\"1 ps\""}, {"window", "[0, 1000]"},
      {"stamps", "10"},      {"instance_events", "40"}, {"outputs_checked", "30"}, {"seconds", "0.5"},
      {"peak_rss_mib", "12"}, {"instances", "2"},
  };
  std::string text = "{";
  for (auto& [key, text_value] : keys) {
    if (key == replace_key && value.empty()) continue;
    text += std::string(text.size() > 1 ? ",\n" : "\n") + "  \"" + key + "\": " + (key == replace_key ? value : text_value);
  }
  return text + "\n}\n";
}

std::string scratch(const std::string& name) {
  auto path = fs::temp_directory_path() / ("husk_stress_report_" + std::to_string(::getpid()) + "_" + name);
  fs::remove_all(path);
  fs::create_directories(path);
  return path.string();
}

}  // namespace

// --- picking the worst, least and greatest ---

TEST(StressReport, WorstAndExtremesInEitherOrder) {
  std::string low = "u1,nokit__nand2_1,A,X0,0.3,300,700,0\n";
  std::string high = "u1,nokit__nand2_1,B,X1,0.7,700,300,0\n";
  for (auto body : {low + high, high + low}) {
    auto kind = summarise(rows(body)).front();
    EXPECT_EQ(kind.worst_group, "B") << body;
    EXPECT_DOUBLE_EQ(kind.least, 0.3) << body;
    EXPECT_DOUBLE_EQ(kind.greatest, 0.7) << body;
  }
}

TEST(StressReport, EqualAlphasKeepTheFirst) {
  std::string first = "u1,nokit__inv_1,A,X0,0.7,700,300,0\n";
  std::string second = "u2,nokit__inv_1,A,X0,0.7,700,300,0\n";
  EXPECT_EQ(summarise(rows(first + second)).front().worst_instance, "u1");
  EXPECT_EQ(summarise(rows(second + first)).front().worst_instance, "u2");
}

TEST(StressReport, GroupOfTwoCountsTwiceInTheMedian) {
  // Devices 0.2, 0.2 and 0.9 have median 0.2; one count per group would give 0.55
  auto kind = summarise(rows("u1,nokit__nand2_1,A,X0 X3,0.2,200,800,0\nu1,nokit__nand2_1,B,X1,0.9,900,100,0\n")).front();
  EXPECT_DOUBLE_EQ(kind.median, 0.2);
  EXPECT_EQ(kind.pmos, 3);
  EXPECT_EQ(kind.groups, 2);
  EXPECT_EQ(kind.above, 1);
}

TEST(StressReport, HalfIsNotAboveAndJustPastIs) {
  EXPECT_EQ(summarise(rows("u1,nokit__inv_1,A,X0,0.5,500,500,0\n")).front().above, 0);
  EXPECT_EQ(summarise(rows("u1,nokit__inv_1,A,X0,0.5000001,5000001,4999999,0\n")).front().above, 1);
}

// --- reading ---

TEST(StressReport, AlphaWithinOneMillionthOfItsTicks) {
  EXPECT_NO_THROW(rows("u1,nokit__inv_1,A,X0,0.5000009,500,500,0\n"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,A,X0,0.5000011,500,500,0\n"); }), "t.csv:2: alpha 0.5000011"));
}

TEST(StressReport, GarbledCsvNamesFileAndLine) {
  struct Case {
    std::string file, line, what;
  };
  std::vector<Case> cases = {
      {"wrong_header.csv", "1", "the header is not"}, {"short_row.csv", "3", "7 fields, expected 8"},
      {"not_a_number.csv", "2", "'0.2x' is not a number"}, {"negative_ticks.csv", "3", "t1 is negative"},
      {"no_known_time.csv", "2", "no known time"},   {"alpha_mismatch.csv", "2", "alpha 0.75 is not t0/(t0 + t1) = 0.25"},
      {"empty.csv", "1", "empty file"},
  };
  for (auto& one : cases) {
    std::cout << "[ garbled  ] " << one.file << "\n";
    auto message = error_of([&] { read_alpha_csv(kCases + one.file); });
    EXPECT_TRUE(has(message, kCases + one.file + ":" + one.line + ": " + one.what)) << message;
  }
}

TEST(StressReport, GarbledFieldsFail) {
  EXPECT_TRUE(has(error_of([] { rows("u1,inv_1,A,X0,0.5,500,500,0\n"); }), "t.csv:2: cell 'inv_1' is not a kit name"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,,X0,0.5,500,500,0\n"); }), "t.csv:2: an empty instance, cell or group"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,A,X0,0.5,500,500,1.5\n"); }), "t.csv:2: tx '1.5' is not a whole number"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,A,X0,0.5,500,1000000000000000,0\n"); }), "t.csv:2: t1 '1000000000000000' is too large"));
  EXPECT_NO_THROW(rows("u1,nokit__inv_1,A,X0,0.5,500000000000000,500000000000000,0\n"));
}

TEST(StressReport, RowsThatContradictEachOtherFail) {
  EXPECT_TRUE(has(error_of([] { rows(""); }), "t.csv:1: no rows"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,A,X0  X1,0.5,500,500,0\n"); }), "t.csv:2: devices"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,A,X0,0.5,500,500,0\nu1,nokit__inv_1,A,X0,0.5,500,500,0\n"); }),
                  "t.csv:3: instance u1 group A repeats t.csv:2"));
  EXPECT_TRUE(has(error_of([] { rows("u1,nokit__inv_1,A,X0,0.5,500,500,0\nu1,nokit__nand2_1,B,X1,0.5,500,500,0\n"); }),
                  "t.csv:3: instance u1 is nokit__nand2_1"));
  EXPECT_TRUE(has(error_of([] { summarise(rows("u1,nokit__inv_1,A,X0,0.5,500,500,0\nu2,nokit__inv_1,A,X0 X1,0.5,500,500,0\n")); }),
                  "t.csv:3: instance u2 of inv_1 has stress groups A: X0 X1, but u1 has A: X0"));
  EXPECT_TRUE(has(error_of([] { summarise(rows("u1,nokit__nand2_1,A,X0,0.5,500,500,0\nu1,nokit__nand2_1,B,X0,0.5,500,500,0\n")); }),
                  "device X0 is in two stress groups of u1"));
}

TEST(StressReport, JsonMissingKeyNamesFileAndLine) {
  auto message = error_of([] { read_alpha_json(kCases + "missing_key.json"); });
  EXPECT_TRUE(has(message, kCases + "missing_key.json:1: no key \"outputs_checked\"")) << message;
  EXPECT_EQ(parse_alpha_json(run_json(), "r.json").instances, 2);
  EXPECT_TRUE(has(error_of([] { parse_alpha_json(run_json("outputs_checked", "0"), "r.json"); }), "r.json:8: outputs_checked is 0"));
  EXPECT_TRUE(has(error_of([] { parse_alpha_json(run_json("stamps", "1.5"), "r.json"); }), "r.json:6: stamps is not a whole number"));
  EXPECT_TRUE(has(error_of([] { parse_alpha_json(run_json("window", "[1000, 1000]"), "r.json"); }), "r.json:5: window"));
  EXPECT_TRUE(has(error_of([] { parse_alpha_json(run_json("seconds", "0"), "r.json"); }), "r.json:9: seconds is 0, not above 0"));
  EXPECT_TRUE(has(error_of([] { parse_alpha_json(run_json("kit", "7"), "r.json"); }), "r.json:2: kit is not a name"));
  EXPECT_TRUE(has(error_of([] { parse_alpha_json("[1]\n", "r.json"); }), "r.json:1: not a JSON object"));
  EXPECT_TRUE(has(error_of([] { parse_alpha_json("{\n  \"kit\": \"nokit\",\n  \"vcd\" \n}\n", "r.json"); }), "r.json:4: not JSON"));
}

TEST(StressReport, RowsMustFillTheWindowAndCountTheInstances) {
  KitAlphas kit{parse_alpha_json(run_json(), "r.json"), rows("u1,nokit__inv_1,A,X0,0.5,500,500,0\nu2,nokit__inv_1,A,X0,0.4,400,600,0\n")};
  EXPECT_NO_THROW(check_kit(kit));
  kit.rows[1].tx = 1;
  EXPECT_TRUE(has(error_of([&] { check_kit(kit); }), "t.csv:3: t0 + t1 + tx is 1001 ticks, but the window in r.json is 1000"));
  kit.rows.pop_back();
  EXPECT_TRUE(has(error_of([&] { check_kit(kit); }), "r.json: instances is 2, but the rows name 1"));
}

TEST(StressReport, MissingFileFails) {
  auto message = error_of([] { read_kit(kCases + "no-such-kit"); });
  EXPECT_TRUE(has(message, kCases + "no-such-kit/pmos-alpha.json: cannot open")) << message;
}

// --- the report ---

TEST(StressReport, TwoKitTableByHand) {
  auto report = render_stress_report({read_kit(kCases + "two-kit/sky130hd"), read_kit(kCases + "two-kit/sky130hdll")}, "a hand case");

  // xnor2_1 on hd: two instances of four pMOS in three groups. Device alphas sorted are 0.1, 0.2,
  // 0.2, 0.4, 0.5, 0.6, 0.9, 0.9, so the median is (0.4 + 0.5) / 2 = 0.45, and 3 of 8 lie above
  // 0.5 (37.5%). The greatest, 0.9, is group A of _2_.
  EXPECT_TRUE(has(report, "| xnor2_1 | 2 | 4 | 3 | 0.1000 | 0.4500 | 0.9000 | 3 | 37.5 | `_2_` | `A` |\n")) << report;

  // hd all cells add inv_1 at 0.25: nine devices, median 0.4, 3 of 9 above (33.3%), 7 groups on 3 instances
  EXPECT_TRUE(has(report, "| sky130hd | 3 | 3 | 2.33 | 0.1000 | 0.4000 | 0.9000 | 3 | 33.3 | `_2_` | `A` |\n")) << report;
  EXPECT_TRUE(has(report, "| sky130hdll | 2 | 1 | 1 | 0.3000 | 0.5000 | 0.7000 | 1 | 50.0 | `_1_` | `A` |\n")) << report;

  // 40 instance events in 0.5 s
  EXPECT_TRUE(has(report, "| 10 | 40 | 80 | 0.50 | 12.5 | 30 |\n")) << report;
  EXPECT_TRUE(has(report, "The figures come from a hand case."));
  EXPECT_TRUE(has(report, "generated by `husk stress-report`"));
}

TEST(StressReport, SameKitTwiceOrNoRunFails) {
  auto kit = read_kit(kCases + "two-kit/sky130hdll");
  EXPECT_TRUE(has(error_of([&] { render_stress_report({kit, kit}, "a hand case"); }), "kit sky130hdll is given twice"));
  EXPECT_TRUE(has(error_of([&] { render_stress_report({kit}, " "); }), "--run: names no run"));
}

TEST(StressReport, CommandWritesNothingOnBadInput) {
  auto folder = scratch("command");
  StressReportOptions options{{kCases + "two-kit/sky130hd", kCases + "two-kit/sky130hdll"}, "a hand case", folder + "/stress.md"};
  EXPECT_EQ(stress_report(options), 0);
  EXPECT_TRUE(has(husk::read_file(options.out), "## sky130hdll"));

  options.out = folder + "/bad.md";
  options.in.push_back(kCases + "no-such-kit");
  EXPECT_TRUE(has(error_of([&] { stress_report(options); }), "cannot open"));
  EXPECT_FALSE(fs::exists(options.out));
  fs::remove_all(folder);
}
