// Liberty output in Liberty's own names: the kit's header (units, thresholds, derate, driver
// waveform, operating conditions, voltage_map), no wire_load groups, and the project's own
// pin capacitance and tables.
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
  double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;  // inputs; capacitance units
  double max_capacitance = 0;                                          // outputs; capacitance units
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

std::string write_liberty(const OutLibrary& library);

}  // namespace husk::liberty
