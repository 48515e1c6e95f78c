// Held-out corners
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/groups.hpp"
#include "model/heldout.hpp"
#include "model/kit.hpp"
#include "model/library.hpp"
#include "model/store.hpp"
#include "report/ageing.hpp"
#include "report/stress_commands.hpp"
#include "spice/stress.hpp"
#include "spice/subckt.hpp"
#include "stress/spec.hpp"
#include "support.hpp"

using husk::model::HeldOutList;

namespace {

constexpr double ps = 1e-12;

std::string source_path(const std::string& relative) { return husk_test::source_dir() + "/" + relative; }

std::string case_path(const std::string& name) { return source_path("tests/cases/heldout/" + name); }

husk::stress::Spec ci_spec() {
  return husk::stress::parse_spec("name = \"nokit-ci\"\nsupply_v = 1.8\ntemperature_c = 25\nhorizon_years = 10\n"
                                  "dvth_horizon_v = 0.5\nages_of_horizon = [0.5, 1.0]\noutput_alpha = 0.5\n",
                                  "nokit.toml");
}

// The committed list, read once
const HeldOutList& committed_list() {
  static const HeldOutList list = husk::model::read_held_out(source_path("tests/cases/heldout.toml"));
  return list;
}

void expect_fails_naming(const std::string& name, const std::vector<std::string>& words) {
  std::string path = case_path(name);
  auto message = husk_test::error_of([&] { husk::model::read_held_out(path); });
  EXPECT_NE(message.find(path), std::string::npos) << message;
  for (auto& word : words) EXPECT_NE(message.find(word), std::string::npos) << word << " in " << message;
}

}  // namespace

// ---- parser ----

TEST(HeldOutList, GarbledTomlFailsNamingFileAndLine) { expect_fails_naming("garbled.toml", {"garbled.toml:2"}); }

TEST(HeldOutList, UnknownKeyFails) {
  expect_fails_naming("unknown_key.toml", {"unknown key corner"});
  expect_fails_naming("unknown_cell_key.toml", {"nand2_1", "unknown key weight"});
}

TEST(HeldOutList, AlphaJustPastTheRangeFails) {
  expect_fails_naming("alpha_049.toml", {"nand2_1", "alpha of A", "0.49"});
  expect_fails_naming("alpha_101.toml", {"nand2_1", "alpha of B", "1.01"});
}

TEST(HeldOutList, RangeEndsAreRead) {
  auto list = husk::model::read_held_out(case_path("range_ends.toml"));
  EXPECT_EQ(list.alpha.at("nand2_1").at("A"), 0.5);
  EXPECT_EQ(list.alpha.at("nand2_1").at("B"), 1.0);
  EXPECT_EQ(list.low.at("nand2_1"), "A");
}

TEST(HeldOutList, LowGroupWithoutAlphaFails) {
  expect_fails_naming("low_without_alpha.toml", {"o21ai_2", "low group B1"});
}

TEST(HeldOutList, MissingFileFails) {
  std::string path = case_path("no_such_list.toml");
  auto message = husk_test::error_of([&] { husk::model::read_held_out(path); });
  EXPECT_NE(message.find("no_such_list.toml"), std::string::npos) << message;
}

TEST(HeldOutList, CornersMirrorAndSpread) {
  auto list = husk::model::parse_held_out("[cell.o21ai_2]\nalpha = { A1 = 0.5, A2 = 1.0, B1 = 0.75 }\nlow = \"A1\"\n"
                                          "[cell.inv_1]\nalpha = { A = 0.75 }\n",
                                          "nokit.toml");
  using Alphas = std::map<std::string, double>;
  EXPECT_EQ(husk::model::held_out_alpha(list, "h1", "o21ai_2"), (Alphas{{"A1", 0.5}, {"A2", 1.0}, {"B1", 0.75}}));
  EXPECT_EQ(husk::model::held_out_alpha(list, "h2", "o21ai_2"), (Alphas{{"A1", 1.0}, {"A2", 0.5}, {"B1", 0.75}}));
  EXPECT_EQ(husk::model::held_out_alpha(list, "h3", "o21ai_2"), (Alphas{{"A1", 0.1}, {"A2", 1.0}, {"B1", 1.0}}));
  EXPECT_EQ(husk::model::held_out_alpha(list, "h3", "inv_1"), (Alphas{{"A", 1.0}}));
  EXPECT_THROW(husk::model::held_out_alpha(list, "h4", "inv_1"), husk::Error);
  auto message = husk_test::error_of([&] { husk::model::held_out_alpha(list, "h1", "nand2_1"); });
  EXPECT_NE(message.find("nokit.toml"), std::string::npos) << message;
  EXPECT_NE(message.find("nand2_1"), std::string::npos) << message;
}

// ---- the committed list ----

TEST(HeldOutCommitted, EveryXKeepsClearOfTheKnots) {
  auto spec = ci_spec();
  const auto& list = committed_list();
  std::vector<double> knots{0.0};
  for (auto& point : husk::stress::ageing_grid()) knots.push_back(point.x());

  // Gather the x that must stay clear: every group at h1 and h2, the low group at h3
  int checked = 0;
  for (auto& [cell, alphas] : list.alpha) {
    std::vector<std::pair<std::string, double>> xs;
    for (std::string corner : {"h1", "h2"})
      for (auto& [group, x] : husk::model::held_out_x(list, corner, cell, spec)) xs.push_back({corner + " " + group, x});
    if (list.low.count(cell)) {
      const auto& low = list.low.at(cell);
      xs.push_back({"h3 " + low, husk::model::held_out_x(list, "h3", cell, spec).at(low)});
    }
    for (auto& [where, x] : xs) {
      double nearest = 1;
      for (double knot : knots) nearest = std::min(nearest, std::fabs(x - knot));
      std::printf("%s %s: x %.4f, %.4f from the nearest knot\n", cell.c_str(), where.c_str(), x, nearest);
      EXPECT_GE(nearest, 0.01) << cell << " " << where << " x " << x;
      ++checked;
    }
  }
  EXPECT_GT(checked, 0);
}

namespace {

// Pairs of a cell's groups at h1 or h2 whose ratio of x, lower over higher, lies within 0.01 of a
// measured ray, so that the held-out vector would sit on a line the fit saw
struct RayCheck {
  int pairs = 0;
  std::vector<std::string> near;
};
RayCheck pairs_near_a_ray(const HeldOutList& list, const husk::stress::Spec& spec) {
  RayCheck check;
  for (auto& [cell, alphas] : list.alpha)
    for (std::string corner : {"h1", "h2"}) {
      auto x = husk::model::held_out_x(list, corner, cell, spec);
      for (auto first = x.begin(); first != x.end(); ++first)
        for (auto second = std::next(first); second != x.end(); ++second) {
          double ratio = std::min(first->second, second->second) / std::max(first->second, second->second);
          double nearest = 1;
          for (double ray : husk::model::ray_ratios()) nearest = std::min(nearest, std::fabs(ratio - ray));
          std::printf("%s %s %s:%s: ratio %.5f, %.5f from the nearest ray\n", cell.c_str(), corner.c_str(), first->first.c_str(),
                      second->first.c_str(), ratio, nearest);
          ++check.pairs;
          if (!(nearest >= 0.01))
            check.near.push_back(cell + " " + corner + " " + first->first + ":" + second->first + " ratio " + husk::g4(ratio));
        }
    }
  return check;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (auto& line : lines) text += line + "\n";
  return text;
}

}  // namespace

TEST(HeldOutCommitted, EveryPairKeepsClearOfTheRays) {
  auto check = pairs_near_a_ray(committed_list(), ci_spec());
  EXPECT_GT(check.pairs, 0);
  EXPECT_TRUE(check.near.empty()) << joined(check.near);
}

TEST(HeldOutCommitted, PairJustPastTheRayLimitIsCaught) {
  auto spec = ci_spec();

  // Put h1's ratio 0.6567 (0.00997 from 2/3) and then 0.6566 (0.01007)
  auto h1 = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.6567, B = 1.0 }\n", "nokit.toml");
  auto near = pairs_near_a_ray(h1, spec).near;
  ASSERT_EQ(near.size(), 1u) << joined(near);
  EXPECT_EQ(near[0], "nand2_1 h1 A:B ratio 0.6567");
  h1.alpha["nand2_1"]["A"] = 0.6566;
  EXPECT_TRUE(pairs_near_a_ray(h1, spec).near.empty());

  // Put h2's ratio 0.5 / (1.5 - 0.7387) = 0.65677 (0.00990 from 2/3) and then 0.5 / (1.5 - 0.7385)
  // = 0.65660 (0.01007), with h1 far from both rays
  auto h2 = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.7387, B = 1.0 }\n", "nokit.toml");
  near = pairs_near_a_ray(h2, spec).near;
  ASSERT_EQ(near.size(), 1u) << joined(near);
  EXPECT_EQ(near[0], "nand2_1 h2 A:B ratio 0.6568");
  h2.alpha["nand2_1"]["A"] = 0.7385;
  EXPECT_TRUE(pairs_near_a_ray(h2, spec).near.empty());
}

TEST(HeldOutCommitted, CellsOfTwoOrMoreGroupsHoldBothEnds) {
  for (auto& [cell, alphas] : committed_list().alpha) {
    if (alphas.size() < 2) continue;
    bool half = false, one = false;
    for (auto& [group, alpha] : alphas) {
      half |= alpha == 0.5;
      one |= alpha == 1.0;
    }
    EXPECT_TRUE(half) << cell << " has no group at alpha 0.5";
    EXPECT_TRUE(one) << cell << " has no group at alpha 1.0";
  }
}

namespace {

struct KitFiles {
  std::string kit, netlist, liberty;
};

const std::vector<KitFiles> kKits = {
    {"sky130hd", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
     "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"},
    {"sky130hdll", "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"},
};

}  // namespace

TEST(HeldOutCommitted, EveryArcKeepsAGroupAtOneInH3) {
  const auto& list = committed_list();
  auto config = husk::model::read_cells_config(source_path("cells/cells.toml"));
  for (auto& files : kKits) {
    SCOPED_TRACE(files.kit);
    std::string netlist_path = husk_test::kit_path(files.netlist);
    auto subckts = husk::spice::read_subckts(husk::read_file(netlist_path), netlist_path);
    const auto& library = husk_test::kit_library(files.liberty);
    auto header = husk::liberty::read_header(library, husk_test::kit_path(files.liberty));

    for (auto& [cell, alphas] : list.alpha) {
      // Plan the cell and sort its groups on the kit's own transistors
      auto plan = husk::model::plan_cell(config, files.kit, cell, library, header);
      auto subckt = husk::spice::find_subckt(subckts, plan.full_name, netlist_path);
      husk::model::assign_groups(plan, subckt);
      EXPECT_NO_THROW(husk::model::check_held_out_groups(list, cell, plan.groups, netlist_path)) << cell;
      auto h3 = husk::model::held_out_alpha(list, "h3", cell);

      // Find a group at 1.0 among each arc edge's active ones
      for (auto& edge : plan.arcs) {
        std::string kept;
        for (auto& group : edge.active_groups)
          if (h3.count(group) && h3.at(group) == 1.0) kept += (kept.empty() ? "" : " ") + group;
        std::printf("%s %s %s %s %s: active at 1.0 in h3: %s\n", files.kit.c_str(), cell.c_str(), edge.arc.name().c_str(),
                    edge.out_edge.c_str(), edge.arc.state.name().c_str(), kept.empty() ? "none" : kept.c_str());
        EXPECT_FALSE(kept.empty()) << cell << " " << edge.arc.name() << " " << edge.out_edge << " " << edge.arc.state.name();
      }
    }
  }
}

// ---- netlists ----

namespace {

const char* kNand2 =
    ".subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

husk::spice::Subckt nand2() {
  return husk::spice::find_subckt(husk::spice::read_subckts(kNand2, "nokit_nand2.spice"), "nokit__nand2_1", "nokit_nand2.spice");
}

}  // namespace

TEST(HeldOutNetlist, EachSourceTakesItsGroupsShift) {
  auto spec = ci_spec();
  auto list = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.5, B = 1.0 }\n", "nokit.toml");

  // dvth = dVth_H alpha (t/H)^(1/4), written out per corner
  std::map<std::string, std::map<std::string, double>> want = {
      {"h1", {{"A", 0.5 * 0.5 * std::pow(0.3, 0.25)}, {"B", 0.5 * 1.0 * std::pow(0.3, 0.25)}}},
      {"h2", {{"A", 0.5 * 1.0 * std::pow(0.8, 0.25)}, {"B", 0.5 * 0.5 * std::pow(0.8, 0.25)}}},
      {"h3", {{"A", 0.5}, {"B", 0.5}}}};
  for (auto& [corner, dvth] : want) {
    auto netlist = husk::model::held_out_netlist(nand2(), list, corner, "nand2_1", spec);
    auto sources = husk::spice::nbti_sources_of(netlist);
    ASSERT_EQ(sources.size(), 2u) << corner;
    for (auto& source : sources) {
      const husk::spice::Element* element = nullptr;
      for (auto& candidate : netlist.elements)
        if (candidate.name == source.source) element = &candidate;
      ASSERT_NE(element, nullptr) << source.source;
      double value = husk::parse_number(element->value, source.source);
      std::printf("%s %s on %s: %.6f V\n", corner.c_str(), source.source.c_str(), source.gate.c_str(), value);
      EXPECT_NEAR(value, dvth.at(source.gate), 1e-12) << corner << " " << source.source;
    }
  }
}

TEST(HeldOutNetlist, MissingOrExtraGroupFails) {
  auto spec = ci_spec();
  auto short_list = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.5 }\n", "nokit.toml");
  auto message = husk_test::error_of([&] { husk::model::held_out_netlist(nand2(), short_list, "h1", "nand2_1", spec); });
  EXPECT_NE(message.find("stress group B"), std::string::npos) << message;

  auto long_list = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.5, B = 1.0, C = 0.75 }\n", "nokit.toml");
  message = husk_test::error_of([&] { husk::model::held_out_netlist(nand2(), long_list, "h2", "nand2_1", spec); });
  EXPECT_NE(message.find("stress group C"), std::string::npos) << message;
}

TEST(HeldOutGroups, CellAndListMustAgree) {
  auto list = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.5, B = 1.0 }\n", "nokit.toml");
  EXPECT_NO_THROW(husk::model::check_held_out_groups(list, "nand2_1", {"B", "A"}, "groups.csv"));

  auto message = husk_test::error_of([&] { husk::model::check_held_out_groups(list, "inv_1", {"A"}, "groups.csv"); });
  EXPECT_NE(message.find("no cell inv_1"), std::string::npos) << message;
  message = husk_test::error_of([&] { husk::model::check_held_out_groups(list, "nand2_1", {"A"}, "groups.csv"); });
  EXPECT_NE(message.find("stress group B is not in groups.csv"), std::string::npos) << message;
  message = husk_test::error_of([&] { husk::model::check_held_out_groups(list, "nand2_1", {"A", "B", "C"}, "groups.csv"); });
  EXPECT_NE(message.find("stress group C of groups.csv has no alpha"), std::string::npos) << message;
  EXPECT_NE(message.find("nokit.toml"), std::string::npos) << message;
}

// ---- library ----

namespace {

using husk::model::ArcEdge;
using husk::model::CellPlan;
using husk::model::Sense;
using husk::spice::Point;

// An o21ai-like cell of a made-up kit with its stress groups: A1->Y with B1 skipped and B1->Y with
// A2 skipped, so each arc edge has two active groups. 3 slews x 2 loads.
CellPlan group_plan() {
  CellPlan plan;
  plan.kit = "nokit";
  plan.cell = "o21ai_2";
  plan.full_name = "nokit__o21ai_2";
  plan.output = "Y";
  plan.kit_cell.name = plan.full_name;
  husk_test::add_pins(plan.kit_cell, {"A1", "A2", "B1"}, "Y");
  plan.kit_cell.pins.back().function = "(!A1 & !B1) | (!A2 & !B1)";
  plan.kit_cell.pins.back().max_capacitance = 0.008;
  plan.grid.slews_s = {20 * ps, 200 * ps, 1500 * ps};
  plan.grid.loads_f = {1e-15, 8e-15};
  plan.max_capacitance_f = 8e-15;
  plan.groups = {"A1", "A2", "B1"};

  struct Side {
    std::string related;
    std::map<std::string, bool> values;
    std::vector<std::string> active, skipped;
  };
  const Side sides[] = {{"A1", {{"A2", false}, {"B1", true}}, {"A1", "A2"}, {"B1"}},
                        {"B1", {{"A1", false}, {"A2", true}}, {"A1", "B1"}, {"A2"}}};
  for (auto& side : sides)
    for (std::string out_edge : {"rise", "fall"}) {
      ArcEdge edge;
      edge.arc.related_pin = side.related;
      edge.arc.pin = "Y";
      edge.arc.sense = Sense::negative_unate;
      edge.arc.state.values = side.values;
      edge.out_edge = out_edge;
      edge.in_edge = out_edge == "rise" ? "fall" : "rise";
      edge.pmos_driven = out_edge == "rise";
      edge.active_groups = side.active;
      edge.skipped_groups = side.skipped;
      plan.arcs.push_back(edge);
    }
  return plan;
}

// Delays that grow with x, each group by its own weight, so that the anchored form's corrections
// are not zero away from uniform stress
double fresh_delay(size_t n, size_t i, size_t j) { return (30 + 12 * i + 4 * j + 1.5 * i * j + (n % 2 ? 3 : 0) + n) * ps; }
double fresh_slew(size_t n, size_t i, size_t j) { return (20 + 9 * i + 6 * j + (n % 2 ? 2 : 0)) * ps; }
double weight(const std::string& group) { return group == "A1" ? 0.7 : group == "A2" ? 0.4 : group == "B1" ? 0.9 : 1.0; }
double shape(size_t n, size_t i, size_t j) { return (1 + 0.4 * i + 0.3 * j) * (n % 2 ? -0.2 : 1.0); }
double curve(double x) { return 40 * x * x + 10 * x; }
double delta(size_t n, double x, size_t i, size_t j, const std::string& group) {
  return (group == "all" ? curve(x) : weight(group) * curve(x) * (1 + 0.1 * x)) * shape(n, i, j) * ps;
}

// A ray: the high group at x and the low one at ratio times x, with a small interaction so that
// the ray is not the sum of its two groups
double ray_delta(size_t n, double x, size_t i, size_t j, const std::string& high, const std::string& low, double ratio) {
  double low_x = ratio * x;
  double sum = weight(high) * curve(x) * (1 + 0.1 * x) + weight(low) * curve(low_x) * (1 + 0.1 * low_x);
  return sum * (1 + 0.15 * ratio) * shape(n, i, j) * ps;
}

// The session of group_plan: fresh and D_all on the grid, and for each arc edge's two active
// groups each group alone and the rays in both orders at 1/3 and 2/3, as deck_plan lists them
std::vector<Point> group_points(const CellPlan& plan, const husk::stress::Spec& spec) {
  struct Line {
    std::string label, high, low;
    double ratio;
  };
  std::vector<Point> points;
  auto stress = husk::model::stress_points(spec);
  for (size_t n = 0; n < plan.arcs.size(); ++n) {
    const auto& edge = plan.arcs[n];
    std::vector<Line> lines{{"all", "", "", 0.0}};
    for (auto& group : edge.active_groups) lines.push_back({group, group, "", 0.0});
    if (edge.active_groups.size() == 2)
      for (size_t high = 0; high < 2; ++high)
        for (size_t ratio = 0; ratio < husk::model::ray_ratios().size(); ++ratio) {
          const auto &top = edge.active_groups[high], &low = edge.active_groups[1 - high];
          lines.push_back({husk::model::ray_label(top, low, ratio), top, low, husk::model::ray_ratios()[ratio]});
        }
    for (size_t k = 0; k < stress.size(); ++k)
      for (auto& line : lines) {
        if (k == 0 && line.label != "all") continue;
        for (size_t i = 0; i < plan.grid.slews_s.size(); ++i)
          for (size_t j = 0; j < plan.grid.loads_f.size(); ++j) {
            auto point = husk::model::point_of(edge, stress[k].alpha, stress[k].age_s, plan.grid.slews_s[i], plan.grid.loads_f[j],
                                               line.label);
            double x = stress[k].x;
            double aged = line.low.empty() ? delta(n, x, i, j, line.label) : ray_delta(n, x, i, j, line.high, line.low, line.ratio);
            point.tries = 0;
            point.delay_s = fresh_delay(n, i, j) + aged;
            point.slew_out_s = fresh_slew(n, i, j) + 0.5 * aged;
            points.push_back(point);
          }
      }
  }
  return points;
}

std::vector<husk::spice::PinCap> group_caps() {
  return {{"A1", "rise", "A2=0&B1=1", 2.1e-15}, {"A1", "fall", "A2=0&B1=1", 2.0e-15}, {"A2", "rise", "A1=0&B1=1", 2.3e-15},
          {"A2", "fall", "A1=0&B1=1", 2.2e-15}, {"B1", "rise", "A1=0&A2=1", 1.9e-15}, {"B1", "fall", "A1=0&A2=1", 1.8e-15}};
}

husk::liberty::Header test_header() {
  std::string path = source_path("tests/cases/liberty/header_derate100.lib");
  return husk::liberty::read_header(husk::liberty::read(path), path);
}

const husk::liberty::OutTiming& timing_of(const husk::liberty::OutLibrary& library, const std::string& related) {
  for (auto& cell : library.cells)
    for (auto& pin : cell.pins)
      for (auto& timing : pin.timings)
        if (timing.related_pin == related) return timing;
  throw husk::Error("no timing group of " + related);
}

}  // namespace

TEST(HeldOutLibrary, TableEntryIsTheModelAtTheCellsVector) {
  auto spec = ci_spec();
  auto header = test_header();
  auto list = husk::model::parse_held_out("[cell.o21ai_2]\nalpha = { A1 = 0.5, A2 = 1.0, B1 = 0.7 }\nlow = \"A1\"\n",
                                          "nokit.toml");
  husk::model::BuiltCell built;
  built.plan = group_plan();
  built.model = husk::model::build_model(built.plan, group_points(built.plan, spec), group_caps(), spec);
  built.area = 5.0;
  husk::model::KitConfig kit_config;
  kit_config.name = "nokit";
  kit_config.prefix = "nokit__";

  // x = alpha (t/H)^(1/4) of each group, worked out here. B1 at 0.7 puts x_A1 / x_B1 at 5/7, between
  // the rays, as in the committed list.
  std::map<std::string, std::map<std::string, double>> vectors = {
      {"h1", {{"A1", 0.5 * std::pow(0.3, 0.25)}, {"A2", std::pow(0.3, 0.25)}, {"B1", 0.7 * std::pow(0.3, 0.25)}}},
      {"h3", {{"A1", 0.1}, {"A2", 1.0}, {"B1", 1.0}}}};
  for (auto& [corner, x] : vectors) {
    SCOPED_TRACE(corner);
    auto library =
        husk::model::compose_held_out_library(header, kit_config, spec, {built}, list, corner, {}, "husk library (test)");
    EXPECT_EQ(library.name, "nokit__tt_025C_1v80_" + corner);
    ASSERT_EQ(library.cells.size(), 1u);

    for (std::string related : {"A1", "B1"}) {
      const auto& timing = timing_of(library, related);
      const auto& rise = built.model.arc(related, "rise", "negative_unate");
      const auto& state = rise.states.at(0);
      for (size_t i = 0; i < built.plan.grid.slews_s.size(); ++i)
        for (size_t j = 0; j < built.plan.grid.loads_f.size(); ++j) {
          double slew = built.plan.grid.slews_s[i], load = built.plan.grid.loads_f[j];
          double model = state.delay(slew, load, x, husk::model::library_form);
          double written = timing.cell_rise.values(i, j) * header.time_unit_s;
          EXPECT_NEAR(written, model, 1e-9 * ps) << related << " " << i << " " << j;
          EXPECT_NEAR(timing.rise_transition.values(i, j) * header.time_unit_s, state.slew(slew, load, x, husk::model::library_form),
                      1e-9 * ps);

          // The entry is the vector's, not the uniform one at the mean of the active groups
          double uniform = state.delay(slew, load, state.x_active(x));
          EXPECT_GT(std::fabs(written - uniform), 1e-3 * ps) << related << " " << i << " " << j;
        }
    }

    // Each cell's alpha, x and dvth are in the comment
    std::string comments;
    for (auto& line : library.comments) comments += line + "\n";
    EXPECT_NE(comments.find("nokit__o21ai_2: A1 alpha " + husk::exact(corner == "h1" ? 0.5 : 0.1)), std::string::npos) << comments;
    EXPECT_NE(comments.find("dvth"), std::string::npos) << comments;
  }
}

TEST(HeldOutLibrary, PendingCellIsLeftOutAndUnlistedCellFails) {
  auto spec = ci_spec();
  auto header = test_header();
  husk::model::BuiltCell built;
  built.plan = group_plan();
  built.model = husk::model::build_model(built.plan, group_points(built.plan, spec), group_caps(), spec);
  auto twin = built;
  twin.plan.cell = "o21ai_4";
  twin.plan.full_name = twin.model.full_name = "nokit__o21ai_4";
  husk::model::KitConfig kit_config;
  kit_config.name = "nokit";
  kit_config.prefix = "nokit__";
  auto list = husk::model::parse_held_out("[cell.o21ai_2]\nalpha = { A1 = 0.5, A2 = 1.0, B1 = 0.75 }\n"
                                          "[cell.o21ai_4]\nalpha = { A1 = 1.0, A2 = 0.5, B1 = 0.75 }\n",
                                          "nokit.toml");

  // Leave one cell out by its pending row
  auto library = husk::model::compose_held_out_library(header, kit_config, spec, {built, twin}, list, "h2", {"o21ai_2"}, "test");
  ASSERT_EQ(library.cells.size(), 1u);
  EXPECT_EQ(library.cells[0].name, "nokit__o21ai_4");
  std::string comments;
  for (auto& line : library.comments) comments += line + "\n";
  EXPECT_NE(comments.find("nokit__o21ai_2: left out, pending husk:held_out:nokit/o21ai_2/h2"), std::string::npos) << comments;

  // Leave every cell out, which writes nothing and fails
  auto message = husk_test::error_of([&] {
    husk::model::compose_held_out_library(header, kit_config, spec, {built, twin}, list, "h2", {"o21ai_2", "o21ai_4"}, "test");
  });
  EXPECT_NE(message.find("every cell is left out"), std::string::npos) << message;

  // Fail on a built cell that the list lacks
  auto other = husk::model::parse_held_out("[cell.nand2_1]\nalpha = { A = 0.5, B = 1.0 }\n", "nokit.toml");
  message = husk_test::error_of(
      [&] { husk::model::compose_held_out_library(header, kit_config, spec, {built}, other, "h1", {}, "test"); });
  EXPECT_NE(message.find("no cell o21ai_2"), std::string::npos) << message;
  EXPECT_EQ(husk::model::held_out_key("sky130hd", "o21ai_2", "h2"), "husk:held_out:sky130hd/o21ai_2/h2");
}

// ---- ageing report ----

TEST(HeldOutReport, SkippedTriplesAndLeftOutCellsAreListed) {
  auto plan = group_plan();
  auto rows = husk::report::skipped_rows(plan);
  std::printf("%s", rows.c_str());
  EXPECT_NE(rows.find("| o21ai_2 | A1->Y | A2=0&B1=1 | B1 | rise, fall |\n"), std::string::npos) << rows;
  EXPECT_NE(rows.find("| o21ai_2 | B1->Y | A1=0&A2=1 | A2 | rise, fall |\n"), std::string::npos) << rows;
  EXPECT_EQ(std::count(rows.begin(), rows.end(), '\n'), 2);

  auto spec = ci_spec();
  husk::report::AgeingTables tables;
  tables.skipped = rows;
  auto report = husk::report::ageing_report("nokit", spec, "husk library (test)", "runs", "nokit.toml", tables);
  EXPECT_NE(report.find("## Skipped stress groups"), std::string::npos) << report;
  EXPECT_NE(report.find(rows), std::string::npos) << report;
  EXPECT_NE(report.find("Every cell is written in every held-out library."), std::string::npos) << report;

  tables.skipped.clear();
  tables.held_out_left_out = "| tt_025C_1v80_h2 | o21ai_2 | husk:held_out:nokit/o21ai_2/h2 | misses by 6% |\n";
  report = husk::report::ageing_report("nokit", spec, "husk library (test)", "runs", "nokit.toml", tables);
  EXPECT_NE(report.find("No stress group is skipped."), std::string::npos) << report;
  EXPECT_NE(report.find(tables.held_out_left_out), std::string::npos) << report;
  EXPECT_EQ(report.find("Every cell is written"), std::string::npos) << report;
}

// ---- stress case ----

namespace {

husk::report::StressCheckOptions stress_options(const std::string& report, const std::string& list, const std::string& listed) {
  husk::report::StressCheckOptions options;
  options.cells = source_path("cells/cells.toml");
  options.pending = source_path("tests/cases/stress-check/pending");
  options.kit = "sky130hd";
  options.spec = source_path("tests/cases/stress-check/spec.toml");
  options.report = source_path("tests/cases/stress-check/" + report);
  options.model = source_path("tests/cases/stress-check");
  options.heldout = list;
  options.listed = listed;
  return options;
}

std::string listed_path(const std::string& name) {
  return (std::filesystem::temp_directory_path() / ("husk_test_" + std::to_string(::getpid()) + "_" + name)).string();
}

}  // namespace

TEST(HeldOutStressCase, HeldOutItemsAgeAtTheCellsVector) {
  std::string listed = listed_path("stress-case.md");
  auto options = stress_options("report.json", source_path("tests/cases/heldout.toml"), listed);
  ASSERT_EQ(husk::report::stress_check(options), 0);
  auto listing = husk::read_file(listed);
  std::filesystem::remove(listed);
  std::printf("%s", listing.c_str());

  // Work out inv_1 A->Y rise at each held-out corner from the model, alpha 0.75 in the list
  auto spec = husk::stress::read_spec(options.spec);
  auto kit = husk::model::open_kit(options.cells, "sky130hd");
  auto plan = husk::model::plan_cell(kit.config, "sky130hd", "inv_1", kit.library, kit.header);
  std::string folder = options.model + "/runs/sky130hd/inv_1";
  husk::model::read_groups_csv(plan, folder + "/groups.csv");
  auto model = husk::model::build_model(plan, husk::model::read_points_csv(folder + "/points.csv", "sky130hd", "inv_1"),
                                        husk::model::read_caps_csv(folder + "/caps.csv", "sky130hd", "inv_1"), spec);
  const auto& rise = model.arc("A", "rise", "negative_unate");
  struct Corner {
    std::string name;
    double slew_s, load_f, x;
  };
  const Corner corners[] = {{"tt_025C_1v80_h1", 479.1e-12, 1.927e-15, 0.75 * std::pow(0.3, 0.25)},
                            {"tt_025C_1v80_h2", 998.1e-12, 33.66e-15, 0.75 * std::pow(0.8, 0.25)},
                            {"tt_025C_1v80_h3", 57.62e-12, 33.66e-15, 1.0}};
  for (auto& corner : corners) {
    double fresh = rise.worst_delay(corner.slew_s, corner.load_f, 0.0);
    double aged = rise.worst_delay(corner.slew_s, corner.load_f, corner.x);
    std::string row = "| inv_1 | " + corner.name + " | A->Y | rise | " + husk::ps(corner.slew_s) + " | " +
                      husk::g4(corner.load_f * 1e15) + " | " + husk::ps(fresh) + " | " + husk::ps(aged) + " |";
    EXPECT_NE(listing.find(row), std::string::npos) << row;
  }
}

TEST(HeldOutStressCase, CornerWithoutItemFails) {
  std::string listed = listed_path("stress-case-no-h2.md");
  auto options = stress_options("report_no_h2.json", source_path("tests/cases/heldout.toml"), listed);
  auto message = husk_test::error_of([&] { husk::report::stress_check(options); });
  EXPECT_NE(message.find("report_no_h2.json"), std::string::npos) << message;
  EXPECT_NE(message.find("no delay item of the held-out corner tt_025C_1v80_h2"), std::string::npos) << message;
  EXPECT_FALSE(std::filesystem::exists(listed));
}

TEST(HeldOutStressCase, CellMissingFromTheListFails) {
  std::string listed = listed_path("stress-case-no-inv.md");
  auto options =
      stress_options("report.json", source_path("tests/cases/stress-check/heldout_no_inv_1.toml"), listed);
  auto message = husk_test::error_of([&] { husk::report::stress_check(options); });
  EXPECT_NE(message.find("heldout_no_inv_1.toml"), std::string::npos) << message;
  EXPECT_NE(message.find("no cell inv_1"), std::string::npos) << message;
  EXPECT_FALSE(std::filesystem::exists(listed));
}
