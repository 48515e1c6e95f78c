// Liberty header
#pragma once
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.hpp"

namespace husk::liberty {

struct Thresholds {  // percent of the supply, as Liberty gives them
  double input_rise = 0, input_fall = 0, output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0, slew_lower_fall = 0, slew_upper_fall = 0;
};

struct OperatingConditions {
  std::string name;
  double process = 0, voltage = 0, temperature = 0;
  std::string tree_type;
};

// A normalized_driver_waveform gives, for each index slew, the time (in time units) at which the
// input reaches each normalized voltage.
struct DriverWaveform {
  std::string name;
  std::vector<double> slews;                // index_1, time units
  std::vector<double> voltages;             // index_2, 0..1
  std::vector<std::vector<double>> times;   // [slew][voltage], time units
};

// The kit Liberty's header. The characteriser drives and measures by it and assumes none of its
// units, thresholds or conditions.
struct Header {
  std::string source;        // file it was read from, for messages
  std::string library_name;
  std::string time_unit;     // "1ns", as written
  double time_unit_s = 0;    // seconds per time unit
  std::string voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  double cap_unit_value = 0; // capacitive_load_unit(value, unit)
  std::string cap_unit_name; // "pf" or "ff"
  double cap_unit_f = 0;     // farads per capacitance unit
  Thresholds thresholds;
  double slew_derate = 0;    // slew_derate_from_library
  std::optional<DriverWaveform> driver_waveform;  // absent for Liberty's straight ramp
  std::string default_operating_conditions;
  std::vector<OperatingConditions> operating_conditions;
  std::vector<std::pair<std::string, double>> voltage_map;
  double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
  double default_max_transition = 0;  // time units
  std::string delay_model;

  // The input ramp for an index slew (seconds) and edge, as points of time from the ramp's start
  // (seconds) and fraction of the swing (0 to 1). Without a driver waveform the ramp is straight,
  // and its time between the slew thresholds is slew x derate. With one, its table is
  // interpolated in slew.
  std::vector<std::pair<double, double>> ramp(double slew_s, bool rise) const;
  // Output slew from the time between the slew thresholds (seconds), divided by the derate.
  double slew_from_threshold_time(double t_s) const { return t_s / slew_derate; }
  const OperatingConditions& nominal() const;  // the default operating conditions
};

// Read the header of a parsed library group. A missing attribute (other than the driver
// waveform) or a garbled one throws, naming the file and line.
Header read_header(const Group& library, const std::string& source);

}  // namespace husk::liberty
