// Kit Liberty cells
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "liberty/parser.hpp"

namespace husk::liberty {

struct PgPin {
  std::string name, pg_type, voltage_name, related_bias_pin;  // related_bias_pin may be empty
};

struct Pin {
  std::string name, direction;  // input, output, inout
  std::string function;         // outputs only, as written ("(!A)")
  std::optional<double> max_capacitance;  // capacitance units of the file
  std::optional<double> max_transition;   // time units of the file
  std::string related_power_pin, related_ground_pin;
};

// What the characteriser needs of a kit cell. No table of the kit is read, because every number
// in the project's tables comes from its own ngspice runs.
struct Cell {
  std::string name;
  double area = 0;  // the kit Liberty's, the writer takes the LEF's
  std::string cell_footprint;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;  // in file order
  const Pin& pin(const std::string& name) const;  // throws if absent
  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
};

// Read one cell. A missing cell, an output without a function or a pin without a direction throws.
Cell read_cell(const Group& library, const std::string& cell, const std::string& source);

// The node a supply port of a cell ties to, by its pg_type. Types primary_power and nwell tie to
// power, and primary_ground and pwell to "0". A port that is no known pg_pin throws, naming the cell.
std::string supply_node(const Cell& cell, const std::string& port, const std::string& power);

}  // namespace husk::liberty
