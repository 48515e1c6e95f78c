// Gate-level Verilog reader
#pragma once
#include <string>
#include <vector>

namespace husk::activity {

// A pin and the one bit it connects to: a net named as the VCD names it ("x[3]", "_042_"), a
// constant ("1'b0"), or nothing for a pin left open
struct Connection {
  std::string pin, net;
};

struct Instance {
  std::string cell, name;
  std::vector<Connection> pins;
  int line = 0;
};

struct Port {
  std::string name, direction;  // one bit; input, output or inout
};

struct Assign {
  std::string net, from;  // one bit each
  int line = 0;
};

// One flat module as Yosys writes it (write_verilog -noattr): ports, wires, cell instances with
// named connections, and assigns
struct Netlist {
  std::string module;
  std::vector<Port> ports;
  std::vector<std::string> wires;  // every declared bit, ports included
  std::vector<Instance> instances;
  std::vector<Assign> assigns;
};

// Read the module named top, or the only module when top is empty. A construct outside gate-level
// Verilog, a multi-bit pin connection or an undeclared net throws "source:line: what".
Netlist read_netlist(const std::string& text, const std::string& source, const std::string& top = "");

}  // namespace husk::activity
