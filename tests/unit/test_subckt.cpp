// Subcircuit reader tests
#include <gtest/gtest.h>

#include <string>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "spice/stress.hpp"
#include "spice/subckt.hpp"

using husk::spice::Element;
using husk::spice::find_subckt;
using husk::spice::from_magic;
using husk::spice::read_subckts;
using husk::spice::Subckt;
using husk::spice::with_nbti_sources;

namespace {

using Params = std::vector<std::pair<std::string, std::string>>;
using Words = std::vector<std::string>;

// Kit SPICE as sky130_fd_sc_hd writes nand2_1, with the port list and one card continued.
const std::string kit_spice =
    "* nokit: kit-style SPICE\n"
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB\n"
    "+ VPB VPWR Y\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u\n"
    "+ l=150000u\n"
    "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    ".ends\n";

// CDL as sky130_fd_sc_hdll writes o21ai_2: upper-case cards, *.PININFO and M devices.
const std::string kit_cdl =
    ".SUBCKT sky130_fd_sc_hdll__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y\n"
    "*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O\n"
    "MMPA0 VPWR A1 sndA1 VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265\n"
    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
    "MMPA1 sndA1 A2 Y VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265\n"
    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
    "MMPB0 VPWR B1 Y VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265\n"
    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
    "MMNA0 pndA A1 VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265\n"
    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
    "MMNA1 pndA A2 VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265\n"
    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
    "MMNB0 Y B1 pndA VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265\n"
    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
    ".ENDS sky130_fd_sc_hdll__o21ai_2\n";

// Magic's ext2spice of hdll o21ai_2, cut short: its own port order, A2 left as a plain net,
// '#' node names, a zero capacitor and capacitors in no particular order.
const std::string magic_spice =
    "* NGSPICE file created from sky130_fd_sc_hdll__o21ai_2.ext - technology: sky130A\n"
    "\n"
    ".subckt sky130_fd_sc_hdll__o21ai_2 VGND VPWR B1 A1 Y VPB VNB\n"
    "X0 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15 pd=1.3 as=0.17 ps=1.34 w=1 l=0.18\n"
    "X2 Y A2 a_120_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.18\n"
    "X4 VGND A2 a_29_47# VNB sky130_fd_pr__nfet_01v8 ad=0.143 pd=1.09 as=0.10725 ps=0.98 w=0.65 l=0.15\n"
    "X5 VGND A1 a_29_47# VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.20475 ps=1.93 w=0.65 l=0.15\n"
    "X8 a_29_47# B1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.273 pd=2.14 as=0.10725 ps=0.98 w=0.65 l=0.15\n"
    "X9 a_120_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15 pd=1.3 as=0.275 ps=2.55 w=1 l=0.18\n"
    "C0 VPWR a_29_47# 0.01105f\n"
    "C1 A1 a_29_47# 0.12117f\n"
    "C23 a_120_297# B1 0\n"
    "C4 A2 A1 0.22704f\n"
    "C10 VPWR Y 0.22838f\n"
    ".ends\n";

const Words hdll_ports{"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};

Subckt magic_cell() {
  return find_subckt(read_subckts(magic_spice, "o21ai_2.magic.spice"), "sky130_fd_sc_hdll__o21ai_2", "o21ai_2.magic.spice");
}

const Element& named(const Subckt& s, const std::string& name) {
  for (const auto& e : s.elements)
    if (e.name == name) return e;
  throw husk::Error("no element " + name);
}

std::string error_of_read(const std::string& text, const std::string& source) {
  try {
    read_subckts(text, source);
  } catch (const husk::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "read_subckts accepted:\n" << text;
  return "";
}

}  // namespace

TEST(Subckt, KitSpiceWithContinuation) {
  auto all = read_subckts(kit_spice, "nokit.spice");
  ASSERT_EQ(all.size(), 1u);
  auto s = find_subckt(all, "sky130_fd_sc_hd__nand2_1", "nokit.spice");
  EXPECT_EQ(s.name, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(s.ports, (Words{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(s.elements.size(), 4u);
  const auto& x0 = s.elements[0];
  EXPECT_EQ(x0.name, "X0");
  EXPECT_EQ(x0.nodes, (Words{"Y", "A", "VPWR", "VPB"}));
  EXPECT_EQ(x0.model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(x0.params, (Params{{"w", "1e+06u"}, {"l", "150000u"}}));
  EXPECT_EQ(x0.line, 4);
  EXPECT_EQ(x0.gate(), "A");
  EXPECT_TRUE(x0.is_pmos());
  EXPECT_FALSE(x0.is_nmos());
  EXPECT_EQ(s.elements[2].nodes, (Words{"VGND", "B", "a_113_47#", "VNB"}));
  EXPECT_TRUE(s.elements[2].is_nmos());
  EXPECT_FALSE(s.elements[2].is_pmos());
  EXPECT_EQ(s.elements[3].line, 8);
  EXPECT_EQ(s.devices().size(), 4u);
}

TEST(Subckt, CdlWithPininfoAndMDevices) {
  auto all = read_subckts(kit_cdl, "nokit.cdl");
  // Names are found whatever their case.
  auto s = find_subckt(all, "SKY130_FD_SC_HDLL__O21AI_2", "nokit.cdl");
  EXPECT_EQ(s.name, "sky130_fd_sc_hdll__o21ai_2");
  EXPECT_EQ(s.ports, hdll_ports);
  ASSERT_EQ(s.elements.size(), 6u);
  const auto& pa0 = s.elements[0];
  EXPECT_EQ(pa0.name, "MMPA0");
  EXPECT_EQ(pa0.kind(), 'M');
  EXPECT_EQ(pa0.nodes, (Words{"VPWR", "A1", "sndA1", "VPB"}));
  EXPECT_EQ(pa0.model, "pfet_01v8_hvt");
  ASSERT_EQ(pa0.params.size(), 10u);
  EXPECT_EQ(pa0.params.front(), (std::pair<std::string, std::string>{"m", "2"}));
  EXPECT_EQ(pa0.params[5], (std::pair<std::string, std::string>{"sb", "0.265"}));
  EXPECT_EQ(pa0.params.back(), (std::pair<std::string, std::string>{"perim", "1.14"}));
  EXPECT_TRUE(pa0.is_pmos());
  const auto& nb0 = s.elements[5];
  EXPECT_EQ(nb0.name, "MMNB0");
  EXPECT_EQ(nb0.gate(), "B1");
  EXPECT_TRUE(nb0.is_nmos());
  EXPECT_EQ(s.devices().size(), 6u);
}

TEST(Subckt, GarbledCardFailsNamingSourceLine) {
  // A MOS device with three nodes, on line 3.
  auto m = error_of_read(".subckt nokit_inv A Y VPWR VGND\n"
                         "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                         "X1 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                         ".ends\n",
                         "nokit.spice");
  EXPECT_NE(m.find("nokit.spice:3"), std::string::npos) << m;
  // A parameter without a value, on a continuation of the card that starts on line 2.
  m = error_of_read(".subckt nokit_inv A Y VPWR VGND\n"
                    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65\n"
                    "+ l=\n"
                    ".ends\n",
                    "nokit.spice");
  EXPECT_NE(m.find("nokit.spice:2"), std::string::npos) << m;
  // A capacitor without a value.
  m = error_of_read(".subckt nokit_inv A Y\nC0 A Y\n.ends\n", "nokit.spice");
  EXPECT_NE(m.find("nokit.spice:2"), std::string::npos) << m;
}

TEST(Subckt, ContinuationWithNothingToContinueFailsNamingSourceLine) {
  auto m = error_of_read("+ A Y\n.subckt nokit_inv A Y\n.ends\n", "nokit.spice");
  EXPECT_NE(m.find("nokit.spice:1"), std::string::npos) << m;
}

TEST(Subckt, FindMissingFails) {
  auto all = read_subckts(kit_spice, "nokit.spice");
  try {
    find_subckt(all, "sky130_fd_sc_hd__inv_1", "nokit.spice");
    ADD_FAILURE() << "find_subckt found a cell that is not there";
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("nokit.spice"), std::string::npos) << m;
    EXPECT_NE(m.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << m;
  }
}

TEST(Subckt, FromMagicReordersPromotesRenamesAndSortsCaps) {
  auto cell = from_magic(magic_cell(), hdll_ports, "extracted by Magic");
  EXPECT_EQ(cell.name, "sky130_fd_sc_hdll__o21ai_2");
  // Kit order, A2 (a plain net in Magic's ports) now among them.
  EXPECT_EQ(cell.ports, hdll_ports);
  EXPECT_EQ(cell.comments, (Words{"extracted by Magic"}));
  ASSERT_EQ(cell.elements.size(), 10u);  // 6 devices, 4 non-zero capacitors
  const Words devices{"X0", "X2", "X4", "X5", "X8", "X9"};
  for (size_t k = 0; k < devices.size(); ++k) EXPECT_EQ(cell.elements[k].name, devices[k]);
  EXPECT_EQ(named(cell, "X2").nodes, (Words{"Y", "A2", "a_120_297_h", "VPB"}));
  EXPECT_EQ(named(cell, "X8").nodes, (Words{"a_29_47_h", "B1", "Y", "VNB"}));
  EXPECT_EQ(named(cell, "X2").params, (Params{{"ad", "0.15"}, {"pd", "1.3"}, {"as", "0.15"}, {"ps", "1.3"}, {"w", "1"}, {"l", "0.18"}}));
  // Capacitors: zero dropped, each pair in name order, sorted, renumbered from C0.
  std::vector<std::string> caps;
  for (size_t k = 6; k < cell.elements.size(); ++k) caps.push_back(cell.elements[k].text());
  EXPECT_EQ(caps, (Words{"C0 A1 A2 2.2704e-16", "C1 A1 a_29_47_h 1.2117e-16", "C2 VPWR Y 2.2838e-16",
                         "C3 VPWR a_29_47_h 1.105e-17"}));
  EXPECT_EQ(cell.text().find('#'), std::string::npos) << cell.text();
}

TEST(Subckt, FromMagicKitPortAbsentFails) {
  auto ports = hdll_ports;
  ports.push_back("A3");
  try {
    from_magic(magic_cell(), ports, "extracted by Magic");
    ADD_FAILURE() << "from_magic accepted a kit port that is not in the extraction";
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("A3"), std::string::npos) << m;
    EXPECT_NE(m.find("o21ai_2.magic.spice"), std::string::npos) << m;
  }
}

TEST(Subckt, FromMagicPortNotInKitFails) {
  auto magic = magic_cell();
  magic.ports.push_back("VSUBS");
  try {
    from_magic(magic, hdll_ports, "extracted by Magic");
    ADD_FAILURE() << "from_magic accepted a Magic port that is not a kit port";
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("VSUBS"), std::string::npos) << m;
  }
}

TEST(Subckt, NbtiSourcesOnEveryPmosOnly) {
  auto cell = find_subckt(read_subckts(kit_spice, "nokit.spice"), "sky130_fd_sc_hd__nand2_1", "nokit.spice");
  // A plain-Vt pMOS too: every model containing pfet ages.
  cell.elements[1].model = "sky130_fd_pr__pfet_01v8";
  std::vector<husk::spice::NbtiSource> sources;
  auto aged = with_nbti_sources(cell, 0.05, &sources);
  ASSERT_EQ(aged.elements.size(), 6u);
  EXPECT_EQ(aged.ports, cell.ports);
  // pMOS: gate moved to its own node; drain, source, bulk, model and parameters unchanged.
  EXPECT_EQ(aged.elements[0].nodes, (Words{"Y", "A_nbti_X0", "VPWR", "VPB"}));
  EXPECT_EQ(aged.elements[1].nodes, (Words{"VPWR", "B_nbti_X1", "Y", "VPB"}));
  EXPECT_EQ(aged.elements[0].model, cell.elements[0].model);
  EXPECT_EQ(aged.elements[0].params, cell.elements[0].params);
  // nMOS untouched.
  EXPECT_EQ(aged.elements[2].text(), cell.elements[2].text());
  EXPECT_EQ(aged.elements[3].text(), cell.elements[3].text());
  // V(first node) - V(second node) = dvth: the pMOS gate sits at V(gate) + dvth.
  const auto& v0 = aged.elements[4];
  EXPECT_EQ(v0.name, "VX0_nbti");
  EXPECT_EQ(v0.nodes, (Words{"A_nbti_X0", "A"}));
  EXPECT_EQ(v0.value, "0.05");
  EXPECT_EQ(v0.text(), "VX0_nbti A_nbti_X0 A 0.05");
  EXPECT_EQ(aged.elements[5].text(), "VX1_nbti B_nbti_X1 B 0.05");
  ASSERT_EQ(sources.size(), 2u);
  EXPECT_EQ(sources[0].device, "X0");
  EXPECT_EQ(sources[0].source, "VX0_nbti");
  EXPECT_EQ(sources[0].gate, "A");
  EXPECT_EQ(sources[1].gate, "B");
}

TEST(Subckt, NbtiSourcesOneNodePerDeviceOnSharedGate) {
  auto cell = from_magic(magic_cell(), hdll_ports, "extracted by Magic");
  auto aged = with_nbti_sources(cell, 0.0125);
  // X0, X2, X9 are the pMOS; X4, X5, X8 keep their gates.
  EXPECT_EQ(named(aged, "X0").gate(), "B1_nbti_X0");
  EXPECT_EQ(named(aged, "X2").gate(), "A2_nbti_X2");
  EXPECT_EQ(named(aged, "X9").gate(), "A1_nbti_X9");
  EXPECT_EQ(named(aged, "X4").gate(), "A2");
  EXPECT_EQ(named(aged, "X5").gate(), "A1");
  EXPECT_EQ(named(aged, "X8").gate(), "B1");
  EXPECT_EQ(named(aged, "VX2_nbti").text(), "VX2_nbti A2_nbti_X2 A2 0.0125");
  EXPECT_EQ(aged.elements.size(), cell.elements.size() + 3);
}

TEST(Subckt, NbtiSourcesWithoutPmosFails) {
  auto cell = read_subckts(".subckt nokit_pulldown A Y VGND VNB\n"
                           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                           ".ends\n",
                           "nokit.spice");
  try {
    with_nbti_sources(cell.at("nokit_pulldown"), 0.05);
    ADD_FAILURE() << "with_nbti_sources accepted a cell with no pMOS";
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("nokit_pulldown"), std::string::npos) << m;
  }
}
