// Pin activity of a netlist
#pragma once
#include <map>
#include <string>
#include <vector>

#include "activity/saif.hpp"
#include "activity/vcd.hpp"
#include "activity/verilog.hpp"
#include "liberty/parser.hpp"

namespace husk::activity {

// Direction of each pin of each cell, as the Liberty gives it
using Directions = std::map<std::string, std::map<std::string, std::string>>;

// The directions of every cell that the netlist instantiates. A cell or pin the Liberty lacks throws.
Directions directions(const liberty::Group& library, const Netlist& netlist, const std::string& library_source,
                      const std::string& netlist_source);

// One pin of an instance, or a port (instance empty, cell "port")
struct PinRow {
  std::string instance, cell, pin, direction, net;
  Activity activity;
};

struct PinActivity {
  std::vector<PinRow> rows;       // ports first, then each instance's pins in netlist order
  std::vector<Driver> drivers;    // input ports and instance outputs, one per net
};

// Give every port and instance pin the activity of its net. A net absent from the VCD, an input
// left open, an inout, or a net with two drivers throws, naming the netlist line.
PinActivity pin_activity(const Netlist& netlist, const Directions& directions, const VcdResult& vcd, const std::string& source);

// Every net of the VCD scope must be a net of the netlist, except those listed as not in it. A
// listed net that the VCD lacks or that the netlist declares throws too, so a stale list fails.
void match_scope(const Netlist& netlist, const VcdResult& vcd, const std::vector<std::string>& not_in_netlist, const std::string& netlist_source,
                 const std::string& vcd_source, const std::string& scope);

// CSV of the rows, times in ticks; and the drivers read back from it
std::string pins_csv(const PinActivity& pins);
struct PinsFile {
  std::vector<Driver> drivers;
  std::int64_t duration = 0;  // ticks, the same on every row
};
PinsFile read_pins_csv(const std::string& text, const std::string& source);

// Spread of net alpha over the nets of the window
struct Spread {
  int nets = 0;
  double least = 0, median = 0, greatest = 0;
  int below = 0;  // nets under the bound given
  std::string least_net, greatest_net;
};
Spread alpha_spread(const std::vector<VcdNet>& nets, double bound);

}  // namespace husk::activity
