// Liberty writer
#pragma once
#include <Eigen/Dense>
#include <string>
#include <vector>

#include "liberty/cells.hpp"
#include "liberty/header.hpp"

namespace husk::liberty {

struct OutTable {
  std::vector<double> index_1, index_2;  // Liberty units: time, capacitance
  Eigen::ArrayXXd values;                // Liberty units: time
};

struct OutTiming {
  std::string related_pin, timing_sense, timing_type = "combinational";
  std::string when, sdf_cond;            // only for a group whose side state its sense fixes
  OutTable cell_rise, rise_transition, cell_fall, fall_transition;
};

struct OutPin {
  std::string name, direction, function;
  double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // inputs, in capacitance units
  double max_capacitance = 0;                                          // outputs, in capacitance units
  std::string related_power_pin, related_ground_pin;
  std::vector<OutTiming> timings;
};

struct OutCell {
  std::string name;
  double area = 0;
  std::vector<std::string> comments;
  std::vector<PgPin> pg_pins;
  std::vector<OutPin> pins;
};

struct OutLibrary {
  std::string name;
  std::vector<std::string> comments;  // the generator, the run, what the library holds and lacks
  Header header;                      // the kit's
  std::vector<OutCell> cells;
};

// The library in Liberty's own names. The kit's header is copied, no wire_load group is written,
// and every pin capacitance and table is the project's own.
std::string write_liberty(const OutLibrary& library);

}  // namespace husk::liberty
