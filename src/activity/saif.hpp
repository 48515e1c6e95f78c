// SAIF writer and OpenSTA read-back
#pragma once
#include <string>
#include <vector>

#include "activity/vcd.hpp"

namespace husk::activity {

// A driven pin and its activity: an input port ("x[3]", instance empty) or an instance's output
struct Driver {
  std::string instance, pin;
  Activity activity;
  std::string sta_name() const { return instance.empty() ? pin : instance + "/" + pin; }
};

struct SaifHeader {
  std::string design;            // the netlist's module
  std::vector<std::string> scope;  // instance path of the design in the bench, outermost first
  std::string timescale;         // "1 ps"
  std::int64_t duration = 0;     // ticks
};

// SAIF 2.0 with each net on its driver: input ports under the design's scope, every other net on
// the output pin of the instance that drives it, because OpenSTA 3.1.0 drops NET entries of
// inner nets under the top scope without a word.
std::string saif_text(const SaifHeader& header, const std::vector<Driver>& drivers);

// The first few names and a count of the rest ("a, b, c and 4 more")
std::string name_list(const std::vector<std::string>& names, size_t shown = 5);

// A SAIF as saif_text writes it, read back
struct SaifFile {
  std::string design, timescale;
  std::int64_t duration = 0;
  std::vector<Driver> drivers;  // in file order
  std::vector<int> lines;       // of each driver's entry
};

// Read a SAIF whose instances open the scope given, outermost first, down to the design. A
// construct that saif_text does not write, or times that do not add up to DURATION, throw
// "source:line: what".
SaifFile read_saif(const std::string& text, const std::string& source, const std::vector<std::string>& scope);

// The SAIF must hold exactly the driven pins of the pin file, with the same times. Pins missing
// from either side are named with both counts.
void match_pins(const SaifFile& saif, const std::vector<Driver>& drivers, std::int64_t duration, const std::string& saif_source,
                const std::string& pins_source);

// What OpenSTA read back, from tcl/saif_readback.tcl's log
struct Readback {
  int drivers = 0;
  int annotated = 0;  // OpenSTA's count
  double worst_duty_difference = 0;
  std::string worst_pin;
};

// Check the log: no warning or error, every driver of the SAIF annotated from it, and OpenSTA's
// duty (T1 over DURATION, printed to three decimals) within half a unit of its last digit of the
// reader's. Any failure throws naming the log and the pin.
Readback check_readback(const std::string& log, const std::string& source, const std::vector<Driver>& drivers, std::int64_t duration);

}  // namespace husk::activity
