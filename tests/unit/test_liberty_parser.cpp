// Liberty parser tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <map>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"

using namespace husk::liberty;

namespace {

using husk_test::error_of;

const char* kSmall = R"(/* a comment
   over two lines */
library ("small") {
  define(my_flag, library, string);
  delay_model : table_lookup;
  time_unit : "1ns"; // a line comment
  capacitive_load_unit(1.0, "pf");
  vil : 0.3 * VDD ;
  cell (inv) {
    area : 3.75;
    pin (A, B) { direction : input; }
    table : "L : H,\
H : L";
    cell_rise ("del_1_2_2") {
      index_1("0.01, 0.02");
      values("1, 2", \
             "3, 4");
    }
  }
}
)";

}  // namespace

TEST(LibertyParser, GroupsAndAttributes) {
  Group lib = parse(kSmall, "small.lib");
  EXPECT_EQ(lib.type, "library");
  ASSERT_EQ(lib.names.size(), 1u);
  EXPECT_EQ(lib.names[0], "small");
  EXPECT_EQ(lib.line, 3);

  const Attribute* define = lib.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"my_flag", "library", "string"}));
  EXPECT_EQ(define->line, 4);

  const Attribute* delay = lib.attribute("delay_model");
  ASSERT_NE(delay, nullptr);
  EXPECT_FALSE(delay->complex);
  EXPECT_EQ(delay->values, std::vector<std::string>{"table_lookup"});
  EXPECT_EQ(lib.attribute("time_unit")->values[0], "1ns");  // quotes removed, comment dropped
  EXPECT_EQ(lib.attribute("capacitive_load_unit")->values, (std::vector<std::string>{"1.0", "pf"}));
  EXPECT_EQ(lib.attribute("vil")->values[0], "0.3 * VDD");
  EXPECT_EQ(lib.attribute("nothing"), nullptr);

  const Group* cell = lib.child("cell", "inv");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 9);
  EXPECT_EQ(lib.child("cell", "nand"), nullptr);
  auto pins = cell->children("pin");
  ASSERT_EQ(pins.size(), 1u);
  EXPECT_EQ(pins[0]->names, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(pins[0]->attribute("direction")->values[0], "input");
  EXPECT_EQ(cell->attribute("table")->values[0], "L : H,H : L");  // continued inside the string

  const Group* rise = cell->child("cell_rise", "del_1_2_2");
  ASSERT_NE(rise, nullptr);
  const Attribute* values = rise->attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values, (std::vector<std::string>{"1, 2", "3, 4"}));
  EXPECT_EQ(values->line, 16);
}

TEST(LibertyParser, Numbers) {
  EXPECT_DOUBLE_EQ(number("0.01", "x"), 0.01);
  EXPECT_DOUBLE_EQ(number(" -1.5e-3 ", "x"), -1.5e-3);
  EXPECT_EQ(numbers("0.01, 0.02,0.5", "x"), (std::vector<double>{0.01, 0.02, 0.5}));
  EXPECT_EQ(error_of([] { number("abc", "f.lib:7"); }), "f.lib:7: 'abc' is not a number");
  for (const char* bad : {"", "1.0x", "inf", "nan", "0x10", "1e999", "-"})
    EXPECT_NE(error_of([&] { number(bad, "f.lib:7"); }).find("f.lib:7: "), std::string::npos) << bad;
  EXPECT_NE(error_of([] { numbers("1, , 2", "f.lib:8"); }).find("f.lib:8: empty element"), std::string::npos);
  EXPECT_NE(error_of([] { numbers("1, 2,", "f.lib:8"); }).find("f.lib:8: "), std::string::npos);
  EXPECT_NE(error_of([] { numbers("1, two", "f.lib:9"); }).find("f.lib:9: 'two'"), std::string::npos);
}

TEST(LibertyParser, ErrorsNameTheLine) {
  struct Case {
    const char* text;
    const char* message;
  };
  const Case cases[] = {
      {"library (x) {\n  a : 1;\n  cell (y) {\n    b : 2;\n  }\n", "t.lib:1: group library is not closed"},
      {"library (x) {\n  a : 1\n  b : 2;\n}\n", "t.lib:2: expected ';' after the value of a"},
      {"library (x) {\n  a : ;\n}\n", "t.lib:2: attribute a has no value"},
      {"library (x) {\n  a (1, 2)\n  b : 2;\n}\n", "t.lib:2: expected ';' after a(...)"},
      {"library (x) {\n  a (1, 2;\n}\n", "t.lib:2: expected ',' or ')'"},
      {"library (x) {\n  a : \"open;\n}\n", "t.lib:2: quoted string runs past the end of its line"},
      {"library (x) {\n  /* open\n  a : 1;\n}\n", "t.lib:2: unclosed /* comment"},
      {"library (x) {\n}\n}\n", "t.lib:3: trailing text after the top group"},
      {"library (x) {\n  a b : 1;\n}\n", "t.lib:2: expected ':' or '('"},
      {"library (x) {\n  a : 1 \\ 2;\n}\n", "t.lib:2: a stray '\\'"},
      {"a : 1;\n", "t.lib:1: expected '(' after 'a'"},
      {"  \n", "t.lib:2: empty file"},
  };
  for (const auto& c : cases) {
    std::string e = error_of([&] { parse(c.text, "t.lib"); });
    EXPECT_EQ(e.rfind(c.message, 0), 0u) << "got: " << e << "\nfor:\n" << c.text;
  }
}

TEST(LibertyParser, ReadsKitFileGzipOrNot) {
  // One plain (hd) and one gzipped (hdll) kit Liberty, parsed through the shared cache.
  const Group& hd = husk_test::kit_library("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(hd.names.at(0), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_NE(hd.child("cell", "sky130_fd_sc_hd__inv_1"), nullptr);
  const Group& hdll = husk_test::kit_library("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
  EXPECT_EQ(hdll.names.at(0), "sky130_fd_sc_hdll__tt_025C_1v80");
  EXPECT_NE(hdll.child("cell", "sky130_fd_sc_hdll__o21ai_2"), nullptr);
}

TEST(LibertyParser, MissingKitFails) {
  std::string path = husk_test::kit_path("nokit/lib/nokit__tt_025C_1v80.lib");
  std::string e = error_of([&] { read(path); });
  EXPECT_EQ(e.rfind(path + ": ", 0), 0u) << e;
}
