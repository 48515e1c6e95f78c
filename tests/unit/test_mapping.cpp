// Yosys mapping check tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <set>
#include <string>

#include "common/error.hpp"
#include "liberty/mapping.hpp"

using husk::liberty::check_mapped;

namespace {

using husk_test::error_of;

const std::set<std::string> library = {
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__o21ai_2",
};

}  // namespace

TEST(Mapping, LibraryCellsOnlyPasses) {
  const std::string json = R"({
    "creator": "Yosys",
    "modules": {
      "top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [5]}},
        "cells": {
          "u1": {"hide_name": 0, "type": "sky130_fd_sc_hd__inv_1", "parameters": {}, "attributes": {},
                 "port_directions": {"A": "input", "Y": "output"}, "connections": {"A": [2], "Y": [3]}},
          "u2": {"hide_name": 0, "type": "sky130_fd_sc_hd__nand2_1", "parameters": {}, "attributes": {},
                 "connections": {"A": [3], "B": [2], "Y": [4]}},
          "u3": {"hide_name": 0, "type": "sky130_fd_sc_hd__inv_1", "parameters": {}, "attributes": {},
                 "connections": {"A": [4], "Y": [5]}}
        },
        "netnames": {}
      }
    }
  })";
  const auto r = check_mapped(json, "top", library, "map.json");
  EXPECT_EQ(r.cells, 3);
  EXPECT_EQ(r.used, (std::set<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}));
}

TEST(Mapping, OtherModulesNotCounted) {
  // Only the top module's cells count; a second module's cells are not checked.
  const std::string json = R"({"modules": {
    "top": {"cells": {"u1": {"type": "sky130_fd_sc_hd__o21ai_2"}}},
    "sub": {"cells": {"g1": {"type": "$_AND_"}}}
  }})";
  const auto r = check_mapped(json, "top", library, "map.json");
  EXPECT_EQ(r.cells, 1);
  EXPECT_EQ(r.used, (std::set<std::string>{"sky130_fd_sc_hd__o21ai_2"}));
}

TEST(Mapping, YosysInternalCellFails) {
  const std::string json = R"({"modules": {"top": {"cells": {
    "u1": {"type": "sky130_fd_sc_hd__inv_1"},
    "$abc$42$auto$1": {"type": "$_AND_"}
  }}}})";
  const auto msg = error_of([&] { check_mapped(json, "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
  EXPECT_NE(msg.find("$_AND_"), std::string::npos) << msg;
}

TEST(Mapping, CellNotInLibraryFails) {
  const std::string json = R"({"modules": {"top": {"cells": {
    "u1": {"type": "sky130_fd_sc_hd__inv_1"},
    "u2": {"type": "sky130_fd_sc_hd__nor2_1"}
  }}}})";
  const auto msg = error_of([&] { check_mapped(json, "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
  EXPECT_NE(msg.find("sky130_fd_sc_hd__nor2_1"), std::string::npos) << msg;
}

TEST(Mapping, CellWithoutTypeFails) {
  const std::string json = R"({"modules": {"top": {"cells": {"u1": {"connections": {}}}}}})";
  const auto msg = error_of([&] { check_mapped(json, "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
}

TEST(Mapping, TopWithNoCellsFails) {
  const auto empty = error_of([] { check_mapped(R"({"modules": {"top": {"cells": {}}}})", "top", library, "map.json"); });
  EXPECT_NE(empty.find("map.json"), std::string::npos) << empty;
  EXPECT_NE(empty.find("no cell"), std::string::npos) << empty;
  const auto absent = error_of([] { check_mapped(R"({"modules": {"top": {"ports": {}}}})", "top", library, "map.json"); });
  EXPECT_NE(absent.find("no cell"), std::string::npos) << absent;
}

TEST(Mapping, MissingTopModuleFails) {
  const std::string json = R"({"modules": {"other": {"cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1"}}}}})";
  const auto msg = error_of([&] { check_mapped(json, "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
  EXPECT_NE(msg.find("top"), std::string::npos) << msg;
}

TEST(Mapping, NoModulesFails) {
  const auto msg = error_of([] { check_mapped(R"({"creator": "Yosys"})", "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
}

TEST(Mapping, GarbledJsonFails) {
  const auto msg = error_of([] {
    check_mapped(R"({"modules": {"top": {"cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1")", "top", library, "map.json");
  });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
}

TEST(Mapping, EmptyTextFails) {
  const auto msg = error_of([] { check_mapped("", "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
}

TEST(Mapping, NonStringTypeFailsNamingFile) {
  const auto msg = error_of([] { check_mapped(R"({"modules": {"top": {"cells": {"u1": {"type": 5}}}}})", "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
}

TEST(Mapping, CellsNotAnObjectFailsNamingFile) {
  const auto msg = error_of([] { check_mapped(R"({"modules": {"top": {"cells": 5}}})", "top", library, "map.json"); });
  EXPECT_NE(msg.find("map.json"), std::string::npos) << msg;
}
