// SPICE subcircuits
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace husk::spice {

struct Element {
  std::string name;                  // as written: X0, MMPA0, C3, VX1_nbti
  std::vector<std::string> nodes;    // MOS: drain gate source bulk
  std::string model;                 // device or subcircuit model, empty for C, R, V
  std::string value;                 // the value word of C, R, V
  std::vector<std::pair<std::string, std::string>> params;  // w=1 l=0.15 ...
  int line = 0;

  char kind() const;                 // first letter, upper case
  bool is_mos() const;               // a sky130 nfet or pfet
  bool is_pmos() const;
  bool is_nmos() const;
  const std::string& gate() const;   // MOS only
  std::string text() const;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Element> elements;
  std::vector<std::string> comments;  // written above the .subckt line
  std::string source;

  std::vector<const Element*> devices() const;  // MOS devices in file order
  std::string text() const;                     // .subckt ... .ends
};

// Read every .subckt of a text as the kit's SPICE, the kit's CDL or Magic's ext2spice writes it
// ('+' continuation lines, '*' comments, case-insensitive cards). A garbled card throws, naming
// source:line.
std::map<std::string, Subckt> read_subckts(const std::string& text, const std::string& source);
// The subcircuit of that name, in any case. A missing one throws.
Subckt find_subckt(const std::map<std::string, Subckt>& all, const std::string& name, const std::string& source);

// The project's netlist of a cell from Magic's extraction. The ports take the kit's order, and a
// kit port that Magic left as a plain labelled net becomes a port. A '#' in Magic's node names
// becomes '_h' because ngspice would read it as a comment. Zero capacitors are dropped and the
// rest sorted, because Magic's order varies from run to run. A kit port absent from the
// extraction throws.
Subckt from_magic(const Subckt& magic, const std::vector<std::string>& kit_ports, const std::string& header);

}  // namespace husk::spice
