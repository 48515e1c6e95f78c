// Kit cell and LEF tests
#include <gtest/gtest.h>

#include "support.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "liberty/lef.hpp"

using namespace husk::liberty;

namespace {

using husk_test::error_of;

const char* kHd = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const char* kHdll = "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";
const char* kHdLef = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
const char* kHdllLef = "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";

using Names = std::vector<std::string>;

}  // namespace

TEST(LibertyCells, HdInv1) {
  Cell c = read_cell(husk_test::kit_library(kHd), "sky130_fd_sc_hd__inv_1", kHd);
  EXPECT_DOUBLE_EQ(c.area, 3.7536);
  EXPECT_EQ(c.cell_footprint, "sky130_fd_sc_hd__inv");
  EXPECT_EQ(c.inputs(), Names{"A"});
  EXPECT_EQ(c.outputs(), Names{"Y"});
  EXPECT_EQ(c.pin("Y").function, "(!A)");
  ASSERT_TRUE(c.pin("Y").max_capacitance);
  EXPECT_DOUBLE_EQ(*c.pin("Y").max_capacitance, 0.181284);
  EXPECT_DOUBLE_EQ(c.pin("Y").max_transition.value(), 1.49835);
  EXPECT_FALSE(c.pin("A").max_capacitance);
  EXPECT_EQ(c.pin("A").related_power_pin, "VPWR");
  EXPECT_EQ(c.pin("A").related_ground_pin, "VGND");
  ASSERT_EQ(c.pg_pins.size(), 4u);
  EXPECT_EQ(c.pg_pins[0].name, "VGND");
  EXPECT_EQ(c.pg_pins[0].pg_type, "primary_ground");
  EXPECT_EQ(c.pg_pins[0].related_bias_pin, "VNB");
  EXPECT_EQ(c.pg_pins[1].name, "VNB");
  EXPECT_EQ(c.pg_pins[1].pg_type, "pwell");
  EXPECT_EQ(c.pg_pins[1].related_bias_pin, "");
  EXPECT_EQ(c.pg_pins[3].voltage_name, "VPWR");
  EXPECT_NE(error_of([&] { c.pin("Z"); }).find("no pin Z"), std::string::npos);
}

TEST(LibertyCells, HdNand2AndO21ai) {
  Cell nand = read_cell(husk_test::kit_library(kHd), "sky130_fd_sc_hd__nand2_1", kHd);
  EXPECT_EQ(nand.inputs(), (Names{"A", "B"}));
  EXPECT_EQ(nand.outputs(), Names{"Y"});
  EXPECT_EQ(nand.pin("Y").function, "(!A) | (!B)");
  EXPECT_DOUBLE_EQ(nand.pin("Y").max_capacitance.value(), 0.166636);

  Cell o21ai = read_cell(husk_test::kit_library(kHd), "sky130_fd_sc_hd__o21ai_2", kHd);
  EXPECT_EQ(o21ai.inputs(), (Names{"A1", "A2", "B1"}));
  EXPECT_EQ(o21ai.outputs(), Names{"Y"});
  EXPECT_EQ(o21ai.pin("Y").function, "(!A1&!A2) | (!B1)");
  EXPECT_DOUBLE_EQ(o21ai.pin("Y").max_capacitance.value(), 0.13917);
  EXPECT_DOUBLE_EQ(o21ai.area, 8.7584);
}

TEST(LibertyCells, HdllO21aiFromGzip) {
  Cell c = read_cell(husk_test::kit_library(kHdll), "sky130_fd_sc_hdll__o21ai_2", kHdll);
  EXPECT_EQ(c.inputs(), (Names{"A1", "A2", "B1"}));
  EXPECT_EQ(c.outputs(), Names{"Y"});
  EXPECT_EQ(c.pin("Y").function, "(!A1&!A2) | (!B1)");
  EXPECT_DOUBLE_EQ(c.pin("Y").max_capacitance.value(), 0.091334);
  EXPECT_DOUBLE_EQ(c.area, 10.0096);
}

TEST(LibertyCells, MissingCellFails) {
  EXPECT_EQ(error_of([] { read_cell(husk_test::kit_library(kHd), "sky130_fd_sc_hd__nocell_1", kHd); }),
            std::string(kHd) + ": no cell sky130_fd_sc_hd__nocell_1");
}

TEST(LibertyCells, BusPinsFail) {
  // hdll's muxb cells carry bus groups, which are not read: the cell fails rather than lose pins.
  std::string e = error_of([] { read_cell(husk_test::kit_library(kHdll), "sky130_fd_sc_hdll__muxb4to1_1", kHdll); });
  EXPECT_EQ(e.rfind(std::string(kHdll) + ":", 0), 0u) << e;
  EXPECT_NE(e.find("has bus D"), std::string::npos) << e;
}

TEST(LibertyCells, GarbledCellsFail) {
  const std::string head = "library (t) {\n  cell (c) {\n    area : 1.5;\n";
  Group ok = parse(head + "    pin (A, B) { direction : input; }\n"
                          "    pin (Y) { direction : output; function : \"(A&B)\"; max_capacitance : 0.1; }\n  }\n}\n",
                   "t.lib");
  Cell c = read_cell(ok, "c", "t.lib");
  EXPECT_EQ(c.inputs(), (Names{"A", "B"}));  // one pin group naming two pins
  EXPECT_EQ(c.pin("Y").function, "(A&B)");
  EXPECT_TRUE(c.pg_pins.empty());

  auto error_for = [&](const std::string& body) {
    return error_of([&] { read_cell(parse(head + body + "  }\n}\n", "t.lib"), "c", "t.lib"); });
  };
  EXPECT_EQ(error_for("    pin (Y) { direction : output; }\n"), "t.lib:4: pin Y: output without a function");
  EXPECT_EQ(error_for("    pin (A) { capacitance : 0.1; }\n"), "t.lib:4: pin A: no direction");
  EXPECT_EQ(error_for("    pin (A) {\n direction : input;\n max_transition : x; }\n"),
            "t.lib:6: max_transition: 'x' is not a number");
  EXPECT_EQ(error_for("    pin (A) { direction : sideways; }\n").rfind("t.lib:4: direction 'sideways'", 0), 0u);
  EXPECT_EQ(error_for("    pg_pin (VPWR) { pg_type : primary_power; }\n"), "t.lib:4: pg_pin VPWR: no voltage_name");
  Group no_area = parse("library (t) {\n  cell (c) {\n    pin (A) { direction : input; }\n  }\n}\n", "t.lib");
  EXPECT_EQ(error_of([&] { read_cell(no_area, "c", "t.lib"); }), "t.lib:2: cell c: no area");
}

TEST(LibertyLef, HdInv1Size) {
  LefSize s = lef_size(husk::read_file(husk_test::kit_path(kHdLef)), "sky130_fd_sc_hd__inv_1", kHdLef);
  EXPECT_DOUBLE_EQ(s.width_um, 1.38);
  EXPECT_DOUBLE_EQ(s.height_um, 2.72);
  EXPECT_NEAR(s.area_um2(), 3.7536, 1e-12);
}

TEST(LibertyLef, HdllO21aiSize) {
  LefSize s = lef_size(husk::read_file(husk_test::kit_path(kHdllLef)), "sky130_fd_sc_hdll__o21ai_2", kHdllLef);
  EXPECT_DOUBLE_EQ(s.width_um, 3.68);
  EXPECT_DOUBLE_EQ(s.height_um, 2.72);
  EXPECT_NEAR(s.area_um2(), 10.0096, 1e-12);
}

TEST(LibertyLef, MissingMacroFails) {
  std::string text = husk::read_file(husk_test::kit_path(kHdLef));
  EXPECT_EQ(error_of([&] { lef_size(text, "sky130_fd_sc_hd__nocell_1", kHdLef); }),
            std::string(kHdLef) + ": no MACRO sky130_fd_sc_hd__nocell_1");
  // A name that only prefixes a macro (inv_1 of inv_12) does not match it.
  EXPECT_NE(error_of([&] { lef_size(text, "sky130_fd_sc_hd__inv", kHdLef); }).find("no MACRO"), std::string::npos);
}

TEST(LibertyLef, GarbledOrMissingSizeFails) {
  const std::string lef = "VERSION 5.7 ;\nMACRO a\n  CLASS CORE ;\n  # SIZE 9 BY 9 ;\n  PIN Y\n  END Y\nEND a\n"
                          "MACRO b\n  SIZE 1.5 BY ;\nEND b\nMACRO c\n  SIZE 1.5 BY 2.x ;\nEND c\n";
  EXPECT_EQ(error_of([&] { lef_size(lef, "a", "t.lef"); }), "t.lef:2: MACRO a has no SIZE before its END");
  EXPECT_EQ(error_of([&] { lef_size(lef, "b", "t.lef"); }), "t.lef:9: MACRO b: expected 'SIZE w BY h ;'");
  EXPECT_EQ(error_of([&] { lef_size(lef, "c", "t.lef"); }), "t.lef:12: SIZE: '2.x' is not a number");
}

TEST(LibertyCells, SupplyNodeByPgType) {
  husk::liberty::Cell c;
  c.name = "nokit__inv_1";
  c.pg_pins = {{"VPWR", "primary_power", "VPWR", ""}, {"VGND", "primary_ground", "VGND", ""},
               {"VPB", "nwell", "VPWR", ""},          {"VNB", "pwell", "VGND", ""}};
  EXPECT_EQ(husk::liberty::supply_node(c, "VPWR", "vpwr"), "vpwr");
  EXPECT_EQ(husk::liberty::supply_node(c, "VPB", "pwr_a"), "pwr_a");
  EXPECT_EQ(husk::liberty::supply_node(c, "VGND", "vpwr"), "0");
  EXPECT_EQ(husk::liberty::supply_node(c, "VNB", "vpwr"), "0");
  auto m = husk_test::error_of([&] { husk::liberty::supply_node(c, "KAPWR", "vpwr"); });
  EXPECT_NE(m.find("KAPWR"), std::string::npos) << m;
  EXPECT_NE(m.find("nokit__inv_1"), std::string::npos) << m;
}
