// Liberty table reading tests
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
  return husk::read_file(husk_test::source_dir() + "/tests/cases/liberty/header_derate100.lib");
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

// One table by pin, related pin and kind
TEST(LibertyTables, FindTableTakesTheOneOfItsKind) {
  auto lib = husk::liberty::parse(library(), "nokit.lib");
  auto header = husk::liberty::read_header(lib, "nokit.lib");
  auto fall = husk::liberty::find_table(lib, header, "nokit__inv_1", "Y", "A", "cell_fall", "nokit.lib");
  EXPECT_DOUBLE_EQ(fall.values(1, 1), 0.03e-9);
  auto slew = husk::liberty::find_table(lib, header, "nokit__inv_1", "Y", "B", "rise_transition", "nokit.lib");
  EXPECT_DOUBLE_EQ(slew.values(0, 1), 0.07e-9);
  auto none = error_of([&] { husk::liberty::find_table(lib, header, "nokit__inv_1", "Y", "B", "cell_rise", "nokit.lib"); });
  EXPECT_NE(none.find("no cell_rise of B->Y"), std::string::npos) << none;
}

TEST(LibertyTables, FindTableRefusesTwoSenses) {
  std::string text = library();
  std::string second = R"(
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.002");
                    values("0.01, 0.02", "0.015, 0.03");
                }
            }
        }
    }
}
)";
  text = text.substr(0, text.rfind("        }\n    }\n}")) + second;
  auto lib = husk::liberty::parse(text, "nokit.lib");
  auto header = husk::liberty::read_header(lib, "nokit.lib");
  auto message = error_of([&] { husk::liberty::find_table(lib, header, "nokit__inv_1", "Y", "A", "cell_fall", "nokit.lib"); });
  EXPECT_NE(message.find("is not one table"), std::string::npos) << message;
}

// Input pin capacitance in farads
namespace {

husk::liberty::Group pin_library(const std::string& attributes) {
  std::string text = header();
  text = text.substr(0, text.rfind('}')) + "cell (\"nokit__inv_1\") { pin (\"A\") { direction : \"input\"; " + attributes +
         " } }\n}\n";
  return husk::liberty::parse(text, "nokit.lib");
}

}  // namespace

TEST(LibertyTables, PinCapacitanceByEdge) {
  auto lib = pin_library("rise_capacitance : 0.0021; fall_capacitance : 0.0019;");
  auto header = husk::liberty::read_header(lib, "nokit.lib");
  EXPECT_DOUBLE_EQ(husk::liberty::pin_capacitance(lib, header, "nokit__inv_1", "A", "rise", "nokit.lib"), 2.1e-15);
  EXPECT_DOUBLE_EQ(husk::liberty::pin_capacitance(lib, header, "nokit__inv_1", "A", "fall", "nokit.lib"), 1.9e-15);
}

TEST(LibertyTables, PinCapacitanceMissingOrNotPositiveFails) {
  auto lib = pin_library("rise_capacitance : 0.0021; fall_capacitance : 0;");
  auto header = husk::liberty::read_header(lib, "nokit.lib");
  auto zero = error_of([&] { husk::liberty::pin_capacitance(lib, header, "nokit__inv_1", "A", "fall", "nokit.lib"); });
  EXPECT_NE(zero.find("fall_capacitance is not positive"), std::string::npos) << zero;
  auto no_pin = error_of([&] { husk::liberty::pin_capacitance(lib, header, "nokit__inv_1", "B", "rise", "nokit.lib"); });
  EXPECT_NE(no_pin.find("has no pin B"), std::string::npos) << no_pin;
  auto bare = pin_library("capacitance : 0.002;");
  auto missing = error_of([&] { husk::liberty::pin_capacitance(bare, header, "nokit__inv_1", "A", "rise", "nokit.lib"); });
  EXPECT_NE(missing.find("has no rise_capacitance"), std::string::npos) << missing;
}
