#include <gtest/gtest.h>

#include <string>

#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/tables.hpp"
#include "support.hpp"

using husk::liberty::table_differences;
using husk::liberty::timing_tables;
using husk_test::error_of;

namespace {

std::string header() {
  return husk::read_file(std::string(HUSK_SOURCE_DIR) + "/tests/cases/liberty/header_derate100.lib");
}

// The header's library with one inverter of two timing groups spliced in before its last brace.
std::string library(const std::string& rise_row = "\"0.02, 0.04\", \"0.03, 0.06\"") {
  std::string cell = R"(
    cell ("nokit__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.002");
                    values()" + rise_row + R"();
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.002");
                    values("0.01, 0.02", "0.015, 0.03");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.002");
                    values("0.05, 0.07", "0.06, 0.09");
                }
            }
        }
    }
}
)";
  auto text = header();
  return text.substr(0, text.rfind('}')) + cell;
}

std::map<std::string, husk::model::Table> tables_of(const std::string& text) {
  auto lib = husk::liberty::parse(text, "nokit.lib");
  return timing_tables(lib, husk::liberty::read_header(lib, "nokit.lib"), "nokit.lib");
}

}  // namespace

TEST(LibertyTables, ReadInSecondsAndFarads) {
  auto t = tables_of(library());
  ASSERT_EQ(t.size(), 3u);
  const auto& rise = t.at("nokit__inv_1/Y/A/negative_unate/cell_rise");
  EXPECT_DOUBLE_EQ(rise.index_1[1], 0.1e-9);
  EXPECT_DOUBLE_EQ(rise.index_2[0], 1e-15);
  EXPECT_DOUBLE_EQ(rise.values(1, 0), 0.03e-9);
  // a group with when carries it in its key
  EXPECT_EQ(t.count("nokit__inv_1/Y/B/positive_unate/!A/rise_transition"), 1u);
}

TEST(LibertyTables, EqualLibrariesHaveNoDifference) {
  EXPECT_TRUE(table_differences(tables_of(library()), tables_of(library())).empty());
}

TEST(LibertyTables, OneValueDiffersInEitherOrder) {
  auto a = tables_of(library());
  auto b = tables_of(library("\"0.02, 0.04\", \"0.03, 0.0600001\""));
  for (auto* pair : {&a, &b}) {
    auto d = table_differences(*pair, pair == &a ? b : a);
    ASSERT_EQ(d.size(), 1u);
    EXPECT_NE(d[0].find("cell_rise: values[1][1]"), std::string::npos) << d[0];
  }
}

TEST(LibertyTables, MissingOrExtraTableDiffers) {
  auto full = tables_of(library());
  auto fewer = full;
  fewer.erase("nokit__inv_1/Y/A/negative_unate/cell_fall");
  auto d = table_differences(full, fewer);
  ASSERT_EQ(d.size(), 1u);
  EXPECT_NE(d[0].find("cell_fall: missing"), std::string::npos);
  d = table_differences(fewer, full);
  ASSERT_EQ(d.size(), 1u);
  EXPECT_NE(d[0].find("not expected"), std::string::npos);
}

TEST(LibertyTables, GarbledTableFails) {
  auto short_row = library("\"0.02, 0.04\", \"0.03\"");
  EXPECT_NE(error_of([&] { tables_of(short_row); }).find("does not fit index_2"), std::string::npos);
  auto one_row = library("\"0.02, 0.04\"");
  EXPECT_NE(error_of([&] { tables_of(one_row); }).find("1 rows for 2 slews"), std::string::npos);
  auto word = library("\"0.02, x\", \"0.03, 0.06\"");
  EXPECT_NE(error_of([&] { tables_of(word); }).find("nokit.lib"), std::string::npos);
}
