// Liberty header tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"

using namespace husk::liberty;

namespace {

using husk_test::error_of;

const std::string kCases = husk_test::source_dir() + "/tests/cases/liberty/";
const char* kHd = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const char* kHdll = "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";

Header header_of(const std::string& name) {
  std::string path = kCases + name;
  return read_header(read(path), path);
}

// The case file's text with each line starting `starts` replaced, or dropped if replacement is empty.
std::string edited(const std::string& name, const std::string& starts, const std::string& replacement) {
  std::istringstream in(husk::read_file(kCases + name));
  std::string out, line;
  bool found = false;
  while (std::getline(in, line)) {
    if (husk::starts_with(husk::trim(line), starts)) {
      found = true;
      if (!replacement.empty()) out += replacement + "\n";
    } else {
      out += line + "\n";
    }
  }
  if (!found) ADD_FAILURE() << name << " has no line starting " << starts;
  return out;
}

int line_of(const std::string& name, const std::string& starts) {
  std::istringstream in(husk::read_file(kCases + name));
  std::string line;
  for (int n = 1; std::getline(in, line); ++n)
    if (husk::starts_with(husk::trim(line), starts)) return n;
  ADD_FAILURE() << name << " has no line starting " << starts;
  return 0;
}

void expect_points(const std::vector<std::pair<double, double>>& got,
                   const std::vector<std::pair<double, double>>& want) {
  ASSERT_EQ(got.size(), want.size());
  for (size_t i = 0; i < got.size(); ++i) {
    EXPECT_NEAR(got[i].first, want[i].first, 1e-9 * std::abs(want.back().first)) << "point " << i;
    EXPECT_DOUBLE_EQ(got[i].second, want[i].second) << "point " << i;
  }
}

}  // namespace

TEST(LibertyHeader, StraightRampDerate100) {
  Header h = header_of("header_derate100.lib");
  EXPECT_FALSE(h.driver_waveform);
  EXPECT_EQ(h.library_name, "test_derate100");
  EXPECT_DOUBLE_EQ(h.slew_derate, 1.0);
  // Rise 20-80 %: 1 ns between thresholds is 1/0.6 ns from 0 to 100 %.
  expect_points(h.ramp(1e-9, true), {{0, 0}, {1e-9 / 0.6, 1}});
  // Fall 30-70 %: 1 ns between thresholds is 2.5 ns from 0 to 100 %.
  expect_points(h.ramp(1e-9, false), {{0, 0}, {2.5e-9, 1}});
  EXPECT_DOUBLE_EQ(h.slew_from_threshold_time(0.2e-9), 0.2e-9);
}

TEST(LibertyHeader, StraightRampDerate075) {
  Header h = header_of("header_derate075.lib");
  EXPECT_DOUBLE_EQ(h.slew_derate, 0.75);
  // 1 ns slew at 20-80 % and derate 0.75: 0.75 ns between thresholds, 1.25 ns from 0 to 100 %.
  expect_points(h.ramp(1e-9, true), {{0, 0}, {1.25e-9, 1}});
  expect_points(h.ramp(1e-9, false), {{0, 0}, {1.25e-9, 1}});
  EXPECT_DOUBLE_EQ(h.slew_from_threshold_time(0.75e-9), 1e-9);
  EXPECT_EQ(h.cap_unit_name, "ff");
  EXPECT_DOUBLE_EQ(h.cap_unit_f, 1e-15);
}

TEST(LibertyHeader, DriverWaveformTimes) {
  Header h = header_of("header_waveform.lib");
  ASSERT_TRUE(h.driver_waveform);
  EXPECT_EQ(h.driver_waveform->name, "bent");
  EXPECT_EQ(h.driver_waveform->slews, (std::vector<double>{100, 500, 1500}));
  EXPECT_EQ(h.time_unit, "1ps");
  EXPECT_DOUBLE_EQ(h.time_unit_s, 1e-12);
  const double ps = 1e-12;
  // At an index slew: that row, shifted to start at 0.
  expect_points(h.ramp(500 * ps, true), {{0, 0}, {300 * ps, 0.5}, {800 * ps, 1}});
  // Halfway between 100 and 500 ps: rows (0, 50, 200) and (100, 400, 900) give (50, 225, 550).
  expect_points(h.ramp(300 * ps, true), {{0, 0}, {175 * ps, 0.5}, {500 * ps, 1}});
  // In the last interval, halfway between 500 and 1500 ps: (50, 700, 1700).
  expect_points(h.ramp(1000 * ps, false), {{0, 0}, {650 * ps, 0.5}, {1650 * ps, 1}});
  // Beyond the last slew, the last interval extrapolated: (-50, 1300, 3300).
  expect_points(h.ramp(2000 * ps, true), {{0, 0}, {1350 * ps, 0.5}, {3350 * ps, 1}});
  // Below the first slew, the first interval extrapolated: (-12.5, 6.25, 112.5).
  expect_points(h.ramp(50 * ps, true), {{0, 0}, {18.75 * ps, 0.5}, {125 * ps, 1}});
  EXPECT_NE(error_of([&] { h.ramp(0, true); }).find("not positive"), std::string::npos);
}

TEST(LibertyHeader, MissingWaveformGivesStraightRamp) {
  std::string path = kCases + "header_waveform.lib";
  Group lib = read(path);
  auto& groups = lib.groups;
  size_t before = groups.size();
  groups.erase(std::remove_if(groups.begin(), groups.end(),
                              [](const Group& g) { return g.type == "normalized_driver_waveform"; }),
               groups.end());
  ASSERT_EQ(groups.size(), before - 1);
  Header h = read_header(lib, path);
  EXPECT_FALSE(h.driver_waveform);
  expect_points(h.ramp(300e-12, true), {{0, 0}, {500e-12, 1}});   // 20-80 %, derate 1
  expect_points(h.ramp(300e-12, false), {{0, 0}, {750e-12, 1}});  // 30-70 %, derate 1
}

TEST(LibertyHeader, TinyHeaderFields) {
  Header h = header_of("header_derate100.lib");
  EXPECT_EQ(h.source, kCases + "header_derate100.lib");
  EXPECT_EQ(h.delay_model, "table_lookup");
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(h.time_unit_s, 1e-9);
  EXPECT_EQ(h.voltage_unit, "1V");
  EXPECT_EQ(h.current_unit, "1mA");
  EXPECT_EQ(h.leakage_power_unit, "1nW");
  EXPECT_EQ(h.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(h.cap_unit_value, 1.0);
  EXPECT_EQ(h.cap_unit_name, "pf");
  EXPECT_DOUBLE_EQ(h.cap_unit_f, 1e-12);
  EXPECT_DOUBLE_EQ(h.thresholds.input_rise, 50);
  EXPECT_DOUBLE_EQ(h.thresholds.output_fall, 50);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_fall, 30);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_fall, 70);
  ASSERT_EQ(h.voltage_map.size(), 2u);
  EXPECT_EQ(h.voltage_map[1].first, "VGND");
  EXPECT_DOUBLE_EQ(h.voltage_map[0].second, 1.8);
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(h.nom_temperature, 25);
  EXPECT_DOUBLE_EQ(h.nom_process, 1);
  EXPECT_DOUBLE_EQ(h.default_max_transition, 1.5);
  EXPECT_EQ(h.nominal().name, "tt_025C_1v80");
  EXPECT_EQ(h.nominal().tree_type, "balanced_tree");
  h.default_operating_conditions = "missing_corner";
  EXPECT_NE(error_of([&] { h.nominal(); }).find("missing_corner"), std::string::npos);
}

TEST(LibertyHeader, GarbledValueNamesLine) {
  const std::string name = "header_derate100.lib";
  const std::string where = kCases + name + ":";
  int line = line_of(name, "slew_lower_threshold_pct_rise");
  std::string text = edited(name, "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : abc;");
  std::string e = error_of([&] { read_header(parse(text, kCases + name), kCases + name); });
  EXPECT_EQ(e, where + std::to_string(line) + ": slew_lower_threshold_pct_rise: 'abc' is not a number");

  line = line_of(name, "time_unit");
  text = edited(name, "time_unit", "time_unit : \"1xs\";");
  e = error_of([&] { read_header(parse(text, kCases + name), kCases + name); });
  EXPECT_EQ(e.rfind(where + std::to_string(line) + ": time_unit: '1xs'", 0), 0u) << e;

  line = line_of(name, "capacitive_load_unit");
  text = edited(name, "capacitive_load_unit", "capacitive_load_unit(1.0, \"pf\";");
  e = error_of([&] { parse(text, kCases + name); });
  EXPECT_EQ(e.rfind(where + std::to_string(line) + ": expected ',' or ')'", 0), 0u) << e;

  line = line_of(name, "capacitive_load_unit");
  text = edited(name, "capacitive_load_unit", "capacitive_load_unit(1.0, \"nf\");");
  e = error_of([&] { read_header(parse(text, kCases + name), kCases + name); });
  EXPECT_EQ(e.rfind(where + std::to_string(line) + ": capacitive_load_unit: unit 'nf'", 0), 0u) << e;

  // An operating_conditions group left open takes the library's '}' as its own, so the
  // library is the group found unclosed at the end of the file.
  std::string whole = husk::read_file(kCases + name);
  const std::string closed = "tree_type : \"balanced_tree\";\n    }\n";
  ASSERT_NE(whole.find(closed), std::string::npos);
  text = whole;
  text.replace(text.find(closed), closed.size(), "tree_type : \"balanced_tree\";\n");
  e = error_of([&] { parse(text, kCases + name); });
  EXPECT_EQ(e.rfind(where + std::to_string(line_of(name, "library")) + ": group library is not closed", 0), 0u) << e;
  text = whole.substr(0, whole.rfind('}'));
  e = error_of([&] { parse(text, kCases + name); });
  EXPECT_EQ(e.rfind(where + std::to_string(line_of(name, "library")) + ": group library is not closed", 0), 0u) << e;

  line = line_of(name, "slew_derate_from_library");
  text = edited(name, "slew_derate_from_library", "slew_derate_from_library : 0;");
  e = error_of([&] { read_header(parse(text, kCases + name), kCases + name); });
  EXPECT_EQ(e.rfind(where + std::to_string(line) + ": slew_derate_from_library: must lie in (0, 1]", 0), 0u) << e;
}

TEST(LibertyHeader, MissingAttributeNamesIt) {
  const std::string name = "header_derate100.lib";
  const std::string path = kCases + name;
  std::string e = error_of([&] { read_header(parse(edited(name, "slew_derate_from_library", ""), path), path); });
  EXPECT_EQ(e, path + ": library: no slew_derate_from_library");
  // Every required attribute, dropped in turn, is named in the message.
  for (const char* attribute :
       {"delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
        "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "default_operating_conditions",
        "voltage_map", "nom_voltage", "nom_temperature", "nom_process", "default_max_transition", "voltage :",
        "process :", "temperature :"}) {
    e = error_of([&] { read_header(parse(edited(name, attribute, ""), path), path); });
    std::string bare = husk::trim(std::string(attribute).substr(0, std::string(attribute).find(':')));
    EXPECT_EQ(e.rfind(path + ":", 0), 0u) << e;
    EXPECT_NE(e.find(bare), std::string::npos) << attribute << ": " << e;
  }
  // No operating_conditions group at all.
  Group lib = read(path);
  lib.groups.clear();
  e = error_of([&] { read_header(lib, path); });
  EXPECT_EQ(e, path + ": library: no operating_conditions group");
}

TEST(LibertyHeader, HdKit) {
  const Group& lib = husk_test::kit_library(kHd);
  Header h = read_header(lib, kHd);
  EXPECT_EQ(h.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.slew_derate, 1.0);
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(h.time_unit_s, 1e-9);
  EXPECT_EQ(h.cap_unit_name, "pf");
  EXPECT_DOUBLE_EQ(h.cap_unit_f, 1e-12);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_rise, 20);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_fall, 20);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_rise, 80);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_fall, 80);
  EXPECT_DOUBLE_EQ(h.thresholds.input_rise, 50);
  EXPECT_DOUBLE_EQ(h.thresholds.input_fall, 50);
  EXPECT_DOUBLE_EQ(h.thresholds.output_rise, 50);
  EXPECT_DOUBLE_EQ(h.thresholds.output_fall, 50);
  EXPECT_EQ(h.nominal().name, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.nominal().voltage, 1.8);
  EXPECT_DOUBLE_EQ(h.nominal().temperature, 25);
  EXPECT_EQ(h.delay_model, "table_lookup");
  EXPECT_DOUBLE_EQ(h.default_max_transition, 1.5);
  EXPECT_EQ(h.voltage_map.size(), 8u);
  ASSERT_TRUE(h.driver_waveform);
  EXPECT_EQ(h.driver_waveform->name, "ramp");
  EXPECT_EQ(h.driver_waveform->slews.size(), 8u);
  // The kit's "ramp" at 1.5 ns: 0, 1.25 and 2.5 ns for 0, 0.5 and 1 of the swing.
  expect_points(h.ramp(1.5e-9, true), {{0, 0}, {1.25e-9, 0.5}, {2.5e-9, 1}});
}

TEST(LibertyHeader, HdllKit) {
  const Group& lib = husk_test::kit_library(kHdll);
  Header h = read_header(lib, kHdll);
  EXPECT_EQ(h.library_name, "sky130_fd_sc_hdll__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.slew_derate, 0.75);
  EXPECT_FALSE(h.driver_waveform);
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.cap_unit_name, "pf");
  EXPECT_DOUBLE_EQ(h.cap_unit_f, 1e-12);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_lower_rise, 20);
  EXPECT_DOUBLE_EQ(h.thresholds.slew_upper_fall, 80);
  EXPECT_DOUBLE_EQ(h.thresholds.input_rise, 50);
  EXPECT_DOUBLE_EQ(h.thresholds.output_fall, 50);
  EXPECT_EQ(h.nominal().name, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.nominal().voltage, 1.8);
  EXPECT_DOUBLE_EQ(h.nominal().temperature, 25);
  expect_points(h.ramp(1e-9, true), {{0, 0}, {1.25e-9, 1}});
}
